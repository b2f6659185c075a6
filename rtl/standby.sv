// Standby and wake sequencer
`timescale 1ns/1ps

module standby #(
  parameter int PUMP_CYCLES    = 8,
  parameter int CONNECT_CYCLES = 4,
  parameter int RESTORE_STEP   = 128,
  parameter int SKIP_CYCLES    = 3
) (
  input  wire               clk,
  input  wire               rst_n,
  input  wire               ref_pfd,
  input  wire               request,
  input  wire signed [22:0] dphi,
  input  wire        [4:0]  first_ratio,

  output logic              pump_en,
  output wire               vco_en,
  output wire               rstb,
  output wire               clear,
  output wire               window_off,
  output logic              iso,
  output logic              isob,
  output logic              running,

  output logic signed [3:0]  ratio_offset,
  output logic               ratio_offset_valid,
  output logic signed [22:0] dphi_offset
);

  localparam int WAIT_BITS = 8;

  // Synchronise the request
  logic [1:0] request_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      request_sync <= 2'b11;
    else
      request_sync <= {request_sync[0], request};
  end

  wire asleep_wanted = request_sync[1];

  // Sequence states
  typedef enum logic [3:0] {
    STOPPED,
    WAKE_PUMP,
    WAKE_CONNECT,
    WAKE_ARM,
    WAKE_RELEASE,
    RUN,
    ENTER_HOLD,
    ENTER_ISOLATE,
    ENTER_STOP
  } state_t;

  state_t               state;
  logic [WAIT_BITS-1:0] wait_count;

  // Split the kept phase error
  // The divider restarts with round(dphi) in its first ratio, and the offset keeps the part that it did not take, so the code matches the divider's real phase.
  // A remainder still being restored at the next standby is replaced, because the ring restarts from ref_pfd and only the new remainder describes the divider's phase.
  wire signed [3:0]  phase_rounded = 4'((dphi + 23'sd524288) >>> 20);

  // Keep the first ratio within 7 to 19
  // The first ratio waits in the datapath while clk_div is stopped. Whatever the clamp leaves out joins the remainder, which the code carries until it is restored.
  wire signed [6:0]  ratio_wanted = $signed({2'b00, first_ratio}) + 7'(phase_rounded);
  wire signed [6:0]  ratio_clamped = (ratio_wanted < 7'sd7) ? 7'sd7 : (ratio_wanted > 7'sd19) ? 7'sd19 : ratio_wanted;
  wire signed [3:0]  phase_applied = 4'(ratio_clamped - $signed({2'b00, first_ratio}));
  wire signed [22:0] offset_new = dphi - (23'(phase_applied) <<< 20);

  // Targets of the output registers
  logic hold_next;
  logic stop_next;
  logic pump_next;
  logic iso_next;
  logic arm_next;
  logic offset_valid_next;
  logic restoring;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= STOPPED;
      wait_count <= '0;
      hold_next <= 1'b1;
      stop_next <= 1'b1;
      pump_next <= 1'b0;
      iso_next <= 1'b0;
      arm_next <= 1'b0;
      offset_valid_next <= 1'b0;
      ratio_offset <= '0;
      restoring <= 1'b0;
    end else begin
      case (state)
        STOPPED:
          if (!asleep_wanted) begin
            pump_next <= 1'b1;
            ratio_offset <= phase_applied;
            offset_valid_next <= 1'b1;
            restoring <= 1'b0;
            wait_count <= WAIT_BITS'(PUMP_CYCLES - 1);
            state <= WAKE_PUMP;
          end

        // Let the pump's bias settle with C1 still isolated
        WAKE_PUMP:
          if (wait_count == 0) begin
            iso_next <= 1'b0;
            wait_count <= WAIT_BITS'(CONNECT_CYCLES - 1);
            state <= WAKE_CONNECT;
          end else begin
            wait_count <= wait_count - 1'b1;
          end

        // Let out settle onto C1
        WAKE_CONNECT:
          if (wait_count == 0) begin
            hold_next <= 1'b0;
            stop_next <= 1'b0;
            arm_next <= 1'b1;
            state <= WAKE_ARM;
          end else begin
            wait_count <= wait_count - 1'b1;
          end

        // The ring starts on the next ref_pfd edge and its first full cycle ends one reference cycle later
        WAKE_ARM:
          state <= WAKE_RELEASE;

        // Drop the ratio offset after the first full divider cycle
        WAKE_RELEASE: begin
          offset_valid_next <= 1'b0;
          restoring <= 1'b1;
          state <= RUN;
        end

        RUN:
          if (asleep_wanted) begin
            hold_next <= 1'b1;
            state <= ENTER_HOLD;
          end

        // Stop the detector and the DAC first, then isolate C1, then stop the ring and pump
        ENTER_HOLD: begin
          iso_next <= 1'b1;
          state <= ENTER_ISOLATE;
        end

        ENTER_ISOLATE: begin
          stop_next <= 1'b1;
          arm_next <= 1'b0;
          pump_next <= 1'b0;
          restoring <= 1'b0;
          state <= ENTER_STOP;
        end

        ENTER_STOP:
          state <= STOPPED;

        default:
          state <= STOPPED;
      endcase
    end
  end

  // Apply on the falling reference edge
  // Every change lands 7.5 ns after the comparison, after the window has closed and away from any divider edge in lock.
  logic hold;
  logic stop;
  logic arm;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hold <= 1'b1;
      stop <= 1'b1;
      arm <= 1'b0;
      pump_en <= 1'b0;
      iso <= 1'b0;
      isob <= 1'b1;
      ratio_offset_valid <= 1'b0;
      dphi_offset <= '0;
    end else begin
      hold <= hold_next;
      stop <= stop_next;
      arm <= arm_next;
      pump_en <= pump_next;
      iso <= iso_next;
      isob <= !iso_next;
      ratio_offset_valid <= offset_valid_next;

      // Take the remainder out at wake and restore it slowly
      if (state == WAKE_PUMP && wait_count == WAIT_BITS'(PUMP_CYCLES - 1))
        dphi_offset <= offset_new;
      else if (restoring && dphi_offset > 23'sd0)
        dphi_offset <= (dphi_offset > 23'(RESTORE_STEP)) ? dphi_offset - 23'(RESTORE_STEP) : '0;
      else if (restoring && dphi_offset < 23'sd0)
        dphi_offset <= (dphi_offset < -23'(RESTORE_STEP)) ? dphi_offset + 23'(RESTORE_STEP) : '0;
    end
  end

  // Release the ring and divider on ref_pfd
  logic run;

  always_ff @(posedge ref_pfd or negedge rst_n) begin
    if (!rst_n)
      run <= 1'b0;
    else
      run <= arm;
  end

  // Release the detector after the starting edge
  // It is released when ref_pfd falls, so both detector inputs are low. The first SKIP_CYCLES divider edges after the start are not compared, because the datapath formed their codes before standby, without the wake remainder.
  logic [SKIP_CYCLES:0] release_delay;
  wire                  released = release_delay[SKIP_CYCLES];

  always_ff @(negedge ref_pfd or negedge rst_n) begin
    if (!rst_n)
      release_delay <= '0;
    else
      release_delay <= {release_delay[SKIP_CYCLES-1:0], run && !stop};
  end

  // Outputs
  // stop takes the ring down at once on entry, while run only follows on the next ref_pfd edge.
  assign vco_en = run && !stop;
  assign rstb = run && !stop;
  assign clear = hold || !released;
  assign window_off = hold || !released;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      running <= 1'b0;
    else
      running <= (state == RUN) && !clear;
  end

endmodule
