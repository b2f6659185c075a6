// Logic bench around the loop twin
`timescale 1ns/1ps

module logic_tb;

  localparam real T_REF = 20.0;
  localparam real F_REF = 0.05;

  localparam logic [2:0] WORD = 3'd0;
  localparam logic [2:0] PUMP = 3'd1;
  localparam logic [2:0] MODE = 3'd2;
  localparam logic [2:0] STATUS = 3'd3;
  localparam logic [31:0] PUMP_TABLE = 32'h0fed_cba9;

  // Register port and reset
  logic        rst_n = 1'b1;
  logic        select = 1'b0;
  logic        write = 1'b0;
  logic [2:0]  address = '0;
  logic [31:0] write_data = '0;

  wire ref_in, ref_pfd, win, clk_div, up, dn, sample;

  wire [47:0] din = {4'd0, win, dn, up, sample, write_data, address, write, select, rst_n, ref_pfd, clk_div};
  wire [95:0] dout;

  pll_logic dut (.din(din), .dout(dout));

  wire [4:0]  ratio     = dout[4:0];
  wire [31:0] enable    = dout[36:5];
  wire [3:0]  pump_code = dout[40:37];
  wire [3:0]  band      = dout[44:41];
  wire        clear     = dout[45];
  wire        wen       = dout[46];
  wire        iso       = dout[47];
  wire        isob      = dout[48];
  wire        preset    = dout[49];
  wire        pump_en   = dout[50];
  wire        vco_en    = dout[51];
  wire        rstb      = dout[52];
  wire [31:0] read_data = dout[84:53];

  loop_twin twin (
    .ratio         (ratio),
    .enable        (enable),
    .pump_code     (pump_code),
    .band          (band),
    .clear         (clear),
    .window_enable (wen),
    .iso           (iso),
    .preset        (preset),
    .pump_en       (pump_en),
    .vco_en        (vco_en),
    .rstb          (rstb),
    .ref_in        (ref_in),
    .ref_pfd       (ref_pfd),
    .win           (win),
    .clk_div       (clk_div),
    .up            (up),
    .dn            (dn),
    .sample        (sample)
  );

  // Tallies
  integer checks = 0;
  integer failures = 0;
  integer case_checks;
  integer case_failures;
  string  case_name = "";

  // Stop a case that runs past its time
  // Every wait in the cases is bounded by a count, and this catches a clock that stopped under one.
  real case_deadline = 1e30;

  always begin
    #100000;
    if ($realtime > case_deadline) begin
      $display("logic bench stopped: case %s ran past %.0f us", case_name, 1e-3 * case_deadline);
      $finish;
    end
  end

  integer faults_before;

  task start_case(input string name);
    case_deadline = $realtime + 3.0e6;
    case_name = name;
    case_checks = 0;
    case_failures = 0;
    faults_before = twin.ratio_faults;
    $display("case %s", name);
  endtask

  task end_case;
    check(twin.ratio_faults == faults_before, $sformatf("%0d ratios below the divider's range of 4",
                                                        twin.ratio_faults - faults_before));
    $display("case %s: %0d checks, %0d failures", case_name, case_checks, case_failures);
  endtask

  task check(input bit ok, input string what);
    checks++;
    case_checks++;
    if (!ok) begin
      failures++;
      case_failures++;
      $display("FAIL %s: %s", case_name, what);
    end
  endtask

  // Register access on clk_ref
  task write_register(input logic [2:0] where, input logic [31:0] value);
    @(negedge ref_pfd);
    select = 1'b1;
    write = 1'b1;
    address = where;
    write_data = value;
    @(negedge ref_pfd);
    select = 1'b0;
    write = 1'b0;
  endtask

  task read_register(input logic [2:0] where, output logic [31:0] value);
    @(negedge ref_pfd);
    select = 1'b1;
    write = 1'b0;
    address = where;
    @(negedge ref_pfd);
    select = 1'b0;
    value = read_data;
  endtask

  task wait_cycles(input integer count);
    repeat (count) @(negedge ref_pfd);
  endtask

  // Frequency words
  function logic [31:0] word_of(input real ratio_value);
    integer whole;
    whole = $floor(ratio_value);
    word_of = {7'd0, 5'(whole), 20'($rtoi((ratio_value - whole) * 1048576.0 + 0.5))};
  endfunction

  function real magnitude(input real x);
    magnitude = (x < 0.0) ? -x : x;
  endfunction

  // Gain that cancels the pump with the twin's charges at the word's pump code (N - 1), in 1/256
  function real gain_wanted(input real window, input real ratio_value);
    integer code;
    code = $floor(ratio_value) - 1;
    gain_wanted = 256.0 * twin.i_pump * 0.5 * (twin.code_ratio(twin.up_ratio_9, twin.up_ratio_15, code)
                  + twin.code_ratio(twin.dn_ratio_9, twin.dn_ratio_15, code)) * T_REF / (8.0 * twin.i_unit * window);
  endfunction

  // Ratio taken by the divider
  // Each monitor is armed by the case that needs it, and each observation is one check.
  integer watch_ratio = 0;
  integer ratio_low = 7;
  integer ratio_high = 19;
  integer ratio_min;
  integer ratio_max;

  always @(twin.divided)
    if (watch_ratio) begin
      if (twin.latched_ratio < ratio_min) ratio_min = twin.latched_ratio;
      if (twin.latched_ratio > ratio_max) ratio_max = twin.latched_ratio;
      check(twin.latched_ratio >= ratio_low && twin.latched_ratio <= ratio_high,
            $sformatf("ratio %0d presented at %.1f ns, outside %0d to %0d",
                      twin.latched_ratio, twin.t_now, ratio_low, ratio_high));
    end

  // Loss of lock
  integer watch_lock = 0;
  integer lock_losses = 0;

  always @(negedge dut.lock)
    if (watch_lock) begin
      lock_losses++;
      $display("  lock lost at %.1f ns", $realtime);
    end

  // Rotation of the units
  // The enabled units must be one cyclic run that starts where the last one ended.
  integer watch_units = 0;
  integer unit_pointer;
  integer unit_windows;
  integer unit_use [0:31];
  integer units_total;

  task start_unit_watch;
    for (int u = 0; u < 32; u++)
      unit_use[u] = 0;
    unit_pointer = -1;
    unit_windows = 0;
    units_total = 0;
    watch_units = 1;
  endtask

  function integer run_start(input logic [31:0] word);
    run_start = -1;
    for (int u = 0; u < 32; u++)
      if (word[u] && !word[(u + 31) % 32])
        run_start = u;
  endfunction

  function integer run_count(input logic [31:0] word);
    run_count = 0;
    for (int u = 0; u < 32; u++)
      run_count += word[u];
  endfunction

  function integer run_pieces(input logic [31:0] word);
    run_pieces = 0;
    for (int u = 0; u < 32; u++)
      if (word[u] && !word[(u + 31) % 32])
        run_pieces++;
  endfunction

  always @(twin.window_opened)
    if (watch_units) begin : units
      logic [31:0] word;
      integer count, start;
      word = enable;
      count = run_count(word);
      start = run_start(word);
      if (unit_pointer >= 0) begin
        if (count > 0 && count < 32)
          check(run_pieces(word) == 1 && start == unit_pointer,
                $sformatf("units %h at %.1f ns do not start at the pointer %0d", word, twin.t_now, unit_pointer));
        unit_pointer = (unit_pointer + count) % 32;
      end else if (count > 0 && count < 32) begin
        unit_pointer = (start + count) % 32;
      end
      if (unit_pointer >= 0) begin
        for (int u = 0; u < 32; u++)
          unit_use[u] += word[u];
        units_total += count;
        unit_windows++;
      end
    end

  task end_unit_watch(input integer least_windows);
    integer low, high;
    watch_units = 0;
    low = unit_use[0];
    high = unit_use[0];
    for (int u = 1; u < 32; u++) begin
      if (unit_use[u] < low) low = unit_use[u];
      if (unit_use[u] > high) high = unit_use[u];
    end
    $display("  units over %0d windows: %0d used, each unit %0d to %0d times", unit_windows, units_total, low, high);
    check(unit_windows >= least_windows, $sformatf("only %0d windows watched", unit_windows));
    check(high - low <= 1, $sformatf("unit use spreads from %0d to %0d", low, high));
  endtask

  // Charges of each reference cycle
  // The pump's slope is fitted over comparisons beyond 200 ps and the unit charge over codes other than 0.
  integer watch_charge = 0;
  integer charge_cycles;
  real pump_error_sum;
  real pump_error_square;
  real dac_code_sum;
  real dac_code_square;
  real residual_largest;
  integer code_low;
  integer code_high;

  task start_charge_watch;
    charge_cycles = 0;
    pump_error_sum = 0.0;
    pump_error_square = 0.0;
    dac_code_sum = 0.0;
    dac_code_square = 0.0;
    residual_largest = 0.0;
    code_low = 99;
    code_high = -99;
    watch_charge = 1;
  endtask

  always @(twin.reference_cycle)
    if (watch_charge && twin.cycle_compared == 1) begin : charges
      integer code;
      real residual;
      code = twin.cycle_units - 16;
      residual = 1000.0 * (twin.cycle_pump_charge + twin.cycle_dac_charge);
      if (code < code_low) code_low = code;
      if (code > code_high) code_high = code;
      if (magnitude(residual) > residual_largest) residual_largest = magnitude(residual);
      if (magnitude(twin.cycle_error) > 0.2) begin
        pump_error_sum += twin.cycle_pump_charge * twin.cycle_error;
        pump_error_square += twin.cycle_error * twin.cycle_error;
      end
      if (code != 0) begin
        dac_code_sum += twin.cycle_dac_charge * code;
        dac_code_square += code * code;
      end
      charge_cycles++;
    end

  // Oscillator frequency over whole reference cycles
  real phase_mark;
  real time_mark;

  task mark_phase;
    @(twin.reference_cycle);
    phase_mark = twin.cycle_phase;
    time_mark = twin.t_now;
  endtask

  function real frequency_error_ppm(input real ratio_value);
    frequency_error_ppm = 1e6 * ((twin.cycle_phase - phase_mark) / (twin.t_now - time_mark) / (ratio_value * F_REF) - 1.0);
  endfunction

  task measure_frequency(input real ratio_value, input integer cycles, output real ppm);
    mark_phase();
    repeat (cycles) @(twin.reference_cycle);
    ppm = frequency_error_ppm(ratio_value);
  endtask

  // Control voltage averaged over reference cycles
  task mean_control(input integer cycles, output real mean);
    mean = 0.0;
    repeat (cycles) begin
      @(twin.reference_cycle);
      mean += twin.vctrl;
    end
    mean = mean / cycles;
  endtask

  // Power up the loop and the logic
  // vctrl starts at 0 V, as at power-up, and the reference phase moves from case to case.
  task power_up(input real window, input real offset, input integer stuck);
    twin.go = 1'b0;
    wait (twin.idle === 1'b1);
    rst_n = 1'b0;
    select = 1'b0;
    write = 1'b0;
    twin.window = window;
    twin.pfd_delay = window / 2.0;
    twin.sampler_offset = offset;
    twin.sampler_stuck = stuck;
    twin.linear_law = 0;
    twin.v_out0 = 0.0;
    twin.v_c1_0 = 0.0;
    twin.v_ctrl0 = 0.0;
    twin.t_ref0 = $realtime + 1.234;
    #1 twin.go = 1'b1;
    wait_cycles(4);
    rst_n = 1'b1;
    wait_cycles(4);
  endtask

  // Start the loop with a word and mode
  task start_loop(input real ratio_value, input logic [31:0] mode);
    write_register(WORD, word_of(ratio_value));
    write_register(MODE, mode);
  endtask

  function logic [31:0] mode_of(input integer band_override, input integer band_value,
                                input integer trim_override, input integer trim_value);
    mode_of = {8'd0, 8'(trim_value), 7'd0, 1'(trim_override), 4'(band_value), 1'b0, 1'(band_override), 1'b0, 1'b1};
  endfunction

  // Wait for the sequencer to finish and the loop to lock
  task wait_ready(input integer most, output integer cycles, output logic [31:0] status);
    cycles = 0;
    status = '0;
    while (cycles < most && !(status[3] && status[0])) begin
      wait_cycles(30);
      read_register(STATUS, status);
      cycles += 32;
    end
  endtask

  // Let the loop settle for 300 cycles after ready, then read STATUS until it shows ready and lock again
  task settle(input integer most, output integer cycles, output logic [31:0] status);
    wait_cycles(300);
    wait_ready(most, cycles, status);
    cycles += 300;
  endtask

  // Decision frequency between two bands at vmid
  function real decision(input integer lower);
    decision = $sqrt(twin.band_f[3 * lower + 1] * twin.band_f[3 * lower + 4]);
  endfunction

  // Cases
  `include "logic_cases.sv"

  initial begin
    #0.001;
    if (twin.fitted_values == 6)
      $display("logic bench: twin on the vco bench's tt table and the filter's design values, pump and DAC from the pulsed fit");
    else if (twin.fitted_values == 0)
      $display("logic bench: twin on the vco bench's tt table, filter, pump and DAC design values");
    else begin
      $display("logic bench stopped: %0d of the 6 pulsed values given", twin.fitted_values);
      $finish;
    end
    $display("  pump ratios up %.4f and %.4f, down %.4f and %.4f at codes 9 and 15, unit %.4f uA over 5 ns, source %.5f",
             twin.up_ratio_9, twin.up_ratio_15, twin.dn_ratio_9, twin.dn_ratio_15, 1e3 * twin.i_unit, twin.source_scale);
    run_cases();
    $display("logic bench: %0d checks, %0d failures", checks, failures);
    $display("logic bench done");
    $finish;
  end

endmodule
