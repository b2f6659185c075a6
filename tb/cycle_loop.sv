// Cycle loop model for the logic testbenches
`timescale 1ns/1ps

// Oscillator, divider, detector, pump, DAC units and sampler, updated once a reference cycle.
// Preset, the ring runs at its band's middle frequency. Closed, its period starts at the target and a
// proportional and integral path acts on the charge of each comparison, so the mean charge goes to zero.
module cycle_loop (
  input  wire [4:0]  ratio,
  input  wire [31:0] enable,
  input  wire [3:0]  pump_code,
  input  wire [3:0]  band,
  input  wire        clear,
  input  wire        wen,
  input  wire        rstb,
  input  wire        preset,

  output logic       clk_ref,
  output logic       clk_div,
  output logic       sample,
  output logic       up,
  output logic       dn,
  output logic       win
);

  // Settings that a testbench may change
  real t_ref = 20.0;
  real window = 5.0;
  real unit_current = 7.25;
  real threshold = 0.1;
  real static_charge = 0.0;
  real n_target = 10.0;
  real start_delay = 0.3;
  real integral_gain = 0.02;
  real proportional_gain = 0.2;
  real jitter = 0.003;
  real band_scale = 1.0;
  bit  unlockable = 0;

  // Band middles at vmid in MHz and spans over the control window
  real middle [16] = '{354.84, 400.76, 440.20, 473.91, 528.15, 576.47, 649.61, 707.82,
                       784.28, 845.41, 942.54, 1043.89, 1144.42, 1275.39, 1383.26, 1558.77};
  real span [16] = '{0.14, 0.13, 0.12, 0.12, 0.13, 0.12, 0.14, 0.12,
                     0.13, 0.12, 0.12, 0.14, 0.12, 0.13, 0.12, 0.14};

  // State seen by the testbenches
  real    t_vco = 2.0;
  real    last_error = 0.0;
  real    last_charge = 0.0;
  int     last_code = 0;
  int     last_index = 0;
  int     comparisons = 0;
  int     sample_index = 0;
  bit     closed = 0;
  int     seed = 7;

  function automatic real band_middle(input int b);
    return band_scale * middle[b];
  endfunction

  function automatic real band_low(input int b);
    return band_middle(b) * (1.0 - span[b] / 2.0);
  endfunction

  function automatic real band_high(input int b);
    return band_middle(b) * (1.0 + span[b] / 2.0);
  endfunction

  function automatic int count_ones(input logic [31:0] value);
    int total = 0;
    for (int i = 0; i < 32; i++)
      total += value[i];
    return total;
  endfunction

  // Reference and window
  // The edges are placed on absolute times, so a testbench can change the window between runs.
  initial begin
    int index;
    clk_ref = 1'b0;
    win = 1'b0;
    index = 1;
    forever begin
      #(index * t_ref - window / 2 - $realtime) win = 1'b1;
      #(index * t_ref - $realtime) clk_ref = 1'b1;
      #(index * t_ref + window / 2 - $realtime) win = 1'b0;
      #(index * t_ref + t_ref / 2 - $realtime) clk_ref = 1'b0;
      index++;
    end
  end

  // Sampler with its threshold and a little jitter
  // The output changes 0.3 ns after the sampling instant, like a kit flip-flop.
  initial begin
    real    instant;
    logic   level;
    int     index;
    sample = 1'b0;
    index = 1;
    forever begin
      instant = index * t_ref + threshold + jitter * $dist_normal(seed, 0, 1000) / 1000.0;
      #(instant - $realtime);
      level = clk_div;
      #0.3 sample = level;
      sample_index = index;
      index++;
    end
  end

  // Tri-state detector with a 250 ps reset
  always @(posedge clk_ref)
    if (clear === 1'b0)
      up = 1'b1;

  always @(posedge clk_div)
    if (clear === 1'b0)
      dn = 1'b1;

  always @(posedge up or posedge dn)
    if (up && dn) begin
      #0.25;
      up = 1'b0;
      dn = 1'b0;
    end

  always @(posedge clear) begin
    up = 1'b0;
    dn = 1'b0;
  end

  initial begin
    up = 1'b0;
    dn = 1'b0;
  end

  // Oscillator and divider
  initial begin
    real    t_edge;
    real    error;
    real    charge;
    real    pump;
    real    n_used;
    int     index;
    int     p;
    int     code;
    bit     was_open;

    clk_div = 1'b0;
    was_open = 1;
    n_used = 0.0;
    forever begin
      wait (rstb === 1'b1);

      // The first edge follows the release, and the word there sets the first cycle
      t_edge = $realtime + start_delay;
      while (rstb === 1'b1) begin
        #(t_edge - $realtime);
        if (rstb !== 1'b1)
          break;
        // Words 0 to 3 load as 4 to 7, as in the divider
        p = $isunknown(ratio) ? 4 : (ratio < 4 ? ratio + 4 : ratio);
        clk_div = 1'b1;
        fork
          begin
            #(3.0 * t_vco);
            clk_div = 1'b0;
          end
        join_none

        if (clear !== 1'b0) begin
          // Open loop, at the band's middle while preset and held otherwise
          closed = 0;
          if (preset !== 1'b0) begin
            was_open = 1;
            t_vco = 1000.0 / band_middle(band);
          end
          t_edge = t_edge + p * t_vco;
        end else begin
          // Start closed at the target, within the band's reach
          if (was_open || n_used != n_target) begin
            t_vco = (unlockable ? 0.99 : 1.0) * t_ref / n_target;
            was_open = 0;
            n_used = n_target;
          end
          if (t_vco < 1000.0 / band_high(band))
            t_vco = 1000.0 / band_high(band);
          if (t_vco > 1000.0 / band_low(band))
            t_vco = 1000.0 / band_low(band);
          closed = 1;

          // Compare with the nearest reference edge once its window has closed
          index = $rtoi($floor(t_edge / t_ref + 0.5));
          error = t_edge - index * t_ref;
          if (index * t_ref + window / 2 > $realtime)
            #(index * t_ref + window / 2 + 0.01 - $realtime);
          else
            #0.01;
          pump = (pump_code + 1) * 10.0;
          code = (wen === 1'b1) ? count_ones(enable) - 16 : 0;
          charge = pump * error - unit_current * window * code + static_charge;
          last_error = error;
          last_charge = charge;
          last_code = code;
          last_index = index;
          comparisons++;

          // Proportional and integral paths
          if (!unlockable)
            t_vco = t_vco - integral_gain * charge / pump / n_target;
          t_edge = t_edge + p * t_vco - (unlockable ? 0.0 : proportional_gain * charge / pump);
          if (t_edge < $realtime + 0.1)
            t_edge = $realtime + 0.1;
        end
      end
      clk_div = 1'b0;
      closed = 0;
    end
  end

endmodule
