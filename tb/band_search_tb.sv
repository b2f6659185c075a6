// Band search testbench
`timescale 1ns/1ps

module band_search_tb;

  localparam real T_REF = 20.0;
  localparam real VMID = 0.9;
  localparam real WINDOW_LOW = 0.5;
  localparam real WINDOW_HIGH = 1.3;
  localparam real PRESET_TAU = 600.0;
  localparam int  HOLD_RANGE = 17;
  localparam int  SEARCH_CYCLES = 192 + 5 * (4 + 33 + 2) + 30;

  // Oscillator bands at tt
  // Middle frequency (vctrl = vmid) in MHz and span over the control window as a fraction of it. Adjacent bands overlap by 10 to 40 % of the narrower span.
  real middle_tt [16] = '{354.84, 400.76, 440.20, 473.91, 528.15, 576.47, 649.61, 707.82,
                          784.28, 845.41, 942.54, 1043.89, 1144.42, 1275.39, 1383.26, 1558.77};
  real span [16] = '{0.14, 0.13, 0.12, 0.12, 0.13, 0.12, 0.14, 0.12,
                     0.13, 0.12, 0.12, 0.14, 0.12, 0.13, 0.12, 0.14};

  logic        clk_ref = 1'b0;
  logic        clk_div = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [4:0]  n_int = 5'd10;
  logic [19:0] frac = '0;
  logic        preset_before = 1'b0;

  wire [3:0]  band;
  wire        busy, done, fail, preset, clear, window_off;
  wire [17:0] kept_measure;
  wire        hold_divider, own_divider;
  wire [4:0]  divider_ratio;

  band_search #(.HOLD_RANGE (HOLD_RANGE)) dut (
    .clk (clk_ref), .rst_n (rst_n),
    .start (start), .n_int (n_int), .frac (frac), .preset_held (preset_before), .release_divider (1'b1), .clk_div (clk_div),
    .band (band), .busy (busy), .done (done), .fail (fail), .kept_measure (kept_measure),
    .hold_divider (hold_divider), .own_divider (own_divider), .divider_ratio (divider_ratio),
    .preset (preset), .clear (clear), .window_off (window_off)
  );

  `include "check.svh"

  // Band edges at a corner
  real scale = 1.0;

  function automatic real band_low(input int b);
    return scale * middle_tt[b] * (1.0 - span[b] / 2.0);
  endfunction

  function automatic real band_high(input int b);
    return scale * middle_tt[b] * (1.0 + span[b] / 2.0);
  endfunction

  function automatic real middle(input int b);
    return scale * middle_tt[b];
  endfunction

  // Reference clock
  always #(T_REF / 2) clk_ref = !clk_ref;

  // Oscillator and divider
  // vctrl relaxes to vmid while preset is asserted, as the filter does through R1 and C1 and the preset switch, and otherwise stays where the last lock left it.
  // The search must count only once vctrl has reached vmid, so every divider edge inside a count window (state 3) is checked.
  // The divider stops while held and its first edge comes at the ring's next edge after the release, which this model places from the ring's running phase.
  real vctrl = 0.0;
  int  unsettled_edges = 0;
  real last_update = 0.0;
  real frequency;
  real next_edge;
  real period;
  int  divide_by;

  function automatic real ring_frequency();
    return middle_tt[band] * scale * (1.0 + span[band] * (vctrl - VMID) / (WINDOW_HIGH - WINDOW_LOW));
  endfunction

  task automatic relax;
    if (preset === 1'b1 || preset_before)
      vctrl = VMID + (vctrl - VMID) * $exp(-($realtime - last_update) / PRESET_TAU);
    last_update = $realtime;
  endtask

  always begin
    if ($isunknown(band) || hold_divider !== 1'b0)
      @(band or hold_divider);
    if (!$isunknown(band) && hold_divider === 1'b0) begin
      relax();
      frequency = ring_frequency();
      next_edge = 1000.0 / frequency * ($ceil($realtime * frequency / 1000.0 + 1e-9) - $realtime * frequency / 1000.0);
      fork : first_edge
        #(next_edge);
        wait (hold_divider !== 1'b0);
      join_any
      disable first_edge;
      while (hold_divider === 1'b0) begin
        divide_by = own_divider ? divider_ratio : n_int;
        clk_div = 1'b1;
        relax();
        if (dut.state == 3'd3 && (vctrl - VMID > 0.002 || VMID - vctrl > 0.002))
          unsettled_edges++;
        frequency = ring_frequency();
        period = 1000.0 * divide_by / frequency;
        fork : high_phase
          #(period / 2.0);
          wait (hold_divider !== 1'b0);
        join_any
        disable high_phase;
        clk_div = 1'b0;
        fork : low_phase
          #(period / 2.0);
          wait (hold_divider !== 1'b0);
        join_any
        disable low_phase;
      end
    end
  end

  // Idle outputs follow busy
  int idle_errors = 0;

  always @(posedge clk_ref) begin
    #1;
    if (rst_n && (preset !== busy || clear !== busy || window_off !== busy || (^{band, busy, done, fail}) === 1'bx))
      idle_errors++;
  end

  // The search ratio may change only while the divider is held
  int ratio_moves = 0;

  always @(divider_ratio or own_divider)
    if (rst_n === 1'b1 && hold_divider !== 1'b1)
      ratio_moves++;

  // Count windows opened since a mark
  int windows = 0;

  always @(posedge clk_ref)
    if (dut.state == 3'd2 && dut.wait_count == 0)
      windows++;

  // Search one target
  int searches = 0;

  task automatic search(input real target_mhz, input int expected_band, input int expected_fail, input string label);
    real    ratio = target_mhz / 50.0;
    int     cycles = 0;
    bit     any_holds = 0;
    bit     holds;
    int     n = $floor(ratio);

    n_int = 5'(n);
    frac = 20'($rtoi((ratio - n) * 1048576.0));
    for (int b = 0; b < 16; b++)
      if (band_low(b) <= target_mhz && target_mhz <= band_high(b))
        any_holds = 1;

    @(negedge clk_ref);
    start = 1'b1;
    @(negedge clk_ref);
    start = 1'b0;
    while (!done && cycles < SEARCH_CYCLES) begin
      @(negedge clk_ref);
      cycles++;
    end
    searches++;

    holds = band_low(band) <= target_mhz && target_mhz <= band_high(band);
    $display("  %-26s %8.2f MHz (N.f %0d + %0d/2^20): band %2d, fail %0d, %s, %0d cycles",
             label, target_mhz, n_int, frac, band, fail, holds ? "holds" : "misses", cycles);
    check(done, $sformatf("%s: search did not finish", label));
    if (!fail)
      check(holds, $sformatf("%s: band %0d does not hold %.2f MHz", label, band, target_mhz));
    if (!any_holds)
      check(fail, $sformatf("%s: no band holds %.2f MHz but fail is clear", label, target_mhz));
    if (expected_fail >= 0)
      check(fail == expected_fail, $sformatf("%s: fail %0d, expected %0d", label, fail, expected_fail));
    if (expected_band >= 0)
      check(band == expected_band, $sformatf("%s: band %0d, expected %0d", label, band, expected_band));

    // Leave vctrl away from vmid, as a lock would
    vctrl = (searches % 2) ? WINDOW_HIGH - 0.05 : WINDOW_LOW + 0.05;
  endtask

  // Start a search and start it again with another word when the chosen trial's window has opened
  task automatic search_restarted(input real first_mhz, input real second_mhz, input int trial, input int expected_band);
    int  cycles = 0;
    int  n;
    real ratio;

    ratio = first_mhz / 50.0;
    n = $floor(ratio);
    n_int = 5'(n);
    frac = 20'($rtoi((ratio - n) * 1048576.0));
    @(negedge clk_ref);
    start = 1'b1;
    @(negedge clk_ref);
    start = 1'b0;
    windows = 0;
    while (windows <= trial && cycles < SEARCH_CYCLES) begin
      @(negedge clk_ref);
      cycles++;
    end
    repeat (trial + 3) @(negedge clk_ref);

    ratio = second_mhz / 50.0;
    n = $floor(ratio);
    n_int = 5'(n);
    frac = 20'($rtoi((ratio - n) * 1048576.0));
    start = 1'b1;
    @(negedge clk_ref);
    start = 1'b0;
    cycles = 0;
    while (!done && cycles < SEARCH_CYCLES) begin
      @(negedge clk_ref);
      cycles++;
    end
    searches++;
    $display("  %.2f MHz, then %.2f MHz in trial %0d: band %2d, fail %0d, %0d cycles after the second start",
             first_mhz, second_mhz, trial + 1, band, fail, cycles);
    check(done, "restarted search did not finish");
    check(band == expected_band && !fail, $sformatf("restarted search kept band %0d, expected %0d", band, expected_band));
    vctrl = WINDOW_LOW + 0.05;
  endtask

  real boundary;
  real overlap;
  real margin;

  initial begin
    // Reset
    #(3 * T_REF);
    rst_n = 1'b1;
    #(2 * T_REF);
    check(band === 4'd8 && !busy && !fail && !preset && !clear && !window_off, "reset state");

    // Check the table
    $display("band table at tt");
    for (int b = 0; b < 15; b++) begin
      overlap = (band_high(b) - band_low(b + 1))
              / ((band_high(b) - band_low(b) < band_high(b + 1) - band_low(b + 1))
                 ? band_high(b) - band_low(b) : band_high(b + 1) - band_low(b + 1));
      boundary = $sqrt(middle(b) * middle(b + 1));
      margin = band_high(b) / boundary - 1.0;
      $display("  bands %2d and %2d: overlap %4.1f %%, decision point %7.2f MHz, %+5.2f %% inside band %0d",
               b, b + 1, 100.0 * overlap, boundary, 100.0 * margin, b);
      check(overlap >= 0.099 && overlap <= 0.401, $sformatf("overlap of bands %0d and %0d", b, b + 1));
    end

    // Cross every boundary at tt
    // A target 1 % below the decision point must end in the lower band and 1 % above it in the upper one.
    // Targets 1 % outside each overlap are held by one band only.
    $display("boundaries at tt");
    scale = 1.0;
    for (int b = 0; b < 15; b++) begin
      boundary = $sqrt(middle(b) * middle(b + 1));
      search(boundary * 0.99, b, 0, $sformatf("below decision %0d|%0d", b, b + 1));
      search(boundary * 1.01, b + 1, 0, $sformatf("above decision %0d|%0d", b, b + 1));
      search(band_high(b) * 1.01, b + 1, 0, $sformatf("above top of %0d", b));
      search(band_low(b + 1) * 0.99, b, 0, $sformatf("below bottom of %0d", b + 1));
    end

    // Ends of the range at tt
    $display("range ends at tt");
    search(middle(0) * 0.95, 0, 0, "inside band 0");
    search(middle(0) * 0.88, 0, 1, "below band 0");
    search(middle(15) * 1.02, 15, 0, "inside band 15");

    // Sweep the product range at the slow and fast ends
    for (int corner = 0; corner < 2; corner++) begin
      scale = corner ? 1.45 : 0.7;
      $display("product range at %.2f of typical", scale);
      for (int step = 0; step <= 12; step++)
        search(500.0 + 25.0 * step, -1, 0, $sformatf("N.f %.2f", 10.0 + 0.5 * step));
    end

    // Ends beyond the last bands
    scale = 0.7;
    $display("range ends at 0.7 of typical");
    search(middle(15) * 1.05, 15, 0, "inside band 15");
    search(middle(15) * 1.12, 15, 1, "above band 15");
    scale = 1.45;
    $display("range ends at 1.45 of typical");
    search(middle(0) * 0.95, 0, 0, "inside band 0");
    search(middle(0) * 0.88, 0, 1, "below band 0");

    // Every band too slow or too fast for the product range
    $display("no band holds the target");
    scale = 0.45;
    search(800.0, 15, 1, "N.f 16.0, bands at 0.45");
    scale = 2.5;
    search(500.0, 0, 1, "N.f 10.0, bands at 2.5");

    // Search for the trim, then for N.f
    $display("trim target, then N.f");
    scale = 1.0;
    // The band for N = 12 tops out below 645 MHz, so the trim band cannot serve N.f = 12.9.
    search(600.0, 5, 0, "trim N = 12");
    check(band_high(band) < 645.0, "the trim band must not hold N.f 12.9 in this case");
    search(645.0, 6, 0, "N.f 12.9");

    // A new word at each trial restarts the search
    $display("new word during the search");
    for (int trial = 0; trial < 4; trial++) begin
      search_restarted(625.0, 775.0, trial, 8);
      search_restarted(775.0, 525.0, trial, 4);
    end

    // With the filter already preset only the settling of each band is waited for
    relax();
    preset_before = 1'b1;
    repeat (200) @(negedge clk_ref);
    $display("filter preset before the start");
    search(645.0, 6, 0, "N.f 12.9, preset held");
    preset_before = 1'b0;

    $display("search ratio moves while the divider runs: %0d", ratio_moves);
    check(ratio_moves == 0, "the search ratio must change only while the divider is held");
    $display("idle output errors: %0d", idle_errors);
    check(idle_errors == 0, "preset, clear and window_off must follow busy");
    $display("divider edges counted with vctrl more than 2 mV from vmid: %0d", unsettled_edges);
    check(unsettled_edges == 0, "count windows must open after vctrl has settled");
    $display("searches: %0d", searches);
    report();
    $finish;
  end

endmodule
