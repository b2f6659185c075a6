// Cases of the logic bench

  // Band that the search should keep: nearest at vmid on a ratio scale
  function integer nearest_band(input real f);
    real best, distance;
    nearest_band = 0;
    best = 1e9;
    for (int b = 0; b < 16; b++) begin
      distance = magnitude($ln(twin.band_f[3 * b + 1] / f));
      if (distance < best) begin
        best = distance;
        nearest_band = b;
      end
    end
  endfunction

  // Band that holds both N x 50 MHz and N.f, nearest vmid
  function integer band_for_both(input real ratio_value);
    real low, high, centre, best, distance;
    low = $floor(ratio_value) * F_REF;
    high = ratio_value * F_REF;
    band_for_both = -1;
    best = 1e9;
    for (int b = 0; b < 16; b++)
      if (twin.band_f[3 * b] <= low && twin.band_f[3 * b + 2] >= high) begin
        centre = 0.5 * (low + high);
        distance = magnitude(centre - twin.band_f[3 * b + 1]);
        if (distance < best) begin
          best = distance;
          band_for_both = b;
        end
      end
  endfunction

  function integer trim_value_for(input real window, input real ratio_value);
    trim_value_for = $rtoi(gain_wanted(window, ratio_value) + 0.5);
  endfunction

  // Lock with the band and trim given, for the cases that start in lock
  task lock_at(input real ratio_value, input integer cycles_most, output logic [31:0] status);
    integer cycles, chosen;
    chosen = band_for_both(ratio_value);
    power_up(5.0, 0.1, -1);
    start_loop(ratio_value, mode_of(1, chosen, 1, trim_value_for(5.0, ratio_value)));
    wait_ready(cycles_most, cycles, status);
    if (status[3])
      settle(2000, cycles, status);
    check(status[3] && status[0], $sformatf("no lock at %.6f, status %h", ratio_value, status));
  endtask

  // Cold start on both sides of every band boundary
  task case_band_boundaries;
    real target, control, ppm;
    integer expected, cycles;
    logic [31:0] status;
    start_case("band boundaries");
    for (int lower = 0; lower < 15; lower++)
      for (int side = 0; side < 2; side++) begin
        target = decision(lower) * (side ? 1.01 : 0.99);
        if (target >= 10.0 * F_REF && target <= 16.0 * F_REF) begin
          expected = lower + side;
          power_up(5.0, 0.1, -1);
          start_loop(target / F_REF, mode_of(0, 0, 1, trim_value_for(5.0, target / F_REF)));
          wait_ready(8000, cycles, status);
          check(status[3] && status[0], $sformatf("%.2f MHz: no lock within %0d cycles", 1e3 * target, cycles));
          check(!status[1], $sformatf("%.2f MHz: band search failed", 1e3 * target));
          check(status[11:8] == expected, $sformatf("%.2f MHz: band %0d kept, %0d is nearer", 1e3 * target,
                                                    status[11:8], expected));
          mean_control(64, control);
          check(control >= 0.5 && control <= 1.3, $sformatf("%.2f MHz: vctrl %.3f V in band %0d",
                                                             1e3 * target, control, status[11:8]));
          measure_frequency(target / F_REF, 50, ppm);
          check(magnitude(ppm) <= 100.0, $sformatf("%.2f MHz: %.1f ppm", 1e3 * target, ppm));
          $display("  %.2f MHz, %s the point %.2f MHz between bands %0d and %0d: band %0d, vctrl %.3f V, %.1f ppm, ready after %0d cycles",
                   1e3 * target, side ? "above" : "below", 1e3 * decision(lower), lower, lower + 1,
                   status[11:8], control, ppm, cycles);
        end
      end
    end_case();
  endtask

  // Band searches, seen from the band search's busy flag
  integer searches = 0;
  integer search_band [0:7];
  real control_before_search;

  always @(posedge preset)
    control_before_search = twin.vctrl;

  always @(negedge dut.u_band_search.busy) begin
    #0.01;
    if (searches < 8)
      search_band[searches] = dut.u_band_search.band;
    searches++;
  end

  // Reference cycles at the steps of a cold start
  integer reference_count = 0;
  integer bias_end_cycle;
  integer search_end_cycle;
  integer first_lock_cycle;
  integer trim_end_cycle;
  integer ready_cycle;

  always @(negedge ref_pfd)
    reference_count++;

  task clear_marks;
    bias_end_cycle = -1;
    search_end_cycle = -1;
    first_lock_cycle = -1;
    trim_end_cycle = -1;
    ready_cycle = -1;
  endtask

  always @(negedge ref_pfd) begin
    if (bias_end_cycle < 0 && rst_n === 1'b1 && dut.state != dut.BIAS)
      bias_end_cycle = reference_count;
    if (first_lock_cycle < 0 && dut.lock_reported === 1'b1)
      first_lock_cycle = reference_count;
    if (ready_cycle < 0 && dut.ready === 1'b1)
      ready_cycle = reference_count;
  end

  always @(negedge dut.u_band_search.busy)
    if (search_end_cycle < 0)
      search_end_cycle = reference_count;

  always @(negedge dut.trim_run)
    if (trim_end_cycle < 0)
      trim_end_cycle = reference_count;

  // Full cold start at a word just below an integer
  // The band for N.f is searched first and the loop locks there, then the band for N x 50 MHz is searched for the
  // trim, and the band for N.f is put back without a third search.
  task case_trim_band(input real ratio_value);
    real trim_control, control, ppm, gain_target;
    integer cycles, integer_band, fraction_band, to_search, to_lock, to_trim, to_ready;
    logic [31:0] status;
    start_case($sformatf("cold start at %.3f", ratio_value));
    integer_band = nearest_band($floor(ratio_value) * F_REF);
    fraction_band = nearest_band(ratio_value * F_REF);
    power_up(5.0, 0.1, -1);
    searches = 0;
    clear_marks();
    start_loop(ratio_value, mode_of(0, 0, 0, 177));
    wait_ready(30000, cycles, status);
    trim_control = control_before_search;
    check(status[3] && status[0], $sformatf("no lock within %0d cycles, status %h", cycles, status));
    check(!status[1] && !status[2], $sformatf("band or trim failed, status %h", status));
    check(searches == 2, $sformatf("%0d band searches, expected one for N.f and one for N x 50 MHz", searches));
    check(search_band[0] == fraction_band, $sformatf("band %0d for %.2f MHz, expected %0d", search_band[0],
                                                     1e3 * ratio_value * F_REF, fraction_band));
    check(search_band[1] == integer_band, $sformatf("band %0d for %.1f MHz, expected %0d", search_band[1],
                                                    1e3 * $floor(ratio_value) * F_REF, integer_band));
    check(status[11:8] == fraction_band, $sformatf("band %0d at N.f after the trim, expected %0d", status[11:8],
                                                   fraction_band));
    check(trim_control >= 0.5 && trim_control <= 1.3,
          $sformatf("vctrl %.3f V during the trim at N x 50 MHz", trim_control));
    mean_control(64, control);
    check(control >= 0.5 && control <= 1.3, $sformatf("vctrl %.3f V at N.f", control));
    measure_frequency(ratio_value, 50, ppm);
    check(magnitude(ppm) <= 100.0, $sformatf("%.1f ppm after the cold start", ppm));
    gain_target = gain_wanted(5.0, ratio_value);
    check(magnitude(status[23:16] - gain_target) <= 0.05 * gain_target,
          $sformatf("trim %0d, %.1f wanted", status[23:16], gain_target));

    // Cycles from the end of the bias wait
    to_search = search_end_cycle - bias_end_cycle;
    to_lock = first_lock_cycle - bias_end_cycle;
    to_trim = trim_end_cycle - bias_end_cycle;
    to_ready = ready_cycle - bias_end_cycle;
    check(bias_end_cycle >= 0 && search_end_cycle >= 0 && first_lock_cycle >= 0 && trim_end_cycle >= 0 && ready_cycle >= 0,
          "a step of the cold start was not seen");
    check(first_lock_cycle < trim_end_cycle, "the first lock at N.f comes before the trim");
    check(to_lock <= 500, $sformatf("first lock %0d cycles after the bias wait, more than 500 (10 us)", to_lock));
    $display("  bands %0d for N.f (vctrl %.3f V) and %0d for the trim (vctrl %.3f V), trim %0d (%.1f wanted), %.1f ppm",
             search_band[0], control, search_band[1], trim_control, status[23:16], gain_target, ppm);
    $display("  from the end of the bias wait: search done after %0d cycles, first lock at N.f after %0d, trim done after %0d, ready after %0d",
             to_search, to_lock, to_trim, to_ready);
    $display("figure coldstart_search_%0d = %0d", $rtoi(1000.0 * ratio_value + 0.5), to_search);
    $display("figure coldstart_lock_%0d = %0d", $rtoi(1000.0 * ratio_value + 0.5), to_lock);
    $display("figure coldstart_trim_%0d = %0d", $rtoi(1000.0 * ratio_value + 0.5), to_trim);
    $display("figure coldstart_ready_%0d = %0d", $rtoi(1000.0 * ratio_value + 0.5), to_ready);
    end_case();
  endtask

  // DAC code inside the datapath, every clk_div cycle
  integer internal_low;
  integer internal_high;

  task watch_code(input integer cycles);
    integer value;
    internal_low = 99;
    internal_high = -99;
    repeat (cycles) begin
      @(posedge clk_div);
      #0.01;
      value = $signed(dut.u_datapath.code);
      if (value < internal_low) internal_low = value;
      if (value > internal_high) internal_high = value;
      check(value >= -16 && value <= 16, $sformatf("code %0d at %.1f ns", value, $realtime));
    end
  endtask

  // Lock in integer mode, ahead of the trim, as the sequencer takes it
  task wait_integer_lock(input integer most);
    integer cycles;
    cycles = 0;
    while (dut.state != dut.TRIM_SETTLE_WAIT && cycles < most) begin
      @(negedge ref_pfd);
      cycles++;
    end
    check(dut.lock === 1'b1 && dut.integer_mode === 1'b1, $sformatf("no lock in integer mode within %0d cycles", most));
  endtask

  // First lock of a cold start
  task wait_first_lock(input integer most);
    integer cycles;
    cycles = 0;
    while (dut.lock !== 1'b1 && cycles < most) begin
      @(negedge ref_pfd);
      cycles++;
    end
    check(dut.lock === 1'b1, $sformatf("no first lock within %0d cycles", most));
  endtask

  // End of the trim, seen from the sequencer's trim flag
  task wait_trim_end(input integer most, output integer cycles);
    cycles = 0;
    while (dut.trim_run !== 1'b1 && cycles < most) begin
      @(negedge ref_pfd);
      cycles++;
    end
    while (dut.trim_run === 1'b1 && cycles < most) begin
      @(negedge ref_pfd);
      cycles++;
    end
    check(cycles < most, $sformatf("the trim did not end within %0d cycles of the first lock", most));
  endtask

  // Trim at one window, then run the fractional word
  // With the band given, the loop locks at N.f, moves to N x 50 MHz for the trim and back to N.f as word changes, and lock
  // detection starts again at each move when the word has a fraction.
  task case_trim(input real window, input real ratio_value, input integer run_cycles);
    real fitted_pump, fitted_unit, fitted, own, ppm, ready_ppm, residual_allowed;
    integer cycles, trim_cycles, chosen, gain;
    logic [31:0] status;
    start_case($sformatf("trim with a %.2f ns window at %.3f", window, ratio_value));
    chosen = band_for_both(ratio_value);
    power_up(window, 0.1, -1);
    start_loop(ratio_value, mode_of(1, chosen, 0, 177));

    // Watch the lock from the lock in integer mode to the end of the trim
    wait_integer_lock(6000);
    lock_losses = 0;
    watch_lock = 1;
    wait_trim_end(12000, trim_cycles);
    watch_lock = 0;
    check(lock_losses == 0, $sformatf("lock lost %0d times between the lock in integer mode and the end of the trim",
                                      lock_losses));

    // Ready must mean lock at N.f, so the loop has finished its step from N x 50 MHz
    wait_ready(4000, cycles, status);
    check(status[3] && status[0], $sformatf("not ready and locked %0d cycles after the trim, status %h", cycles, status));
    lock_losses = 0;
    watch_lock = 1;
    measure_frequency(ratio_value, 50, ready_ppm);
    check(magnitude(ready_ppm) <= 100.0, $sformatf("%.1f ppm over the 50 cycles after ready", ready_ppm));
    check(!status[2], "trim failed");
    gain = status[23:16];
    check(gain != 128 && gain != 255, $sformatf("trim %0d at a range end", gain));

    // Run fractional with every watch armed
    ratio_low = 7;
    ratio_high = 19;
    ratio_min = 99;
    ratio_max = 0;
    watch_ratio = 1;
    start_unit_watch();
    start_charge_watch();
    fork
      measure_frequency(ratio_value, run_cycles, ppm);
      watch_code(run_cycles);
    join
    watch_ratio = 0;
    watch_charge = 0;
    watch_lock = 0;
    end_unit_watch(run_cycles / 2);

    fitted_pump = pump_error_sum / pump_error_square;
    fitted_unit = -dac_code_sum / dac_code_square;
    own = 256.0 * fitted_pump * T_REF / (8.0 * $floor(ratio_value) * fitted_unit);
    fitted = gain_wanted(window, ratio_value);
    check(lock_losses == 0, $sformatf("lock lost %0d times after ready", lock_losses));
    check(magnitude(ppm) <= 100.0, $sformatf("%.1f ppm over the fractional run", ppm));
    check(magnitude(gain - fitted) <= 0.05 * fitted, $sformatf("trim %0d against %.1f from the pulsed fit", gain, fitted));
    residual_allowed = 6.0 * 1000.0 * fitted_unit;
    check(residual_largest <= residual_allowed, $sformatf("residual charge up to %.1f fC, a wrap of the code leaves about 32 units",
                                                         residual_largest));
    $display("  trim %0d (g = %.3f), %.1f from the pulsed fit (%+.1f %%), %.1f from the twin's own charges (%.2f uA and %.2f fC a code), %.1f ppm",
             gain, gain / 256.0, fitted, 100.0 * (gain - fitted) / fitted, own, 1e3 * fitted_pump, 1e3 * fitted_unit, ppm);
    $display("  code %0d to %0d in the datapath, %0d to %0d at the DAC, ratio %0d to %0d, largest residual %.1f fC over %0d cycles",
             internal_low, internal_high, code_low, code_high, ratio_min, ratio_max, residual_largest, charge_cycles);
    $display("  trim ended %0d cycles after the lock in integer mode, ready and locked at N.f %0d cycles later, %.1f ppm over the 50 cycles after ready",
             trim_cycles, cycles, ready_ppm);
    $display("figure trim_%0dps_%0d = %0d", $rtoi(1000.0 * window), $rtoi(1000.0 * ratio_value), gain);
    $display("figure fitted_%0dps_%0d = %.2f", $rtoi(1000.0 * window), $rtoi(1000.0 * ratio_value), fitted);
    end_case();
  endtask

  // A calibration that cannot succeed
  task case_trim_fails(input string why, input real window, input integer stuck);
    real ratio_value, ppm;
    integer cycles, chosen;
    logic [31:0] status;
    start_case($sformatf("calibration that cannot succeed, %s", why));
    ratio_value = 12.0;
    chosen = band_for_both(ratio_value);
    power_up(window, 0.1, stuck);
    start_loop(ratio_value, mode_of(1, chosen, 0, 177));

    // Watch the lock from its first assertion
    wait_first_lock(4000);
    lock_losses = 0;
    watch_lock = 1;
    wait_ready(16000, cycles, status);
    wait_cycles(500);
    read_register(STATUS, status);
    watch_lock = 0;
    check(status[3], "the sequencer did not finish");
    check(status[2], $sformatf("no fail flag, trim %0d", status[23:16]));
    check(status[0] && lock_losses == 0, $sformatf("lock lost %0d times, status %h", lock_losses, status));
    measure_frequency(ratio_value, 50, ppm);
    check(magnitude(ppm) <= 100.0, $sformatf("%.1f ppm after the failed trim", ppm));
    $display("  status %h, trim %0d, fail flag %0d, lock losses %0d, %.1f ppm", status, status[23:16], status[2],
             lock_losses, ppm);
    end_case();
  endtask

  // Alternating writes across an integer
  task case_word_changes;
    logic [31:0] status, held;
    start_case("alternating writes of 16.0 and 15.999");
    lock_at(15.999, 8000, status);
    lock_losses = 0;
    watch_lock = 1;
    ratio_low = 7;
    ratio_high = 19;
    ratio_min = 99;
    ratio_max = 0;
    watch_ratio = 1;
    for (int i = 0; i < 200; i++) begin
      write_register(WORD, word_of((i % 2) ? 15.999 : 16.0));
      wait_cycles(1 + i % 37);
    end
    wait_cycles(100);
    watch_ratio = 0;
    watch_lock = 0;
    read_register(WORD, held);
    check(held == word_of(15.999), $sformatf("word %h held after the writes", held));
    check(lock_losses == 0, $sformatf("lock lost %0d times", lock_losses));
    $display("  ratio %0d to %0d over the writes, lock losses %0d", ratio_min, ratio_max, lock_losses);
    end_case();
  endtask

  // Refused register values
  task refuse(input logic [2:0] where, input logic [31:0] value, input integer flag, input string what);
    logic [31:0] value_before, value_after, status;
    read_register(where, value_before);
    write_register(where, value);
    wait_cycles(20);
    read_register(where, value_after);
    read_register(STATUS, status);
    check(value_after == value_before, $sformatf("%s: held value moved from %h to %h", what, value_before, value_after));
    check(status[flag], $sformatf("%s: flag %0d not set", what, flag));
    check(status[0], $sformatf("%s: lock dropped", what));
    write_register(STATUS, 32'h1 << flag);
    read_register(STATUS, status);
    check(!status[flag], $sformatf("%s: flag %0d not cleared", what, flag));
  endtask

  task case_refused;
    logic [31:0] status;
    real ppm;
    start_case("refused register values");
    lock_at(12.5, 8000, status);
    lock_losses = 0;
    watch_lock = 1;
    refuse(WORD, word_of(16.5), 4, "word 16.5");
    refuse(WORD, word_of(9.9), 4, "word 9.9");
    refuse(WORD, word_of(16.0) | 32'h0000_0001, 4, "word just above 16.0");
    refuse(WORD, word_of(12.5) | 32'h8000_0000, 4, "word with bit 31 set");
    for (int entry = 0; entry < 7; entry++)
      refuse(PUMP, PUMP_TABLE & ~(32'hf << (4 * entry)), 5, $sformatf("pump table with entry %0d zero", entry));
    measure_frequency(12.5, 50, ppm);
    watch_lock = 0;
    check(lock_losses == 0, $sformatf("lock lost %0d times", lock_losses));
    check(magnitude(ppm) <= 100.0, $sformatf("%.1f ppm after the refused writes", ppm));
    $display("  lock losses %0d, %.1f ppm", lock_losses, ppm);
    end_case();
  endtask

  // Residual charge of each compared cycle, in order
  real residual_log [0:4095];
  integer residual_count = 0;
  integer watch_residual = 0;

  always @(twin.reference_cycle)
    if (watch_residual && twin.cycle_compared == 1 && residual_count < 4096) begin
      residual_log[residual_count] = 1000.0 * (twin.cycle_pump_charge + twin.cycle_dac_charge);
      residual_count++;
    end

  function real kept_phase();
    kept_phase = $signed(dut.kept_phase) / 1048576.0;
  endfunction

  function real remainder_of(input real value);
    remainder_of = value - $floor(value + 0.5);
  endfunction

  // Phase error kept after each of the next divider edges
  localparam integer AHEAD = 256;

`define KEPT_MASH dut.u_datapath.u_mash
`include "kept_ahead.svh"

  // Wakes while the ratio is watched
  integer wakes_watched = 0;

  always @(posedge vco_en)
    if (watch_ratio)
      wakes_watched++;

  // Standby and wake with a chosen kept phase
  task case_standby(input string which, input real ratio_value);
    logic [31:0] status, mode;
    real kept, remainder, baseline, after_wake, pump, period, expected, tolerance, ppm, aimed, largest;
    integer attempts, edges, found, relock, held, lead, lead_seen, target, request_edges;
    start_case($sformatf("standby with %s", which));
    lock_at(ratio_value, 8000, status);
    mode = mode_of(1, band_for_both(ratio_value), 1, trim_value_for(5.0, ratio_value));

    // Watch every ratio across every wake of the case
    ratio_low = 7;
    ratio_high = 19;
    ratio_min = 99;
    ratio_max = 0;
    wakes_watched = 0;
    watch_ratio = 1;

    // Enter standby until the kept phase is the one wanted
    // The last attempt stays asleep whatever it kept, so that the rest of the case still runs.
    found = 0;
    attempts = 0;
    lead = 6;
    aimed = 0.0;
    largest = 0.0;
    while (!found && attempts < 40) begin
      attempts++;
      residual_count = 0;
      watch_residual = 1;
      wait_cycles(64);
      watch_residual = 0;
      baseline = 0.0;
      for (int k = 0; k < residual_count; k++)
        baseline += residual_log[k];
      baseline = baseline / ((residual_count > 0) ? residual_count : 1);
      // Aim at the largest |dphi| of the next AHEAD edges
      // lead is the number of divider edges from the request to the stop, taken from the attempt before.
      if (which == "the largest phase error") begin
        @(posedge clk_div);
        #0.01;
        predict_kept();
        target = (lead > 4) ? lead - 4 : 0;
        for (int m = target; m < AHEAD; m++)
          if (magnitude(ahead[m]) > magnitude(ahead[target]))
            target = m;
        aimed = ahead[target];
        largest = magnitude(aimed);
        repeat (4 + target - lead) @(posedge clk_div);
        #0.01;
      end else begin
        for (int edge_count = 0; edge_count < 5000; edge_count++) begin
          @(posedge clk_div);
          #0.01;
          remainder = remainder_of(kept_phase());
          if ((which == "a remainder near +0.5") ? (remainder > 0.49) : (remainder < -0.47 && remainder > -0.48))
            break;
        end
      end
      request_edges = twin.divider_edges;
      write_register(MODE, mode | 32'h2);
      for (int wait_count = 0; wait_count < 100 && vco_en !== 1'b0; wait_count++)
        @(negedge ref_pfd);
      wait_cycles(4);
      lead_seen = twin.divider_edges - request_edges;
      kept = kept_phase();
      remainder = remainder_of(kept);
      if (which == "a remainder near +0.5")
        found = remainder >= 0.45;
      else if (which == "a remainder near -0.5")
        found = remainder <= -0.45;
      else
        found = lead_seen == lead && magnitude(kept - aimed) < 1e-6 && magnitude(kept) >= 1.5;
      if (which == "the largest phase error")
        $display("  attempt %0d: %0d edges from the request to the stop (%0d expected), kept %.4f, aimed at %.4f",
                 attempts, lead_seen, lead, kept, aimed);
      lead = lead_seen;
      if (!found && attempts < 40) begin
        write_register(MODE, mode);
        wait_ready(2000, relock, status);
      end
    end
    if (which == "the largest phase error")
      check(found, $sformatf("no standby entry at the largest |dphi| of %0d edges (%.4f) in %0d attempts", AHEAD,
                             largest, attempts));
    else
      check(found, $sformatf("no standby entry with %s in %0d attempts", which, attempts));

    // Stay asleep for 1 us
    edges = twin.divider_edges;
    held = 0;
    repeat (50) begin
      @(negedge ref_pfd);
      #0.01;
      held += (vco_en === 1'b0 && rstb === 1'b0 && iso === 1'b1 && isob === 1'b0 && pump_en === 1'b0
               && clear === 1'b1 && wen === 1'b0);
    end
    check(held == 50, $sformatf("loop controls not held in standby in %0d of 50 cycles", 50 - held));
    check(twin.divider_edges == edges, $sformatf("%0d divider edges in standby", twin.divider_edges - edges));

    // Wake and follow the first comparisons
    residual_count = 0;
    watch_residual = 1;
    lock_losses = 0;
    write_register(MODE, mode);
    for (int wait_count = 0; wait_count < 100 && residual_count < 3; wait_count++)
      @(twin.reference_cycle);
    check(residual_count >= 3, "no comparison after the wake");
    after_wake = (residual_log[0] + residual_log[1] + residual_log[2]) / 3.0;
    mark_phase();
    relock = 1;
    while (dut.lock !== 1'b1 && relock < 500) begin
      @(twin.reference_cycle);
      relock++;
    end
    watch_residual = 0;
    check(dut.lock === 1'b1, $sformatf("no lock within %0d cycles of the wake", relock));

    // The first comparisons see only the ring's start-up, because the remainder stays in the code
    // Three codes are in the datapath's pipeline when the ring stops, so three comparisons are judged.
    pump = 1000.0 * twin.i_pump * (twin.pump_code + 1) * twin.up_scale;
    period = T_REF / ratio_value;
    expected = baseline + pump * twin.start_delay;
    tolerance = 0.25 * pump * period;
    check(magnitude(after_wake - expected) <= tolerance,
          $sformatf("first three comparisons leave %.1f fC against %.1f fC for the start-up delay, %.1f fC allowed",
                    after_wake, expected, tolerance));

    // Frequency from 1.5 us to 2.5 us after the wake
    wait_cycles(75 - relock > 0 ? 75 - relock : 0);
    watch_lock = 1;
    measure_frequency(ratio_value, 50, ppm);
    wait_cycles(300);
    watch_lock = 0;
    check(lock_losses == 0, $sformatf("lock lost %0d times after the wake", lock_losses));
    check(magnitude(ppm) <= 100.0, $sformatf("%.1f ppm from 1.5 us to 2.5 us after the wake", ppm));
    watch_ratio = 0;
    check(wakes_watched == attempts, $sformatf("%0d wakes watched for %0d standby entries", wakes_watched, attempts));
    $display("  kept phase %.4f (remainder %+.4f) after %0d attempts, lock %0d cycles after the wake, %.1f ppm",
             kept, remainder, attempts, relock, ppm);
    $display("  ratio %0d to %0d over the %0d wakes", ratio_min, ratio_max, wakes_watched);
    $display("  residual of the first comparisons %.1f, %.1f and %.1f fC, mean %.1f fC, %.1f fC expected",
             residual_log[0], residual_log[1], residual_log[2], after_wake, expected);
    end_case();
  endtask

  // Rotation over a long fractional run
  task case_rotation;
    logic [31:0] status;
    start_case("barrel shifter over a long fractional run");
    lock_at(12.3456, 8000, status);
    start_unit_watch();
    wait_cycles(8000);
    end_unit_watch(7900);
    end_case();
  endtask

  // Band kept for a target, right if it is the nearest or, for a target within the search's resolution of 1.05 % of
  // the point between two bands, the other of the two
  function bit band_right(input real f, input integer kept);
    integer nearest, lower;
    nearest = nearest_band(f);
    lower = (kept < nearest) ? kept : nearest;
    band_right = (kept == nearest)
              || ((kept - nearest == 1 || nearest - kept == 1) && magnitude($ln(f / decision(lower))) < 0.0105);
  endfunction

  // Count windows that the band search has opened
  integer windows_opened = 0;

  always @(negedge ref_pfd)
    if (dut.u_band_search.state == dut.u_band_search.COUNT && dut.u_band_search.wait_count == 5'd31)
      windows_opened++;

  // A word written at each trial of a search
  // The word is written in the middle of a trial's count window, or while the counts are compared after the last
  // one, and the search must start again and keep the band nearest the new word.
  task case_search_word(input real first_value, input real second_value);
    real control, ppm;
    integer cycles, nearest, waited;
    string when;
    logic [31:0] status;
    start_case($sformatf("words written during a search, %.2f then %.2f", first_value, second_value));
    nearest = nearest_band(second_value * F_REF);
    for (int trial = 0; trial < 5; trial++) begin
      power_up(5.0, 0.1, -1);
      searches = 0;
      start_loop(first_value, mode_of(0, 0, 1, trim_value_for(5.0, first_value)));
      windows_opened = 0;
      waited = 0;
      if (trial < 4) begin
        while (windows_opened <= trial && waited < 2000) begin
          @(negedge ref_pfd);
          waited++;
        end
        wait_cycles(16);
      end else begin
        while (dut.u_band_search.state != dut.u_band_search.MULTIPLY && waited < 2000) begin
          @(negedge ref_pfd);
          waited++;
        end
      end
      check(dut.u_band_search.busy === 1'b1, $sformatf("trial %0d: the search was over before the write", trial + 1));
      write_register(WORD, word_of(second_value));
      wait_ready(8000, cycles, status);
      check(status[3] && status[0], $sformatf("trial %0d: no lock within %0d cycles, status %h", trial + 1, cycles, status));
      check(status[6], $sformatf("trial %0d: no search flag after the new word, status %h", trial + 1, status));
      check(band_right(second_value * F_REF, status[11:8]) || status[1],
            $sformatf("trial %0d: band %0d kept for %.2f MHz, %0d is nearer, and no band fail", trial + 1, status[11:8],
                      1e3 * second_value * F_REF, nearest));
      mean_control(64, control);
      check(status[1] || (control >= 0.5 && control <= 1.3), $sformatf("trial %0d: vctrl %.3f V in band %0d", trial + 1,
                                                                       control, status[11:8]));
      measure_frequency(second_value, 50, ppm);
      check(magnitude(ppm) <= 100.0, $sformatf("trial %0d: %.1f ppm against %.4f", trial + 1, ppm, second_value));
      if (trial < 4)
        when = $sformatf("trial %0d", trial + 1);
      else
        when = "the comparison after the last trial";
      $display("  written in %s: band %0d (nearest %0d), band fail %0d, %0d searches, vctrl %.3f V, %.1f ppm, ready after %0d cycles",
               when, status[11:8], nearest, status[1], searches, control, ppm, cycles);
    end
    end_case();
  endtask

  // Word steps while running
  // The word moves from 10.02 to 15.99 and back in steps, so it crosses every band edge between them. A word that the
  // band kept can hold moves the loop as it is, and any other starts a search, after which lock must come back.
  task case_word_steps;
    real value, step, control, ppm, f_word, f_band, distance, settle_ppm;
    integer cycles, reached, band_before, steps_searched, steps_moved, direction, step_count, lock_wait;
    integer slowest, lowest_band, highest_band, slowest_move, slowest_search;
    integer band_seen [0:15];
    string how;
    logic [31:0] status;
    start_case("word steps while running, 10.02 to 15.99 and back");
    power_up(5.0, 0.1, -1);
    start_loop(10.02, mode_of(0, 0, 1, trim_value_for(5.0, 10.02)));
    wait_ready(8000, cycles, status);
    check(status[3] && status[0], $sformatf("no lock at 10.02, status %h", status));
    write_register(STATUS, 32'h40);
    for (int b = 0; b < 16; b++)
      band_seen[b] = 0;
    band_seen[band] = 3;
    lowest_band = band;
    highest_band = band;
    ratio_low = 7;
    ratio_high = 19;
    ratio_min = 99;
    ratio_max = 0;
    watch_ratio = 1;
    steps_searched = 0;
    steps_moved = 0;
    slowest = 0;
    slowest_move = 0;
    slowest_search = 0;
    value = 10.02;
    step = 0.25;
    step_count = $rtoi($ceil((15.99 - 10.02) / step));
    for (direction = 0; direction < 2; direction++)
      for (int k = 1; k <= step_count; k++) begin
        value = (direction == 0) ? 10.02 + k * step : 15.99 - k * step;
        if (value > 15.99) value = 15.99;
        if (value < 10.02) value = 10.02;
        band_before = band;
        f_word = value * F_REF;
        f_band = twin.band_f[3 * band_before + 1];
        distance = magnitude($ln(f_word / f_band));
        write_register(WORD, word_of(value));

        // Time to lock and to 100 ppm over 20-cycle spans
        mark_phase();
        reached = -1;
        cycles = 0;
        lock_wait = 0;
        while (cycles < 3000 && (reached < 0 || dut.lock_reported !== 1'b1)) begin
          @(twin.reference_cycle);
          cycles++;
          if (cycles % 20 == 0) begin
            settle_ppm = frequency_error_ppm(value);
            if (magnitude(settle_ppm) <= 100.0 && dut.lock_reported === 1'b1 && reached < 0)
              reached = cycles;
            phase_mark = twin.cycle_phase;
            time_mark = twin.t_now;
          end
        end
        if (cycles > slowest) slowest = cycles;
        read_register(STATUS, status);
        check(status[0], $sformatf("%.2f: no lock within %0d cycles of the write", value, cycles));
        check(reached >= 0, $sformatf("%.2f: not within 100 ppm within %0d cycles of the write", value, cycles));
        if (status[6]) begin
          steps_searched++;
          if (reached > slowest_search) slowest_search = reached;
        end else begin
          steps_moved++;
          if (reached > slowest_move) slowest_move = reached;
        end

        // A word far outside the band's reach must start a search, and one well inside it must not
        if (distance > 0.086)
          check(status[6], $sformatf("%.2f is %.1f %% from band %0d at vmid and no search ran", value, 100.0 * distance,
                                     band_before));
        if (distance < 0.07)
          check(!status[6], $sformatf("%.2f is %.1f %% from band %0d at vmid and a search ran", value, 100.0 * distance,
                                      band_before));
        mean_control(32, control);
        check(control >= 0.5 && control <= 1.3, $sformatf("%.2f: vctrl %.3f V in band %0d", value, control, status[11:8]));
        measure_frequency(value, 50, ppm);
        check(magnitude(ppm) <= 100.0, $sformatf("%.2f: %.1f ppm", value, ppm));
        check(!status[1], $sformatf("%.2f: band fail", value));
        if (status[6])
          how = "searched";
        else
          how = "moved in the band";
        $display("  %.2f: band %0d to %0d, %s, %0d cycles to lock and within 100 ppm, vctrl %.3f V, %.1f ppm",
                 value, band_before, status[11:8], how, reached, control, ppm);
        band_seen[status[11:8]] |= (direction == 0) ? 1 : 2;
        if (status[11:8] < lowest_band) lowest_band = status[11:8];
        if (status[11:8] > highest_band) highest_band = status[11:8];
        write_register(STATUS, 32'h40);
      end
    watch_ratio = 0;
    for (int b = lowest_band; b <= highest_band; b++)
      check(band_seen[b] == 3, $sformatf("band %0d not used on the way %s", b, band_seen[b] == 1 ? "down" : "up"));
    $display("  %0d steps searched the band and %0d moved within it, ratio %0d to %0d, longest %0d cycles to lock",
             steps_searched, steps_moved, ratio_min, ratio_max, slowest);
    $display("figure step_move_cycles = %0d", slowest_move);
    $display("figure step_search_cycles = %0d", slowest_search);
    end_case();
  endtask

  // Run every case, or the group named by +only=
  string only = "";

  function bit chosen_group(input string name);
    chosen_group = (only == "" || only == name);
  endfunction

  task run_cases;
    void'($value$plusargs("only=%s", only));
    if (chosen_group("rotation")) case_rotation();
    if (chosen_group("words")) case_word_changes();
    if (chosen_group("refused")) case_refused();
    if (chosen_group("trim")) begin
      case_trim(3.75, 10.001, 1500);
      case_trim(3.75, 15.999, 1500);
      case_trim(5.0, 12.3, 1500);
      case_trim(6.25, 13.7, 1500);
    end
    if (chosen_group("fails")) begin
      case_trim_fails("gain above its range (3.07 ns window)", 3.07, -1);
      case_trim_fails("gain below its range (7.91 ns window)", 7.91, -1);
      case_trim_fails("sampler stuck", 5.0, 1);
    end
    if (chosen_group("coldstart")) begin
      case_trim_band(10.98);
      case_trim_band(13.999);
    end
    if (chosen_group("standby")) begin
      case_standby("a remainder near +0.5", 12.002);
      case_standby("a remainder near -0.5", 12.002);
      case_standby("the largest phase error", 15.99);
    end
    if (chosen_group("bands")) case_band_boundaries();
    if (chosen_group("searchword")) begin
      case_search_word(12.5, 15.5);
      case_search_word(15.5, 10.3);
    end
    if (chosen_group("steps")) case_word_steps();
  endtask
