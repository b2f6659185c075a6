// Trim testbench
`timescale 1ns/1ps

module trim_tb;

  localparam int HISTORY = 256;

  logic       rst_n = 1'b1;
  logic       run = 1'b0;
  logic       clear = 1'b1;
  logic       wen = 1'b0;
  logic [4:0] n_int = 5'd12;
  logic [3:0] pump_code = 4'd11;
  logic [3:0] band = 4'd5;
  logic [7:0] gain_start = 8'd177;

  wire              clk_ref, clk_div, sample, up, dn, win;
  wire [7:0]        gain;
  wire signed [8:0] offset;
  wire              dither, active, done, fail;
  wire [4:0]        ratio;
  wire [31:0]       enable;
  wire              small_phase;

  trim dut (
    .clk (clk_div), .rst_n (rst_n), .run (run), .gain_start (gain_start), .sample (sample),
    .gain (gain), .offset (offset), .dither (dither), .active (active), .done (done), .fail (fail)
  );

  datapath u_datapath (
    .clk_div (clk_div), .clk_ref (clk_ref), .rst_n (rst_n),
    .cancel_en (1'b0), .cancel_force (active), .n_int (n_int), .frac (20'd0), .pump_code (pump_code),
    .gain (gain), .offset (offset), .dither (dither),
    .ratio_offset (4'sd0), .ratio_offset_valid (1'b0), .phase_offset (23'sd0),
    .ratio (ratio), .enable (enable), .small_phase (small_phase), .kept_phase ()
  );

  // Lock detector, enabled with the closed loop
  wire lock, loss, slip;

  lock_detect u_lock (
    .clk (clk_ref), .rst_n (rst_n), .enable (!clear), .win (win), .up (up), .dn (dn), .judge (small_phase), .clk_div (clk_div),
    .lock (lock), .loss (loss), .slip (slip)
  );

  cycle_loop model (
    .ratio (ratio), .enable (enable), .pump_code (pump_code), .band (band),
    .clear (clear), .wen (wen), .rstb (1'b1), .preset (clear),
    .clk_ref (clk_ref), .clk_div (clk_div), .sample (sample), .up (up), .dn (dn), .win (win)
  );

  `include "check.svh"

  // Dither of every edge and comparison
  // In integer mode the divider's shift in VCO periods is the running sum of p - N, so each edge's dither is known from the ratios that it latched.
  int edges = 0;
  int shift = 0;
  int edge_shift [HISTORY];
  int edge_comparison [HISTORY];
  int comparison_shift [HISTORY];
  int captured [HISTORY];

  always @(posedge clk_div) begin
    edge_shift[edges % HISTORY] = shift;
    captured[edges % HISTORY] = model.sample_index;
    shift = shift + (int'(ratio) - int'(n_int));
    edges++;
  end

  always @(model.comparisons) begin
    edge_comparison[(edges - 1) % HISTORY] = model.last_index;
    comparison_shift[model.last_index % HISTORY] = edge_shift[(edges - 1) % HISTORY];
  end

  // Watch the trim cycle by cycle
  int  misaligned = 0;
  int  dithered_used = 0;
  int  clean_samples = 0;
  int  outside_window = 0;
  int  outside_run = 0;
  int  longest_outside = 0;
  int  losses = 0;
  int  code_low = 0;
  int  code_high = 0;
  int  ratio_low = 99;
  int  ratio_high = 0;
  real servo_error_sum = 0.0;
  int  servo_error_count = 0;
  bit  watching = 0;

  always @(posedge clk_div) begin
    int nominal;
    if (watching && edges > 8) begin
      // The sample in the synchroniser's second stage belongs to the comparison of edge m - 3
      nominal = edge_comparison[(edges - 4) % HISTORY];
      if (dut.state == dut.GAIN_RUN) begin
        if (dut.history[dut.SAMPLE_DELAY] != (comparison_shift[nominal % HISTORY] != 0))
          misaligned++;
        if (dut.sample_clean) begin
          clean_samples++;
          if (comparison_shift[captured[(edges - 3) % HISTORY] % HISTORY] != 0)
            dithered_used++;
        end
      end
      if (int'(ratio) < ratio_low) ratio_low = ratio;
      if (int'(ratio) > ratio_high) ratio_high = ratio;
    end
  end

  always @(posedge clk_ref)
    if (watching && (loss || !lock))
      losses++;

  always @(model.comparisons) begin
    if (watching) begin
      if (model.last_error > model.window / 2 || model.last_error < -model.window / 2) begin
        outside_window++;
        outside_run++;
        if (outside_run > longest_outside) longest_outside = outside_run;
      end else begin
        outside_run = 0;
      end
      if (model.last_code < code_low) code_low = model.last_code;
      if (model.last_code > code_high) code_high = model.last_code;
      if (dut.state == dut.OFFSET_MEASURE && comparison_shift[model.last_index % HISTORY] == 0) begin
        servo_error_sum += model.last_error;
        servo_error_count++;
      end
    end
  end

  // Keep the offset and error of the servo's last measuring block
  real servo_error;
  int  servo_offset = 0;

  always @(dut.state)
    if (dut.state == dut.GAIN_RUN || dut.state == dut.FINISH)
      servo_offset = offset;

  always @(dut.state)
    if (dut.state == dut.OFFSET_WAIT && servo_error_count > 0) begin
      servo_error = servo_error_sum / servo_error_count;
      servo_error_sum = 0.0;
      servo_error_count = 0;
    end else if (dut.state == dut.GAIN_RUN && servo_error_count > 0) begin
      servo_error = servo_error_sum / servo_error_count;
    end

  function automatic int band_for(input real f_mhz);
    for (int b = 0; b < 16; b++)
      if (f_mhz >= model.band_low(b) && f_mhz <= model.band_high(b))
        return b;
    return 8;
  endfunction

  // Run one trim against the model
  task automatic trim_case(input string label, input int n, input real window, input real threshold,
                           input real static_charge, input bit fail_expected);
    real target;
    int  cycles;
    int  gain_servo;

    $display("%s: N = %0d, window %.2f ns, sampler threshold %.0f ps, static charge %.0f fC",
             label, n, window, threshold * 1000.0, static_charge);
    rst_n = 1'b0;
    run = 1'b0;
    clear = 1'b1;
    wen = 1'b0;
    watching = 0;
    n_int = 5'(n);
    pump_code = 4'(n - 1);
    band = 4'(band_for(n * 50.0));
    model.window = window;
    model.threshold = threshold;
    model.static_charge = static_charge;
    model.n_target = n;
    repeat (4) @(posedge clk_ref);
    #3 rst_n = 1'b1;

    // Close the loop and let it settle
    repeat (8) @(posedge clk_ref);
    @(negedge clk_ref);
    clear = 1'b0;
    wen = 1'b1;
    repeat (300) @(posedge clk_ref);
    shift = 0;
    ratio_low = 99;
    ratio_high = 0;
    code_low = 0;
    code_high = 0;
    misaligned = 0;
    dithered_used = 0;
    clean_samples = 0;
    outside_window = 0;
    outside_run = 0;
    longest_outside = 0;
    losses = 0;
    servo_error = 0.0;
    servo_offset = 0;
    servo_error_sum = 0.0;
    servo_error_count = 0;
    watching = 1;

    // Trim
    @(negedge clk_div);
    run = 1'b1;
    cycles = 0;
    gain_servo = -1;
    while (!done && cycles < 9000) begin
      @(posedge clk_div);
      cycles++;
      if (gain_servo < 0 && dut.state == dut.GAIN_RUN)
        gain_servo = cycles;
    end
    watching = 0;
    target = 256.0 * 10.0 * model.t_ref / (8.0 * model.unit_current * window);
    $display("  done after %0d cycles, servo ended after %0d: g = %0d (fitted %.1f, %.1f %%), offset %0d/64 code at the end of the servo, fail %0d",
             cycles, gain_servo, gain, target, 100.0 * (gain - target) / target, servo_offset, fail);
    if (gain_servo < 0)
      check(servo_offset == 255 || servo_offset == -256, {label, ": servo stops at the end of its range"});
    $display("  lock point %.1f ps from the threshold after the servo, %0d clean samples, %0d misaligned dither bits, %0d dithered samples used",
             1000.0 * (servo_error - threshold), clean_samples, misaligned, dithered_used);
    $display("  ratio %0d to %0d, code %0d to %0d, %0d comparisons outside the window, at most %0d in a row, %0d cycles without lock",
             ratio_low, ratio_high, code_low, code_high, outside_window, longest_outside, losses);

    check(done, {label, ": trim finishes"});
    check(fail == fail_expected, {label, fail_expected ? ": fail flag set" : ": no fail flag"});
    if (!fail_expected) begin
      check(gain >= target * 0.95 && gain <= target * 1.05, {label, ": g within 5 % of the fitted value"});
      check(servo_error - threshold < 0.015 && threshold - servo_error < 0.015, {label, ": servo leaves the lock point on the threshold"});
    end
    check(ratio_low >= n - 1 && ratio_high <= n + 1, {label, ": ratio within N - 1 to N + 1"});
    check(code_low >= -16 && code_high <= 16, {label, ": code within -16 to +16"});
    check(losses == 0, {label, ": lock held through the trim"});
    check(misaligned == 0, {label, ": dither bit aligned with its comparison"});
    check(dithered_used == 0, {label, ": no dithered sample used"});
    check(!active && offset == 0 && dither == 0, {label, ": offset and dither cleared after the trim"});
  endtask

  // Unknown outputs after reset
  int unknown_outputs = 0;

  always @(posedge clk_div) begin
    #0.1;
    if (rst_n && (^{gain, offset, dither, active, done, fail}) === 1'bx)
      unknown_outputs++;
  end

  initial begin
    trim_case("window 5 ns", 12, 5.0, 0.1, 20.0, 0);
    trim_case("window 3.75 ns", 10, 3.75, 0.1, -20.0, 0);
    trim_case("window 6.25 ns", 16, 6.25, -0.1, 10.0, 0);
    trim_case("window 6.25 ns at N = 10", 10, 6.25, 0.1, 0.0, 0);
    trim_case("window 3 ns, g out of range", 12, 3.0, 0.1, 0.0, 1);
    trim_case("static charge beyond the offset range", 12, 5.0, 0.1, 250.0, 1);
    $display("unknown outputs: %0d", unknown_outputs);
    check(unknown_outputs == 0, "no unknown output after reset");
    report();
    $finish;
  end

endmodule
