// Logic and ideal divider for the reference spur bench
`timescale 1ns/1ps

module refspur_logic (
  input  wire        cancel_en,
  output wire [31:0] enable,
  output wire [9:0]  status
);

  parameter int N_INT = 16;
  parameter int FRAC = 0;
  parameter int GAIN = 177;
  parameter int SKIP = 64;
  parameter real T_BASE = 2.5;

  localparam real T_REF = 20.0;
  localparam real TICK = 0.001;
  localparam longint ONE = 64'd1 << 20;

  // Divider lag at release
  // The first ratios after reset carry no fraction, so the divider starts 7 f behind dphi.
  localparam int RESET_LAG = 7;

  logic clk_div = 1'b0;
  logic clk_ref = 1'b0;
  logic rst_n = 1'b0;
  logic running = 1'b0;

  wire [4:0]  n_int = 5'(N_INT);
  wire [19:0] frac = 20'(FRAC);
  wire [7:0]  gain = 8'(GAIN);
  wire [47:0] din = {7'd0, 4'd0, gain, frac, n_int, cancel_en, rst_n, clk_ref, clk_div};
  wire [47:0] dout;

  pll_datapath dut (.din(din), .dout(dout));

  wire [4:0]  ratio = dout[4:0];
  wire [3:0]  pump_code = dout[40:37];

  // Hold the reset values while the logic runs ahead
  // The first SKIP cycles pass in picoseconds at time zero, so the analog blocks only ever see
  // the settled sequence and the reset values before it.
  assign enable = running ? dout[36:5] : 32'h0000_ffff;
  assign status = {running ? clk_div : 1'b0, running ? ratio : n_int, running ? pump_code : 4'(N_INT - 1)};

  function automatic int count_ones(input logic [31:0] value);
    int total = 0;
    for (int i = 0; i < 32; i++)
      total += value[i];
    return total;
  endfunction

  // Ideal divider state
  // The phase of each edge is kept in 2^-20 VCO periods against the reference grid.
  real    t_vco;
  longint phase_next = 0;
  longint lag;
  bit     anchored = 0;
  int     p_latched = 0;
  int     log_file;

  task automatic divider_edge(output longint phase_now);
    bit reset_before;
    phase_now = anchored ? phase_next + lag : 0;
    p_latched = ratio;
    reset_before = !dut.core.rst_div_n;
    clk_div = 1'b1;
    #(TICK);
    if (reset_before && dut.core.rst_div_n) begin
      anchored = 1;
      phase_next = 0;
    end
    if (anchored)
      phase_next = phase_next + longint'(p_latched) * ONE - (longint'(n_int) * ONE + frac);
  endtask

  initial begin : run
    longint phase_now;
    real t_edge;
    t_vco = T_REF / (N_INT + real'(FRAC) / real'(ONE));
    lag = RESET_LAG * FRAC;
    log_file = $fopen("refspur_codes.txt", "w");
    $fdisplay(log_file, "cycle edge_ns ratio phase units");

    // Run ahead in ticks: reference rise, release, divider edge, divider fall, reference fall
    for (int k = 0; k < SKIP; k++) begin
      clk_ref = 1'b1;
      #(TICK);
      if (k == 1)
        rst_n = 1'b1;
      #(TICK);
      divider_edge(phase_now);
      clk_div = 1'b0;
      #(TICK);
      clk_ref = 1'b0;
      #(TICK);
    end
    running = 1'b1;

    // Run in real time from the first reference cycle after zero
    // Each divider edge lands on the grid plus its phase, as in lock with the comparison at
    // T_BASE after each reference cycle starts.
    for (int k = 1; ; k++) begin
      t_edge = k * T_REF + T_BASE - 5.0;
      #(t_edge - $realtime);
      clk_ref = 1'b1;
      t_edge = k * T_REF + T_BASE + real'(anchored ? phase_next + lag : 0) / real'(ONE) * t_vco;
      #(t_edge - $realtime);
      divider_edge(phase_now);
      $fdisplay(log_file, "%0d %.6f %0d %0d %0d", k, t_edge, p_latched, phase_now, count_ones(enable));
      $fflush(log_file);
      #(3.0 * t_vco - TICK);
      clk_div = 1'b0;
      t_edge = k * T_REF + T_BASE + 7.5;
      #(t_edge - $realtime);
      clk_ref = 1'b0;
    end
  end

endmodule
