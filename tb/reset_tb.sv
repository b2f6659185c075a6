// Reset test of the logic
`timescale 1ns/1ps

module reset_tb;

  localparam real T_REF = 20.0;

  // Register port, driven from time 0
  logic        rst_n = 1'b1;
  logic        select = 1'b0;
  logic        write = 1'b0;
  logic [2:0]  address = '0;
  logic [31:0] write_data = '0;

  // Logic top and the loop around it
  wire        clk_ref, clk_div, sample, up, dn, win;
  wire [47:0] din = {4'd0, win, dn, up, sample, write_data, address, write, select, rst_n, clk_ref, clk_div};
  wire [95:0] dout;

  pll_logic u_logic (.din (din), .dout (dout));

  wire [4:0]  ratio = dout[4:0];
  wire [31:0] enable = dout[36:5];
  wire [3:0]  pump_code = dout[40:37];
  wire [3:0]  band = dout[44:41];
  wire        clear = dout[45];
  wire        wen = dout[46];
  wire        iso = dout[47];
  wire        rstb = dout[52];
  wire [31:0] read_data = dout[84:53];

  cycle_loop model (
    .ratio (ratio), .enable (enable), .pump_code (pump_code), .band (band),
    .clear (clear), .wen (wen), .rstb (rstb), .preset (dout[49]),
    .clk_ref (clk_ref), .clk_div (clk_div), .sample (sample), .up (up), .dn (dn), .win (win)
  );

  // Count unknown bits
  // Every output bit is sampled shortly after each clock edge, and a bit that is x or z at any sample counts once.
  logic [95:0] unknown_seen = '0;
  bit          sampling = 0;
  int          samples = 0;

  always @(clk_ref or clk_div) begin
    #0.5;
    if (sampling) begin
      samples++;
      for (int i = 0; i < $bits(dout); i++)
        if (dout[i] === 1'bx || dout[i] === 1'bz)
          unknown_seen[i] = 1'b1;
    end
  end

  task automatic report(input string when);
    int count = 0;
    for (int i = 0; i < $bits(dout); i++)
      count += unknown_seen[i];
    $display("unknown outputs %s: %0d of %0d bits over %0d samples", when, count, $bits(dout), samples);
  endtask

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

  // Check that the logic ran
  // A count of zero means little if the sequence never reached fractional mode or the datapath never moved, so these are reported as well.
  int activity_fails = 0;
  int ratio_low = 99, ratio_high = 0, code_changes = 0, toggles = 0;
  logic [31:0] last_enable;
  logic [7:0]  last_controls;

  always @(posedge clk_div) begin
    if (sampling && u_logic.ready && !$isunknown(dout)) begin
      if (ratio < ratio_low) ratio_low = ratio;
      if (ratio > ratio_high) ratio_high = ratio;
      if (enable != last_enable) code_changes++;
      last_enable = enable;
    end
  end

  always @(negedge clk_ref) begin
    #1;
    if (sampling && dout[52:45] !== last_controls)
      toggles++;
    last_controls = dout[52:45];
  end

  initial begin
    logic [31:0] status;
    int cycles;

    // Run the reference from power-up before reset
    $display("reference running from power-up");
    #(5 * T_REF);

    // Assert reset and hold it
    $display("reset asserted");
    rst_n = 1'b0;
    #1;
    sampling = 1;
    #(8 * T_REF);
    report("in reset");

    // Release between edges, set the word and start
    $display("reset released");
    #7.0;
    rst_n = 1'b1;
    #(20 * T_REF);
    $display("word 12.5 written, standby request cleared");
    model.n_target = 12.0;
    write_register(0, 32'h00c8_0000);
    write_register(2, 32'h00b1_0001);

    // Run the cold start
    // The model's ring follows the integer word during the trim and the whole word after it.
    cycles = 0;
    while (!u_logic.ready && cycles < 20000) begin
      @(posedge clk_ref);
      model.n_target = u_logic.integer_mode ? 12.0 : 12.5;
      cycles++;
    end
    $display("cold start finished after %0d reference cycles", cycles);
    repeat (300) @(posedge clk_ref);

    // Standby and wake
    $display("standby and wake");
    write_register(2, 32'h00b1_0003);
    repeat (40) @(posedge clk_ref);
    write_register(2, 32'h00b1_0001);
    repeat (300) @(posedge clk_ref);
    read_register(3, status);
    report("since reset");

    if (!status[0]) activity_fails++;
    if (!status[3]) activity_fails++;
    if (pump_code !== 4'd11) activity_fails++;
    if (ratio_low > 11 || ratio_high < 14) activity_fails++;
    if (code_changes < 100) activity_fails++;
    if (toggles < 10) activity_fails++;
    $display("status %h, %0d control changes", status, toggles);
    $display("activity: ratio %0d to %0d, %0d enable changes, %0d failed", ratio_low, ratio_high, code_changes, activity_fails);
    $display("reset test done");
    $finish;
  end

endmodule
