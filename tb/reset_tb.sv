// Reset test of the logic
`timescale 1ns/1ps

module reset_tb;

  localparam real T_REF = 20.0;
  localparam real T_DIV = 17.3;

  // Top-level inputs, all driven from time 0
  logic        clk_ref = 1'b0;
  logic        clk_div = 1'b0;
  logic        rst_n = 1'b1;
  logic        select = 1'b0;
  logic        write = 1'b0;
  logic [2:0]  address = '0;
  logic [31:0] write_data = '0;
  logic        lock = 1'b0;
  logic [3:0]  band = 4'd7;
  logic [7:0]  trim = 8'd177;
  logic        band_fail = 1'b0;
  logic        trim_fail = 1'b0;

  // Register block
  wire [31:0] read_data;
  wire [4:0]  n_int;
  wire [19:0] frac;
  wire [3:0]  pump_code;
  wire        cancel_en, standby, band_override, trim_override;
  wire [3:0]  band_value;
  wire [7:0]  trim_value;

  regs u_regs (
    .clk (clk_ref), .rst_n (rst_n),
    .select (select), .write (write), .address (address), .write_data (write_data), .read_data (read_data),
    .lock (lock), .band (band), .trim (trim), .band_fail (band_fail), .trim_fail (trim_fail),
    .n_int (n_int), .frac (frac), .pump_code (pump_code), .cancel_en (cancel_en), .standby (standby),
    .band_override (band_override), .band_value (band_value), .trim_override (trim_override), .trim_value (trim_value)
  );

  // Word crossing
  // The clk_div side is reset by the logic's own synchronised reset.
  wire        busy;
  wire [28:0] word_div;

  word_sync u_word_sync (
    .clk_ref (clk_ref), .rst_ref_n (rst_n), .word_ref ({pump_code, n_int, frac}), .busy (busy),
    .clk_div (clk_div), .rst_div_n (u_logic.rst_div_n), .word_div (word_div)
  );

  // Datapath with its co-simulation bit map
  wire [47:0] din = {7'd0, band_value, trim_value, word_div[19:0], word_div[24:20], cancel_en, rst_n, clk_ref, clk_div};
  wire [47:0] dout;

  pll_logic u_logic (.din (din), .dout (dout));

  // Outputs under test
  wire [146:0] outputs = {dout, read_data, n_int, frac, pump_code, cancel_en, standby, band_override,
                          band_value, trim_override, trim_value, busy, word_div};

  // Clocks
  always #(T_REF / 2) clk_ref = !clk_ref;
  always #(T_DIV / 2) clk_div = !clk_div;

  // Count unknown bits
  // Every output bit is sampled shortly after each clock edge, and a bit that is x or z at any sample counts once.
  logic [146:0] unknown_seen = '0;
  bit           sampling = 0;
  int           samples = 0;

  always @(clk_ref or clk_div) begin
    #0.5;
    if (sampling) begin
      samples++;
      for (int i = 0; i < $bits(outputs); i++)
        if (outputs[i] === 1'bx || outputs[i] === 1'bz)
          unknown_seen[i] = 1'b1;
    end
  end

  task automatic report(input string when);
    int count = 0;
    for (int i = 0; i < $bits(outputs); i++)
      count += unknown_seen[i];
    $display("unknown outputs %s: %0d of %0d bits over %0d samples", when, count, $bits(outputs), samples);
  endtask

  // Register write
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

  // Check that the logic ran
  // A count of zero means little if the word never crossed or the datapath never moved, so these are reported as well.
  int activity_fails = 0;
  int ratio_low = 99, ratio_high = 0, code_changes = 0;
  logic [31:0] last_enable;

  always @(posedge clk_div) begin
    if (sampling && rst_n && u_logic.rst_div_n && !$isunknown(dout)) begin
      if (dout[4:0] < ratio_low) ratio_low = dout[4:0];
      if (dout[4:0] > ratio_high) ratio_high = dout[4:0];
      if (dout[36:5] != last_enable) code_changes++;
      last_enable = dout[36:5];
    end
  end

  initial begin
    // Run the clocks from power-up before reset
    $display("clocks running from power-up");
    #(5 * T_REF);

    // Assert reset and hold it
    $display("reset asserted");
    rst_n = 1'b0;
    #1;
    sampling = 1;
    #(8 * T_REF);
    report("in reset");

    // Release between edges and run
    $display("reset released");
    #7.0;
    rst_n = 1'b1;
    #(100 * T_REF);

    // Write a fractional word and run on
    $display("word 12.5 written");
    write_register(0, 32'h00c8_0000);
    ratio_low = 99;
    ratio_high = 0;
    #(300 * T_REF);
    report("since reset");
    if (word_div !== {4'd11, 5'd12, 20'h80000}) activity_fails++;
    if (dout[40:37] !== 4'd11) activity_fails++;
    if (ratio_low > 11 || ratio_high < 14) activity_fails++;
    if (code_changes < 100) activity_fails++;
    $display("activity: ratio %0d to %0d, %0d enable changes, %0d failed", ratio_low, ratio_high, code_changes, activity_fails);
    $display("reset test done");
    $finish;
  end

endmodule
