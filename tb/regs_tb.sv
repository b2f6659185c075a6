// Register block and word crossing testbench
`timescale 1ns/1ps

module regs_tb;

  localparam real T_REF = 20.0;

  logic        clk_ref = 1'b0;
  logic        clk_div = 1'b0;
  logic        rst_n = 1'b0;
  logic        rst_div_n = 1'b0;
  logic        select = 1'b0;
  logic        write = 1'b0;
  logic [2:0]  address = '0;
  logic [31:0] write_data = '0;
  logic        lock = 1'b0;
  logic        ready = 1'b0;
  logic [3:0]  band = '0;
  logic [7:0]  trim = '0;
  logic        band_fail = 1'b0;
  logic        trim_fail = 1'b0;
  logic        searched = 1'b0;

  wire [31:0] read_data;
  wire [4:0]  n_int;
  wire [19:0] frac;
  wire [3:0]  pump_code;
  wire [27:0] pump_table;
  wire        cancel_en, standby, band_override, trim_override;
  wire [3:0]  band_value;
  wire [7:0]  trim_value;
  wire        busy;
  wire [28:0] word_div;

  regs dut (
    .clk (clk_ref), .rst_n (rst_n),
    .select (select), .write (write), .address (address), .write_data (write_data), .read_data (read_data),
    .lock (lock), .ready (ready), .band (band), .trim (trim), .band_fail (band_fail), .trim_fail (trim_fail),
    .searched (searched), .pump_table (pump_table),
    .n_int (n_int), .frac (frac), .pump_code (pump_code), .cancel_en (cancel_en), .standby (standby),
    .band_override (band_override), .band_value (band_value), .trim_override (trim_override), .trim_value (trim_value)
  );

  word_sync crossing (
    .clk_ref (clk_ref), .rst_ref_n (rst_n), .word_ref ({pump_code, n_int, frac}), .busy (busy),
    .clk_div (clk_div), .rst_div_n (rst_div_n), .word_div (word_div)
  );

  `include "check.svh"

  // Reference clock
  always begin
    #(T_REF / 2) clk_ref = 1'b1;
    #(T_REF / 2) clk_ref = 1'b0;
  end

  // Divider clock with a wandering period
  // The period steps through 13.5 to 31 ns, so the two clocks slide past each other at every phase.
  real div_period = 13.5;
  int  div_step = 0;

  always begin
    #(div_period * 0.4) clk_div = 1'b1;
    #(div_period * 0.6) clk_div = 1'b0;
    div_step++;
    div_period = 13.5 + 0.7 * ((div_step * 13) % 26);
  end

  // Register port access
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

  function automatic logic [31:0] word_value(input int n, input int f);
    return {7'd0, 5'(n), 20'(f)};
  endfunction

  // Words seen on the clk_div side
  // Every value taken must be a whole word that the register block held, so the bench logs each held word.
  logic [28:0] held_log [$];
  logic [28:0] last_div;
  int          torn_words = 0;
  int          div_changes = 0;

  always @(posedge clk_ref) begin
    #0.1;
    if (rst_n && (held_log.size() == 0 || held_log[$] != {pump_code, n_int, frac}))
      held_log.push_back({pump_code, n_int, frac});
  end

  int          found;

  always @(posedge clk_div) begin
    #0.1;
    if (rst_div_n && word_div !== last_div) begin
      found = 0;
      foreach (held_log[i])
        if (held_log[i] === word_div) found = 1;
      if (!found) begin
        torn_words++;
        if (torn_words < 5) $display("  clk_div took %h, never held", word_div);
      end
      div_changes++;
    end
    last_div = word_div;
  end

  // Watch the holding register
  // In zero-delay simulation a torn word cannot be seen directly, so the bench checks the protocol instead: the held word must not move between a request and its acknowledge.
  int          held_moves = 0;
  logic [28:0] held_before;
  bit          busy_before = 0;

  always @(posedge clk_ref) begin
    #0.1;
    if (rst_n && busy_before && crossing.word_held !== held_before)
      held_moves++;
    busy_before = busy || crossing.request_sync[1] != crossing.acknowledge;
    held_before = crossing.word_held;
  end

  // Wait for the crossing to settle
  // A word written while another is in flight waits for that one, so two transfers of up to three clk_div and three clk_ref cycles each can pass.
  task automatic wait_crossing(output int ref_cycles);
    ref_cycles = 0;
    do begin
      @(posedge clk_ref);
      #0.2;
      ref_cycles++;
    end while ((busy || word_div !== {pump_code, n_int, frac}) && ref_cycles < 100);
  endtask

  initial begin
    logic [31:0] value, kept;
    logic [28:0] div_before;
    int cycles, longest, pick;
    int bad_words [6];

    $display("reset values");
    #(3 * T_REF);
    rst_n = 1'b1;
    #(2 * T_REF + 3.0);
    rst_div_n = 1'b1;

    read_register(0, value);
    check(value == 32'h00a0_0000, "word resets to 10.0");
    read_register(1, value);
    check(value == 32'h0fed_cba9, "pump table resets to code N - 1");
    read_register(2, value);
    check(value == 32'h00b1_0003, "mode resets to cancel on, standby requested, trim 177");
    read_register(3, value);
    check(value == 32'h0, "status resets clear");
    check(cancel_en && standby && !band_override && !trim_override && trim_value == 8'd177, "mode outputs after reset");
    check(word_div == {4'd9, 5'd10, 20'd0}, "clk_div word after reset");

    $display("legal words and the pump code for each N");
    for (int n = 10; n <= 16; n++) begin
      write_register(0, word_value(n, 0));
      read_register(0, value);
      check(value == word_value(n, 0), $sformatf("word %0d.0 held", n));
      check(pump_code == 4'(n - 1), $sformatf("pump code %0d for N = %0d", n - 1, n));
    end
    write_register(0, word_value(15, 1047528));
    read_register(0, value);
    check(value == word_value(15, 1047528) && n_int == 15 && frac == 1047528, "word 15.999 held");
    write_register(0, word_value(10, 1049));
    wait_crossing(cycles);
    check(word_div == {4'd9, 5'd10, 20'd1049}, "clk_div takes 10.001");

    $display("refused words");
    lock = 1'b1;
    bad_words[0] = word_value(9, 1047528);          // 9.999
    bad_words[1] = word_value(16, 1049);            // 16.001
    bad_words[2] = word_value(17, 0);
    bad_words[3] = word_value(0, 0);
    bad_words[4] = word_value(31, 1048575);
    bad_words[5] = 32'h0200_0000 | word_value(12, 0);  // reserved bit set
    foreach (bad_words[i]) begin
      div_before = word_div;
      write_register(0, bad_words[i]);
      read_register(0, value);
      check(value == word_value(10, 1049) && n_int == 10 && frac == 1049, $sformatf("word %h refused, 10.001 kept", bad_words[i]));
      read_register(3, value);
      check(value[4] && value[0], "word refusal flag set, lock still reported");
      repeat (6) @(posedge clk_ref);
      check(!busy && word_div == div_before, "refused word starts no crossing");
      write_register(3, 32'h10);
      read_register(3, value);
      check(!value[4], "word refusal flag clears on a write of 1");
    end

    $display("pump table");
    write_register(1, 32'h0123_4567);
    read_register(1, value);
    check(value == 32'h0123_4567 && pump_code == 4'h7, "pump table written, code for N = 10 follows");
    for (int entry = 0; entry < 7; entry++) begin
      kept = 32'h0123_4567;
      value = 32'h0fff_ffff;
      value[4 * entry +: 4] = 4'd0;
      write_register(1, value);
      read_register(1, value);
      check(value == kept, $sformatf("pump table with entry %0d zero refused", entry));
      read_register(3, value);
      check(value[5] && !value[4], "pump refusal flag set alone");
      write_register(3, 32'h20);
    end
    wait_crossing(cycles);
    check(word_div == {4'd7, 5'd10, 20'd1049}, "clk_div takes the new pump code");
    write_register(1, 32'h0fed_cba9);

    $display("mode and status");
    write_register(2, 32'hffff_ffff);
    read_register(2, value);
    check(value == 32'h00ff_01f7, "mode keeps its defined bits only");
    check(cancel_en && standby && band_override && band_value == 4'hf && trim_override && trim_value == 8'hff, "mode outputs set");
    write_register(2, 32'h0080_0150);
    check(!cancel_en && !standby && !band_override && band_value == 4'h5 && trim_override && trim_value == 8'h80, "mode outputs follow");
    lock = 1'b0; band = 4'ha; trim = 8'hc3; band_fail = 1'b1; trim_fail = 1'b0;
    read_register(3, value);
    check(value == 32'h00c3_0a02, "status carries band, trim and the band fail flag");
    lock = 1'b1; band_fail = 1'b0; trim_fail = 1'b1;
    read_register(3, value);
    check(value == 32'h00c3_0a05, "status carries lock and the trim fail flag");
    ready = 1'b1; trim_fail = 1'b0;
    read_register(3, value);
    check(value == 32'h00c3_0a09, "status carries the ready flag");
    ready = 1'b0;

    // A search started by a word change sets STATUS[6] until a 1 is written to it
    @(negedge clk_ref);
    searched = 1'b1;
    @(negedge clk_ref);
    searched = 1'b0;
    repeat (3) @(negedge clk_ref);
    read_register(3, value);
    check(value == 32'h00c3_0a41, "status holds the search flag after its pulse");
    write_register(3, 32'h0000_0030);
    read_register(3, value);
    check(value == 32'h00c3_0a41, "the search flag stays when other bits are written");
    write_register(3, 32'h0000_0040);
    read_register(3, value);
    check(value == 32'h00c3_0a01, "a 1 written to STATUS[6] clears the search flag");
    check(pump_table == 28'hfed_cba9, "pump table out equals the table held");
    read_register(5, value);
    check(value == 32'h0, "unused address reads 0");

    $display("word crossing under back-to-back writes");
    longest = 0;
    for (int i = 0; i < 300; i++) begin
      pick = (i * 7919) % 1048576;
      write_register(0, word_value(10 + i % 6, pick));
      if (i % 3 == 0) begin
        repeat (i % 11) @(negedge clk_ref);
      end
      if (i % 25 == 24) begin
        wait_crossing(cycles);
        if (cycles > longest) longest = cycles;
        check(word_div == {pump_code, n_int, frac}, $sformatf("clk_div holds the last word after write %0d", i));
      end
    end
    wait_crossing(cycles);
    check(word_div == {pump_code, n_int, frac}, "clk_div holds the last word");
    $display("  %0d words taken on clk_div, %0d never held, %0d held-word moves, longest settling %0d reference cycles",
             div_changes, torn_words, held_moves, longest);
    check(torn_words == 0, "clk_div takes only whole held words");
    check(held_moves == 0, "held word still during every transfer");
    check(div_changes > 50, "crossing carries many words");
    check(longest <= 13, "crossing settles within 13 reference cycles");

    report();
    $finish;
  end

endmodule
