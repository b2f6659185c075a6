# Loop filter

The filter (`spice/filter.sp`) is the third-order passive network of the loop. It is built from kit MIM capacitors (`cap_mim_m3_1`) and high-resistance poly resistors (`res_high_po_0p35`).

| Element | Between | Nominal | Device |
|---|---|---|---|
| C2 | out and vss | 7.7 pF | one MIM plate, 61.9 µm square |
| R1 | out and the isolation switch | 6.5 kΩ with the switch | poly, l = 5.52 µm |
| C1 | isolation switch and vss | 77 pF | 10 MIM plates, 61.9 µm square |
| R3 | out and vctrl | 4.8 kΩ | poly, l = 3.88 µm |
| C3 | vctrl and vss | 0.83 pF | one MIM plate, 20.2 µm square |

C1 and C2 use the same plate. The capacitors take about 0.043 mm² of MIM, against 0.061 mm² for the first filter (R1 7 kΩ, C1 120 pF, C2 2.5 pF, R3 6 kΩ, C3 1 pF).

The isolation switch in series with C1 is a transmission gate of low-Vt devices (NMOS w = 30 µm, l = 0.15 µm, PMOS w = 100 µm, l = 0.35 µm). iso high opens it and isob must be its complement. The preset switch is a smaller low-Vt transmission gate from out to vmid, closed while preset is high. The block makes its own complement of preset.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | for the switch gates and the preset inverter |
| out | inout | pump and DAC node |
| vctrl | output | oscillator control voltage |
| iso, isob | input | iso high isolates C1 (standby) |
| preset | input | high ties out to vmid (band search) |
| vmid | input | preset level from the bias block |

Instance line:

```
Xfilter vdd vss out vctrl iso isob preset vmid filter
```

## Sizing

The values were chosen on the sampled linear loop (`fnpll/linear.py`) with the blocks as the model_peaking bench fitted them at tt, ss_hot and ff_cold: the oscillator's gain at each N × 50 MHz from the ring of the vco bench (0.219 f per volt at tt, 0.187 at ss_hot, 0.270 at ff_cold), the pulsed pump line through codes 9 and 15, and the passives moved with their own corner fits. The rules, in order, were the following.

1. The 3 dB bandwidth is 2.5 MHz at tt and N = 13. R1 sets it for a given shape.
2. The peaking stays at most 3 dB at every corner and N = 10 to 16 with the pump current 25 % low and 25 % high. The worst cases are the low-gain end at ff_cold (pump 25 % low, N = 10), where the zero, moved up by the low resistors and capacitors, comes closest to the crossover, and the high-gain end at ss_hot (pump 25 % high, N = 16).
3. C2 is as large as rule 2 allows, because the charge doublet's phase kick falls as 1/C2.
4. The zero is as early as rule 2 allows, to shorten the tail after a word step.

A sweep of the zero from 450 to 650 ns and of C1/C2 from 10 to 20, each with R1 set for rule 1, gave a worst peaking from 1.9 to 3.0 dB. C1/C2 = 10 with the zero at 650 ns reached 3.0 dB at the high-gain end, and the zero at 450 ns reached 2.8 dB at the low-gain end. The zero was set at 500 ns with C1/C2 = 10, which leaves about 0.4 dB of margin, and R3 C3 at 4 ns (pole near 40 MHz). A first pass, made before the new ring existed with its gain assumed at 0.15 to 0.26 f per volt, had given a zero at 650 ns and C2 = 4.8 pF, and the narrower spread of the measured ring let C2 grow from there.

Figures of the sampled linear loop (model), with the parameters that the model_peaking runs at tt, ss_hot and ff_cold fitted with this filter, the redesigned ring and the redesigned delay line. The word step and the phase step are `fnpll.linear.frequency_step` and `phase_step` of the same loops.

| Corner | Peaking, pump −25 / 0 / +25 % (dB) | Bandwidth N = 10 / 13 / 16 (MHz) | Word step 0.02, error 1 µs after, N = 10 / 16 (ppm) | 100 ppm reached, N = 10 / 16 (µs) | 0.5 ns phase step, 100 ppm reached, N = 10 / 16 (µs) |
|---|---|---|---|---|---|
| tt | 2.32 / 2.03 / 2.23 | 1.92 / 2.42 / 2.82 | 93 / 32 | 0.96 / 0.50 | 0.90 / 0.56 |
| ss_hot | 2.14 / 2.13 / 2.63 | 1.70 / 2.09 / 2.47 | 132 / 48 | 1.12 / 0.54 | 0.92 / 0.62 |
| ff_cold | 2.45 / 2.12 / 2.03 | 2.31 / 2.85 / 3.33 | 40 / 17 | 0.78 / 0.46 | 0.80 / 0.52 |

At tt and N = 13 the crossover is 1.42 MHz with 51.5° of phase margin. The bandwidth at tt came out at 2.42 MHz once the delay line was redesigned, because the pump's pulsed current fell by about 5 % with it. R1 was sized on the runs before that change, and an R1 about 3 % higher would bring it back to 2.5 MHz. Since the pump is fitted by the short pulsed plan, model_peaking gives 2.337 MHz at tt, and the same shape would need R1 7.06 kΩ, C1 71.5 pF and C2 7.11 pF for 2.5 MHz (see *Filter zero for word steps at N = 10*). The first filter, with the same blocks, gives 2.80 MHz at tt and N = 13 and a worst peaking of 1.30 dB, and reaches 100 ppm after the word step at 1.04 µs (tt) and 1.22 µs (ss_hot) at N = 10.

The word step does not settle well under 100 ppm within 1 µs at N = 10 and ss_hot (see the note *Word step at the low end of the ratio range*). Earlier zeros and smaller C1/C2, each sized for 2.5 MHz, were judged again on model_peaking runs with the pump from the short pulsed plan. None of them brings the error at ss_hot and N = 10 to 80 ppm while the peaking stays within 3 dB at the pump's ±25 %, so the filter keeps its values (see *Filter zero for word steps at N = 10*). A 0.5 ns phase step, the error left by the ring's start-up on wake, comes within 100 ppm within 0.92 µs, inside the 1.5 µs allowed for relock.

## Results

The element values were fitted to an AC sweep (1 kHz to 1 GHz) of the admittance at out and of the transfer to vctrl, with out biased at 0.9 V and C1 connected. The tt, ss_hot and ff_cold rows come from the model_peaking bench (its `filter_ac.txt`), the two crossings from the same sweep in a scratch testbench. All are schematic figures. R1 includes the on-resistance of the isolation switch at 0.9 V. Every fit matches the sweep within 0.002 %.

| Condition | R1 (kΩ) | C1 (pF) | C2 (pF) | R3 (kΩ) | C3 (pF) |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 °C | 6.52 | 77.5 | 7.70 | 4.82 | 0.828 |
| ss, 1.71 V, 125 °C, R and C high | 7.60 | 86.6 | 8.62 | 5.59 | 0.932 |
| ff, 1.89 V, −40 °C, R and C low | 5.59 | 68.8 | 6.84 | 4.16 | 0.730 |
| ss, 1.71 V, −40 °C, R and C high | 7.10 | 86.5 | 8.62 | 5.18 | 0.932 |
| ff, 1.71 V, 125 °C, R and C low | 6.08 | 68.8 | 6.84 | 4.49 | 0.730 |

The on-resistance of the isolation switch was taken with the first filter from the AC voltage across the switch at 1 MHz with out held at 0.3 to 1.5 V in 0.1 V to 0.2 V steps (schematic, scratch testbench). The switch has not changed. Its highest value must stay under 325 Ω (5 % of R1), and it is at most 3.0 % of R1.

| Condition | Highest on-resistance (Ω) | At out (V) |
|---|---|---|
| tt, 1.8 V, 27 °C | 79 | 1.1 |
| ss, 1.71 V, 125 °C | 126 | 1.0 |
| ff, 1.89 V, −40 °C | 47 | 1.2 |
| ss, 1.71 V, −40 °C | 193 | 0.9 |
| ff, 1.71 V, 125 °C | 67 | 1.1 |

In standby, with the 120 pF C1 of the first filter isolated at 0.9 V and out held at 0.5 V or 1.3 V, C1 moved by at most 0.16 mV between 5 µs and 100 µs at ss with 125 °C, and by 1.05 mV at ff with 1.71 V and 125 °C (out at 1.3 V), schematic figures from a scratch testbench. The leakage does not depend on C1, so you should expect about 1.55 times those figures with 77.5 pF until the isolation-switch bench measures them again.
