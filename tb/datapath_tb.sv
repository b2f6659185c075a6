// Datapath testbench
`timescale 1ns/1ps

module datapath_tb;

  localparam real T_REF = 20.0;
  localparam real T_PFD = 2.5;
  localparam longint ONE = 64'd1 << 20;

  // Divider lag at release
  // The ratios presented from reset and the modulator's first samples carry no fraction, so the divider starts 7 f behind dphi. A locked loop absorbs this as a fixed phase, and the bench applies it at release.
  localparam int RESET_LAG = 7;

  logic        clk_div = 1'b0;
  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b1;
  logic        cancel_en = 1'b1;
  logic [4:0]  n_int = 5'd10;
  logic [19:0] frac = '0;
  logic [7:0]  gain = 8'd177;
  logic [3:0]  band_in = 4'd5;

  wire [47:0] din = {7'd0, band_in, gain, frac, n_int, cancel_en, rst_n, clk_ref, clk_div};
  wire [47:0] dout;

  pll_datapath dut (.din(din), .dout(dout));

  wire [4:0]  ratio = dout[4:0];
  wire [31:0] enable = dout[36:5];

  `include "check.svh"

  function automatic int count_ones(input logic [31:0] value);
    int total = 0;
    for (int i = 0; i < 32; i++)
      total += value[i];
    return total;
  endfunction

  function automatic logic [31:0] rotate_units(input int units, input int pointer);
    logic [63:0] doubled;
    logic [31:0] thermometer;
    thermometer = (units >= 32) ? '1 : ((32'd1 << units) - 32'd1);
    doubled = {thermometer, thermometer} << pointer;
    return doubled[63:32];
  endfunction

  // Reference clock
  always begin
    clk_ref = 1'b1;
    #(T_REF / 2);
    clk_ref = 1'b0;
    #(T_REF / 2);
  end

  // Unknown outputs after reset
  bit seen_reset = 0;
  int unknown_outputs = 0;

  always @(posedge clk_div or negedge clk_ref) begin
    #0.1;
    if (seen_reset && ^dout === 1'bx)
      unknown_outputs++;
  end

  // Divider model state
  longint phase;           // divider phase in 2^-20 VCO periods
  longint phase_next;
  longint ratio_sum;
  int     ratio_count;
  int     ratio_min, ratio_max;
  int     cycles;
  int     anchored;
  real    t_vco;
  int     last_code;
  bit     run_div = 0;
  int     ref_index;
  longint phase_max;
  longint lag;
  int     settle = 40;

  // Word of each presented ratio
  // The ratio latched at divider edge e was formed from the word sampled at edge e - 6, so the bench keeps the phase of the presented ratios against that word.
  localparam int RATIO_LATENCY = 6;
  longint word_history [16];
  longint dphi_history [8];
  int     edges;
  int     ratio_range_fails, phase_fails, settle_fails;
  bit     check_codes = 1;

  // Running-sum reference model
  // The bench keeps the phase error as the running sum of y - f and carries it through the product, the clip, the auxiliary modulator and the code register with the DUT's own c x g.
  longint model_frac [3];
  longint model_dphi;
  longint model_product;
  int     model_error1, model_error2;
  int     model_code;
  longint before_step;
  longint before_scale;
  bit     before_sync;
  int     dphi_mismatches, clip_mismatches, code_mismatches;
  int     last_dphi_mismatch, last_clip_mismatch;
  longint code_difference_sum;
  longint code_difference_max;

  // Upset control
  int     upset_target = 0;    // 0 none, 1 dphi register, 2 first-stage history
  int     upset_cycle = -1;
  logic signed [22:0] upset_dphi;
  logic        [19:0] upset_sum1;

  function automatic longint clip_product(input longint product);
    if (product < -15360) return -15360;
    if (product > 15359) return 15359;
    return product;
  endfunction

  // Sample the model inputs before an edge
  task automatic model_sample;
    before_step = longint'(dut.core.mash_y) * ONE - model_frac[2];
    before_scale = dut.core.u_cancel.scale;
    before_sync = dut.core.cancel_sync[1];
  endtask

  // Advance the model after an edge
  task automatic model_advance(input bit in_reset);
    longint clipped, sum;
    int correction;
    if (in_reset) begin
      foreach (model_frac[i]) model_frac[i] = 0;
      model_dphi = 0;
      model_product = 0;
      model_error1 = 0;
      model_error2 = 0;
      model_code = 0;
      return;
    end

    // Auxiliary modulator and code
    clipped = clip_product(model_product);
    sum = (clipped & 1023) + 2 * model_error1 - model_error2;
    correction = int'((sum + 512) >>> 10);
    model_code = before_sync ? int'(clipped >>> 10) + correction : 0;
    model_error2 = model_error1;
    model_error1 = int'(sum - correction * 1024);

    // Product and running sum
    model_product = (before_scale * (model_dphi >>> 8)) >>> 11;
    model_dphi += before_step;
    model_frac[2] = model_frac[1];
    model_frac[1] = model_frac[0];
    model_frac[0] = frac;
  endtask

  // Compare the DUT with the model
  task automatic model_compare;
    longint clipped_seen;
    clipped_seen = longint'(dut.core.u_cancel.code_int) * 1024 + dut.core.u_cancel.code_frac;
    if (longint'(dut.core.u_cancel.dphi) != model_dphi) begin
      dphi_mismatches++;
      last_dphi_mismatch = cycles;
      if (upset_target == 0 && dphi_mismatches < 5)
        $display("  dphi %0d against running sum %0d at cycle %0d", dut.core.u_cancel.dphi, model_dphi, cycles);
    end
    if (clipped_seen != clip_product(model_product)) begin
      clip_mismatches++;
      last_clip_mismatch = cycles;
    end
    if (dut.core.code != model_code)
      code_mismatches++;
    if (upset_cycle >= 0 && cycles > upset_cycle + 4) begin
      code_difference_sum += dut.core.code - model_code;
      if (code_difference_sum > code_difference_max) code_difference_max = code_difference_sum;
      if (-code_difference_sum > code_difference_max) code_difference_max = -code_difference_sum;
    end
  endtask

  // Ideal divider
  // Each edge comes p x Tvco after the last one, so the bench closes the ratio loop, and sits on the reference grid plus the divider's own phase.
  initial begin : divider
    real t_edge;
    int p_latched;
    bit reset_before;
    longint aligned_word;
    forever begin
      wait (run_div);
      ref_index = int'($realtime / T_REF) + 1;
      while (run_div) begin
        t_edge = ref_index * T_REF + T_PFD + (anchored ? real'(phase_next + lag) / real'(ONE) * t_vco : 0.0);
        #(t_edge - $realtime);
        phase = phase_next;
        p_latched = ratio;
        reset_before = !dut.core.rst_div_n;
        last_code = dut.core.code;
        model_sample();
        edges++;
        clk_div = 1'b1;
        word_history[edges % 16] = longint'(n_int) * ONE + frac;
        #0.001;
        model_advance(reset_before);
        dphi_history[edges % 8] = dut.core.u_cancel.dphi;
        if (anchored) begin
          cycles++;
          if (cycles > settle) begin
            ratio_sum += p_latched;
            ratio_count++;
            if (p_latched < ratio_min) ratio_min = p_latched;
            if (p_latched > ratio_max) ratio_max = p_latched;
          end
        end
        if (reset_before && dut.core.rst_div_n) begin
          anchored = 1;
          cycles = 0;
          ratio_sum = 0;
          ratio_count = 0;
          phase = 0;
          phase_max = 0;
        end
        if (anchored) begin
          aligned_word = word_history[(edges - RATIO_LATENCY + 16) % 16];
          phase_next = phase + longint'(p_latched) * ONE - aligned_word;

          // Check the ratio range
          if (p_latched < 7 || p_latched > 19) begin
            ratio_range_fails++;
            if (ratio_range_fails < 5)
              $display("  ratio %0d at cycle %0d", p_latched, cycles);
          end

          // Hold N once the word and the two after it are integer
          if (aligned_word % ONE == 0 && word_history[(edges - RATIO_LATENCY + 17) % 16] % ONE == 0
              && word_history[(edges - RATIO_LATENCY + 18) % 16] % ONE == 0 && p_latched != aligned_word / ONE) begin
            settle_fails++;
            if (settle_fails < 5)
              $display("  ratio %0d on integer word %0d at cycle %0d", p_latched, aligned_word / ONE, cycles);
          end

          // Compare dphi with the phase of the presented ratios
          // dphi stored after edge k - 3 belongs to divider edge k + 1.
          if (cycles > 10 && !(upset_cycle >= 0 && cycles >= upset_cycle && cycles <= upset_cycle + 6)
              && dphi_history[(edges - 3 + 8) % 8] != phase_next + lag) begin
            phase_fails++;
            if (upset_target == 0 && phase_fails < 5)
              $display("  dphi %0d against divider phase %0d at cycle %0d",
                       dphi_history[(edges - 3 + 8) % 8], phase_next + lag, cycles);
          end
        end
        if (cycles > settle && phase_next + lag > phase_max) phase_max = phase_next + lag;
        if (cycles > settle && -(phase_next + lag) > phase_max) phase_max = -(phase_next + lag);
        if (anchored)
          model_compare();

        // Store a wrong value for one cycle
        // The forced value is held until the next edge, as if a late path had been captured.
        if (anchored && cycles == upset_cycle) begin
          case (upset_target)
            1: begin
              upset_dphi = dut.core.u_cancel.dphi + 23'(ONE);
              force dut.core.u_cancel.dphi = upset_dphi;
            end
            2: begin
              upset_sum1 = dut.core.u_mash.sum1_delay1 ^ 20'h80000;
              force dut.core.u_mash.sum1_delay1 = upset_sum1;
            end
            default: ;
          endcase
        end
        #(3.0 * t_vco - 0.001);
        if (anchored && cycles == upset_cycle) begin
          release dut.core.u_cancel.dphi;
          release dut.core.u_mash.sum1_delay1;
        end
        clk_div = 1'b0;
        ref_index++;
      end
    end
  end

  // Enable checks
  int  pointer_model;
  int  code_fails, pointer_fails, count_fails, range_fails;
  int  samples;
  real error_sum;
  real window [64];
  real window_sum;
  real window_max;
  int  code_min, code_max;
  real gain_ref;

  always @(negedge clk_ref) begin
    int units, code_seen;
    real reference, error;
    #0.1;
    if (run_div && anchored && cycles >= 1) begin
      units = count_ones(enable);
      code_seen = units - 16;
      if (code_seen < code_min) code_min = code_seen;
      if (code_seen > code_max) code_max = code_seen;
      if (code_seen < -16 || code_seen > 16) range_fails++;
      if (units != 16 + last_code) count_fails++;
      if (enable !== rotate_units(units, pointer_model)) pointer_fails++;
      pointer_model = (pointer_model + units) % 32;

      // Compare with 8 c g dphi of the next divider edge
      if (check_codes && cycles >= settle && !(upset_cycle >= 0 && cycles >= upset_cycle && cycles <= upset_cycle + 6)) begin
        reference = 8.0 * gain_ref * real'(phase_next + lag) / real'(ONE);
        if (!cancel_en) reference = 0.0;
        if (reference > 14.999) reference = 14.999;
        if (reference < -15.0) reference = -15.0;
        error = code_seen - reference;
        if (error > 2.02 || error < -2.02) begin
          code_fails++;
          if (code_fails < 5)
            $display("  code %0d against %f at cycle %0d", code_seen, reference, cycles);
        end
        error_sum += error;
        window_sum += error - window[samples % 64];
        window[samples % 64] = error;
        samples++;
        if (samples > 64 && (window_sum > window_max || -window_sum > window_max))
          window_max = window_sum > 0 ? window_sum : -window_sum;
      end
    end
  end

  // Reset and release mid-cycle
  task automatic start_word(input int n, input longint f_word, input int g, input bit enabled);
    real nf;
    n_int = 5'(n);
    frac = 20'(f_word);
    gain = 8'(g);
    cancel_en = enabled;
    nf = n + real'(f_word) / real'(ONE);
    t_vco = T_REF / nf;
    lag = RESET_LAG * f_word;
    gain_ref = $floor(real'(n) / nf * 4096.0) / 4096.0 * g / 256.0;

    rst_n = 1'b0;
    anchored = 0;
    cycles = 0;
    phase = 0;
    phase_next = 0;
    ratio_min = 99;
    ratio_max = 0;
    pointer_model = 0;
    code_fails = 0; pointer_fails = 0; count_fails = 0; range_fails = 0;
    samples = 0; error_sum = 0.0; window_sum = 0.0; window_max = 0.0;
    code_min = 99; code_max = -99;
    foreach (window[i]) window[i] = 0.0;
    dphi_mismatches = 0; clip_mismatches = 0; code_mismatches = 0;
    last_dphi_mismatch = -1; last_clip_mismatch = -1;
    code_difference_sum = 0; code_difference_max = 0;
    ratio_range_fails = 0; phase_fails = 0; settle_fails = 0;
    run_div = 1;
    #(10 * T_REF + 7.0);
    rst_n = 1'b1;
  endtask

  // Check the datapath against the running-sum model
  task automatic check_model;
    $display("  against the running-sum model: dphi %0d, clipped code %0d, code %0d mismatches (last %0d, %0d)",
             dphi_mismatches, clip_mismatches, code_mismatches, last_dphi_mismatch, last_clip_mismatch);
    if (upset_target == 0) begin
      check(dphi_mismatches == 0, "dphi equals the running sum");
      check(clip_mismatches == 0, "clipped code equals the running-sum model");
      check(code_mismatches == 0, "code equals the running-sum model");
    end else begin
      $display("  upset at cycle %0d, code difference sum within %0d after it", upset_cycle, code_difference_max);
      check(clip_mismatches > 0, "upset reaches the clipped code");
      check(last_dphi_mismatch <= upset_cycle + 3, "dphi returns to the running sum within three cycles");
      check(last_clip_mismatch <= upset_cycle + 3, "clipped code returns to the model within three cycles");
      check(code_difference_max < 4, "code difference after the upset carries no charge");
    end
    check(ratio_range_fails == 0, "every presented ratio within 7 to 19");
    check(phase_fails == 0, "dphi equals the phase of the presented ratios");
    check(settle_fails == 0, "ratio equals N on an integer word");
    check(count_fails == 0, "units equal 16 + code");
    check(pointer_fails == 0, "pointer advances by units used");
  endtask

  // One word
  task automatic run_word(input int n, input longint f_word, input int g, input bit enabled, input int count);
    real nf, mean_ratio, mean_error;
    nf = n + real'(f_word) / real'(ONE);
    $display("running N.f %9.6f, g %0d, cancel %0d, %0d cycles", nf, g, enabled, count);
    start_word(n, f_word, g, enabled);

    wait (anchored && cycles >= count);
    @(negedge clk_ref);
    #1;
    mean_ratio = real'(ratio_sum) / ratio_count;
    mean_error = samples > 0 ? error_sum / samples : 1.0;
    $display("N.f %9.6f g %3d cancel %0d: ratio %0d to %0d, mean %10.7f (error %.2e), code %0d to %0d, |dphi| max %.3f, mean code error %.4f, 64-cycle sum %.3f",
             nf, g, enabled, ratio_min, ratio_max, mean_ratio, mean_ratio - nf, code_min, code_max,
             real'(phase_max) / real'(ONE), mean_error, window_max);

    check(mean_ratio - nf < 4.0 / ratio_count && nf - mean_ratio < 4.0 / ratio_count, "mean ratio");
    check(ratio_min >= n - 3 && ratio_max <= n + 4, "ratio within N - 3 to N + 4");
    if (f_word == 0)
      check(ratio_min == n && ratio_max == n, "ratio fixed at N on an integer word");
    check(phase_max < 2 * ONE, "dphi bounded by 2");
    check(range_fails == 0 && code_min >= -16 && code_max <= 16, "code within -16 to +16");
    check(code_fails == 0, "code follows 8 c g dphi within the correction range");
    check(mean_error < 0.01 && mean_error > -0.01, "mean code error");
    check(window_max < 3.0, "shaped code error");
    if (!enabled)
      check(code_min == 0 && code_max == 0, "cancel off gives code 0");
    check_model();
    run_div = 0;
    #(2 * T_REF);
  endtask

  // Alternate two words while running
  // The gap between writes steps through 1 to 37 divider cycles, so each write meets the modulator at a different state and pipeline offset.
  task automatic run_toggle(input int n_a, input longint f_a, input int n_b, input longint f_b, input int writes);
    int gap;
    $display("alternating N.f %9.6f and %9.6f, %0d writes", n_a + real'(f_a) / ONE, n_b + real'(f_b) / ONE, writes);
    check_codes = 0;
    start_word(n_a, f_a, 177, 1);
    wait (anchored && cycles >= settle);

    for (int i = 0; i < writes; i++) begin
      gap = 1 + (i * 7) % 37;
      repeat (gap) @(posedge clk_div);
      #1;
      if (i % 2 == 0) begin
        n_int = 5'(n_b);
        frac = 20'(f_b);
      end else begin
        n_int = 5'(n_a);
        frac = 20'(f_a);
      end
    end
    repeat (settle) @(posedge clk_div);
    @(negedge clk_ref);
    #1;
    $display("alternating N.f: ratio %0d to %0d over %0d cycles, %0d ratios outside 7 to 19, %0d phase mismatches, %0d unsettled integer ratios",
             ratio_min, ratio_max, cycles, ratio_range_fails, phase_fails, settle_fails);
    check_model();
    check_codes = 1;
    run_div = 0;
    #(2 * T_REF);
  endtask

  // Reset state
  task automatic check_reset;
    rst_n = 1'b0;
    #1;
    check(ratio == n_int, "reset ratio is n_int");
    check(enable == 32'h0000_ffff, "reset enables 16 units");
    check(dout[40:37] == n_int - 1, "pump code is n_int - 1");
    check(dout[44:41] == band_in, "band follows band_in");
    check(dout[47:45] == 3'b000, "spare outputs zero");
    check(^dout !== 1'bx, "no unknown output in reset");
  endtask

  initial begin
    int long_run;
    long_run = 50000;
    if ($value$plusargs("cycles=%d", long_run))
      $display("cycles a word: %0d", long_run);

    #1;
    rst_n = 1'b0;
    seen_reset = 1;
    #5;
    check_reset();

    run_word(10, 1049, 177, 1, long_run);      // 10.001
    run_word(10, 262144, 177, 1, long_run);    // 10.25
    run_word(12, 524288, 177, 1, long_run);    // 12.5
    run_word(15, 1017119, 177, 1, long_run);   // 15.97
    run_word(15, 1038090, 177, 1, long_run);   // 15.99
    run_word(15, 1047528, 177, 1, long_run);   // 15.999
    run_word(10, 1049, 255, 1, long_run / 2);
    run_word(15, 1047528, 255, 1, long_run / 2);
    run_word(12, 524288, 177, 0, long_run / 10);
    run_word(13, 0, 177, 1, long_run / 10);
    run_word(16, 0, 177, 1, long_run / 10);

    // Writes across an integer
    run_toggle(15, 1047528, 16, 0, 200);       // 15.999 and 16.0
    run_toggle(10, 1049, 10, 0, 200);          // 10.001 and 10.0
    run_toggle(15, 1047528, 10, 1049, 200);    // 15.999 and 10.001

    // Upsets at 10.05
    upset_cycle = long_run / 20;
    upset_target = 1;
    run_word(10, 52429, 177, 1, long_run / 10);
    upset_target = 2;
    run_word(10, 52429, 177, 1, long_run / 10);
    upset_target = 0;
    upset_cycle = -1;
    check_reset();

    check(unknown_outputs == 0, "no unknown output after reset");
    $display("unknown outputs: %0d", unknown_outputs);
    report();
    $finish;
  end

endmodule
