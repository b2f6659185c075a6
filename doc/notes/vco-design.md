# Ring oscillator

The oscillator (`spice/vco.sp`) is a four-stage pseudo-differential ring of current-starved inverters. Each stage has two main inverters and a cross-coupled pair at quarter strength that keeps a and b in antiphase, so the eight inverters cannot settle into a common-mode latch. The ring runs between vss and a common supply node vtop, which is fed by one wide PMOS (XPtail). XPtail carries 7 times the current in its diode XPtd, and that current is the sum of two parts:

- a fixed floor, 12.4 times the 10 µA sunk at ib by the bias block (XPib, XPfx, XNfx, and XNfs behind a low-pass filter);
- a control part from an LVT NMOS (XNvi) with an xhigh poly resistor of about 16 kΩ in its source, which grows with vctrl.

The floor is about 80 % of the ring current at vctrl 0.9 V, so the control stage is gentle and the gain is close to 0.22 × f per volt in every band. The range across process, temperature and the bias spread comes from the band bank, not from the control curve.

Each of the eight ring nodes carries a bank of 15 MIM capacitors with NMOS switches to vss. The band code is decoded into a thermometer code (sel0 to sel14), and capacitor j is switched in when the band is j or lower. The capacitors grow by a factor of 1.10 from sel14 (7.0 fF) to sel0 (26.6 fF), so each band step removes the same share of the node capacitance and every step is close to 10 % in frequency. Band 15 has only the ring's own capacitance, the switches' off capacitance and 4 fF of wire, and band 0 about four times as much. With a binary bank the step from band 14 to band 15 would be the largest and would set the overlap. Here all steps are alike, so 16 bands of about 19 % span cover a range of 5.3 at tt with more than 40 % overlap.

The ring swing (0 V to vtop, about 1.3 V to 1.5 V) is restored to the rails by a cross-coupled converter on stage 1 whose pull-ups are stacked with PMOS devices gated by the ring itself, followed by two inverters on each side. Stages 2 to 4 carry dummy converter inputs so that every stage sees the same load.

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
Xvco vdd vss vctrl band0 band1 band2 band3 en ib outp outn vco
```

## Floor filter

The gate of XNfs, the last device of the floor before it joins the control current, is fed from the diode XNfx through an xhigh poly resistor of about 11 MΩ (XRf, l = 1750 µm) and held by a 10 pF MIM capacitor (XCf) and the gate of XNfs. The corner is near 1.3 kHz, so the noise of the bias block, XPib, XPfx and XNfx is removed above a few kilohertz. What remains on the ring supply is the noise of XNfs, the control path, XPtd and XPtail, and these are long devices with large gate areas (XNfs 40/8, XPtd 120/0.5, XPtail 840/0.5).

The filter's time constant is about 125 µs, so the gate must start at its working level. While en is low, XNby shorts XRf, and the gate follows the diode as the bias block starts (see Start-up of the filtered floor). When en rises, XNby opens and the gate keeps its charge. The bypass sits on the NMOS side of the floor, whose drain (ptail) is a diode node that hardly moves when the ring starts, so the release of the ring does not kick the filtered gate. A filter on the gate of XPtail would see vtop fall by about 0.4 V at release through the gate-drain capacitance.

## Enable

With en low, stage 1 is gated: its a-side pull-up and b-side pull-down are opened, a1 is pulled to vss and b1 to vtop. Every other node then sits at a defined level, no inverter fights another, and the ring draws no supply current (its bias branches still draw about 0.2 mA). The tail keeps running, so vtop floats up to vdd. When en rises, the ring starts at once from this state. The first cycles are fast while vtop falls to its working level and ptail recovers (8 % fast 4 ns after en), and the frequency is within 0.3 % of its final value 9 ns after en rises (band 10 at tt, a transient of the testbench's circuit on the schematic). A step of vctrl settles to within 0.3 % in 6 ns.

## Sizing

The ring inverters use the minimum length of 0.15 µm. With 0.3 µm the ring without starving reached only 780 MHz at tt (see Ring device length), while band 15 must reach about 1.45 GHz at tt to leave room for the slow crossing, so the flicker noise of the ring devices is not reduced by length. Every device that sets the ring current is long instead (XNfx and XNfs at 8 µm, XPib and XPfx at 4 µm, XNvi at 1 µm, XPtd and XPtail at 0.5 µm). XNfs and XPtd now set most of the remaining supply noise (see Noise of the ring supply current).

XPtail is 840 µm wide so that it needs little overdrive and keeps its current with vtop within a few hundred millivolts of vdd at 1.71 V (vtop averages 1.30 V at the 800 MHz point at tt). The ratio of 7 between XPtd and XPtail, rather than 14, doubles the current in XPtd, which halves the time constant of the ptail node (its capacitance is mostly the gate of XPtail) and lets the ring settle within the testbench's windows (see Slow settling of the tail mirror).

XRvi is xhigh poly of about 16 kΩ. Its resistor corner moves the gain by about 9 % (0.267 × f per volt at ff_cold with res low, 0.242 with res and cap high). XNvi is an LVT device so that it carries some current at vctrl 0.5 V.

The switch of each bank capacitor is sized with the capacitor (0.75 µm of width for 13.5 fF), so its on resistance is well under the capacitor's reactance in the fastest band that uses it. The decoder is 15 static complex gates built from the uninverted band bits, one for each sel line.

## Testbench

`benches/vco.sp` starts the bias block and the oscillator from kit buffers, loads outp and outn with the output buffer (into the 0.5 pF tree load), 10 fF for the divider input and 5 fF of wire, and sweeps all 16 bands in one ngspice run, from band 15 down. Each band is one transient: en is released at 1 ns, and vctrl steps from 0.5 V to 0.9 V and 1.3 V. The frequency is taken from the rising crossings of outp in a window of three or more cycles that starts 9 ns after en and 6 ns after each step. Each band is sized from the one above it, which is about 10 % faster: the time step is 1/40 of the period expected at its top, and each window holds three cycles of a ring 20 % slower than expected. Band 15, and a band after a failed window, is sized from the fastest corner instead. The deck writes `tuning.csv` (band, vctrl, f_hz, power_w), where power_w is the ring's own supply power.

After the sweep the deck picks the band whose 800 MHz point lies nearest vctrl 0.9 V, runs that point with vdd 50 mV below and above the corner's supply, and writes `pushing.csv` (band, vctrl, vdd, f_hz). `benches/vco_post.py` reads both files through `fnpll/tuning.py`, checks that the pushing run used the same band and control voltage as its own choice, and prints:

| Figure | Meaning |
|---|---|
| fmin_mhz, fmax_mhz | lowest and highest frequency that any band reaches over vctrl 0.5 V to 1.3 V |
| overlap_pct | least overlap of adjacent bands, as a share of the narrower band's span |
| band_800, vctrl_800_v | band and control voltage for 800 MHz, preferring vctrl nearest 0.9 V |
| kvco_800_mhz_v | oscillator gain at that point |
| vco_power_mw | ring supply power at that point |
| pushing_mhz_v | change of frequency per volt of vdd at that point |

Run it from the project root with `signoff sim signoff/pll.toml vco --corner tt`.

## Results

All figures come from the schematic (transistors, with junction areas and estimated wire loads) through the vco testbench, run by `signoff sim` with the bias block in its bandgap form with the resistor ratio stage (see Bias generator). The gain is the chord slope of the chosen band through its three points, and KVCO / f divides it by 800 MHz.

| Run | fmin (MHz) | fmax (MHz) | Least overlap | Band for 800 MHz | vctrl (V) | KVCO at 800 MHz (MHz/V) | KVCO / f (1/V) | Ring power (mW) | Pushing (MHz/V) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 °C | 275.6 | 1468.7 | 41.4 % | 10 | 0.821 | 174.4 | 0.218 | 2.39 | 174.5 | 175 |
| ss_hot, 1.71 V, 125 °C | 232.6 | 1321.2 | 22.3 % | 11 | 0.984 | 149.9 | 0.187 | 2.25 | 151.5 | 154 |
| ff_cold, 1.89 V, -40 °C | 330.4 | 1667.1 | 56.6 % | 8 | 0.930 | 213.6 | 0.267 | 2.68 | 173.5 | 247 |

The crossings are in Range at the corner crossings. Adjacent bands step by 10.3 % to 10.8 % at tt. Every band spans 18.2 % to 19.4 % of its lowest frequency at tt, 15.1 % to 16.5 % at ss_hot and 22.8 % to 24.3 % at ff_cold.

The gain as a share of f still moves with process, from 0.187 at ss_hot to 0.267 at ff_cold (0.179 at the slow and cold crossing), mostly because XNvi's own transconductance is a part of the control slope and falls at the slow corner. The first ring gave 0.27 at ss_hot, 0.41 at tt and 0.51 at ff_cold in the vco bench of the first loop.

The pushing at tt is 174.5 MHz/V. With the ib pin fed from a fixed 10 µA sink in a scratch copy of the testbench it is 74.3 MHz/V (tt), so about 100 MHz/V comes from the way the bias current follows vdd, and the ring with its tail gives the rest. With the first version of the bandgap reference, before its resistor ratio stage, the pushing was 119.6 MHz/V at tt. The first ring gave 257.1 MHz/V at tt in this testbench with the constant-gm reference.

The CPU times were taken while the machine ran other simulations. The first ring took 118 s at tt in this testbench under the same load, and 74 s on an idle machine.
