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

The dump hold amplifier in cp_bias now keeps running while pump_en is low, so dump stays at vctrl through standby and with it nsrc, psrc and the sources of the idle units. Its tail takes its bias from a diode of its own on the pump's bias leg, which stays on, and its output gate is no longer pulled to vdd. pump_en low still opens the mirror into nref and grounds it, so the pump's legs, its replica and the 90 µA standing sink stop as before. The DAC array has no enable of its own, so its sinks and source keep running into dump, and the amplifier's output device sources their net 116 µA in standby.

In standby dump sits 1.3 mV (ss_hot), 1.8 mV (tt) and 3.4 mV (ff_cold) above vctrl with the control voltage at 0.9 V, so the switches on out have almost nothing across them. The first point of the isolation deck's hold run at 0.9 V and 125 °C (schematic, a copy of the deck that `signoff sim signoff/pll.toml isolation --corner CORNER --at temp=125` writes, stopped after its operating point) gives these levels and the supply current of the analog top.

| Corner at 125 °C | Supply current before (mA) | Supply current now (mA) | dump less vctrl now (mV) |
|---|---|---|---|
| tt | 0.431 | 0.725 | +1.8 |
| ss_hot | 0.395 | 0.670 | +1.3 |
| ff_cold | 0.514 | 0.825 | +3.4 |

The hold adds 0.28 to 0.31 mA in standby. The 32 units now sink their 232 µA from dump, half of it from the DAC's source and half from the amplifier's output device, and the source's replica draws 29 µA. All of these ran nearly dry while dump sat at ground. The bias leg, the amplifier's own diode and its tail add about 18 µA. An enable of the DAC's sinks and source from pump_en would take back most of the difference, but dac_array has no such port, and adding one changes the pump side's instance and every testbench that instantiates the array.

With the hold in place, out falls by 5.8 to 6.2 mV at tt, 5.2 to 5.5 mV at ss_hot and 6.5 to 6.9 mV at ff_cold in 100 µs at 125 °C, against 8.8 to 191 mV before (schematic, `signoff sim signoff/pll.toml isolation --corner CORNER --at temp=125`). The droop now hardly depends on the level or the process, because what is left is the junction leakage of the table under Cause, about 0.5 nA. The relock model still has to apply it, and the note Isolation-switch bench gives every figure.

C1's own droop is unchanged, 0.21 to 0.27 mV. A change in the isolation switch alone does little for out, because its drain junctions on the R1 side give only 0.18 nA of the junction sum. It sets C1's own droop, though: its NMOS drain on C1 leaks 0.32 nA down and its PMOS drain 0.14 nA up. Less n+ diffusion on the C1 side, or the two junctions balanced against each other, would reduce C1's droop, the latter only as far as the two track over process and temperature.
