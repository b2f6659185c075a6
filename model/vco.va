// Behavioural ring oscillator

`include "constants.vams"
`include "disciplines.vams"

module vco_model(vctrl, en, outp, outn, vss);
    inout vctrl, en, outp, outn, vss;
    electrical vctrl, en, outp, outn, vss;
    electrical phase;

    parameter real f0 = 800e6 from (0:inf);
    parameter real kvco = 176e6;
    parameter real v0 = 0.9;
    parameter real vlevel = 1.8 from (0:inf);
    parameter real fmin = 10e6 from (0:inf);
    parameter real gain = 4.0 from (0:inf);
    parameter real rout = 100.0 from (0:inf);
    parameter real phase0 = -0.25;
    parameter real cphase = 1e-12 from (0:inf);

    real flinear, freq, run, level, hold, stopped;

    analog begin
        // frequency from control voltage
        // Keep the floor's rounding at 100 kHz, which adds about 3 Hz at
        // 800 MHz. Rounding over fmin itself made the oscillator 40 ppm fast.
        flinear = f0 + kvco * (V(vctrl, vss) - v0);
        freq = fmin + 0.5 * (flinear - fmin + sqrt((flinear - fmin) * (flinear - fmin) + 1e10));
        run = 0.5 * (1.0 + tanh(20.0 * (V(en, vss) / vlevel - 0.5)));

        // phase integrator in cycles
        // The operating point pins the phase at phase0, because the
        // integrator node has no other DC path.
        hold = ($abstime > 0.0) ? 0.0 : 1.0;
        I(phase) <+ cphase * ddt(V(phase));
        I(phase) <+ -cphase * (1.0 - hold) * run * freq;
        I(phase) <+ hold * 1e-3 * (V(phase) - phase0);

        // restart from the same point of the cycle
        // A stopped ring holds its enable's state, so it starts again phase0 before a rising edge
        // whatever the phase at which it stopped.
        stopped = (V(en, vss) < 0.25 * vlevel) ? 1.0 : 0.0;
        I(phase) <+ stopped * 1e-3 * (V(phase) - floor(V(phase) - phase0) - phase0);

        // smooth square outputs
        level = tanh(gain * sin(2.0 * `M_PI * V(phase)));
        I(outp, vss) <+ (V(outp, vss) - 0.5 * vlevel * (1.0 + level)) / rout;
        I(outn, vss) <+ (V(outn, vss) - 0.5 * vlevel * (1.0 - level)) / rout;
    end
endmodule
