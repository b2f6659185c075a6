// Per-cycle twin of the behavioural loop
`timescale 1ns/1ps

module loop_twin (
  input  wire [4:0]  ratio,
  input  wire [31:0] enable,
  input  wire [3:0]  pump_code,
  input  wire [3:0]  band,
  input  wire        clear,
  input  wire        window_enable,
  input  wire        iso,
  input  wire        preset,
  input  wire        pump_en,
  input  wire        vco_en,
  input  wire        rstb,

  output logic       ref_in,
  output logic       ref_pfd,
  output logic       win,
  output logic       clk_div,
  output logic       up,
  output logic       dn,
  output logic       sample
);

  // Quantities are in ns, V, mA, kOhm, pF and GHz, so a charge comes out in pC and R x C in ns.

  // Reference and delay line
  // ref_pfd sits in the middle of the window unless pfd_delay is set.
  real t_period = 20.0;
  real t_ref0 = 0.0;
  real window = 5.0;
  real pfd_delay = -1.0;

  // Detector, pump and DAC
  // Design values of model/behavioural.sp unless the run gives the pulsed fit: reset delay 250 ps,
  // (code + 1) x 10 uA times each side's ratio, and 7.25 uA a unit while a 5 ns window is open.
  // The ratios are fitted at pump codes 9 and 15, and other codes take them linear in the code
  // between those two and held beyond.
  real t_reset = 0.25;
  real i_pump = 0.010;
  real up_ratio_9 = 1.0;
  real up_ratio_15 = 1.0;
  real dn_ratio_9 = 1.0;
  real dn_ratio_15 = 1.0;
  real up_scale = 1.0;
  real dn_scale = 1.0;
  real i_unit = 0.00725;
  real source_scale = 1.0;
  real vdd = 1.8;
  integer fitted_values = 0;

  initial begin
    fitted_values += $value$plusargs("up_ratio_9=%f", up_ratio_9);
    fitted_values += $value$plusargs("up_ratio_15=%f", up_ratio_15);
    fitted_values += $value$plusargs("dn_ratio_9=%f", dn_ratio_9);
    fitted_values += $value$plusargs("dn_ratio_15=%f", dn_ratio_15);
    fitted_values += $value$plusargs("i_unit=%f", i_unit);
    fitted_values += $value$plusargs("source_scale=%f", source_scale);
  end

  function real code_ratio(input real at_9, input real at_15, input integer code);
    real x;
    x = (code < 9) ? 0.0 : (code > 15) ? 1.0 : (code - 9) / 6.0;
    code_ratio = at_9 + (at_15 - at_9) * x;
  endfunction

  // Filter
  // spice/filter.sp as fitted at tt by model_peaking, and the preset switch's gon of model/behavioural.sp.
  real r1 = 6.5;
  real c1 = 77.5;
  real c2 = 7.7;
  real r3 = 4.8;
  real c3 = 0.83;
  real r_preset = 0.1;
  real vmid = 0.9;

  // Oscillator
  // The band curves are the vco bench's tuning table at tt on the schematic, at vctrl 0.5, 0.9 and 1.3 V,
  // linear between the points and beyond them. linear_law selects f0 + kvco (vctrl - v0) of model/vco.va.
  // The ring's first edge comes start_delay after its release, an estimate that the wake checks allow for.
  integer linear_law = 0;
  real f0 = 0.8;
  real kvco = 0.176;
  real v0 = 0.9;
  real f_floor = 0.01;
  real band_f [0:47];
  real start_delay = 0.3;
  real phase0 = 0.0;
  real divider_delay = 0.0;
  real release_time = -1.0;

  // Bang-bang sampler
  real sampler_offset = 0.1;
  integer sampler_stuck = -1;

  // Filter state at the start
  real v_out0 = 0.9;
  real v_c1_0 = 0.9;
  real v_ctrl0 = 0.9;

  // Start and stop
  logic go = 1'b0;
  logic idle = 1'b1;

  // Observables
  real t_now;
  real vctrl;
  real v_out;
  real frequency;
  real phase;
  real error;
  real t_compare_ref;
  real t_compare_div;
  integer window_units;
  integer latched_ratio;
  integer divider_edges = 0;
  integer comparisons = 0;
  integer ratio_faults = 0;
  event compared;
  event divided;
  event window_opened;

  // Cycle from one ref_pfd fall to the next, which holds one window and one comparison in lock
  real cycle_pump_charge;
  real cycle_dac_charge;
  real cycle_phase;
  real cycle_error;
  integer cycle_compared;
  integer cycle_units;
  event reference_cycle;

  initial begin
    band_f[0]  = 0.275714; band_f[1]  = 0.300800; band_f[2]  = 0.329351;
    band_f[3]  = 0.303651; band_f[4]  = 0.331944; band_f[5]  = 0.362893;
    band_f[6]  = 0.335186; band_f[7]  = 0.366268; band_f[8]  = 0.399706;
    band_f[9]  = 0.370013; band_f[10] = 0.403948; band_f[11] = 0.441343;
    band_f[12] = 0.408375; band_f[13] = 0.445732; band_f[14] = 0.487237;
    band_f[15] = 0.451216; band_f[16] = 0.492478; band_f[17] = 0.538295;
    band_f[18] = 0.498397; band_f[19] = 0.543893; band_f[20] = 0.594208;
    band_f[21] = 0.551050; band_f[22] = 0.601163; band_f[23] = 0.656278;
    band_f[24] = 0.609241; band_f[25] = 0.664435; band_f[26] = 0.725801;
    band_f[27] = 0.673526; band_f[28] = 0.735362; band_f[29] = 0.802242;
    band_f[30] = 0.746427; band_f[31] = 0.813036; band_f[32] = 0.887445;
    band_f[33] = 0.825665; band_f[34] = 0.899533; band_f[35] = 0.981769;
    band_f[36] = 0.914334; band_f[37] = 0.995657; band_f[38] = 1.085800;
    band_f[39] = 1.012950; band_f[40] = 1.102050; band_f[41] = 1.201320;
    band_f[42] = 1.121500; band_f[43] = 1.219300; band_f[44] = 1.327580;
    band_f[45] = 1.242300; band_f[46] = 1.349730; band_f[47] = 1.468550;
  end

  function real magnitude(input real x);
    magnitude = (x < 0.0) ? -x : x;
  endfunction

  function real model_on(input real x, input real level);
    model_on = 0.5 * (1.0 + $tanh((x - 0.5 * level) / 0.04));
  endfunction

  // Filter in modal form
  // u = sqrt(C) v obeys du/dt = -S u + b I with S symmetric, so with S = Q diag(lambda) Q' each mode of
  // y = Q' u moves on its own, in closed form while the current I into out is constant.
  // The modes live in scalars, because Icarus indexes real arrays slowly.
  real s_matrix [0:8];
  real q_matrix [0:8];
  real lambda [0:2];
  real lambda0, lambda1, lambda2;
  real y0, y1, y2;
  real out0, out1, out2;
  real top0, top1, top2;
  real ctrl0, ctrl1, ctrl2;
  real g_preset_source;
  integer filter_preset;
  integer filter_iso;

  // Diagonalise S by cyclic Jacobi rotations
  task diagonalise;
    real a [0:8];
    real v [0:8];
    real theta, t, c, s, tau, apq, app, aqq, akp, akq, vkp, vkq;
    integer sweep, p, q, k;
    for (k = 0; k < 9; k++) begin
      a[k] = s_matrix[k];
      v[k] = (k % 4 == 0) ? 1.0 : 0.0;
    end
    for (sweep = 0; sweep < 12; sweep++)
      for (p = 0; p < 2; p++)
        for (q = p + 1; q < 3; q++) begin
          apq = a[3 * p + q];
          if (apq != 0.0) begin
            app = a[3 * p + p];
            aqq = a[3 * q + q];
            theta = (aqq - app) / (2.0 * apq);
            t = ((theta >= 0.0) ? 1.0 : -1.0) / (magnitude(theta) + $sqrt(theta * theta + 1.0));
            c = 1.0 / $sqrt(t * t + 1.0);
            s = t * c;
            tau = s / (1.0 + c);
            a[3 * p + p] = app - t * apq;
            a[3 * q + q] = aqq + t * apq;
            a[3 * p + q] = 0.0;
            a[3 * q + p] = 0.0;
            for (k = 0; k < 3; k++) begin
              if (k != p && k != q) begin
                akp = a[3 * k + p];
                akq = a[3 * k + q];
                a[3 * k + p] = akp - s * (akq + tau * akp);
                a[3 * p + k] = a[3 * k + p];
                a[3 * k + q] = akq + s * (akp - tau * akq);
                a[3 * q + k] = a[3 * k + q];
              end
              vkp = v[3 * k + p];
              vkq = v[3 * k + q];
              v[3 * k + p] = vkp - s * (vkq + tau * vkp);
              v[3 * k + q] = vkq + s * (vkp - tau * vkq);
            end
          end
        end
    for (k = 0; k < 3; k++)
      lambda[k] = (a[4 * k] > 0.0) ? a[4 * k] : 0.0;
    for (k = 0; k < 9; k++)
      q_matrix[k] = v[k];
  endtask

  task voltages(output real out_node, output real c1_node, output real ctrl_node);
    out_node = out0 * y0 + out1 * y1 + out2 * y2;
    c1_node = top0 * y0 + top1 * y1 + top2 * y2;
    ctrl_node = ctrl0 * y0 + ctrl1 * y1 + ctrl2 * y2;
  endtask

  // Rebuild the modes for the switch states, keeping the node voltages
  task configure_filter(input integer preset_on, input integer iso_on);
    real g1, g3, gp, out_node, c1_node, ctrl_node;
    real d [0:2];
    real u [0:2];
    if (filter_preset >= 0) begin
      voltages(out_node, c1_node, ctrl_node);
    end else begin
      out_node = v_out0;
      c1_node = v_c1_0;
      ctrl_node = v_ctrl0;
    end

    filter_preset = preset_on;
    filter_iso = iso_on;
    g1 = iso_on ? 0.0 : 1.0 / r1;
    g3 = 1.0 / r3;
    gp = preset_on ? 1.0 / r_preset : 0.0;
    g_preset_source = gp * vmid;
    d[0] = 1.0 / $sqrt(c2);
    d[1] = 1.0 / $sqrt(c1);
    d[2] = 1.0 / $sqrt(c3);
    s_matrix[0] = (g1 + g3 + gp) * d[0] * d[0];
    s_matrix[1] = -g1 * d[0] * d[1];
    s_matrix[2] = -g3 * d[0] * d[2];
    s_matrix[3] = s_matrix[1];
    s_matrix[4] = g1 * d[1] * d[1];
    s_matrix[5] = 0.0;
    s_matrix[6] = s_matrix[2];
    s_matrix[7] = 0.0;
    s_matrix[8] = g3 * d[2] * d[2];
    diagonalise();

    u[0] = out_node / d[0];
    u[1] = c1_node / d[1];
    u[2] = ctrl_node / d[2];
    y0 = q_matrix[0] * u[0] + q_matrix[3] * u[1] + q_matrix[6] * u[2];
    y1 = q_matrix[1] * u[0] + q_matrix[4] * u[1] + q_matrix[7] * u[2];
    y2 = q_matrix[2] * u[0] + q_matrix[5] * u[1] + q_matrix[8] * u[2];
    out0 = q_matrix[0] * d[0];
    out1 = q_matrix[1] * d[0];
    out2 = q_matrix[2] * d[0];
    top0 = q_matrix[3] * d[1];
    top1 = q_matrix[4] * d[1];
    top2 = q_matrix[5] * d[1];
    ctrl0 = q_matrix[6] * d[2];
    ctrl1 = q_matrix[7] * d[2];
    ctrl2 = q_matrix[8] * d[2];
    lambda0 = lambda[0];
    lambda1 = lambda[1];
    lambda2 = lambda[2];
  endtask

  // Oscillator law
  task law(input real control, output real f, output real slope);
    integer base;
    if (linear_law != 0) begin
      f = f0 + kvco * (control - v0);
      slope = kvco;
    end else begin
      base = 3 * band;
      if (control < 0.9)
        slope = (band_f[base + 1] - band_f[base]) / 0.4;
      else
        slope = (band_f[base + 2] - band_f[base + 1]) / 0.4;
      f = band_f[base + 1] + slope * (control - 0.9);
    end
    if (f < f_floor) begin
      f = f_floor;
      slope = 0.0;
    end
  endtask

  // Loop state
  localparam real NEVER = 1.0e30;

  integer vco_running;
  integer divider_running;
  real next_rise_phase;
  real crossing_phase;
  integer div_high;
  integer up_set;
  integer dn_set;
  real t_up;
  real t_dn;
  real t_reset_due;
  real t_div_out_due;
  real t_div_fall_due;
  integer window_open;
  real t_window_close;
  real next_ref_rise;
  real next_ref_fall;
  real next_pfd_rise;
  real next_pfd_fall;
  real next_sample;
  real pump_charge;
  real dac_charge;
  integer comparisons_now;
  integer moved;

  // Currents and oscillator law of the span that starts now
  real current_pump;
  real current_dac;
  real current_in;
  real f_start;
  real slope_start;
  real vctrl_start;
  integer last_vco_en;
  integer last_rstb;
  logic [18:0] last_inputs;

  // Modal factors of one span
  real span_now;
  real decay0, decay1, decay2;
  real rise0, rise1, rise2;
  real ramp0, ramp1, ramp2;

  function integer count_units(input logic [31:0] word);
    count_units = 0;
    for (int i = 0; i < 32; i++)
      count_units += (word[i] === 1'b1);
  endfunction

  function logic [18:0] inputs_now();
    inputs_now = {clear === 1'b1, window_enable === 1'b1, iso === 1'b1, preset === 1'b1, pump_en === 1'b1,
                  vco_en === 1'b1, rstb === 1'b1, band, pump_code, 4'd0};
  endfunction

  // Take the exponentials of every mode over a span
  task factors(input real span);
    real x;
    span_now = span;
    x = lambda0 * span;
    if (x < 1e-4) begin
      decay0 = 1.0 - x;
      rise0 = span * (1.0 - x / 2.0);
      ramp0 = span * span * (0.5 - x / 6.0);
    end else begin
      decay0 = $exp(-x);
      rise0 = (1.0 - decay0) / lambda0;
      ramp0 = (span - rise0) / lambda0;
    end
    x = lambda1 * span;
    if (x < 1e-4) begin
      decay1 = 1.0 - x;
      rise1 = span * (1.0 - x / 2.0);
      ramp1 = span * span * (0.5 - x / 6.0);
    end else begin
      decay1 = $exp(-x);
      rise1 = (1.0 - decay1) / lambda1;
      ramp1 = (span - rise1) / lambda1;
    end
    x = lambda2 * span;
    if (x < 1e-4) begin
      decay2 = 1.0 - x;
      rise2 = span * (1.0 - x / 2.0);
      ramp2 = span * span * (0.5 - x / 6.0);
    end else begin
      decay2 = $exp(-x);
      rise2 = (1.0 - decay2) / lambda2;
      ramp2 = (span - rise2) / lambda2;
    end
  endtask

  // Phase gained and control voltage at the end of the last span
  task look_ahead(output real gained, output real control);
    real integral;
    integral = ctrl0 * (y0 * rise0 + out0 * current_in * ramp0)
             + ctrl1 * (y1 * rise1 + out1 * current_in * ramp1)
             + ctrl2 * (y2 * rise2 + out2 * current_in * ramp2);
    control = ctrl0 * (decay0 * y0 + out0 * current_in * rise0)
            + ctrl1 * (decay1 * y1 + out1 * current_in * rise1)
            + ctrl2 * (decay2 * y2 + out2 * current_in * rise2);
    gained = (f_start - slope_start * vctrl_start) * span_now + slope_start * integral;
  endtask

  // Move the state to the end of the last span
  task commit;
    real gained, control, c1_node;
    if (span_now <= 0.0)
      return;
    if (vco_running) begin
      look_ahead(gained, control);
      phase += gained;
    end
    y0 = decay0 * y0 + out0 * current_in * rise0;
    y1 = decay1 * y1 + out1 * current_in * rise1;
    y2 = decay2 * y2 + out2 * current_in * rise2;
    pump_charge += current_pump * span_now;
    dac_charge += current_dac * span_now;
    t_now += span_now;
    voltages(v_out, c1_node, vctrl);
    frequency = f_start + slope_start * (vctrl - vctrl_start);
  endtask

  // Set the currents for the span that starts now
  task set_currents;
    real room;
    current_pump = 0.0;
    current_dac = 0.0;
    up_scale = code_ratio(up_ratio_9, up_ratio_15, pump_code);
    dn_scale = code_ratio(dn_ratio_9, dn_ratio_15, pump_code);
    if ((up_set || dn_set) && pump_en === 1'b1)
      current_pump = i_pump * (pump_code + 1) * (up_scale * up_set - dn_scale * dn_set);
    if (window_open && window_enable === 1'b1)
      current_dac = i_unit * (16.0 * source_scale - window_units);

    // Scale by the switches' headroom, as the pumpdac model does
    if (current_pump != 0.0 || current_dac != 0.0) begin
      room = model_on(vdd - v_out, 0.4) - 1.0 + model_on(v_out, 0.4);
      current_pump *= room;
      current_dac *= room;
    end
    current_in = current_pump + current_dac + (filter_preset ? g_preset_source : 0.0);
    law(vctrl, f_start, slope_start);
    vctrl_start = vctrl;
  endtask

  // Find the time within a span at which the phase reaches a target
  task solve_phase(input real target, input real span, output real found);
    real s, gained, control, f, step;
    integer iteration;
    s = (target - phase) / f_start;
    for (iteration = 0; iteration < 20; iteration++) begin
      if (s < 0.0) s = 0.0;
      if (s > span) s = span;
      factors(s);
      look_ahead(gained, control);
      f = f_start + slope_start * (control - vctrl_start);
      if (f < f_floor) f = f_floor;
      step = (phase + gained - target) / f;
      s -= step;
      if (magnitude(step) < 1e-7)
        break;
    end
    if (s < 0.0) s = 0.0;
    if (s > span) s = span;
    found = s;
  endtask

  function real next_after(input real base, input real now);
    next_after = base + $ceil((now - base) / t_period) * t_period;
    if (next_after < now)
      next_after += t_period;
  endfunction

  // Follow the logic's outputs
  // Every change of these inputs follows an edge that this model drove, so it is taken at the time of that edge.
  task follow_inputs;
    real f, slope, c1_node;
    integer released;
    last_inputs = inputs_now();
    if ((preset === 1'b1) != filter_preset || (iso === 1'b1) != filter_iso) begin
      configure_filter(preset === 1'b1, iso === 1'b1);
      voltages(v_out, c1_node, vctrl);
    end

    if (vco_en === 1'b1 && !last_vco_en) begin
      vco_running = 1;
      law(vctrl, f, slope);
      phase = -start_delay * f;
    end else if (vco_en !== 1'b1 && last_vco_en) begin
      vco_running = 0;
    end
    last_vco_en = (vco_en === 1'b1);

    // Take the divider out of reset at its next oscillator edge
    released = (rstb === 1'b1) && (release_time < 0.0 || t_now >= release_time - 1e-6);
    if (released && !last_rstb) begin
      divider_running = 1;
      next_rise_phase = $floor(phase) + 1.0;
    end else if (!released && last_rstb) begin
      divider_running = 0;
      div_high = 0;
      clk_div = 1'b0;
      next_rise_phase = NEVER;
      t_div_out_due = NEVER;
      t_div_fall_due = NEVER;
    end
    last_rstb = released;

    if (clear === 1'b1) begin
      up_set = 0;
      dn_set = 0;
      t_reset_due = NEVER;
      up = 1'b0;
      dn = 1'b0;
    end
  endtask

  task wait_until(input real when);
    real delay;
    delay = when - $realtime;
    if (delay > 0.0)
      #(delay);
  endtask

  // Let the logic answer an edge, and tell whether its loop outputs moved
  task answer(output integer changed);
    #0.001;
    changed = (inputs_now() != last_inputs);
  endtask

  // Start every part of the loop
  task initialise;
    real c1_node, slope;
    if (pfd_delay < 0.0)
      pfd_delay = window / 2.0;
    t_now = $realtime;
    filter_preset = -1;
    filter_iso = 0;
    configure_filter(preset === 1'b1, iso === 1'b1);
    voltages(v_out, c1_node, vctrl);
    law(vctrl, frequency, slope);
    vco_running = (vco_en === 1'b1);
    last_vco_en = vco_running;
    phase = phase0;
    divider_running = 0;
    last_rstb = 0;
    div_high = 0;
    up_set = 0;
    dn_set = 0;
    t_reset_due = NEVER;
    t_div_out_due = NEVER;
    t_div_fall_due = NEVER;
    next_rise_phase = NEVER;
    window_open = 0;
    window_units = 16;
    t_window_close = NEVER;
    next_ref_rise = next_after(t_ref0, t_now);
    next_ref_fall = next_after(t_ref0 + t_period / 2.0, t_now);
    next_pfd_rise = next_after(t_ref0 + pfd_delay, t_now);
    next_pfd_fall = next_after(t_ref0 + pfd_delay + t_period / 2.0, t_now);
    next_sample = next_after(t_ref0 + pfd_delay + sampler_offset, t_now);
    ref_in = (next_ref_fall < next_ref_rise);
    ref_pfd = (next_pfd_fall < next_pfd_rise);
    win = 1'b0;
    clk_div = 1'b0;
    up = 1'b0;
    dn = 1'b0;
    pump_charge = 0.0;
    dac_charge = 0.0;
    comparisons_now = 0;
    error = 0.0;
    cycle_pump_charge = 0.0;
    cycle_dac_charge = 0.0;
    cycle_phase = phase;
    cycle_error = 0.0;
    cycle_compared = 0;
    cycle_units = 16;
  endtask

  localparam int OPEN = 0, PFD_RISE = 1, CLOSE = 2, RESET = 3, DIVIDER = 4, RELEASE = 5, PFD_FALL = 6;
  localparam int REF_FALL = 7, SAMPLE = 8, DIVIDER_FALL = 9;

  // Run the loop span by span
  // A span ends at the next event that changes a current. Edges that change none are driven inside it.
  initial begin
    ref_in = 1'b0;
    ref_pfd = 1'b0;
    win = 1'b0;
    clk_div = 1'b0;
    up = 1'b0;
    dn = 1'b0;
    sample = 1'b0;

    forever begin
      wait (go === 1'b1);
      idle = 1'b0;
      initialise();
      moved = 1;

      while (go === 1'b1) begin : span
        real t_end, t_quiet, gained, control, found, f, slope;
        integer kind, quiet;

        if (moved)
          follow_inputs();
        moved = 0;
        set_currents();

        // Find the next event that changes a current
        t_end = next_ref_rise;
        kind = OPEN;
        if (next_pfd_rise < t_end) begin t_end = next_pfd_rise; kind = PFD_RISE; end
        if (t_window_close < t_end) begin t_end = t_window_close; kind = CLOSE; end
        if (t_reset_due < t_end) begin t_end = t_reset_due; kind = RESET; end
        if (t_div_out_due < t_end) begin t_end = t_div_out_due; kind = DIVIDER; end
        if (next_pfd_fall < t_end) begin t_end = next_pfd_fall; kind = PFD_FALL; end
        if (release_time >= 0.0 && !last_rstb && release_time > t_now && release_time < t_end) begin
          t_end = release_time;
          kind = RELEASE;
        end
        factors(t_end - t_now);

        // Look for a divider crossing before it
        if (vco_running && divider_running && next_rise_phase < NEVER) begin
          look_ahead(gained, control);
          if (phase + gained >= next_rise_phase) begin
            solve_phase(next_rise_phase, t_end - t_now, found);
            crossing_phase = next_rise_phase;
            next_rise_phase = NEVER;
            t_div_out_due = t_now + found + ((divider_delay > 0.0) ? divider_delay : 0.0);
            if (t_div_out_due <= t_end) begin
              t_end = t_div_out_due;
              kind = DIVIDER;
            end
            factors(t_end - t_now);
          end
        end

        // Drive the edges that leave the currents alone
        forever begin
          t_quiet = next_ref_fall;
          quiet = REF_FALL;
          if (next_sample < t_quiet) begin t_quiet = next_sample; quiet = SAMPLE; end
          if (t_div_fall_due < t_quiet) begin t_quiet = t_div_fall_due; quiet = DIVIDER_FALL; end
          if (t_quiet >= t_end)
            break;
          wait_until(t_quiet);
          case (quiet)
            REF_FALL: begin
              ref_in = 1'b0;
              next_ref_fall += t_period;
            end
            SAMPLE: begin
              sample = (sampler_stuck >= 0) ? sampler_stuck[0] : div_high[0];
              next_sample += t_period;
            end
            default: begin
              div_high = 0;
              clk_div = 1'b0;
              t_div_fall_due = NEVER;
            end
          endcase
        end

        commit();
        wait_until(t_end);

        case (kind)
          // Open the window with this cycle's enables
          OPEN: begin
            ref_in = 1'b1;
            win = 1'b1;
            window_open = 1;
            window_units = count_units(enable);
            t_window_close = t_now + window;
            next_ref_rise += t_period;
            -> window_opened;
          end

          PFD_RISE: begin
            ref_pfd = 1'b1;
            next_pfd_rise += t_period;
            if (clear !== 1'b1 && !up_set) begin
              up_set = 1;
              t_up = t_now;
              up = 1'b1;
              if (dn_set) t_reset_due = t_now + t_reset;
            end
            answer(moved);
          end

          // Close the reference cycle
          PFD_FALL: begin
            ref_pfd = 1'b0;
            next_pfd_fall += t_period;
            cycle_pump_charge = pump_charge;
            cycle_dac_charge = dac_charge;
            cycle_phase = phase;
            cycle_error = error;
            cycle_compared = comparisons_now;
            cycle_units = window_units;
            pump_charge = 0.0;
            dac_charge = 0.0;
            comparisons_now = 0;
            -> reference_cycle;
            answer(moved);
          end

          CLOSE: begin
            win = 1'b0;
            window_open = 0;
            t_window_close = NEVER;
          end

          // End a comparison
          RESET: begin
            error = t_dn - t_up;
            t_compare_ref = t_up;
            t_compare_div = t_dn;
            comparisons++;
            comparisons_now++;
            up_set = 0;
            dn_set = 0;
            up = 1'b0;
            dn = 1'b0;
            t_reset_due = NEVER;
            -> compared;
          end

          // Raise the divider output, which takes the ratio presented
          // A ratio below the divider's range of 4 is counted and run as 4.
          DIVIDER: begin
            latched_ratio = $isunknown(ratio) ? 0 : ratio;
            if (latched_ratio < 4)
              ratio_faults++;
            next_rise_phase = crossing_phase + ((latched_ratio < 4) ? 4 : latched_ratio);
            law(vctrl, f, slope);
            t_div_fall_due = t_now + 3.0 / f;
            t_div_out_due = NEVER;
            div_high = 1;
            clk_div = 1'b1;
            divider_edges++;
            if (clear !== 1'b1 && !dn_set) begin
              dn_set = 1;
              t_dn = t_now;
              dn = 1'b1;
              if (up_set) t_reset_due = t_now + t_reset;
            end
            -> divided;
            answer(moved);
          end

          RELEASE:
            moved = 1;

          default: ;
        endcase
      end
      idle = 1'b1;
    end
  end

endmodule
