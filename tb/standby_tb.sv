// Standby sequencer testbench
`timescale 1ns/1ps

module standby_tb;

  localparam real T_REF = 20.0;
  localparam int  PUMP_CYCLES = 8;
  localparam int  CONNECT_CYCLES = 4;
  localparam int  RESTORE_STEP = 128;
  localparam int  SKIP_CYCLES = 3;
  localparam real ONE = 1048576.0;
  localparam real SLACK = 0.05;

  logic               clk_ref = 1'b0;
  logic               ref_pfd = 1'b0;
  logic               rst_n = 1'b1;
  logic               request = 1'b1;
  logic signed [22:0] dphi = '0;
  logic        [4:0]  first_ratio = 5'd12;

  wire               pump_en, vco_en, rstb, clear, window_off, iso, isob, running;
  wire signed [3:0]  ratio_offset;
  wire               ratio_offset_valid;
  wire signed [22:0] dphi_offset;

  standby #(.PUMP_CYCLES (PUMP_CYCLES), .CONNECT_CYCLES (CONNECT_CYCLES), .RESTORE_STEP (RESTORE_STEP),
            .SKIP_CYCLES (SKIP_CYCLES)) dut (
    .clk (clk_ref), .rst_n (rst_n), .ref_pfd (ref_pfd), .request (request), .dphi (dphi), .first_ratio (first_ratio),
    .pump_en (pump_en), .vco_en (vco_en), .rstb (rstb), .clear (clear), .window_off (window_off),
    .iso (iso), .isob (isob), .running (running),
    .ratio_offset (ratio_offset), .ratio_offset_valid (ratio_offset_valid), .dphi_offset (dphi_offset)
  );

  `include "check.svh"

  function automatic bit near(input real a, input real b);
    return a - b < SLACK && b - a < SLACK;
  endfunction

  // Time within the reference cycle
  // clk_ref falls at phase 0 and rises at phase 10 ns, and ref_pfd follows each edge by pfd_delay.
  function automatic real phase_of(input real t);
    return t - T_REF * $floor(t / T_REF + 1e-6);
  endfunction

  // Reference and its delayed copy
  real pfd_delay = 2.5;

  always begin
    #(T_REF / 2) clk_ref = 1'b1;
    #(T_REF / 2) clk_ref = 1'b0;
  end

  always @(clk_ref) ref_pfd <= #(pfd_delay) clk_ref;

  // Divider model
  // Edges come 0.5 ns after ref_pfd while the divider runs, starting with the edge after the release.
  logic clk_div = 1'b0;
  real  release_time = -1.0;
  real  first_edge = -1.0;
  int   edges_in_reset = 0;

  always @(posedge ref_pfd) begin
    if (rstb === 1'b1 && $realtime > release_time + 1.0) begin
      clk_div <= #0.5 1'b1;
      clk_div <= #6.5 1'b0;
    end
  end

  int   edges_before_release = 0;

  always @(posedge clk_div) begin
    if (rstb !== 1'b1)
      edges_in_reset++;
    if (clear === 1'b1)
      edges_before_release++;
    if (first_edge < 0.0)
      first_edge = $realtime;
  end

  // Invariants
  // Checked at every change of any output and sampled after every clock edge.
  int rule_errors = 0;
  int unknown_bits = 0;
  bit watching = 0;

  wire [35:0] outputs = {pump_en, vco_en, rstb, clear, window_off, iso, isob, running,
                         ratio_offset, ratio_offset_valid, dphi_offset};

  task automatic check_rules(input string where);
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown_bits++;
        if (unknown_bits < 4) $display("unknown output bit %0d at %.2f ns (%s)", i, $realtime, where);
      end
    if ((!rstb && !(clear && window_off)) || vco_en !== rstb || iso !== !isob
        || (!pump_en && !clear) || (iso && !clear) || (clear !== window_off)) begin
      rule_errors++;
      if (rule_errors < 4)
        $display("rule broken at %.2f ns (%s): pump %b vco %b rstb %b clear %b window_off %b iso %b isob %b",
                 $realtime, where, pump_en, vco_en, rstb, clear, window_off, iso, isob);
    end
  endtask

  always @(outputs) if (watching) #0.01 check_rules("change");
  always @(clk_ref or ref_pfd) if (watching) #0.3 check_rules("clock");

  // Edge times of every output
  real t_clear_rise, t_clear_fall, t_window_rise, t_window_fall;
  real t_iso_rise, t_iso_fall, t_isob_rise, t_isob_fall;
  real t_vco_rise, t_vco_fall, t_rstb_rise, t_rstb_fall;
  real t_pump_rise, t_pump_fall, t_valid_rise, t_valid_fall, t_running_rise;

  always @(posedge clear) t_clear_rise = $realtime;
  always @(negedge clear) t_clear_fall = $realtime;
  always @(posedge window_off) t_window_rise = $realtime;
  always @(negedge window_off) t_window_fall = $realtime;
  always @(posedge iso) t_iso_rise = $realtime;
  always @(negedge iso) t_iso_fall = $realtime;
  always @(posedge isob) t_isob_rise = $realtime;
  always @(negedge isob) t_isob_fall = $realtime;
  always @(posedge vco_en) t_vco_rise = $realtime;
  always @(negedge vco_en) t_vco_fall = $realtime;
  always @(posedge rstb) begin
    t_rstb_rise = $realtime;
    release_time = $realtime;
  end
  always @(negedge rstb) t_rstb_fall = $realtime;
  always @(posedge pump_en) t_pump_rise = $realtime;
  always @(negedge pump_en) t_pump_fall = $realtime;
  always @(posedge ratio_offset_valid) t_valid_rise = $realtime;
  always @(negedge ratio_offset_valid) t_valid_fall = $realtime;
  always @(posedge running) t_running_rise = $realtime;

  // Remainder and ratio offset seen by the datapath
  logic signed [3:0]  offset_at_release;
  logic               valid_at_release;
  logic signed [22:0] remainder_at_release;
  logic               valid_at_first_edge;

  always @(posedge rstb) begin
    #0.01;
    offset_at_release = ratio_offset;
    valid_at_release = ratio_offset_valid;
    remainder_at_release = dphi_offset;
  end

  always @(posedge clk_div) begin
    #0.01;
    if ($realtime - first_edge < 0.1)
      valid_at_first_edge = ratio_offset_valid;
  end

  // Restore of the remainder
  // Sampled once a reference cycle while the loop runs; each step must be toward zero and at most RESTORE_STEP.
  int  restore_errors = 0;
  int  restore_cycles = 0;
  logic signed [22:0] previous_offset;

  always @(posedge clk_ref) begin
    #1;
    if (watching && running === 1'b1) begin
      if (previous_offset >= 0 && (dphi_offset > previous_offset || dphi_offset < 0
                                   || previous_offset - dphi_offset > RESTORE_STEP))
        restore_errors++;
      if (previous_offset < 0 && (dphi_offset < previous_offset || dphi_offset > 0
                                  || dphi_offset - previous_offset > RESTORE_STEP))
        restore_errors++;
      if (dphi_offset != 0)
        restore_cycles++;
    end
    previous_offset = dphi_offset;
  end

  // Drive the request at a phase of the reference
  task automatic request_at(input logic level, input real phase);
    @(posedge clk_ref);
    #(phase);
    request = level;
  endtask

  // Round half up
  function automatic int round_phase(input real value);
    return $rtoi($floor(value + 0.5));
  endfunction

  // One standby and wake
  int cycles_done = 0;
  int clamped_wakes = 0;

  task automatic standby_cycle(input real enter_phase, input real wake_phase, input real kept, input int stay,
                               input bit restore_done, input int first);
    real t_request;
    real offset_before;
    int  kept_code;
    int  expected_round;
    int  expected_remainder;
    int  wanted;

    kept_code = $rtoi(kept * ONE);
    dphi = 23'(kept_code);
    first_ratio = 5'(first);

    // Enter
    request_at(1'b1, enter_phase);
    t_request = $realtime;
    repeat (8) @(posedge clk_ref);
    #1;
    check(!vco_en && !rstb && !pump_en && iso && !isob && clear && window_off && !running,
          $sformatf("standby state after entry at %.1f ns", enter_phase));
    check(near(t_clear_rise, t_window_rise), "clear and window_off rise together");
    check(t_clear_rise > t_request + T_REF && t_clear_rise < t_request + 4 * T_REF,
          $sformatf("clear rises %.2f ns after the request", t_clear_rise - t_request));
    check(near(phase_of(t_clear_rise), 0.0), $sformatf("clear rises on a falling clk_ref edge (phase %.2f ns)", phase_of(t_clear_rise)));
    check(near(t_iso_rise - t_clear_rise, T_REF) && near(t_isob_fall, t_iso_rise), "C1 isolated one cycle after clear");
    check(near(t_vco_fall - t_iso_rise, T_REF) && near(t_rstb_fall, t_vco_fall) && near(t_pump_fall, t_vco_fall),
          "ring, divider and pump stopped one cycle after isolation");

    // Stay in standby
    repeat (stay) @(posedge clk_ref);

    // Wake
    offset_before = real'(dphi_offset) / ONE;
    // The first ratio is clamped to 7 to 19, and the remainder keeps what the clamp leaves out
    expected_round = round_phase((kept_code + 524288.0) / ONE - 0.5);
    wanted = first + expected_round;
    if (wanted < 7) wanted = 7;
    if (wanted > 19) wanted = 19;
    if (wanted != first + expected_round)
      clamped_wakes++;
    expected_round = wanted - first;
    expected_remainder = kept_code - expected_round * 1048576;
    first_edge = -1.0;
    edges_before_release = 0;
    request_at(1'b0, wake_phase);
    t_request = $realtime;
    repeat (PUMP_CYCLES + CONNECT_CYCLES + SKIP_CYCLES + 10) @(posedge clk_ref);
    #1;

    check(t_pump_rise > t_request + T_REF && t_pump_rise < t_request + 4 * T_REF, "pump enabled first after the request");
    check(near(t_iso_fall - t_pump_rise, PUMP_CYCLES * T_REF) && near(t_isob_rise, t_iso_fall),
          "C1 reconnected PUMP_CYCLES after the pump");
    check(near(t_vco_rise, t_rstb_rise), "ring and divider released on the same edge");
    check(near(phase_of(t_vco_rise), T_REF / 2 + pfd_delay),
          $sformatf("release on a rising ref_pfd edge (%.3f ns after clk_ref)", phase_of(t_vco_rise) - T_REF / 2));
    check(t_vco_rise - t_iso_fall >= CONNECT_CYCLES * T_REF - SLACK, "release at least CONNECT_CYCLES after C1 reconnected");
    check(near(phase_of(t_clear_fall), pfd_delay) && near(t_clear_fall - t_vco_rise, (SKIP_CYCLES + 0.5) * T_REF)
          && near(t_window_fall, t_clear_fall),
          $sformatf("detector and window released when ref_pfd falls %0d cycles after the release (%.2f ns)", SKIP_CYCLES,
                    t_clear_fall - t_vco_rise));
    check(near(first_edge - t_vco_rise, T_REF + 0.5) && edges_before_release == SKIP_CYCLES,
          $sformatf("%0d divider edges before the detector release", edges_before_release));
    check(valid_at_release && valid_at_first_edge && offset_at_release == expected_round,
          $sformatf("ratio offset %0d at release, expected %0d", offset_at_release, expected_round));
    check(t_valid_fall > first_edge && t_valid_fall < first_edge + T_REF - 2.0,
          $sformatf("ratio offset dropped %.2f ns after the first divider edge", t_valid_fall - first_edge));
    check(remainder_at_release == 23'(expected_remainder),
          $sformatf("remainder %0d at release, expected %0d", remainder_at_release, expected_remainder));
    check(running && t_running_rise > t_clear_fall, "running after the detector release");

    $display("  entry at %4.1f ns, wake at %4.1f ns, dphi %+9.6f (offset before %+9.6f), first ratio %0d: ratio offset %+0d, remainder %+9.6f",
             enter_phase, wake_phase, kept, offset_before, first, offset_at_release, real'(remainder_at_release) / ONE);

    // Let the remainder return to zero
    if (restore_done) begin
      restore_cycles = 0;
      repeat ($rtoi($abs(real'(remainder_at_release)) / RESTORE_STEP) + 100) @(posedge clk_ref);
      #2;
      check(dphi_offset == 0, "remainder restored to zero");
      check(restore_cycles <= $ceil($abs(real'(remainder_at_release)) / RESTORE_STEP) + 1,
            $sformatf("remainder restored in %0d cycles", restore_cycles));
    end
    cycles_done++;
  endtask

  real phases [8] = '{0.5, 2.0, 2.6, 7.3, 10.0, 12.4, 15.1, 19.7};
  real kept_values [12] = '{0.0, 0.3, -0.3, 0.5, -0.5, 0.4999990, -0.5000010, 1.5, -1.5, 1.9, -1.99, 2.0};
  real delays [3] = '{2.5, 1.875, 3.125};
  int  first_ratios [12] = '{12, 7, 19, 7, 19, 8, 18, 19, 7, 18, 8, 19};

  initial begin
    // Reset with the clocks running
    #(3 * T_REF + 3.0);
    rst_n = 1'b0;
    watching = 1;
    #(4 * T_REF);
    check(!vco_en && !rstb && clear && window_off && !pump_en && !iso && isob && !running && !ratio_offset_valid,
          "reset state");
    rst_n = 1'b1;

    // Start up as a wake with nothing kept
    request_at(1'b0, 4.0);
    repeat (PUMP_CYCLES + CONNECT_CYCLES + SKIP_CYCLES + 10) @(posedge clk_ref);
    #1;
    check(running && vco_en && rstb && !clear && !window_off && pump_en && !iso && isob && dphi_offset == 0,
          "running after start-up");
    $display("start-up: released %.2f ns after clk_ref, detector released %.2f ns later",
             phase_of(t_vco_rise) - T_REF / 2, t_clear_fall - t_vco_rise);

    // Standby at every phase and kept value
    for (int d = 0; d < 3; d++) begin
      pfd_delay = delays[d];
      $display("ref_pfd %.3f ns after clk_ref", pfd_delay);
      for (int k = 0; k < 12; k++)
        standby_cycle(phases[k % 8], phases[(k * 3 + 5) % 8], kept_values[k], 20 + 7 * k, d == 0, first_ratios[k]);
    end

    // Standby again while the remainder is being restored
    $display("standby during the restore");
    pfd_delay = 2.5;
    standby_cycle(3.3, 11.1, 0.45, 30, 0, 12);
    repeat (300) @(posedge clk_ref);
    standby_cycle(17.0, 6.0, -1.2, 30, 0, 7);
    standby_cycle(9.0, 1.0, 1.7, 30, 1, 18);

    // Request changes in the middle of a sequence
    $display("request dropped during entry and raised during wake");
    request_at(1'b1, 5.0);
    request_at(1'b0, 5.0);
    repeat (PUMP_CYCLES + CONNECT_CYCLES + SKIP_CYCLES + 14) @(posedge clk_ref);
    #1;
    check(running && vco_en && !clear, "running after a request dropped during entry");
    request_at(1'b1, 5.0);
    repeat (6) @(posedge clk_ref);
    request_at(1'b0, 8.0);
    repeat (4) @(posedge clk_ref);
    request_at(1'b1, 8.0);
    repeat (PUMP_CYCLES + CONNECT_CYCLES + SKIP_CYCLES + 14) @(posedge clk_ref);
    #1;
    check(!running && !vco_en && !rstb && clear && iso && !pump_en, "standby after a request raised during wake");

    $display("standby cycles: %0d", cycles_done);
    $display("wakes whose first ratio was clamped to 7 to 19: %0d", clamped_wakes);
    check(clamped_wakes >= 6, "the clamp of the first ratio ran at both ends");
    $display("frequency step of the restore: %.1f ppm at N.f 10, %.1f ppm at N.f 16",
             1e6 * RESTORE_STEP / ONE / 10.0, 1e6 * RESTORE_STEP / ONE / 16.0);
    check(1e6 * RESTORE_STEP / ONE / 10.0 < 25.0, "restore step well under 100 ppm");
    $display("divider edges while held in reset: %0d", edges_in_reset);
    check(edges_in_reset == 0, "no divider edge while held in reset");
    $display("rule errors: %0d, restore errors: %0d", rule_errors, restore_errors);
    check(rule_errors == 0, "sequencing rules");
    check(restore_errors == 0, "restore steps toward zero");
    $display("unknown outputs: %0d", unknown_bits);
    check(unknown_bits == 0, "no unknown output after reset");
    report();
    $finish;
  end

endmodule
