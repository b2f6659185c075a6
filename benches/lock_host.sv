// Register host of the lock detection bench
`timescale 1ns/1ps

// The host writes WORD and MODE as a user does after reset, then reads STATUS in every reference
// cycle, so that read_data[0] carries STATUS[0] one cycle late. The ngspice Icarus shim carries at
// most 32 bits a port, so the outputs are split.
module lock_host #(
  parameter int          BIAS_CYCLES = 16,
  parameter logic [31:0] WORD        = 32'h00a0_0000,
  parameter logic [31:0] MODE        = 32'h00b1_0185
) (
  input  wire [7:0]  din,
  output wire [31:0] dout_low,
  output wire [15:0] dout_high
);

  wire clk_div = din[0];
  wire clk_ref = din[1];
  wire rst_n   = din[2];
  wire sample  = din[3];
  wire up      = din[4];
  wire dn      = din[5];
  wire win     = din[6];

  logic        select;
  logic        write;
  logic [2:0]  address;
  logic [31:0] write_data;
  wire  [95:0] logic_out;

  pll_logic #(.BIAS_CYCLES(BIAS_CYCLES)) core (
    .din  ({4'd0, win, dn, up, sample, write_data, address, write, select, rst_n, clk_ref, clk_div}),
    .dout (logic_out)
  );

  // Host steps
  typedef enum logic [1:0] {
    RESET_WAIT,
    WRITE_WORD,
    WRITE_MODE,
    READ_STATUS
  } step_t;

  step_t step;
  int    count;

  // Change the port on the falling edge, half a cycle from the edge that takes it
  always @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      step <= RESET_WAIT;
      count <= 8;
      select <= 1'b0;
      write <= 1'b0;
      address <= '0;
      write_data <= '0;
    end else begin
      case (step)
        RESET_WAIT: begin
          if (count == 0)
            step <= WRITE_WORD;
          else
            count <= count - 1;
        end

        WRITE_WORD: begin
          select <= 1'b1;
          write <= 1'b1;
          address <= 3'd0;
          write_data <= WORD;
          step <= WRITE_MODE;
        end

        WRITE_MODE: begin
          select <= 1'b1;
          write <= 1'b1;
          address <= 3'd2;
          write_data <= MODE;
          $display("lock_host: %0.3f ns word 0x%08h, mode 0x%08h", $realtime, WORD, MODE);
          step <= READ_STATUS;
        end

        READ_STATUS: begin
          select <= 1'b1;
          write <= 1'b0;
          address <= 3'd3;
        end

        default: ;
      endcase
    end
  end

  // Outputs: the unit enables, then status lock, pump enable, preset, isob, iso, wen, clear and the pump code
  assign dout_low = logic_out[36:5];
  assign dout_high = {5'd0, logic_out[53], logic_out[50:45], logic_out[40:37]};

endmodule
