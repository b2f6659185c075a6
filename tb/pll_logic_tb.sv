// Logic top testbench
`timescale 1ns/1ps

module pll_logic_tb;

  localparam real ONE = 1048576.0;

  // Register port
  logic        rst_n = 1'b1;
  logic        select = 1'b0;
  logic        write = 1'b0;
  logic [2:0]  address = '0;
  logic [31:0] write_data = '0;

  wire        clk_ref, clk_div, sample, up, dn, win;
  wire [47:0] din = {4'd0, win, dn, up, sample, write_data, address, write, select, rst_n, clk_ref, clk_div};
  wire [95:0] dout;

  pll_logic dut (.din (din), .dout (dout));

  wire [4:0]  ratio = dout[4:0];
  wire [31:0] enable = dout[36:5];
  wire [3:0]  pump_code = dout[40:37];
  wire [3:0]  band = dout[44:41];
  wire        clear = dout[45];
  wire        wen = dout[46];
  wire        iso = dout[47];
  wire        isob = dout[48];
  wire        preset = dout[49];
  wire        pump_en = dout[50];
  wire        vco_en = dout[51];
  wire        rstb = dout[52];
  wire [31:0] read_data = dout[84:53];

  cycle_loop model (
    .ratio (ratio), .enable (enable), .pump_code (pump_code), .band (band),
    .clear (clear), .wen (wen), .rstb (rstb), .preset (dout[49]),
    .clk_ref (clk_ref), .clk_div (clk_div), .sample (sample), .up (up), .dn (dn), .win (win)
  );

  `include "check.svh"

  // Register access
  task automatic write_register(input logic [2:0] where, input logic [31:0] value);
    @(negedge clk_ref);
    select = 1'b1;
    write = 1'b1;
    address = where;
    write_data = value;
    @(negedge clk_ref);
    select = 1'b0;
    write = 1'b0;
  endtask

  task automatic read_register(input logic [2:0] where, output logic [31:0] value);
    @(negedge clk_ref);
    select = 1'b1;
    write = 1'b0;
    address = where;
    @(negedge clk_ref);
    select = 1'b0;
    value = read_data;
  endtask

  // Word and mode in use, and the model's ring
  // The ring follows N during the integer-mode trim and N.f otherwise, as a closed loop would.
  real         word = 10.0;
  logic [31:0] mode_now = 32'h00b1_0003;

  always @(posedge clk_ref)
    model.n_target = dut.integer_mode ? $floor(word) : word;

  function automatic logic [31:0] word_bits(input real value);
    int n = $rtoi($floor(value));
    return {7'd0, 5'(n), 20'($rtoi((value - n) * ONE + 0.5))};
  endfunction

  function automatic bit band_holds(input int b, input real f_mhz);
    return f_mhz >= model.band_low(b) && f_mhz <= model.band_high(b);
  endfunction

  // Sequencing rules at every output change
  // A filter preset, an isolated C1 or a stopped pump never meets a released detector or an open window.
  // The divider is held apart from the ring only by the band search and the restore of the band for N.f.
  int rule_errors = 0;
  bit checking = 0;

  always @(dout[52:45]) begin
    #0.01;
    if (checking && rst_n) begin
      if ((preset || iso || !pump_en || !vco_en) && (!clear || wen))
        rule_errors++;
      if (isob !== !iso || (vco_en !== rstb && !(vco_en && (dut.search_hold || dut.restore_hold))))
        rule_errors++;
    end
  end

  // No reference edge meets a released detector while the divider is held
  // After a search the detector is released half a cycle before the reference edge that releases the divider.
  always @(posedge clk_ref) begin
    #0.01;
    if (checking && rst_n && clear === 1'b0 && rstb !== 1'b1)
      rule_errors++;
  end

  // Record what the cold start does
  int  searches = 0;
  int  search_ratio_errors = 0;
  int  trim_ratio_errors = 0;
  int  integer_ratio_errors = 0;
  int  reopenings = 0;
  int  trim_band = -1;
  int  trim_losses = 0;
  bit  ring_running = 0;
  bit  closed_once = 0;

  always @(posedge dut.u_band_search.busy)
    if (checking)
      searches++;

  always @(posedge clear)
    if (checking && closed_once && rstb && !dut.standby_request && trim_band >= 0)
      reopenings++;

  always @(negedge clear)
    if (checking)
      closed_once = 1;

  function automatic int search_ratio(input real value);
    int half = $rtoi($floor(value)) / 2;
    return (half < 7) ? 7 : half;
  endfunction

  always @(posedge clk_div) begin
    if (checking) begin
      if (dut.u_band_search.busy && ratio != search_ratio(word))
        search_ratio_errors++;
      if (dut.state == dut.TRIM_RUN) begin
        if (ratio < $floor(word) - 1 || ratio > $floor(word) + 1)
          trim_ratio_errors++;
        if (trim_band < 0)
          trim_band = band;
      end else if (!preset && dut.integer_sync[1] && dut.u_datapath.rst_div_n && ratio != $floor(word)) begin
        integer_ratio_errors++;
      end
    end
  end

  always @(posedge clk_ref)
    if (checking && dut.state == dut.TRIM_RUN && !dut.lock && dut.u_trim.state != dut.u_trim.IDLE)
      trim_losses++;

  // Watch the closed loop
  int  lock_losses = 0;
  int  code_low = 0;
  int  code_high = 0;
  int  ratio_low = 99;
  int  ratio_high = 0;
  bit  watching = 0;

  always @(posedge clk_ref)
    if (watching && (!dut.lock || dut.u_lock_detect.loss))
      lock_losses++;

  always @(model.comparisons)
    if (watching) begin
      if (model.last_code < code_low) code_low = model.last_code;
      if (model.last_code > code_high) code_high = model.last_code;
    end

  always @(posedge clk_div)
    if (watching) begin
      if (ratio < ratio_low) ratio_low = ratio;
      if (ratio > ratio_high) ratio_high = ratio;
    end

  task automatic watch(input int cycles);
    lock_losses = 0;
    code_low = 0;
    code_high = 0;
    ratio_low = 99;
    ratio_high = 0;
    watching = 1;
    repeat (cycles) @(posedge clk_ref);
    watching = 0;
  endtask

  // Cold start with a word, mode bits and a loop
  task automatic cold_start(input string label, input real value, input logic [31:0] mode, input real window,
                            input bit unlockable_integer, input int searches_expected, output logic [31:0] status);
    int cycles;
    bit band_override = mode[2];
    bit trim_override = mode[8];

    $display("%s: N.f = %.6f, MODE %h, window %.2f ns", label, value, mode, window);
    checking = 0;
    rst_n = 1'b0;
    word = value;
    model.window = window;
    model.threshold = 0.1;
    model.static_charge = 15.0;
    model.unlockable = unlockable_integer;
    repeat (3) @(posedge clk_ref);
    #7 rst_n = 1'b1;
    searches = 0;
    search_ratio_errors = 0;
    trim_ratio_errors = 0;
    integer_ratio_errors = 0;
    reopenings = 0;
    trim_band = -1;
    trim_losses = 0;
    closed_once = 0;
    checking = 1;

    // Reset values, then the start
    check(!rstb && !vco_en && !pump_en && clear && !wen && preset && !iso && isob && ratio == 10 && enable == 32'h0000_ffff
          && pump_code == 9 && band == 8 && read_data == 0, {label, ": outputs at their reset values"});
    repeat (2) @(posedge clk_ref);
    mode_now = mode & ~32'h2;
    write_register(0, word_bits(value));
    write_register(2, mode_now);
    cycles = 0;
    while (!dut.ready && cycles < 30000) begin
      @(posedge clk_ref);
      cycles++;
      model.unlockable = unlockable_integer && dut.integer_mode;
    end
    repeat (200) @(posedge clk_ref);
    read_register(3, status);
    $display("  ready after %0d cycles, %0d searches, trim band %0d, final band %0d, g = %0d, status %h",
             cycles, searches, trim_band, band, status[23:16], status);
    $display("  ratio errors: %0d in searches, %0d in the trim, %0d in integer mode; %0d reopenings, %0d cycles without lock in the trim",
             search_ratio_errors, trim_ratio_errors, integer_ratio_errors, reopenings, trim_losses);

    check(dut.ready, {label, ": cold start finishes"});
    check(status[3] && status[0], {label, ": ready and locked"});
    check(searches == searches_expected, $sformatf("%s: %0d band searches", label, searches_expected));
    check(search_ratio_errors == 0, {label, ": divider at half of N, at least 7, during every search"});
    check(trim_ratio_errors == 0, {label, ": trim ratios within N - 1 to N + 1"});
    check(integer_ratio_errors == 0, {label, ": ratio N in integer mode outside the trim"});
    check(status[11:8] == band, {label, ": status reports the band"});
    check(band_holds(band, value * 50.0) || band_override, {label, ": final band holds N.f"});
    if (band_override)
      check(band == mode[7:4], {label, ": band from MODE"});
    if (!trim_override && !unlockable_integer) begin
      check(trim_band >= 0, {label, ": trim ran"});
      check(band_override || band_holds(trim_band, $floor(value) * 50.0), {label, ": trim band holds N x 50 MHz"});
      check(trim_losses == 0, {label, ": lock held through the trim"});
    end else begin
      check(trim_band < 0, {label, ": trim skipped"});
    end
    if (trim_override)
      check(status[23:16] == mode[23:16], {label, ": g from MODE"});
    if (band_override && !unlockable_integer)
      check(reopenings == 0, {label, ": loop stays closed from the integer lock to fractional mode"});
    check(rule_errors == 0, {label, ": sequencing rules"});
  endtask

  // Standby and wake in fractional mode
  // The residual is the part of each comparison's phase error that the DAC code does not cancel. The ring restarts on ref_pfd, so with no start-up delay and a very slow loop the residual over the first 16 comparisons after the release is near zero, and a remainder left in the code would show in full.
  int  wakes = 0;
  int  large_remainders = 0;
  real worst_shift = 0.0;

  // Divider edges between the release of the ring and the release of the detector
  int edges_at_release = 0;
  int edges_since_start = 0;

  always @(posedge rstb)
    edges_since_start = 0;

  always @(posedge clk_div)
    edges_since_start++;

  always @(negedge clear)
    edges_at_release = edges_since_start;

  function automatic real residual();
    real cancel_gain = 8.0 * dut.u_datapath.u_cancel.scale / 4096.0;
    return model.last_error - model.last_code / cancel_gain * model.t_vco;
  endfunction

  task automatic standby_cycle(input int enter_delay, input int stay, input bit interrupt);
    real  residual_before, residual_after;
    int   count;
    logic signed [22:0] kept;
    int   whole;
    int   presented;
    int   first;
    int   applied;
    string kind;
    logic [31:0] status;

    // Let the last remainder return to zero, unless this wake is to interrupt it
    count = 0;
    while (!interrupt && dut.phase_offset != 0 && count < 5000) begin
      @(posedge clk_ref);
      count++;
    end
    repeat (enter_delay) @(posedge clk_ref);
    residual_before = 0.0;
    count = 0;
    while (count < 64) begin
      @(model.comparisons);
      residual_before += residual();
      count++;
    end
    write_register(2, mode_now | 32'h2);
    wait (!rstb);
    repeat (stay) @(posedge clk_ref);
    kept = dut.kept_phase;
    whole = $rtoi($floor(real'(kept) / ONE + 0.5));
    presented = ratio;
    model.start_delay = 0.0;
    model.proportional_gain = 0.01;
    model.integral_gain = 0.0001;
    write_register(2, mode_now);
    @(posedge rstb);
    @(posedge clk_div);
    first = ratio;
    #1;
    applied = presented + whole;
    if (applied < 7) applied = 7;
    if (applied > 19) applied = 19;
    check(first == applied, $sformatf("first ratio %0d carries round(dphi) = %0d over %0d, clamped to 7 to 19", first, whole, presented));
    check(ratio == dut.u_datapath.ratio_presented, "offset taken by the first ratio only");
    count = 0;
    residual_after = 0.0;
    while (count < 16) begin
      @(model.comparisons);
      count++;
      residual_after += residual();
    end
    residual_before /= 64.0;
    residual_after /= 16.0;
    model.start_delay = 0.3;
    model.proportional_gain = 0.2;
    model.integral_gain = 0.02;
    if ($abs(real'(kept) / ONE - whole) > 0.25)
      large_remainders++;
    if ($abs(residual_after) > worst_shift)
      worst_shift = $abs(residual_after);
    kind = interrupt ? " during a restore" : "";
    $display("  wake %0d%s: dphi %.3f, whole %0d, remainder %.3f, residual %.1f ps before standby, %.1f ps after wake (%.3f VCO periods)",
             wakes, kind, real'(kept) / ONE, whole, real'(kept) / ONE - whole,
             1000.0 * residual_before, 1000.0 * residual_after, residual_after / model.t_vco);
    check($abs(residual_after) < 0.1 * model.t_vco, "code follows the divider's phase after wake");
    check(edges_at_release == 4, $sformatf("%0d divider edges before the detector release, the codes formed before standby among them",
                                            edges_at_release));
    repeat (300) @(posedge clk_ref);
    read_register(3, status);
    check(status[0], "lock regained after wake");
    wakes++;
  endtask

  initial begin
    logic [31:0] status;

    cold_start("nominal", 12.5, 32'h00b1_0001, 5.0, 0, 2, status);
    check(status[2:1] == 0, "nominal: no fail flag");
    check(status[23:16] >= 0.95 * 176.6 && status[23:16] <= 1.05 * 176.6, "nominal: g within 5 % of the fitted value");

    $display("fractional operation");
    watch(2000);
    $display("  ratio %0d to %0d, code %0d to %0d, %0d cycles without lock", ratio_low, ratio_high, code_low, code_high, lock_losses);
    check(lock_losses == 0, "lock held in fractional mode");
    check(ratio_low >= 7 && ratio_high <= 19 && code_low >= -16 && code_high <= 16, "ratio and code within range");

    $display("standby and wake");
    for (int i = 0; i < 6; i++)
      standby_cycle(37 + 53 * i, 20 + 7 * i, 0);
    standby_cycle(5, 30, 1);
    $display("  %0d wakes, %0d with a remainder above 0.25, worst residual after wake %.1f ps", wakes, large_remainders, 1000.0 * worst_shift);
    check(large_remainders > 0, "a wake with a large remainder");

    $display("refused word");
    write_register(0, word_bits(17.0));
    watch(200);
    read_register(3, status);
    check(status[4] && status[0] && lock_losses == 0, "refused word keeps the held word and the lock");
    write_register(3, 32'h10);

    cold_start("just below an integer", 13.999, 32'h00b1_0001, 5.0, 0, 2, status);
    check(status[2:1] == 0, "just below an integer: no fail flag");

    cold_start("band override", 10.02, 32'h00b1_0045, 5.0, 0, 0, status);
    $display("standby and wake at 10.02");
    for (int i = 0; i < 4; i++)
      standby_cycle(11 + 29 * i, 25, 0);
    cold_start("trim override", 15.99, 32'h00c0_0101, 5.0, 0, 1, status);
    cold_start("both overrides", 11.25, 32'h00a0_0155, 5.0, 0, 0, status);
    check(band == 5 && status[23:16] == 8'ha0, "both overrides: band and g from MODE");

    cold_start("short window at N = 10", 10.001, 32'h00b1_0001, 3.75, 0, 2, status);
    check(status[2:1] == 0, "short window: no fail flag");
    check(status[23:16] >= 0.95 * 235.4 && status[23:16] <= 1.05 * 235.4, "short window: g within 5 % of the fitted value");
    watch(2000);
    $display("  ratio %0d to %0d, code %0d to %0d, %0d cycles without lock", ratio_low, ratio_high, code_low, code_high, lock_losses);
    check(code_low >= -16 && code_high <= 16, "short window: code within range");

    cold_start("calibration out of range", 12.1, 32'h00b1_0001, 3.0, 0, 2, status);
    check(status[2] && status[23:16] == 8'd255, "calibration out of range: fail flag and g at the top");

    cold_start("no lock in integer mode", 12.1, 32'h00b1_0001, 5.0, 1, 2, status);
    check(status[2], "no lock in integer mode: trim reported failed");

    report();
    $finish;
  end

endmodule
