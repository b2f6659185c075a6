// Lock detector testbench
`timescale 1ns/1ps

module lock_detect_tb;

  localparam real T_REF = 20.0;
  localparam real T_PFD = 2.5;
  localparam real HALF_WINDOW = 2.5;
  localparam real RESET_DELAY = 0.25;
  localparam int  LATENCY = 2;
  localparam int  LOCK_AFTER = 65;

  logic ref_in = 1'b0;
  logic ref_pfd = 1'b0;
  wire  clk_ref = ref_pfd;
  logic win = 1'b0;
  logic clk_div = 1'b0;
  logic rst_n = 1'b0;
  logic enable = 1'b0;
  logic up = 1'b0;
  logic dn = 1'b0;
  logic judge = 1'b1;

  wire lock, loss, slip;

  lock_detect dut (
    .clk (clk_ref), .rst_n (rst_n), .enable (enable),
    .win (win), .up (up), .dn (dn), .judge (judge), .clk_div (clk_div),
    .lock (lock), .loss (loss), .slip (slip)
  );

  `include "check.svh"

  // Reference, comparison edge and window
  // ref_pfd comes 2.5 ns after the reference and the window spans 0 to 5 ns, as the delay line gives them.
  // The detector runs on ref_pfd, as the analog top gives it to the logic.
  int cycle = 0;

  always begin
    ref_in = 1'b1;
    win = 1'b1;
    cycle++;
    #(T_PFD) ref_pfd = 1'b1;
    #(2.0 * HALF_WINDOW - T_PFD) win = 1'b0;
    #(T_REF / 2 - 2.0 * HALF_WINDOW) ref_in = 1'b0;
    #(T_PFD) ref_pfd = 1'b0;
    #(T_REF / 2 - T_PFD);
  end

  // Tri-state detector with its reset delay
  always @(posedge ref_pfd) up = 1'b1;
  always @(posedge clk_div) dn = 1'b1;

  always @(up or dn)
    if (up && dn) begin
      #(RESET_DELAY);
      up = 1'b0;
      dn = 1'b0;
    end

  // Divider edges
  // In tracking mode each cycle's edge is placed at ref_pfd plus a phase that can drift and jitter. In free mode the divider runs at its own period.
  real phase = 0.0;
  real drift = 0.0;
  real jitter = 0.0;
  int  outside_every = 0;
  real outside_phase = 0.0;
  int  drop_at = -1;
  int  extra_at = -1;
  bit  free_running = 0;
  real free_period = T_REF;
  real edge_phase;
  int  seed = 17;
  int  cross_cycle = -1;
  int  unjudged_every = 0;
  real unjudged_phase = 0.0;
  bit  unjudged_flagged = 1;

  // The judge flag of the next window changes on this edge, as the datapath's does, so the detector reads the flag of the window that has just closed.
  always @(negedge clk_ref) begin
    if (!free_running) begin
      edge_phase = phase + jitter * (2.0 * ($urandom(seed) % 10001) / 10000.0 - 1.0);
      seed = seed + 1;
      if (outside_every > 0 && (cycle % outside_every) == 0)
        edge_phase = outside_phase;
      judge <= 1'b1;
      if (unjudged_every > 0 && (cycle % unjudged_every) == 0) begin
        edge_phase = unjudged_phase;
        judge <= !unjudged_flagged;
      end
      if (cycle + 1 != drop_at) begin
        clk_div <= #(T_REF / 2 + edge_phase) 1'b1;
        clk_div <= #(T_REF / 2 + edge_phase + 4.0) 1'b0;
      end
      if (cycle + 1 == extra_at) begin
        clk_div <= #(T_REF + edge_phase) 1'b1;
        clk_div <= #(T_REF + edge_phase + 4.0) 1'b0;
      end
      if (cross_cycle < 0 && (edge_phase <= -HALF_WINDOW || edge_phase >= HALF_WINDOW))
        cross_cycle = cycle + 1;
      phase = phase + drift;
    end
  end

  always begin
    wait (free_running);
    #(free_period - 4.0) clk_div = 1'b1;
    #4.0 clk_div = 1'b0;
  end

  // Record the outputs each cycle
  int  lock_rise = -1;
  int  lock_fall = -1;
  int  loss_count = 0;
  int  slip_count = 0;
  int  unknown_count = 0;
  bit  lock_last = 0;

  always @(posedge clk_ref) begin
    #1;
    if (rst_n) begin
      if (lock !== 1'b0 && lock !== 1'b1 || loss !== 1'b0 && loss !== 1'b1 || slip !== 1'b0 && slip !== 1'b1)
        unknown_count++;
      if (lock && !lock_last) lock_rise = cycle;
      if (!lock && lock_last) lock_fall = cycle;
      if (loss) loss_count++;
      if (slip) slip_count++;
      lock_last = lock;
    end
  end

  task automatic clear_record();
    lock_rise = -1;
    lock_fall = -1;
    loss_count = 0;
    slip_count = 0;
  endtask

  task automatic run_cycles(input int count);
    repeat (count) @(posedge clk_ref);
    #2;
  endtask

  // Start tracking with the detector enabled from the next cycle
  int start_cycle;

  task automatic start_tracking(input real start_phase, input real start_drift, input real start_jitter);
    enable = 1'b0;
    free_running = 0;
    phase = start_phase;
    drift = start_drift;
    jitter = start_jitter;
    outside_every = 0;
    unjudged_every = 0;
    drop_at = -1;
    extra_at = -1;
    cross_cycle = -1;
    run_cycles(4);
    clear_record();
    @(negedge clk_ref);
    enable = 1'b1;
    start_cycle = cycle + 1;
  endtask

  int expected;

  initial begin
    // Reset
    run_cycles(3);
    rst_n = 1'b1;
    run_cycles(3);
    check(lock === 1'b0 && loss === 1'b0 && slip === 1'b0, "outputs after reset");

    // Locked sequence
    // Lock must come with the 64th clean cycle and then hold.
    $display("locked: divider 0.4 ns late, 0.3 ns of jitter, 400 cycles");
    start_tracking(0.4, 0.0, 0.3);
    run_cycles(400);
    $display("  lock after %0d cycles, %0d losses", lock_rise - start_cycle, loss_count);
    check(lock_rise - start_cycle == LOCK_AFTER, $sformatf("lock after %0d cycles, expected %0d", lock_rise - start_cycle, LOCK_AFTER));
    check(lock && lock_fall < 0 && loss_count == 0 && slip_count == 0, "locked sequence must hold lock");

    // One missing divider edge
    $display("slip: one divider edge missing");
    clear_record();
    drop_at = cycle + 10;
    run_cycles(200);
    $display("  lock lost %0d cycles after the slip, slip %0d, loss %0d, relock after %0d", lock_fall - drop_at,
             slip_count, loss_count, lock_rise - drop_at);
    check(lock_fall >= drop_at && lock_fall - drop_at <= LATENCY + 1, "lock must drop within three cycles of a missing edge");
    check(slip_count == 1 && loss_count == 1, "one slip and one loss for a missing edge");
    check(lock && lock_rise - drop_at >= LOCK_AFTER && lock_rise - drop_at <= LOCK_AFTER + 2, "relock 64 clean cycles after the slip");

    // One extra divider edge
    $display("slip: one extra divider edge");
    clear_record();
    extra_at = cycle + 10;
    run_cycles(200);
    $display("  lock lost %0d cycles after the slip, slip %0d, loss %0d", lock_fall - extra_at, slip_count, loss_count);
    check(lock_fall >= extra_at && lock_fall - extra_at <= LATENCY + 1, "lock must drop within three cycles of an extra edge");
    check(slip_count == 1 && loss_count == 1, "one slip and one loss for an extra edge");
    check(lock === 1'b1, "relock after an extra edge");
    extra_at = -1;

    // Slow frequency error, divider fast
    // 200 ppm moves the edge 4 ps a cycle, so it leaves the window 625 cycles after it starts from the comparison.
    $display("frequency error: divider 200 ppm fast");
    start_tracking(-0.002, -0.004, 0.0);
    run_cycles(900);
    expected = cross_cycle + 3 + LATENCY;
    $display("  lock after %0d cycles, lost at cycle %0d of the drift (expected %0d), slip %0d, loss %0d, edge left the window in cycle %0d",
             lock_rise - start_cycle, lock_fall - start_cycle, expected - start_cycle, slip_count, loss_count, cross_cycle - start_cycle);
    check(lock_rise - start_cycle == LOCK_AFTER, "lock before the drift leaves the window");
    check(lock_fall == expected, "loss when the edge has stayed out of the window for four cycles");
    check(loss_count == 1 && slip_count == 0, "one loss and no slip from a slow drift");

    // Slow frequency error, divider slow
    $display("frequency error: divider 100 ppm slow");
    start_tracking(0.001, 0.002, 0.0);
    run_cycles(1500);
    expected = cross_cycle + 3 + LATENCY;
    $display("  lock after %0d cycles, lost at cycle %0d of the drift (expected %0d), slip %0d, loss %0d, edge left the window in cycle %0d",
             lock_rise - start_cycle, lock_fall - start_cycle, expected - start_cycle, slip_count, loss_count, cross_cycle - start_cycle);
    check(lock_rise - start_cycle == LOCK_AFTER, "lock before the drift leaves the window");
    check(lock_fall == expected, "loss when the edge has stayed out of the window for four cycles");
    check(loss_count == 1 && slip_count == 0, "one loss and no slip from a slow drift");

    // Large frequency error
    // A divider 0.5 % fast crosses the window in 50 cycles, too few to lock.
    $display("frequency error: free-running divider 0.5 %% fast, 2000 cycles");
    start_tracking(0.0, 0.0, 0.0);
    free_running = 1;
    free_period = T_REF * 0.995;
    run_cycles(2000);
    $display("  lock rises %0d", lock_rise);
    check(lock_rise < 0 && lock === 1'b0, "no lock with a 0.5 % frequency error");
    free_running = 0;

    // Jitter just inside the window
    $display("jitter: uniform within 2.35 ns of the comparison, 2000 cycles");
    start_tracking(0.0, 0.0, 2.35);
    run_cycles(2000);
    $display("  lock after %0d cycles, %0d losses", lock_rise - start_cycle, loss_count);
    check(lock_rise - start_cycle == LOCK_AFTER, "lock with jitter inside the window");
    check(lock && lock_fall < 0 && loss_count == 0, "jitter inside the window must hold lock");

    // Edges just outside the window
    // One edge in every 40 falls 2.65 ns from the comparison, so no run of 64 clean cycles exists.
    $display("jitter: one edge in 40 at -2.65 ns, then at +2.65 ns, 1000 cycles each");
    start_tracking(0.0, 0.0, 1.0);
    outside_every = 40;
    outside_phase = -2.65;
    run_cycles(1000);
    check(lock_rise < 0, "no lock with early edges outside the window");
    outside_phase = 2.65;
    run_cycles(1000);
    $display("  lock rises %0d", lock_rise);
    check(lock_rise < 0, "no lock with late edges outside the window");

    // Edges far from the comparison in cycles that are not judged
    // Every third edge lies 3.5 ns away, as a fractional word can place it, and lock must hold only while those cycles are flagged.
    $display("unjudged: every third edge at +3.5 ns or -3.5 ns, flagged, 1000 cycles each");
    start_tracking(0.0, 0.0, 0.3);
    unjudged_every = 3;
    unjudged_phase = 3.5;
    run_cycles(1000);
    check(lock_rise - start_cycle == LOCK_AFTER && lock && loss_count == 0, "lock with late edges in unjudged cycles");
    unjudged_phase = -3.5;
    run_cycles(1000);
    $display("  lock after %0d cycles, %0d losses, %0d slips", lock_rise - start_cycle, loss_count, slip_count);
    check(lock && lock_fall < 0 && loss_count == 0 && slip_count == 0, "lock held with early edges in unjudged cycles");
    start_tracking(0.0, 0.0, 0.3);
    unjudged_every = 3;
    unjudged_phase = 3.5;
    unjudged_flagged = 0;
    run_cycles(500);
    $display("  the same edges judged: lock rises %0d", lock_rise);
    check(lock_rise < 0 && !lock, "no lock when those cycles are judged");
    unjudged_flagged = 1;

    // Disable drops lock
    $display("enable low in lock");
    start_tracking(0.0, 0.0, 0.0);
    run_cycles(100);
    check(lock === 1'b1, "lock before disable");
    enable = 1'b0;
    run_cycles(1);
    check(lock === 1'b0, "lock drops with enable");

    $display("unknown outputs: %0d", unknown_count);
    check(unknown_count == 0, "no unknown output after reset");
    report();
    $finish;
  end

endmodule
