// Logic top
`timescale 1ns/1ps

module pll_logic #(
  parameter int BIAS_CYCLES      = 400,
  parameter int LOCK_WAIT        = 2048,
  parameter int TRIM_SETTLE      = 256,
  parameter int LOCK_HOLD        = 64,
  parameter int SEARCH_WINDOW    = 32,
  parameter int SEARCH_PRESET    = 192,
  parameter int BAND_RANGE       = 20,
  parameter int RESTORE_CYCLES   = 64,
  parameter int TRIM_GAIN_CYCLES = 4096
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
  logic        lock, lock_reported, ready, band_fail, trim_fail, searched;
  logic [3:0]  band;
  logic [7:0]  gain_seen;
  logic [27:0] pump_table;

  regs u_regs (
    .clk           (clk_ref),
    .rst_n         (rst_ref_n),
    .select        (select),
    .write         (write),
    .address       (address),
    .write_data    (write_data),
    .read_data     (read_data),
    .lock          (lock_reported),
    .ready         (ready),
    .band          (band),
    .trim          (gain_seen),
    .band_fail     (band_fail),
    .trim_fail     (trim_fail),
    .searched      (searched),
    .n_int         (n_int),
    .frac          (frac),
    .pump_code     (pump_table_code),
    .pump_table    (pump_table),
    .cancel_en     (cancel_en),
    .standby       (standby_wanted),
    .band_override (band_override),
    .band_value    (band_value),
    .trim_override (trim_override),
    .trim_value    (trim_value)
  );

  // Word of the loop
  // The sequencer takes a written word into the loop only at the points it chooses, so a search or a trim never runs on two words.
  logic [4:0]  loop_n;
  logic [19:0] loop_frac;
  wire         word_changed = {n_int, frac} != {loop_n, loop_frac};
  wire [2:0]   loop_index = 3'(loop_n - 5'd10);
  wire [3:0]   loop_pump_code = pump_table[4 * loop_index +: 4];

  // Carry the word and the trim setting to clk_div
  localparam int WORD_BITS = 38;

  logic                 word_busy;
  logic                 word_idle;
  logic [WORD_BITS-1:0] word_div;

  word_sync #(
    .WIDTH      (WORD_BITS),
    .RESET_WORD ({1'b0, 8'd177, 4'd9, 5'd10, 20'd0})
  ) u_word_sync (
    .clk_ref   (clk_ref),
    .rst_ref_n (rst_ref_n),
    .word_ref  ({trim_override, trim_value, loop_pump_code, loop_n, loop_frac}),
    .busy      (word_busy),
    .idle      (word_idle),
    .clk_div   (clk_div),
    .rst_div_n (rst_div_n),
    .word_div  (word_div)
  );

  wire [19:0] frac_div          = word_div[19:0];
  wire [4:0]  n_int_div         = word_div[24:20];
  wire [3:0]  pump_code_div     = word_div[28:25];
  wire [7:0]  trim_value_div    = word_div[36:29];
  wire        trim_override_div = word_div[37];

  // Band search
  logic [3:0]  search_band;
  logic        search_busy;
  logic        search_done;
  logic        search_fail;
  logic [17:0] search_measure;
  logic        search_hold, search_own;
  logic [4:0]  search_ratio;
  logic        search_preset, search_clear, search_window_off;
  logic        search_start;
  logic        search_integer;
  logic        preset;
  logic        loop_open;

  band_search #(
    .WINDOW_CYCLES (SEARCH_WINDOW),
    .PRESET_CYCLES (SEARCH_PRESET),
    .HOLD_RANGE    (BAND_RANGE)
  ) u_band_search (
    .clk             (clk_ref),
    .rst_n           (rst_ref_n),
    .start           (search_start),
    .n_int           (loop_n),
    .frac            (search_integer ? 20'd0 : loop_frac),
    .preset_held     (preset),
    .release_divider (!loop_open),
    .clk_div         (clk_div),
    .band            (search_band),
    .busy            (search_busy),
    .done            (search_done),
    .fail            (search_fail),
    .kept_measure    (search_measure),
    .hold_divider    (search_hold),
    .own_divider     (search_own),
    .divider_ratio   (search_ratio),
    .preset          (search_preset),
    .clear           (search_clear),
    .window_off      (search_window_off)
  );

  // Range of the band kept for N.f
  // A word is in range when the band's count at vmid lies within BAND_RANGE/256 of the word's, the same rule by which the search sets band fail.
  logic [17:0] band_measure;
  logic        band_measured;
  wire  [31:0] new_target_wide = {n_int, frac} * 9'(2 * SEARCH_WINDOW);
  wire  [17:0] new_target = 18'(new_target_wide >> 16);
  wire  [26:0] band_scaled = {band_measure, 8'd0};
  wire         word_in_band = band_measured
                           && band_scaled >= new_target * (9'd256 - 9'(BAND_RANGE))
                           && band_scaled <= new_target * (9'd256 + 9'(BAND_RANGE));

  // Cold-start sequencer
  typedef enum logic [3:0] {
    BIAS,
    READY,
    WAKE,
    SEARCH_FRACTION,
    CLOSE_FRACTION,
    HOLD_FRACTION,
    SEARCH_INTEGER,
    CLOSE_INTEGER,
    TRIM_SETTLE_WAIT,
    TRIM_RUN,
    TRIM_END,
    RESTORE,
    RUN
  } state_t;

  localparam int WAIT_BITS = 12;

  state_t               state;
  logic [WAIT_BITS-1:0] wait_count;
  logic                 integer_mode;
  logic                 trim_run;
  logic                 trim_pending;
  logic                 lock_missed;
  logic                 lock_restart;
  logic                 finished;
  logic                 restore_integer;
  logic [3:0]           fraction_band;

  logic       trim_done_ref;
  logic       running;

  // Loop open and preset by state
  wire trim_path = (state == SEARCH_INTEGER) || (state == CLOSE_INTEGER) || (state == TRIM_SETTLE_WAIT)
                || (state == TRIM_RUN) || (state == TRIM_END);
  assign loop_open = (state == BIAS) || (state == READY) || (state == WAKE) || (state == SEARCH_INTEGER)
                  || (state == SEARCH_FRACTION) || (state == RESTORE) || search_busy;
  wire preset_now = (state == BIAS) || (state == READY) || (state == WAKE) || (state == SEARCH_INTEGER)
                 || (state == SEARCH_FRACTION) || (state == RESTORE) || search_busy;
  wire loop_closed = !loop_open && running;
  wire lock_enable = loop_closed && !lock_restart;

  // Report lock only at the word in WORD, never during the trim at N x 50 MHz
  assign lock_reported = lock && ((state == CLOSE_FRACTION) || (state == HOLD_FRACTION) || (state == RUN));

  // Hold the datapath while the loop is open
  // This drives an asynchronous reset, so it comes from a flip-flop and never from the state decode.
  logic hold_datapath;
  logic restore_hold;

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      hold_datapath <= 1'b1;
      restore_hold <= 1'b0;
    end else begin
      hold_datapath <= loop_open;
      restore_hold <= (state == RESTORE);
    end
  end

  // Take a new word while the loop runs at N.f
  // A word within the band's range moves the loop as it is, and any other word starts a search.
  wire word_searched = !band_override && !word_in_band;

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      state <= BIAS;
      wait_count <= WAIT_BITS'(BIAS_CYCLES - 1);
      loop_n <= 5'd10;
      loop_frac <= '0;
      search_start <= 1'b0;
      search_integer <= 1'b0;
      searched <= 1'b0;
      integer_mode <= 1'b0;
      trim_run <= 1'b0;
      trim_pending <= 1'b1;
      lock_missed <= 1'b0;
      lock_restart <= 1'b0;
      finished <= 1'b0;
      restore_integer <= 1'b0;
      fraction_band <= 4'd8;
      band_measure <= '0;
      band_measured <= 1'b0;
      band_fail <= 1'b0;
    end else begin
      search_start <= 1'b0;
      searched <= 1'b0;
      lock_restart <= 1'b0;
      case (state)
        // Let the bias settle
        // The word follows WORD until the first search takes it.
        BIAS: begin
          loop_n <= n_int;
          loop_frac <= frac;
          if (wait_count == 0)
            state <= READY;
          else
            wait_count <= wait_count - 1'b1;
        end

        // Wait for the standby request to drop
        READY: begin
          loop_n <= n_int;
          loop_frac <= frac;
          if (!standby_wanted)
            state <= WAKE;
        end

        // Start the ring, then search the band for N.f
        // A band override closes the loop at once.
        WAKE: begin
          loop_n <= n_int;
          loop_frac <= frac;
          if (running && word_idle && !word_changed) begin
            if (band_override) begin
              wait_count <= WAIT_BITS'(LOCK_WAIT - 1);
              lock_restart <= 1'b1;
              state <= CLOSE_FRACTION;
            end else begin
              search_start <= 1'b1;
              search_integer <= 1'b0;
              state <= SEARCH_FRACTION;
            end
          end
        end

        // Search for N.f, and start again on a new word
        SEARCH_FRACTION:
          if (word_changed) begin
            loop_n <= n_int;
            loop_frac <= frac;
            search_start <= 1'b1;
            searched <= 1'b1;
          end else if (search_done) begin
            fraction_band <= search_band;
            band_measure <= search_measure;
            band_measured <= 1'b1;
            band_fail <= search_fail;
            wait_count <= WAIT_BITS'(LOCK_WAIT - 1);
            lock_restart <= 1'b1;
            state <= CLOSE_FRACTION;
          end

        // Lock at N.f
        // The first lock of a cold start leads to the trim unless MODE[8] gives g. The cold start ends after LOCK_WAIT cycles even without lock, which STATUS[0] then shows.
        CLOSE_FRACTION:
          if (word_changed) begin
            loop_n <= n_int;
            loop_frac <= frac;
            if (word_searched) begin
              search_start <= 1'b1;
              search_integer <= 1'b0;
              searched <= 1'b1;
              state <= SEARCH_FRACTION;
            end
          end else if ((lock && !lock_restart) || wait_count == 0) begin
            if (trim_pending && !trim_override) begin
              wait_count <= WAIT_BITS'(LOCK_HOLD - 1);
              state <= HOLD_FRACTION;
            end else begin
              trim_pending <= 1'b0;
              finished <= 1'b1;
              state <= RUN;
            end
          end else begin
            wait_count <= wait_count - 1'b1;
          end

        // Hold the first lock at N.f, then leave for the trim
        // The hold lets the loop settle well inside the lock window and gives the host a locked clock before the trim moves it.
        HOLD_FRACTION:
          if (word_changed) begin
            wait_count <= WAIT_BITS'(LOCK_WAIT - 1);
            state <= CLOSE_FRACTION;
          end else if (wait_count == 0) begin
            integer_mode <= 1'b1;
            if (band_override && loop_frac == '0) begin
              wait_count <= WAIT_BITS'(LOCK_WAIT - 1);
              state <= CLOSE_INTEGER;
            end else if (band_override) begin
              // Open the loop so the datapath restarts from reset, because a fraction left in the modulator's first stage
              // would hold the lock point up to a ring period away from the sampler's threshold
              restore_integer <= 1'b1;
              wait_count <= WAIT_BITS'(RESTORE_CYCLES - 1);
              state <= RESTORE;
            end else begin
              search_start <= 1'b1;
              search_integer <= 1'b1;
              state <= SEARCH_INTEGER;
            end
          end else begin
            wait_count <= wait_count - 1'b1;
          end

        // Search for N x 50 MHz, where the trim runs
        SEARCH_INTEGER:
          if (search_done) begin
            wait_count <= WAIT_BITS'(LOCK_WAIT - 1);
            state <= CLOSE_INTEGER;
          end

        // Lock at N x 50 MHz
        // A loop that does not lock in time skips the trim and reports it as failed.
        CLOSE_INTEGER:
          if (lock && !lock_restart) begin
            wait_count <= WAIT_BITS'(TRIM_SETTLE - 1);
            state <= TRIM_SETTLE_WAIT;
          end else if (wait_count == 0) begin
            lock_missed <= 1'b1;
            state <= TRIM_END;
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

        TRIM_RUN:
          if (trim_done_ref)
            state <= TRIM_END;

        // Leave the trim for N.f
        // The band kept for N.f is put back without a search unless the word has changed. With the band held the fraction follows as a word change, and lock detection restarts only if there is a fraction.
        TRIM_END: begin
          trim_run <= 1'b0;
          integer_mode <= 1'b0;
          trim_pending <= 1'b0;
          if (band_override) begin
            wait_count <= WAIT_BITS'(LOCK_WAIT - 1);
            lock_restart <= (loop_frac != '0);
            state <= CLOSE_FRACTION;
          end else if (word_changed) begin
            loop_n <= n_int;
            loop_frac <= frac;
            search_start <= 1'b1;
            search_integer <= 1'b0;
            searched <= 1'b1;
            state <= SEARCH_FRACTION;
          end else begin
            wait_count <= WAIT_BITS'(RESTORE_CYCLES - 1);
            state <= RESTORE;
          end
        end

        // Put the band back with the filter preset and the divider held
        // The band for N.f returns after the trim, and with the band held the loop restarts here at N x 50 MHz for the trim.
        RESTORE:
          if (restore_integer) begin
            if (wait_count == 0) begin
              restore_integer <= 1'b0;
              wait_count <= WAIT_BITS'(LOCK_WAIT - 1);
              state <= CLOSE_INTEGER;
            end else begin
              wait_count <= wait_count - 1'b1;
            end
          end else if (word_changed) begin
            loop_n <= n_int;
            loop_frac <= frac;
            search_start <= 1'b1;
            search_integer <= 1'b0;
            searched <= 1'b1;
            state <= SEARCH_FRACTION;
          end else if (wait_count == 0) begin
            wait_count <= WAIT_BITS'(LOCK_WAIT - 1);
            lock_restart <= 1'b1;
            state <= CLOSE_FRACTION;
          end else begin
            wait_count <= wait_count - 1'b1;
          end

        // Locked at N.f
        // Words are taken only while the ring runs and no standby is asked for, because a search needs the ring.
        RUN:
          if (word_changed && running && !standby_wanted) begin
            loop_n <= n_int;
            loop_frac <= frac;
            if (word_searched) begin
              search_start <= 1'b1;
              search_integer <= 1'b0;
              searched <= 1'b1;
              state <= SEARCH_FRACTION;
            end
          end

        default:
          state <= BIAS;
      endcase
    end
  end

  assign ready = finished;

  // Band in use
  // The searches and the trim use the band just searched, and N.f the band kept for it.
  wire [3:0] band_in_use = (search_busy || trim_path || state == SEARCH_FRACTION) ? search_band : fraction_band;

  // Standby and wake
  // Standby is taken only once the cold start has finished, and the sequencer is held asleep until the bias has settled and the request drops.
  wire               standby_request = (state == BIAS) || (state == READY) || ((state == RUN) && standby_wanted);
  logic              pump_en, vco_en, rstb, standby_clear, standby_window_off, iso, isob;
  logic signed [3:0] ratio_offset;
  logic              ratio_offset_valid;
  logic signed [22:0] phase_offset;
  logic signed [22:0] kept_phase;
  logic        [4:0]  ratio_waiting;

  standby u_standby (
    .clk                (clk_ref),
    .rst_n              (rst_ref_n),
    .ref_pfd            (clk_ref),
    .request            (standby_request),
    .dphi               (kept_phase),
    .first_ratio        (ratio_waiting),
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
      integer_sync <= '0;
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

  // Use MODE[23:16] as g until the first trim has started
  logic trim_started;

  always_ff @(posedge clk_div or negedge rst_div_n) begin
    if (!rst_div_n)
      trim_started <= 1'b0;
    else if (trim_run_sync[1])
      trim_started <= 1'b1;
  end

  wire [7:0] gain_div = (trim_override_div || !trim_started) ? trim_value_div : trim_gain;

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
  // It is held in reset while the loop is open. In integer mode it sees the word without its fraction.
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
    .ratio_waiting      (ratio_waiting),
    .small_phase        (small_phase),
    .kept_phase         (kept_phase)
  );

  // Retime the loop controls on the falling reference edge
  // Every change lands half a period after the comparison, as in the standby sequencer.
  logic       open_fall;
  logic [3:0] band_fall;

  always_ff @(negedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      open_fall <= 1'b1;
      preset <= 1'b1;
      band_fall <= 4'd8;
    end else begin
      open_fall <= loop_open || search_clear || search_window_off;
      preset <= preset_now || search_preset;
      band_fall <= band_override ? band_value : band_in_use;
    end
  end

  assign band = band_fall;

  wire clear = standby_clear || open_fall;
  wire wen = !(standby_window_off || open_fall);

  // Hand the divider to the search
  // The search holds the divider while it changes the band or the ratio and releases it on a clk_ref edge, and the restore holds it until the loop closes.
  wire divider_run = rstb && !search_hold && !restore_hold;

  // Outputs
  assign dout[4:0]   = search_own ? search_ratio : ratio;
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
  assign dout[52]    = divider_run;
  assign dout[84:53] = read_data;
  assign dout[95:85] = '0;

endmodule
