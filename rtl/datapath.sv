// Cancellation datapath
`timescale 1ns/1ps

module datapath (
  input  wire                clk_div,
  input  wire                clk_ref,
  input  wire                rst_n,

  input  wire                cancel_en,
  input  wire                cancel_force,
  input  wire         [4:0]  n_int,
  input  wire         [19:0] frac,
  input  wire         [3:0]  pump_code,
  input  wire         [7:0]  gain,
  input  wire  signed [8:0]  offset,
  input  wire                dither,

  input  wire  signed [3:0]  ratio_offset,
  input  wire                ratio_offset_valid,
  input  wire  signed [22:0] phase_offset,

  output wire         [4:0]  ratio,
  output wire         [4:0]  ratio_waiting,
  output logic        [31:0] enable,
  output logic               small_phase,
  output logic signed [22:0] kept_phase
);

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

  // Add the trim dither
  // A dither bit delays the divider edge of its cycle by one VCO period, so the ratio carries its first difference and the phase carries the bit itself, as for a modulator output.
  logic dither_last;

  always_ff @(posedge clk_div or negedge rst_div_n) begin
    if (!rst_div_n)
      dither_last <= 1'b0;
    else
      dither_last <= dither;
  end

  wire        [4:0]  ratio_next = mash_ratio + 5'(dither) - 5'(dither_last);
  wire signed [22:0] phase_raw = mash_phase + $signed({2'b00, dither, 20'd0});

  // Take out the wake remainder
  // It changes on the falling reference edge, which in lock is well clear of clk_div, as for the enables.
  wire signed [22:0] phase_used = phase_raw - phase_offset;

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
      ratio_delay[0] <= ratio_next;
      ratio_delay[1] <= ratio_delay[0];
      ratio_delay[2] <= ratio_delay[1];
      ratio_valid_delay <= {ratio_valid_delay[1:0], mash_ratio_valid};
    end
  end

  // Present n_int until the pipeline has filled
  // This keeps p = n_int in reset and in the first cycles after release, where the modulator's output is still 0.
  wire [4:0] ratio_presented = ratio_valid_delay[2] ? ratio_delay[2] : n_int;

  assign ratio_waiting = ratio_presented;

  // Carry the kept whole phase in the first ratio after a wake
  // The divider takes its first word at the edge that its release makes, so the offset is dropped after that one clk_div edge although the sequencer holds it valid for longer.
  logic offset_taken;

  always_ff @(posedge clk_div or negedge rst_div_n) begin
    if (!rst_div_n)
      offset_taken <= 1'b0;
    else
      offset_taken <= ratio_offset_valid;
  end

  assign ratio = (ratio_offset_valid && !offset_taken) ? ratio_presented + 5'($signed(ratio_offset)) : ratio_presented;

  // Keep the phase of the next divider edge
  // After divider edge k the modulator already forms dphi[k+5], so four registers bring out dphi[k+1], the phase that the edge after a stop would have had.
  logic signed [22:0] phase_delay [3];

  always_ff @(posedge clk_div or negedge rst_div_n) begin
    if (!rst_div_n) begin
      phase_delay[0] <= '0;
      phase_delay[1] <= '0;
      phase_delay[2] <= '0;
      kept_phase <= '0;
    end else begin
      phase_delay[0] <= phase_raw;
      phase_delay[1] <= phase_delay[0];
      phase_delay[2] <= phase_delay[1];
      kept_phase <= phase_delay[2];
    end
  end

  // Cancellation datapath
  logic signed [4:0] code_int;
  logic        [9:0] code_frac;
  logic signed [2:0] correction;

  cancel u_cancel (
    .clk       (clk_div),
    .rst_n     (rst_div_n),
    .phase     (phase_used),
    .n_int     (n_int),
    .frac      (frac),
    .pump_code (pump_code),
    .gain      (gain),
    .offset    (offset),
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
    else if (cancel_sync[1] || cancel_force)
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

  // Flag the comparisons that lock detection can judge
  // A fractional word swings the divider edge by up to two VCO periods, which can leave a locked edge outside the window. Only edges expected within 3/4 of a VCO period of the comparison are judged, and the flag travels with the enables.
  logic [3:0] small_delay;

  always_ff @(posedge clk_div or negedge rst_div_n) begin
    if (!rst_div_n)
      small_delay <= '1;
    else
      small_delay <= {small_delay[2:0], (phase_used > -23'sd786432) && (phase_used < 23'sd786432)};
  end

  // Retime enables on the reference's falling edge
  // In lock the divider edge is within 4 ns of the comparison, so enable_div has settled 3.5 ns or more before this edge.
  // The reset is released without a synchroniser because enable_div holds the reset value of this register until then.
  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      enable <= 32'h0000_ffff;
      small_phase <= 1'b1;
    end else begin
      enable <= enable_div;
      small_phase <= small_delay[3];
    end
  end

endmodule
