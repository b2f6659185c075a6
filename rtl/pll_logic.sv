// Logic top
`timescale 1ns/1ps

module pll_logic #(
  parameter int BIAS_CYCLES        = 400,
  parameter int LOCK_WAIT          = 2048,
  parameter int TRIM_SETTLE        = 256,
  parameter int SEARCH_WINDOW_LOG2 = 9,
  parameter int SEARCH_PRESET      = 512,
  parameter int TRIM_GAIN_CYCLES   = 4096
) (
  input  wire [47:0] din,
  output wire [95:0] dout
);

  // Inputs
  wire        clk_div    = din[0];
  wire        clk_ref    = din[1];
  wire        rst_n      = din[2];
  wire        select     = din[3];
  wire        write      = din[4];
  wire [2:0]  address    = din[7:5];
  wire [31:0] write_data = din[39:8];
  wire        sample     = din[40];
  wire        up         = din[41];
  wire        dn         = din[42];
  wire        win        = din[43];

  // Release reset on each clock
  logic [1:0] ref_reset_sync;
  logic [1:0] div_reset_sync;
  wire        rst_ref_n = ref_reset_sync[1];
  wire        rst_div_n = div_reset_sync[1];

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      ref_reset_sync <= '0;
    else
      ref_reset_sync <= {ref_reset_sync[0], 1'b1};
  end

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n)
      div_reset_sync <= '0;
    else
      div_reset_sync <= {div_reset_sync[0], 1'b1};
  end

  // Register block
  logic [31:0] read_data;
  logic [4:0]  n_int;
  logic [19:0] frac;
  logic [3:0]  pump_table_code;
  logic        cancel_en, standby_wanted, band_override, trim_override;
  logic [3:0]  band_value;
  logic [7:0]  trim_value;
  logic        lock, ready, band_fail, trim_fail;
  logic [3:0]  band;
  logic [7:0]  gain_seen;

  regs u_regs (
    .clk           (clk_ref),
    .rst_n         (rst_ref_n),
    .select        (select),
    .write         (write),
    .address       (address),
    .write_data    (write_data),
    .read_data     (read_data),
    .lock          (lock),
    .ready         (ready),
    .band          (band),
    .trim          (gain_seen),
    .band_fail     (band_fail),
    .trim_fail     (trim_fail),
    .n_int         (n_int),
    .frac          (frac),
    .pump_code     (pump_table_code),
    .cancel_en     (cancel_en),
    .standby       (standby_wanted),
    .band_override (band_override),
    .band_value    (band_value),
    .trim_override (trim_override),
    .trim_value    (trim_value)
  );

  // Carry the word and the trim setting to clk_div
  localparam int WORD_BITS = 38;

  logic                 word_busy;
  logic [WORD_BITS-1:0] word_div;

  word_sync #(
    .WIDTH      (WORD_BITS),
    .RESET_WORD ({1'b0, 8'd177, 4'd9, 5'd10, 20'd0})
  ) u_word_sync (
    .clk_ref   (clk_ref),
    .rst_ref_n (rst_ref_n),
    .word_ref  ({trim_override, trim_value, pump_table_code, n_int, frac}),
    .busy      (word_busy),
    .clk_div   (clk_div),
    .rst_div_n (rst_div_n),
    .word_div  (word_div)
  );

  wire [19:0] frac_div          = word_div[19:0];
  wire [4:0]  n_int_div         = word_div[24:20];
  wire [3:0]  pump_code_div     = word_div[28:25];
  wire [7:0]  trim_value_div    = word_div[36:29];
  wire        trim_override_div = word_div[37];

  // Cold-start sequencer
  typedef enum logic [3:0] {
    BIAS,
    READY,
    WAKE,
    SEARCH_INTEGER,
    CLOSE_INTEGER,
    TRIM_SETTLE_WAIT,
    TRIM_RUN,
    SEARCH_FRACTION,
    CLOSE_FRACTION,
    RUN
  } state_t;

  localparam int WAIT_BITS = 12;

  state_t               state;
  logic [WAIT_BITS-1:0] wait_count;
  logic                 search_start;
  logic                 search_integer;
  logic                 integer_mode;
  logic                 trim_run;
  logic                 lock_missed;
  logic                 lock_restart;

  logic [3:0] search_band;
  logic       search_busy;
  logic       search_done;
  logic       search_fail;
  logic       trim_done_ref;
  logic       running;

  // Loop open and preset by state
  wire loop_open = (state == BIAS) || (state == READY) || (state == WAKE)
                || (state == SEARCH_INTEGER) || (state == SEARCH_FRACTION) || search_busy;
  wire preset_now = (state == BIAS) || (state == READY) || (state == WAKE) || search_busy;
  wire loop_closed = !loop_open && running;
  wire lock_enable = loop_closed && !lock_restart;

  // Hold the datapath while the loop is open
  // This drives an asynchronous reset, so it comes from a flip-flop and never from the state decode.
  logic hold_datapath;

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n)
      hold_datapath <= 1'b1;
    else
      hold_datapath <= loop_open;
  end

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      state <= BIAS;
      wait_count <= WAIT_BITS'(BIAS_CYCLES - 1);
      search_start <= 1'b0;
      search_integer <= 1'b0;
      integer_mode <= 1'b1;
      trim_run <= 1'b0;
      lock_missed <= 1'b0;
      lock_restart <= 1'b0;
    end else begin
      search_start <= 1'b0;
      lock_restart <= 1'b0;
      case (state)
        // Let the bias settle
        BIAS:
          if (wait_count == 0)
            state <= READY;
          else
            wait_count <= wait_count - 1'b1;

        // Wait for the standby request to drop
        READY:
          if (!standby_wanted)
            state <= WAKE;

        // Start the ring, then pick the first step
        // The overrides skip the searches or the trim, and the band for the trim is searched at N x 50 MHz.
        WAKE:
          if (running && !word_busy) begin
            if (!band_override && !trim_override) begin
              search_start <= 1'b1;
              search_integer <= 1'b1;
              state <= SEARCH_INTEGER;
            end else if (!band_override) begin
              search_start <= 1'b1;
              search_integer <= 1'b0;
              integer_mode <= 1'b0;
              state <= SEARCH_FRACTION;
            end else if (!trim_override) begin
              wait_count <= WAIT_BITS'(LOCK_WAIT - 1);
              state <= CLOSE_INTEGER;
            end else begin
              integer_mode <= 1'b0;
              wait_count <= WAIT_BITS'(LOCK_WAIT - 1);
              lock_restart <= 1'b1;
              state <= CLOSE_FRACTION;
            end
          end

        SEARCH_INTEGER:
          if (search_done) begin
            wait_count <= WAIT_BITS'(LOCK_WAIT - 1);
            state <= CLOSE_INTEGER;
          end

        // Lock at N x 50 MHz
        // A loop that does not lock in time skips the trim and reports it as failed.
        CLOSE_INTEGER:
          if (lock) begin
            wait_count <= WAIT_BITS'(TRIM_SETTLE - 1);
            state <= TRIM_SETTLE_WAIT;
          end else if (wait_count == 0) begin
            lock_missed <= 1'b1;
            integer_mode <= 1'b0;
            if (band_override) begin
              wait_count <= WAIT_BITS'(LOCK_WAIT - 1);
              lock_restart <= 1'b1;
              state <= CLOSE_FRACTION;
            end else begin
              search_start <= 1'b1;
              search_integer <= 1'b0;
              state <= SEARCH_FRACTION;
            end
          end else begin
            wait_count <= wait_count - 1'b1;
          end

        TRIM_SETTLE_WAIT:
          if (wait_count == 0) begin
            trim_run <= 1'b1;
            state <= TRIM_RUN;
          end else begin
            wait_count <= wait_count - 1'b1;
          end

        // Trim, then search again for N.f
        // With the band held, fractional mode follows as a plain word change. Lock detection restarts only if the word has a fraction, because at an integer word nothing moves and a lock held through the trim stays valid.
        TRIM_RUN:
          if (trim_done_ref) begin
            trim_run <= 1'b0;
            integer_mode <= 1'b0;
            if (band_override) begin
              wait_count <= WAIT_BITS'(LOCK_WAIT - 1);
              lock_restart <= (frac != '0);
              state <= CLOSE_FRACTION;
            end else begin
              search_start <= 1'b1;
              search_integer <= 1'b0;
              state <= SEARCH_FRACTION;
            end
          end

        SEARCH_FRACTION:
          if (search_done) begin
            wait_count <= WAIT_BITS'(LOCK_WAIT - 1);
            lock_restart <= 1'b1;
            state <= CLOSE_FRACTION;
          end

        // Lock at N.f
        // The lock detector starts again whenever the loop moves to a fractional word, so a lock kept while the loop slews from N is not taken for lock at N.f. The cold start ends after LOCK_WAIT cycles even without lock, which STATUS[0] then shows.
        CLOSE_FRACTION:
          if ((lock && !lock_restart) || wait_count == 0)
            state <= RUN;
          else
            wait_count <= wait_count - 1'b1;

        RUN: ;

        default:
          state <= BIAS;
      endcase
    end
  end

  assign ready = (state == RUN);

  // Band search
  logic search_preset, search_clear, search_window_off;

  band_search #(
    .WINDOW_LOG2   (SEARCH_WINDOW_LOG2),
    .PRESET_CYCLES (SEARCH_PRESET)
  ) u_band_search (
    .clk        (clk_ref),
    .rst_n      (rst_ref_n),
    .start      (search_start),
    .n_int      (n_int),
    .frac       (search_integer ? 20'd0 : frac),
    .clk_div    (clk_div),
    .band       (search_band),
    .busy       (search_busy),
    .done       (search_done),
    .fail       (search_fail),
    .preset     (search_preset),
    .clear      (search_clear),
    .window_off (search_window_off)
  );

  assign band_fail = search_fail;

  // Standby and wake
  // Standby is taken only once the cold start has finished, and the sequencer is held asleep until the bias has settled and the request drops.
  wire               standby_request = (state == BIAS) || (state == READY) || (ready && standby_wanted);
  logic              pump_en, vco_en, rstb, standby_clear, standby_window_off, iso, isob;
  logic signed [3:0] ratio_offset;
  logic              ratio_offset_valid;
  logic signed [22:0] phase_offset;
  logic signed [22:0] kept_phase;

  standby u_standby (
    .clk                (clk_ref),
    .rst_n              (rst_ref_n),
    .ref_pfd            (clk_ref),
    .request            (standby_request),
    .dphi               (kept_phase),
    .pump_en            (pump_en),
    .vco_en             (vco_en),
    .rstb               (rstb),
    .clear              (standby_clear),
    .window_off         (standby_window_off),
    .iso                (iso),
    .isob               (isob),
    .running            (running),
    .ratio_offset       (ratio_offset),
    .ratio_offset_valid (ratio_offset_valid),
    .dphi_offset        (phase_offset)
  );

  // Lock detection
  // Only comparisons whose edge the datapath expects near ref_pfd are held to the window.
  logic small_phase;

  lock_detect u_lock_detect (
    .clk     (clk_ref),
    .rst_n   (rst_ref_n),
    .enable  (lock_enable),
    .win     (win),
    .up      (up),
    .dn      (dn),
    .judge   (small_phase),
    .clk_div (clk_div),
    .lock    (lock),
    .loss    (),
    .slip    ()
  );

  // Cross the sequencer's levels to clk_div
  logic [1:0] integer_sync;
  logic [1:0] trim_run_sync;

  always_ff @(posedge clk_div or negedge rst_div_n) begin
    if (!rst_div_n) begin
      integer_sync <= 2'b11;
      trim_run_sync <= '0;
    end else begin
      integer_sync <= {integer_sync[0], integer_mode};
      trim_run_sync <= {trim_run_sync[0], trim_run};
    end
  end

  // Trim
  logic [7:0]        trim_gain;
  logic signed [8:0] trim_offset;
  logic              trim_dither, trim_active, trim_done, trim_failed;

  trim #(
    .GAIN_CYCLES (TRIM_GAIN_CYCLES)
  ) u_trim (
    .clk        (clk_div),
    .rst_n      (rst_div_n),
    .run        (trim_run_sync[1]),
    .gain_start (trim_value_div),
    .sample     (sample),
    .gain       (trim_gain),
    .offset     (trim_offset),
    .dither     (trim_dither),
    .active     (trim_active),
    .done       (trim_done),
    .fail       (trim_failed)
  );

  wire [7:0] gain_div = trim_override_div ? trim_value_div : trim_gain;

  // Cross the trim's results to clk_ref
  // g moves at most once a block, so a value read twice alike is whole.
  logic [1:0] trim_done_sync;
  logic [1:0] trim_fail_sync;
  logic [7:0] gain_sync [2];
  logic [7:0] gain_last;

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      trim_done_sync <= '0;
      trim_fail_sync <= '0;
      gain_sync[0] <= 8'd177;
      gain_sync[1] <= 8'd177;
      gain_last <= 8'd177;
      gain_seen <= 8'd177;
    end else begin
      trim_done_sync <= {trim_done_sync[0], trim_done};
      trim_fail_sync <= {trim_fail_sync[0], trim_failed};
      gain_sync[0] <= gain_div;
      gain_sync[1] <= gain_sync[0];
      gain_last <= gain_sync[1];
      if (gain_sync[1] == gain_last)
        gain_seen <= gain_sync[1];
    end
  end

  assign trim_done_ref = trim_done_sync[1];
  assign trim_fail = trim_fail_sync[1] || lock_missed;

  // Datapath
  // It is held in reset while the loop is open, so the divider runs at n_int for the band search. In integer mode it sees the word without its fraction.
  logic [4:0]  ratio;
  logic [31:0] enable;

  datapath u_datapath (
    .clk_div            (clk_div),
    .clk_ref            (clk_ref),
    .rst_n              (rst_n && !hold_datapath),
    .cancel_en          (cancel_en),
    .cancel_force       (trim_active),
    .n_int              (n_int_div),
    .frac               (integer_sync[1] ? 20'd0 : frac_div),
    .pump_code          (pump_code_div),
    .gain               (gain_div),
    .offset             (trim_offset),
    .dither             (trim_dither),
    .ratio_offset       (ratio_offset),
    .ratio_offset_valid (ratio_offset_valid),
    .phase_offset       (phase_offset),
    .ratio              (ratio),
    .enable             (enable),
    .small_phase        (small_phase),
    .kept_phase         (kept_phase)
  );

  // Retime the loop controls on the falling reference edge
  // Every change lands half a period after the comparison, as in the standby sequencer.
  logic       open_fall;
  logic       preset;
  logic [3:0] band_fall;

  always_ff @(negedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      open_fall <= 1'b1;
      preset <= 1'b1;
      band_fall <= 4'd8;
    end else begin
      open_fall <= loop_open || search_clear || search_window_off;
      preset <= preset_now || search_preset;
      band_fall <= band_override ? band_value : search_band;
    end
  end

  assign band = band_fall;

  wire clear = standby_clear || open_fall;
  wire wen = !(standby_window_off || open_fall);

  // Outputs
  assign dout[4:0]   = ratio;
  assign dout[36:5]  = enable;
  assign dout[40:37] = pump_code_div;
  assign dout[44:41] = band;
  assign dout[45]    = clear;
  assign dout[46]    = wen;
  assign dout[47]    = iso;
  assign dout[48]    = isob;
  assign dout[49]    = preset;
  assign dout[50]    = pump_en;
  assign dout[51]    = vco_en;
  assign dout[52]    = rstb;
  assign dout[84:53] = read_data;
  assign dout[95:85] = '0;

endmodule
