// Logic harness of the system model
`timescale 1ns/1ps

// The harness drives the register port as a host would and marks its steps on spare outputs.
// SCRIPT 0 writes the word and starts the cold start. SCRIPT 1 closes the loop with the band and
// the trim given, then enters standby four times: at the largest |dphi| of the next AHEAD divider
// edges, at the smallest, and with the kept remainder nearest +0.5 and -0.5. SCRIPT 2 starts as
// SCRIPT 0 and writes NEXT_WORD SETTLE_CYCLES after the cold start has finished.
// The ngspice Icarus shim carries at most 32 bits a port, so the outputs are split.
module pll_system_shell #(
  parameter int          SCRIPT         = 0,
  parameter logic [31:0] WORD           = 32'h00a0_0000,
  parameter logic [31:0] MODE           = 32'h00b1_0001,
  parameter logic [31:0] NEXT_WORD      = 32'h00a0_0000,
  parameter int          BIAS_CYCLES    = 400,
  parameter int          SETTLE_CYCLES  = 100,
  parameter int          STANDBY_CYCLES = 50,
  parameter int          RELOCK_CYCLES  = 125,
  parameter int          LEAD           = 7
) (
  input  wire [7:0]  din,
  output wire [31:0] dout_low,
  output wire [31:0] dout_high
);

  localparam int AHEAD = 64;
  localparam int CASES = 4;

  wire clk_div = din[0];
  wire clk_ref = din[1];
  wire rst_n   = din[2];
  wire sample  = din[3];
  wire up      = din[4];
  wire dn      = din[5];
  wire win     = din[6];

  // Register port
  logic        select;
  logic        write;
  logic [2:0]  address;
  logic [31:0] write_data;
  wire  [95:0] logic_out;

  pll_logic #(.BIAS_CYCLES(BIAS_CYCLES)) core (
    .din  ({4'd0, win, dn, up, sample, write_data, address, write, select, rst_n, clk_ref, clk_div}),
    .dout (logic_out)
  );

  // Phase kept after each of the next divider edges
`define KEPT_MASH core.u_datapath.u_mash
`include "kept_ahead.svh"

  function automatic real remainder_of(input real value);
    remainder_of = value - $floor(value + 0.5);
  endfunction

  function automatic real magnitude(input real value);
    magnitude = (value < 0.0) ? -value : value;
  endfunction

  // Score of a kept phase for each case, larger is better
  function automatic real score(input int which, input real value);
    case (which)
      0: score = magnitude(value);
      1: score = -magnitude(value);
      2: score = remainder_of(value);
      default: score = -remainder_of(value);
    endcase
  endfunction

  // Host steps
  typedef enum logic [3:0] {
    RESET_WAIT,
    WRITE_WORD,
    WRITE_MODE,
    WAIT_LOCK,
    WAIT_READY,
    WRITE_NEXT,
    SETTLE,
    AIM,
    REQUEST,
    ASLEEP,
    WAKE,
    RELOCK,
    IDLE
  } step_t;

  step_t       step;
  int          count;
  int          which;
  int          divider_edges;
  int          request_edges;
  real         aimed;
  int          best;
  logic        asleep;
  logic [2:0]  case_mark;
  wire         vco_en = logic_out[51];
  wire         kept_ready = !vco_en && asleep;

  always @(posedge clk_div or negedge rst_n)
    if (!rst_n)
      divider_edges <= 0;
    else
      divider_edges <= divider_edges + 1;

  always @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      step <= RESET_WAIT;
      count <= 8;
      which <= 0;
      select <= 1'b0;
      write <= 1'b0;
      address <= '0;
      write_data <= '0;
      asleep <= 1'b0;
      case_mark <= '0;
      aimed <= 0.0;
      request_edges <= 0;
    end else begin
      select <= 1'b0;
      write <= 1'b0;
      case (step)
        // Let the register block leave reset
        RESET_WAIT:
          if (count == 0)
            step <= WRITE_WORD;
          else
            count <= count - 1;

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
          $display("system_shell: %0.3f ns start, word 0x%08h, mode 0x%08h", $realtime, WORD, MODE);
          step <= (SCRIPT == 1) ? WAIT_LOCK : (SCRIPT == 2) ? WAIT_READY : IDLE;
        end

        WAIT_READY:
          if (core.ready) begin
            $display("system_shell: %0.3f ns ready", $realtime);
            count <= SETTLE_CYCLES;
            step <= WRITE_NEXT;
          end

        // Change the word while running
        WRITE_NEXT:
          if (count == 0) begin
            select <= 1'b1;
            write <= 1'b1;
            address <= 3'd0;
            write_data <= NEXT_WORD;
            case_mark <= 3'd1;
            $display("system_shell: %0.3f ns next word 0x%08h", $realtime, NEXT_WORD);
            step <= IDLE;
          end else begin
            count <= count - 1;
          end

        WAIT_LOCK:
          if (core.lock) begin
            $display("system_shell: %0.3f ns first lock", $realtime);
            count <= SETTLE_CYCLES;
            step <= SETTLE;
          end

        SETTLE:
          if (count == 0)
            step <= AIM;
          else
            count <= count - 1;

        // Pick the divider edge to stop after
        // LEAD is the number of divider edges from the request's write to the last edge before the stop.
        AIM: begin
          predict_kept();
          best = (LEAD > 4) ? LEAD - 4 : 0;
          for (int m = (LEAD > 4) ? LEAD - 4 : 0; m < AHEAD; m++)
            if (score(which, ahead[m]) > score(which, ahead[best]))
              best = m;
          aimed <= ahead[best];
          count <= 4 + best - LEAD;
          step <= REQUEST;
        end

        REQUEST:
          if (count == 0) begin
            select <= 1'b1;
            write <= 1'b1;
            address <= 3'd2;
            write_data <= MODE | 32'h2;
            request_edges <= divider_edges;
            asleep <= 1'b1;
            case_mark <= 3'(which + 1);
            count <= STANDBY_CYCLES;
            step <= ASLEEP;
          end else begin
            count <= count - 1;
          end

        ASLEEP:
          if (count == 0) begin
            select <= 1'b1;
            write <= 1'b1;
            address <= 3'd2;
            write_data <= MODE;
            asleep <= 1'b0;
            $display("system_shell: %0.3f ns case %0d wake", $realtime, which);
            count <= RELOCK_CYCLES;
            step <= RELOCK;
          end else begin
            if (count == STANDBY_CYCLES - 20)
              $display("system_shell: %0.3f ns case %0d kept %.6f aimed %.6f remainder %.6f, %0d divider edges from the request to the stop",
                       $realtime, which, $signed(core.kept_phase) / 1048576.0, aimed,
                       remainder_of($signed(core.kept_phase) / 1048576.0), divider_edges - request_edges);
            count <= count - 1;
          end

        RELOCK:
          if (count == 0) begin
            case_mark <= '0;
            if (which + 1 < CASES) begin
              which <= which + 1;
              step <= AIM;
            end else begin
              $display("system_shell: %0.3f ns cases done", $realtime);
              step <= IDLE;
            end
          end else begin
            count <= count - 1;
          end

        default: ;
      endcase
    end
  end

  // Outputs
  assign dout_low = logic_out[36:5];
  assign dout_high = {2'b00, core.state != core.BIAS, core.search_busy, core.band_fail, case_mark, asleep, core.ready, core.lock,
                      logic_out[52:37], logic_out[4:0]};

endmodule
