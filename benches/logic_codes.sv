// Logic code sequences for the jitter and spur benches
`timescale 1ns/1ps

module logic_codes;

  localparam real T_REF = 20.0;
  localparam real T_PFD = 2.5;
  localparam longint ONE = 64'd1 << 20;

  // Divider lag at release
  // The first ratios after reset carry no fraction, so the divider starts 7 f behind dphi.
  localparam int RESET_LAG = 7;

  int n = 10;
  int f_word = 0;
  int g = 177;
  int count = 4096;
  int skip = 64;
  int cancel = 1;

  logic        clk_div = 1'b0;
  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b0;
  logic [4:0]  n_int;
  logic [19:0] frac;
  logic [7:0]  gain;
  logic        cancel_en;

  wire [47:0] din = {7'd0, 4'd0, gain, frac, n_int, cancel_en, rst_n, clk_ref, clk_div};
  wire [47:0] dout;

  pll_datapath dut (.din(din), .dout(dout));

  wire [4:0]  ratio = dout[4:0];
  wire [31:0] enable = dout[36:5];

  function automatic int count_ones(input logic [31:0] value);
    int total = 0;
    for (int i = 0; i < 32; i++)
      total += value[i];
    return total;
  endfunction

  // Reference clock
  always begin
    clk_ref = 1'b1;
    #(T_REF / 2);
    clk_ref = 1'b0;
    #(T_REF / 2);
  end

  // Ideal divider
  // Each edge comes p x Tvco after the last one and sits on the reference grid plus the
  // divider's own phase, as in a loop locked with its comparison at ref_pfd.
  real    t_vco;
  longint phase_next = 0;
  longint lag;
  bit     anchored = 0;
  int     cycles = 0;
  int     p_latched = 0;

  initial begin : divider
    real t_edge;
    int ref_index;
    bit reset_before;
    #(T_REF / 4);
    ref_index = 1;
    forever begin
      t_edge = ref_index * T_REF + T_PFD + (anchored ? real'(phase_next + lag) / real'(ONE) * t_vco : 0.0);
      #(t_edge - $realtime);
      p_latched = ratio;
      reset_before = !dut.core.rst_div_n;
      clk_div = 1'b1;
      #0.001;
      if (anchored)
        cycles++;
      if (reset_before && dut.core.rst_div_n) begin
        anchored = 1;
        cycles = 0;
        phase_next = 0;
      end
      if (anchored)
        phase_next = phase_next + longint'(p_latched) * ONE - (longint'(n_int) * ONE + frac);
      #(3.0 * t_vco - 0.001);
      clk_div = 1'b0;
      ref_index++;
    end
  end

  // Print each comparison
  // The enables registered on this falling edge fire in the next window, whose comparison
  // meets the next divider edge, so they are printed with that edge's phase.
  always @(negedge clk_ref) begin
    #0.1;
    if (anchored && cycles > skip && cycles <= skip + count)
      $display("%0d %0d %0d %0d %08h", cycles, p_latched, phase_next + lag, count_ones(enable), enable);
    if (anchored && cycles > skip + count) begin
      $display("done");
      $finish;
    end
  end

  initial begin
    void'($value$plusargs("n=%d", n));
    void'($value$plusargs("frac=%d", f_word));
    void'($value$plusargs("gain=%d", g));
    void'($value$plusargs("cycles=%d", count));
    void'($value$plusargs("cancel=%d", cancel));
    n_int = 5'(n);
    frac = 20'(f_word);
    gain = 8'(g);
    cancel_en = cancel != 0;
    t_vco = T_REF / (n + real'(f_word) / real'(ONE));
    lag = RESET_LAG * f_word;
    $display("cycle ratio phase units enables");
    #(10 * T_REF + 7.0);
    rst_n = 1'b1;
  end

endmodule
