// Register block
`timescale 1ns/1ps

module regs (
  input  wire         clk,
  input  wire         rst_n,

  input  wire         select,
  input  wire         write,
  input  wire  [2:0]  address,
  input  wire  [31:0] write_data,
  output logic [31:0] read_data,

  input  wire         lock,
  input  wire         ready,
  input  wire  [3:0]  band,
  input  wire  [7:0]  trim,
  input  wire         band_fail,
  input  wire         trim_fail,
  input  wire         searched,

  output logic [4:0]  n_int,
  output logic [19:0] frac,
  output wire  [3:0]  pump_code,
  output wire  [27:0] pump_table,
  output wire         cancel_en,
  output wire         standby,
  output wire         band_override,
  output wire  [3:0]  band_value,
  output wire         trim_override,
  output wire  [7:0]  trim_value
);

  localparam logic [2:0] WORD = 3'd0;
  localparam logic [2:0] PUMP = 3'd1;
  localparam logic [2:0] MODE = 3'd2;
  localparam logic [2:0] STATUS = 3'd3;

  localparam logic [31:0] WORD_RESET = 32'h00a0_0000;
  localparam logic [27:0] PUMP_RESET = 28'hfed_cba9;
  localparam logic [31:0] MODE_RESET = 32'h00b1_0003;

  logic [27:0] table_held;
  logic [31:0] mode;
  logic        word_refused;
  logic        pump_refused;
  logic        search_seen;

  wire write_now = select && write;

  // Check a new word
  // Legal words run from 10.0 to 16.0, so 16 is taken only with a zero fraction.
  wire [4:0]  n_new = write_data[24:20];
  wire [19:0] frac_new = write_data[19:0];
  wire        word_legal = (write_data[31:25] == '0)
                         && ((n_new >= 5'd10 && n_new <= 5'd15) || (n_new == 5'd16 && frac_new == '0));

  // Check a new pump table
  logic pump_legal;

  always_comb begin
    pump_legal = 1'b1;
    for (int entry = 0; entry < 7; entry++)
      if (write_data[4 * entry +: 4] == 4'd0)
        pump_legal = 1'b0;
  end

  // Write
  // A refused value leaves the held one in place and sets its sticky flag, so nothing downstream sees a change.
  // A band search started by a word change sets its own sticky flag.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      n_int <= WORD_RESET[24:20];
      frac <= WORD_RESET[19:0];
      table_held <= PUMP_RESET;
      mode <= MODE_RESET;
      word_refused <= 1'b0;
      pump_refused <= 1'b0;
      search_seen <= 1'b0;
    end else begin
      if (searched)
        search_seen <= 1'b1;
      if (write_now)
        case (address)
          WORD:
            if (word_legal) begin
              n_int <= n_new;
              frac <= frac_new;
            end else begin
              word_refused <= 1'b1;
            end
          PUMP:
            if (pump_legal)
              table_held <= write_data[27:0];
            else
              pump_refused <= 1'b1;
          MODE:
            mode <= write_data & 32'h00ff_01f7;
          STATUS: begin
            if (write_data[4]) word_refused <= 1'b0;
            if (write_data[5]) pump_refused <= 1'b0;
            if (write_data[6]) search_seen <= 1'b0;
          end
          default: ;
        endcase
    end
  end

  // Read
  wire [31:0] status = {8'd0, trim, 4'd0, band, 1'b0, search_seen, pump_refused, word_refused, ready, trim_fail, band_fail, lock};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      read_data <= '0;
    else if (select && !write)
      case (address)
        WORD:    read_data <= {7'd0, n_int, frac};
        PUMP:    read_data <= {4'd0, table_held};
        MODE:    read_data <= mode;
        STATUS:  read_data <= status;
        default: read_data <= '0;
      endcase
  end

  // Look up the pump code for the held N
  wire [2:0] pump_index = 3'(n_int - 5'd10);

  assign pump_code = table_held[4 * pump_index +: 4];
  assign pump_table = table_held;

  // Mode fields
  assign cancel_en = mode[0];
  assign standby = mode[1];
  assign band_override = mode[2];
  assign band_value = mode[7:4];
  assign trim_override = mode[8];
  assign trim_value = mode[23:16];

endmodule
