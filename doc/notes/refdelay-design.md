# Reference delay line

The delay line (`spice/refdelay.sp`) takes the 10 µA from the bias block into a low-Vt PMOS diode (XPB), copies it into an NMOS diode (XNB) and starves the pull-down of eight stages with 40 µA each (XSN1 to XSN8). When its input rises, each stage discharges the gate of an NMOS capacitor (XC1 to XC8, w = 2.2 µm, l = 2 µm) from vdd, and a plain inverter with a low-Vt PMOS squares the ramp near mid-rail. The stage delay therefore goes as C × V / I, with C the gate capacitance, V the swing from vdd to mid-rail and I the bias current.

The ramp capacitor is a transistor gate and not a MIM capacitor because of the corner spread. The gate stays in inversion while the ramp falls from vdd to mid-rail, and the thin oxide has a corner spread of ±3.7 % in the kit, while a MIM capacitor of the same value (w = l = 4 µm) moves by +17 % and −15 % with the cap corner. With MIM capacitors the window left 3.75 to 6.25 ns at three conditions (see *Delay line window at the crossings with MIM capacitors*).

Only the falling ramp is starved. A rising edge on ref_in travels down the line in about 0.6 ns a stage, while a falling edge clears every stage within a few gate delays, so the line is ready for the next rising edge whatever the duty cycle.

ref_pfd is taken after stage 4 and win after stage 8 from the same line, so the two track each other:

- ref_pfd is tap 4 through two inverters, the last one sized for 50 fF.
- win is ref_in AND NOT tap 8 (a NAND and an inverter sized for 50 fF). It goes high one gate pair after ref_in rises and low when tap 8 rises.

The window that the cancellation needs follows from the trim gain g = Qcode / (Iunit × W). One DAC code stands for 25 fC and a unit carries 7.25 µA, so g = 3.45 ns / W, and the trim range of 0.5 to 1.0 holds for a window of 3.45 to 6.9 ns. The line is designed for 5 ns ± 25 % (3.75 to 6.25 ns) and a window centre within 0.3 ns of the ref_pfd edge.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V nominal |
| ref_in | input | 50 MHz reference, CMOS levels |
| ib | input | 10 µA sunk by the bias block (pin near vdd − 0.8 V) |
| ref_pfd | output | ref_in delayed by about 2.6 ns, for the PFD |
| win | output | high from ref_in's rising edge for about 5 ns, centred on ref_pfd's rising edge |

Instance line:

```
Xrefdelay vdd vss ref_in ib_dly ref_pfd win refdelay
```

## Testbench

The testbench `benches/refdelay.sp` is a deck bench of `signoff/pll.toml`. It holds the bias block and the delay line on their own supplies. The reference comes from a 50 MHz pulse source with 100 ps edges through 50 Ω and a kit `buf_2`. ref_pfd drives the PFD, whose divider input gets an edge 2.5 ns after each reference edge. win drives the DAC array at code 0 (16 units enabled), with the pump currents from cp_bias at code 9 and out held at 0.9 V. The two nets carry the wire loads of the analog top (10 fF on ref_pfd and 20 fF on win), and the bias outputs that have no user in the deck end in low-Vt PMOS diodes.

The bias enable and wen each have a tie cell of their own, as in the analog top, and the tie outputs start at their logic levels through `.nodeset`. With one tie cell for the bias enable, wen and the unit enables, the operating point at ff, 1.71 V and 125 °C left that net at 0.836 V and the bias off, and the bench printed no delay (see *Bias left off by a shared tie cell*).

The deck runs 100 ns and takes every time at vdd/2. Each figure is the mean over reference cycles 2 to 5, and the four cycles agree to within 1 ps.

| Figure | Meaning |
|---|---|
| window_ns | width of win |
| delay_ns | ref_in rising edge to ref_pfd rising edge |
| centre_error_ns | middle of win less the ref_pfd rising edge |
| power_uw | mean power from the line's own supply over three cycles, including the 10 µA through ib |

Run it at a corner with `signoff sim signoff/pll.toml refdelay --corner tt`, and at the supply and temperature crossings with `--corner ss_hot --at temp=-40 --at vdd=1.71` or `--corner ff_cold --at temp=125 --at vdd=1.71`. For the passive crossings (ss_hot with res and cap low, ff_cold with res and cap high) you need a scratch configuration with its own corners that does not include the locked limits file. One corner takes 81 to 119 s of CPU (user and system time of `signoff sim`, on a machine shared with other simulations).

## Results

Every figure below comes from the refdelay testbench on the schematic (junction areas and estimated wire loads, no layout), with the tie cells described under Testbench. The trim gain is 3.45 ns / W with the nominal charges.

| Condition | Window (ns) | Delay (ns) | Centre error (ns) | Power (µW) | Trim gain | Run |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 °C | 5.01 | 2.61 | +0.11 | 126 | 0.69 | `--corner tt` |
| ss_hot (ss, 1.71 V, 125 °C, res and cap high) | 5.19 | 2.75 | +0.13 | 113 | 0.66 | `--corner ss_hot` |
| ff_cold (ff, 1.89 V, −40 °C, res and cap low) | 5.00 | 2.56 | +0.12 | 143 | 0.69 | `--corner ff_cold` |
| ss, 1.71 V, −40 °C, res and cap high | 5.59 | 2.93 | +0.14 | 104 | 0.62 | `--corner ss_hot --at temp=-40` |
| ff, 1.71 V, 125 °C, res and cap low | 4.41 | 2.32 | +0.10 | 137 | 0.78 | `--corner ff_cold --at temp=125 --at vdd=1.71` |
| ss_hot with res and cap low | 4.83 | 2.57 | +0.13 | 117 | 0.71 | scratch configuration, ss_hot's corner with res and cap low |
| ff_cold with res and cap high | 5.58 | 2.84 | +0.12 | 139 | 0.62 | scratch configuration, ff_cold's corner with res and cap high |

Each run is `signoff sim signoff/pll.toml refdelay` with the options given, or `signoff sim` of the scratch configuration for the passive crossings. Before the bias enable had its own tie cell, the crossing at ff, 1.71 V and 125 °C gave no delay, and its row above came from a run started by hand with the enables at vdd.

The window stays within −12 % and +12 % of its 5.01 ns at tt, and the trim gain within 0.62 to 0.78. The centre of the window sits 0.10 to 0.14 ns after the ref_pfd edge everywhere, because win starts one NAND and one inverter after ref_in. The delay is 0.11 ns longer than 2.5 ns at tt because the four gates of the ref_pfd path add to the four stages.

What is left of the spread is mostly the bias current (−8.2 % to +7.6 %, see *Bias generator*) and the supply, which sets the ramp swing. The widest windows come where the bias current is low (ss with 1.71 V and −40 °C, and ff_cold with res and cap high), and the narrowest at ff with 1.71 V and 125 °C.

## Oxide corner

Note that the kit's models apply the oxide corner only to the overlap part of the gate capacitance, and the intrinsic part keeps the nominal oxide at every corner, so the table above carries almost none of the oxide spread. To cover it, the testbench was also run with every gate capacitor 3.7 % wider at ff (thin oxide) and 3.7 % narrower at ss (thick oxide), at the four conditions nearest the ends of the range. Each run used a copy of the tree with the widths edited in `spice/refdelay.sp` and a scratch configuration with the four conditions as corners (schematic, `signoff sim`, with the tie cells described under Testbench):

| Condition | Gate capacitors | Window (ns) | Centre error (ns) |
|---|---|---|---|
| ff_cold with res and cap high | w = 2.28 µm | 5.80 | +0.13 |
| ff, 1.71 V, 125 °C, res and cap low | w = 2.28 µm | 4.57 | +0.10 |
| ss_hot with res and cap low | w = 2.12 µm | 4.67 | +0.13 |
| ss, 1.71 V, −40 °C, res and cap high | w = 2.12 µm | 5.40 | +0.14 |

Together with the table above, the window stays within 4.41 and 5.80 ns whichever way the oxide moves, and the trim gain within 0.60 and 0.78.
