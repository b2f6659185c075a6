# Out droop in standby

## Symptom

In 100 µs of standby at 125 °C, out and vctrl fall by 8.8 to 13.0 mV at ss_hot, 24.6 to 46.4 mV at tt and 91 to 191 mV at ff_cold, the most at 1.3 V (schematic, `signoff sim signoff/pll.toml isolation --corner CORNER --at temp=125`). Once C1 is reconnected, the shared level has moved by 1.1 to 19.2 mV, against about 0.3 mV for 100 ppm of 500 MHz. C1 itself moves by only 0.21 to 0.28 mV.

## Cause

In standby pump_en low stops the dump hold amplifier, whose output gate is pulled to vdd, while the DAC's sinks keep running on the bias block's ib_dac. dump therefore falls to between 0.2 mV (ss_hot) and 5 mV (ff_cold) above ground, and with it nsrc and the sources of the 32 units. The units' out switches and the pump's down switch are low-Vt NMOS with their gates at ground, so each holds the whole level across its channel and conducts subthreshold current out of out. The junctions of the NMOS drains on out and on the switch side of R1 leak the same way, and the PMOS drains there return a little.

The currents at 1.3 V, 10 µs into the hold, come from a copy of the bench's deck at each corner with the device currents saved (schematic, not part of the repository). Each sum agrees within 3 % with the measured slope times C2 + C3.

| Path (nA, out of out) | ss_hot | tt | ff_cold |
|---|---|---|---|
| 32 unit out switches, channel | 0.55 | 2.77 | 10.51 |
| pump down switch, channel | 0.19 | 0.83 | 4.99 |
| NMOS drain junctions (units, isolation switch, down switch, preset switch) | 0.77 | 0.77 | 0.77 |
| PMOS drain junctions (isolation switch, up switch, DAC source switch, preset switch) | −0.22 | −0.22 | −0.22 |
| Sum | 1.28 | 4.13 | 16.04 |

The channel terms grow with the level through drain-induced barrier lowering and with the process, which is why ff_cold is worst. The junction terms hardly change with either.

## Fix

No change has been made to the circuits yet. The channel terms vanish if dump stays at vctrl through standby, because the switches then have no voltage across them. That needs the dump hold amplifier and its output device to keep running in standby, and either the DAC's idle current through them (about 116 µA) or a way to stop the DAC's sinks and source with the pump. The junction terms would remain, about 0.54 nA, or 5 to 7 mV on out in 100 µs and 0.6 to 0.7 mV after the share besides C1's own droop, so the relock model still has to carry one.

A change in the isolation switch alone does little for out, because its drain junctions on the R1 side give only 0.18 nA of the junction sum. It sets C1's own droop, though: its NMOS drain on C1 leaks 0.32 nA down and its PMOS drain 0.14 nA up. Less n+ diffusion on the C1 side, or the two junctions balanced against each other, would reduce C1's droop, the latter only as far as the two track over process and temperature.
