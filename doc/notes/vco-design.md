# Ring oscillator

The oscillator (`spice/vco.sp`) is a four-stage pseudo-differential ring of current-starved inverters. Each stage has two main inverters and a cross-coupled pair at quarter strength that keeps a and b in antiphase, so the eight inverters cannot settle into a common-mode latch. The ring runs between vss and a common supply node vtop, which is fed by one wide PMOS (XPtail). XPtail carries 14 times the current in its diode XPtd, and that current is the sum of two parts:

- a fixed part, 8 times the 10 µA sunk at ib by the bias block (XPib, XPfx, XNfx, XNfs);
- a control part from an LVT NMOS (XNvi) with an 11 kΩ poly resistor in its source, which grows with vctrl above the device's threshold.

The ring therefore runs at close to I / (C × swing), and both the fixed current and the control gain follow the constant-gm reference and the poly resistor. This keeps the corner spread at about 0.90 (ss_hot) to 1.15 (ff_cold) of typical, well inside the 0.66 to 1.38 of a plain inverter ring. A 295 fF MIM capacitor on vtop holds the ring supply steady over a cycle. XPib is a low-Vt device so that the ib pin sits near 0.9 V, well above the 0.4 V that the bias block's output needs.

Each of the eight ring nodes carries a fixed 34 fF MIM capacitor and a binary bank of MIM capacitors (13.5, 26, 51 and 100 fF) with NMOS switches to vss. A band bit high switches its capacitors out, so band 15 is the fastest band and band 0 the slowest. Every step of the band code adds about 14 % of the fixed node capacitance, which gives the largest frequency step (about 13 %) between bands 14 and 15.

The ring swing (0 V to about 1.4 V) is restored to the rails by a cross-coupled converter on stage 1 whose pull-ups are stacked with PMOS devices gated by the ring itself, followed by two inverters on each side. Stages 2 to 4 carry dummy converter inputs so that every stage sees the same load.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V nominal |
| vctrl | input | control voltage, 0.5 V to 1.3 V, gate load only |
| band0 to band3 | input | band code, CMOS levels, band 15 fastest |
| en | input | high runs the ring; low holds it stopped |
| ib | input | drain of the bias block's 10 µA sink, terminated here in a PMOS diode |
| outp, outn | output | complementary rail-to-rail square waves, about 30 fF each |

Instance line:

```
Xvco vdd vss vctrl band0 band1 band2 band3 en ib_vco outp outn vco
```

## Enable

With en low, stage 1 is gated: its a-side pull-up and b-side pull-down are opened, a1 is pulled to vss and b1 to vtop. Every other node then sits at a defined level, no inverter fights another, and the ring draws no supply current (its bias branches still draw about 0.2 mA). The tail keeps running, so vtop floats up to vdd. When en rises, the ring starts at once from this state. At tt in band 15 the first rising edge of outp comes 0.8 ns after the edge of the en source (kit buffer included), the first cycle is about 30 % fast while vtop falls to its working level, and the frequency is within 0.5 % of its final value 7 ns after en rises.

## Sizing

The ring inverters use the minimum length of 0.15 µm. With 0.3 µm the ring without starving reached only 780 MHz at tt, far below the top band, so the flicker noise of the ring devices is not reduced by length here. The mirrors and the control device use 0.35 µm to 1 µm. XPtd and XPtail are wide (40 µm and 570 µm at 0.35 µm) so that XPtd needs little overdrive. This keeps ptail high enough for XNvi to stay saturated at vctrl 1.3 V with 1.71 V supply (see vco-overlap-ss.md).

## Testbench

`benches/vco.sp` starts the bias block and the oscillator from kit buffers, loads outp and outn with the output buffer (into the 0.5 pF tree load), 10 fF for the divider input and 5 fF of wire, and sweeps all 16 bands in one ngspice run. Each band is one transient: en is released at 1 ns, and vctrl steps from 0.5 V to 0.9 V and 1.3 V. The frequency is taken from the rising crossings of outp in a window of three or more cycles that starts 10 ns after en and 5 ns after each step. The time step is at most 1/50 of the period expected at the fast corner. The deck writes `tuning.csv` (band, vctrl, f_hz, power_w), where power_w is the ring's own supply power. `benches/vco_post.py` reads it through `fnpll/tuning.py` and prints:

| Figure | Meaning |
|---|---|
| fmin_mhz, fmax_mhz | lowest and highest frequency that any band reaches over vctrl 0.5 V to 1.3 V |
| overlap_pct | least overlap of adjacent bands, as a share of the narrower band's span |
| band_800, vctrl_800_v | band and control voltage for 800 MHz, preferring vctrl nearest 0.9 V |
| kvco_800_mhz_v | oscillator gain at that point |
| vco_power_mw | ring supply power at that point |

Run it from the project root with `signoff sim signoff/pll.toml vco --corner tt`. It took 2.3 CPU minutes at tt and 3.1 at ff_cold while eight other simulations shared the machine.

## Results

All figures come from the schematic (transistors, with junction areas and estimated wire loads) through the vco testbench. The three corners of the specification were run by `signoff sim`. The two crossings were run from the same deck with the slow header at -40 °C and the fast header at 125 °C and 1.71 V, with the kit's passives at the process corner's side.

| Run | fmin (MHz) | fmax (MHz) | Least overlap | Band for 800 MHz | vctrl (V) | KVCO at 800 MHz (MHz/V) | Ring power (mW) |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 °C | 303.1 | 1216.0 | 63.9 % | 13 | 0.803 | 327 | 2.63 |
| ss_hot, 1.71 V, 125 °C | 289.0 | 1080.7 | 42.7 % | 13 | 1.048 | 217 | 2.87 |
| ff_cold, 1.89 V, -40 °C | 345.0 | 1453.5 | 74.8 % | 11 | 0.873 | 409 | 2.91 |
| ss, 1.71 V, -40 °C | 167.3 | 812.7 | 71.0 % | 15 | 1.264 | 355 | 2.22 |
| ff, 1.71 V, 125 °C | 495.8 | 1578.7 | 43.2 % | 8 | 0.786 | 191 | 3.46 |

Every band is 31 % to 33 % wide over the control window at tt (21 % to 23 % at ss_hot). The gain at 800 MHz is 0.41 × f per volt at tt, 0.27 at ss_hot and 0.51 at ff_cold, well above the 0.22 that the loop filter was sized for, because the control stage was strengthened to cover the crossings (see vco-crossings.md). The slow and cold crossing leaves 1.6 % of margin at 800 MHz and the fast and hot one 0.8 % at 500 MHz.
