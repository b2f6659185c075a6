// Logic top for co-simulation
`timescale 1ns/1ps

module pll_logic (
  input  wire  [47:0] din,
  output wire  [47:0] dout
);

  wire        clk_div   = din[0];
  wire        clk_ref   = din[1];
  wire        rst_n     = din[2];
  wire        cancel_en = din[3];
  wire [4:0]  n_int     = din[8:4];
  wire [19:0] frac      = din[28:9];
  wire [7:0]  gain      = din[36:29];
  wire [3:0]  band_in   = din[40:37];

  // Release reset on clk_div
  logic [1:0] reset_sync;
  wire        rst_div_n = reset_sync[1];

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  // Synchronise cancel enable
  logic [1:0] cancel_sync;

  always_ff @(posedge clk_div or negedge rst_div_n) begin
    if (!rst_div_n)
      cancel_sync <= '0;
    else
      cancel_sync <= {cancel_sync[0], cancel_en};
  end

  // Modulator
  logic signed [3:0]  mash_y;
  logic        [4:0]  mash_ratio;
  logic               mash_ratio_valid;
  logic signed [22:0] mash_phase;

  mash111 u_mash (
    .clk         (clk_div),
    .rst_n       (rst_div_n),
    .n_int       (n_int),
    .frac        (frac),
    .y           (mash_y),
    .ratio       (mash_ratio),
    .ratio_valid (mash_ratio_valid),
    .phase       (mash_phase)
  );

  // Ratio pipeline
  // dphi runs three cycles ahead of the presented ratio (product, code, enables), so the enables registered after divider edge k carry dphi[k+1].
  // The whole ratio travels here, integer part included, so a new word never meets an old fraction's modulator output.
  logic [4:0] ratio_delay [3];
  logic [2:0] ratio_valid_delay;

  always_ff @(posedge clk_div or negedge rst_div_n) begin
    if (!rst_div_n) begin
      ratio_delay[0] <= '0;
      ratio_delay[1] <= '0;
      ratio_delay[2] <= '0;
      ratio_valid_delay <= '0;
    end else begin
      ratio_delay[0] <= mash_ratio;
      ratio_delay[1] <= ratio_delay[0];
      ratio_delay[2] <= ratio_delay[1];
      ratio_valid_delay <= {ratio_valid_delay[1:0], mash_ratio_valid};
    end
  end

  // Present n_int until the pipeline has filled
  // This keeps p = n_int in reset and in the first cycles after release, where the modulator's output is still 0.
  wire [4:0] ratio = ratio_valid_delay[2] ? ratio_delay[2] : n_int;

  // Cancellation datapath
  wire [3:0] pump_code = 4'(n_int - 5'd1);
  logic signed [4:0] code_int;
  logic        [9:0] code_frac;
  logic signed [2:0] correction;

  cancel u_cancel (
    .clk       (clk_div),
    .rst_n     (rst_div_n),
    .phase     (mash_phase),
    .n_int     (n_int),
    .frac      (frac),
    .pump_code (pump_code),
    .gain      (gain),
    .code_int  (code_int),
    .code_frac (code_frac)
  );

  aux_sdm2 u_aux (
    .clk        (clk_div),
    .rst_n      (rst_div_n),
    .fraction   (code_frac),
    .correction (correction)
  );

  // DAC code
  logic signed [5:0] code;

  always_ff @(posedge clk_div or negedge rst_div_n) begin
    if (!rst_div_n)
      code <= '0;
    else if (cancel_sync[1])
      code <= 6'(code_int) + 6'(correction);
    else
      code <= '0;
  end

  // Rotate the units
  logic [31:0] enable_div;
  logic [4:0]  pointer;

  dwa u_dwa (
    .clk     (clk_div),
    .rst_n   (rst_div_n),
    .code    (code),
    .enable  (enable_div),
    .pointer (pointer)
  );

  // Retime enables on the reference's falling edge
  // In lock the divider edge is within 4 ns of the comparison, so enable_div has settled 3.5 ns or more before this edge.
  // The reset is released without a synchroniser because enable_div holds the reset value of this register until then.
  logic [31:0] enable;

  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      enable <= 32'h0000_ffff;
    else
      enable <= enable_div;
  end

  // Outputs
  assign dout[4:0]   = ratio;
  assign dout[36:5]  = enable;
  assign dout[40:37] = pump_code;
  assign dout[44:41] = band_in;
  assign dout[47:45] = 3'b000;

endmodule
