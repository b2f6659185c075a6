// Lock detector
`timescale 1ns/1ps

module lock_detect #(
  parameter int LOCK_CYCLES = 64,
  parameter int LOSS_CYCLES = 4
) (
  input  wire  clk,
  input  wire  rst_n,
  input  wire  enable,

  input  wire  win,
  input  wire  up,
  input  wire  dn,
  input  wire  judge,
  input  wire  clk_div,

  output logic lock,
  output logic loss,
  output logic slip
);

  // Sample the detector at the window edges
  // dn still high without up when the window opens means the divider edge came more than half a window early, and up still high without dn when it closes means it is more than half a window late. A pair high together is the detector's own reset pulse.
  logic [1:0] open_sample;
  logic [1:0] close_sample;

  always_ff @(posedge win or negedge rst_n) begin
    if (!rst_n)
      open_sample <= '0;
    else
      open_sample <= {up, dn};
  end

  always_ff @(negedge win or negedge rst_n) begin
    if (!rst_n)
      close_sample <= '0;
    else
      close_sample <= {up, dn};
  end

  // Count divider edges in Gray code
  logic [3:0] div_binary;
  logic [3:0] div_gray;

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      div_binary <= '0;
      div_gray <= '0;
    end else begin
      div_binary <= div_binary + 1'b1;
      div_gray <= (div_binary + 1'b1) ^ ((div_binary + 1'b1) >> 1);
    end
  end

  // Retime on the falling reference edge
  // The window opens with clk_ref and closes about 5 ns later, and in lock the divider edge is within the window, so 10 ns after clk_ref every sample has settled and no divider edge is near.
  // judge belongs to the window that has just closed and changes on this same edge.
  logic       early_fall;
  logic       late_fall;
  logic       judge_fall;
  logic [3:0] gray_fall;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      early_fall <= 1'b0;
      late_fall <= 1'b0;
      judge_fall <= 1'b0;
      gray_fall <= '0;
    end else begin
      early_fall <= open_sample[0] && !open_sample[1];
      late_fall <= close_sample[1] && !close_sample[0];
      judge_fall <= judge;
      gray_fall <= div_gray;
    end
  end

  logic       early;
  logic       late;
  logic       judged;
  logic [3:0] gray_rise;
  logic [3:0] count_last;
  wire  [3:0] count_now = {gray_rise[3], ^gray_rise[3:2], ^gray_rise[3:1], ^gray_rise[3:0]};
  wire  [3:0] edges = count_now - count_last;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      early <= 1'b0;
      late <= 1'b0;
      judged <= 1'b0;
      gray_rise <= '0;
      count_last <= '0;
    end else begin
      early <= early_fall;
      late <= late_fall;
      judged <= judge_fall;
      gray_rise <= gray_fall;
      count_last <= count_now;
    end
  end

  // Judge each reference cycle
  // Exactly one divider edge between two falling reference edges is expected, and any other number is a cycle slip.
  // A cycle that is not judged counts as clean if its edge count is right.
  wire in_window = !judged || (!early && !late);
  wire one_edge = edges == 4'd1;

  localparam int RUN_BITS = $clog2(LOCK_CYCLES + 1);

  logic [RUN_BITS-1:0] clean_run;
  logic [2:0]          outside_run;
  logic [1:0]          started;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock <= 1'b0;
      loss <= 1'b0;
      slip <= 1'b0;
      clean_run <= '0;
      outside_run <= '0;
      started <= '0;
    end else begin
      loss <= 1'b0;
      slip <= 1'b0;
      started <= {started[0], enable};

      // Judge nothing until the first window after enable has passed through the retiming
      if (!enable || !started[1]) begin
        lock <= 1'b0;
        clean_run <= '0;
        outside_run <= '0;
      end else if (!lock) begin
        if (in_window && one_edge) begin
          if (clean_run == RUN_BITS'(LOCK_CYCLES - 1)) begin
            lock <= 1'b1;
            clean_run <= '0;
          end else begin
            clean_run <= clean_run + 1'b1;
          end
        end else begin
          clean_run <= '0;
        end
        outside_run <= '0;
      end else if (!one_edge) begin
        lock <= 1'b0;
        loss <= 1'b1;
        slip <= 1'b1;
      end else if (!in_window) begin
        // Drop lock once the divider edge stays outside the window
        if (outside_run == 3'(LOSS_CYCLES - 1)) begin
          lock <= 1'b0;
          loss <= 1'b1;
          outside_run <= '0;
        end else begin
          outside_run <= outside_run + 1'b1;
        end
      end else begin
        outside_run <= '0;
      end
    end
  end

endmodule
