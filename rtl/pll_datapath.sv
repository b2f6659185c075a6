// Datapath top for co-simulation
`timescale 1ns/1ps

module pll_datapath (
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

  // Pump code from the nominal table
  wire [3:0] pump_code = 4'(n_int - 5'd1);

  wire [4:0]  ratio;
  wire [31:0] enable;

  datapath core (
    .clk_div            (clk_div),
    .clk_ref            (clk_ref),
    .rst_n              (rst_n),
    .cancel_en          (cancel_en),
    .cancel_force       (1'b0),
    .n_int              (n_int),
    .frac               (frac),
    .pump_code          (pump_code),
    .gain               (gain),
    .offset             (9'sd0),
    .dither             (1'b0),
    .ratio_offset       (4'sd0),
    .ratio_offset_valid (1'b0),
    .phase_offset       (23'sd0),
    .ratio              (ratio),
    .enable             (enable),
    .small_phase        (),
    .kept_phase         ()
  );

  // Outputs
  assign dout[4:0]   = ratio;
  assign dout[36:5]  = enable;
  assign dout[40:37] = pump_code;
  assign dout[44:41] = band_in;
  assign dout[47:45] = 3'b000;

endmodule
