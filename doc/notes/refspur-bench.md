# Reference spur bench

The refspur bench (`benches/refspur.py`) gives the row reference_spur. It runs the pump side on transistors in lock at its corner, with the logic's own ratios and DAC codes, and measures the ripple that the pump and the DAC leave on vctrl at 50 MHz and its harmonics. The oscillator's gain, measured at the same corner, turns the worst harmonic into a sideband level. The figure `spur_dbc` comes from a fractional word, and `spur_integer_dbc` from an integer word with the DAC at code 0 in every cycle, so the difference between the two is the DAC's share.

## Runs

The bench starts four ngspice processes a corner (five with `--integer`), at most two at a time, each in its own folder under `$SIGNOFF_DIR`. The lock runs wait for the tuning run, because they start at the lock voltage of their word, and the fractional one also waits for the pulsed run, which gives its logic the trim's gain.

| Run | Deck | Gives |
|---|---|---|
| tuning | `benches/vco.sp`, the oscillator bench's own deck, over bands 6 to 13 | band and vctrl of each word (`fnpll.tuning.choose_band`), and the gain at 800 MHz (`gain_at`); the bench stops if a chosen band lies at an end of the sweep |
| load | `benches/refspur_load.sp` | at vctrl 0.5, 0.7, 0.9, 1.1 and 1.3 V, the transfer from a current into out to vctrl at 50 to 250 MHz, and the ring's control input capacitance |
| pulsed | `benches/pumpdac.sp` through `fnpll.pulsed.run_short`, the short plan at the fractional word's pump code (14) with out held at its lock voltage | the gain g in 1/256 that cancels this corner's pump with this corner's DAC (`CodeFit.trim_code`), which is the gain that the trim settles at |
| fractional | `benches/refspur.sp` at N.f = 15.75 (787.5 MHz) | lock search and 8 measured cycles |
| integer | `benches/refspur.sp` at N.f = 16.0 (800 MHz) | lock search and 8 measured cycles |

The fractional word's logic runs at the gain from the pulsed run, so the DAC cancels the pump in the record as it does after the trim. The integer word keeps the trim's start value (g = 177), because at an integer word the DAC stays at code 0 whatever the gain, so its run starts beside the pulsed run.

The load run holds the whole pump side idle (detector held clear, reference low, pump code 15, units at code 0) with the real ring on vctrl behind a sense source and stopped by its en input. Only the ring's control stage has its gate on vctrl, and that stage's source, drain and bias do not move with the ring's swing, so the stopped ring loads vctrl as the running one does. At tt the input is 31 fF at 0.9 V and 50 to 55 fF at the ends of the control window.

## Lock deck

| Part | Connection |
|---|---|
| pll_pump | bias, delay line, detector, pump, DAC array and filter with the analog top's wire loads, connected by port name, so that a port added there must be given a net in the bench |
| reference | 50 MHz pulse with 100 ps edges through 50 Ω and a kit `buf_2` |
| divider edge | from the logic's ideal divider through a bridge with 100 ps edges, 50 Ω and a kit `buf_2` |
| unit enables, pump code | from the logic through a bridge and a kit `buf_2` each |
| clear | released at 10 ns through a `buf_2`, while both detector inputs are low |
| bias_en, wen | each tied high through a `buf_2` of its own and started at vdd by a nodeset, as the bench writes them with the pump side's instance (see the note on the bias left off by a shared tie cell); the load deck has the same two tie cells |
| pump_en, isob | tied high through a `buf_2`; iso and preset low |
| vctrl | the ring's control input as the capacitance from the load run at the lock voltage |
| ib_vco, ib_buf | a copy of the ring's mirror input device, and the analog top's diode |
| filter | preset to the lock voltage by `.ic` on out, the zero node, C1 and vctrl |

The logic is `benches/refspur.sv`, which holds `pll_datapath` and an ideal divider in Icarus under d_cosim. Each divider edge lands on the reference grid plus the divider's accumulated phase in VCO periods at N.f, as in `benches/logic_codes.sv`. The first 64 cycles pass in picoseconds at time zero with the outputs held at their reset values, so the pump side sees the settled sequence from its first comparison. The wrapper logs every divider edge (time, ratio, phase and units in force) to `refspur_codes.txt`.

At 15.75 the divider's phase repeats every 8 cycles and spans −1.25 to +1.5 VCO periods, and 9 to 24 units are enabled. Run in Icarus alone over 180 cycles, the wrapper gives a mean square phase of 0.79 VCO periods squared at 15.75, against 0.58 at 15.99 and 0.32 at 15.9375, so the word works the DAC and the charge doublet hard.

## Method

1. **Lock search.** Blocks of cycles run at one reference phase each, after one cycle of warm-up: two blocks of 8 cycles at 15.75 and three of 3 cycles at 16.0. After the first block the reference source is moved so that ref_pfd meets the block's mean divider edge, which takes out the delay line's spread. After each later block it is moved by a Newton step, the block's mean charge over the nominal pump current N × 10 µA. The reference is moved with `alter` while the transient is paused in the low half of the reference, where it is low under both phases. The charge is the drawn C2, C1 and C3 (from the netlist) times their node voltages, so at the capacitor corners it is scaled by the kit's corner, which moves the Newton step and the correction of step 4 by a few percent of their size and not the zero.
2. **Record.** One cycle after the last step, 8 reference cycles are measured. At 15.75 they hold one whole period of the divider's phase. The units match in this bench, so the rotation adds no longer period. A record of 16 cycles gave −59.4 dBc at tt against −59.2 dBc from 8, and took a quarter more time (CI run and development run, schematic).
3. **Ripple.** vctrl is resampled evenly over the record and fitted by least squares with an offset, a straight line and a cosine and sine at each of harmonics 1 to 5 (`fnpll.refspur.harmonic_phasors`).
4. **Net charge.** In lock the loop holds the mean charge a cycle at zero. The record's own mean, from the filter's charge, enters once a cycle at the comparison, and its ripple through the load run's transfer is taken out of each harmonic (`charge_ripple`). The bench fails if the mean exceeds 5 fC a cycle (see the note on the net charge left by the lock search).
5. **Sideband.** Each harmonic k of peak amplitude A_k gives 20 log10(KVCO × A_k / (2 k × 50 MHz)) in narrowband FM, with the gain at 800 MHz. The worst of the five is printed.

The bench fails on any simulator error other than its own pauses, on a record that stops short, on a divider or ref_pfd edge missing in any cycle, and on a logic log with a gap.

## Printed figures

| Figure | Meaning |
|---|---|
| spur_dbc | worst sideband at N.f = 15.75, the row's figure |
| spur_integer_dbc | worst sideband at N.f = 16.0 |
| kvco_mhz_v | oscillator gain at 800 MHz used for both |
| trim_gain | g in 1/256 from the pulsed run, at which the fractional word's logic runs |
| ripple_h1_uv to ripple_h5_uv | peak ripple on vctrl at each harmonic, 15.75, after the net charge is taken out |
| ripple_integer_h1_uv to ripple_integer_h5_uv | the same at 16.0 |
| lock_offset_ps, lock_offset_integer_ps | mean divider edge less ref_pfd over the record, each edge less its fractional phase, positive for a late divider |

## Results

The figures in the table come from the schematic through `signoff sim signoff/pll.toml refspur --corner CORNER`, on the tree with the DAC window gate (`wen`) and the pump's present idle steering, with the 16-cycle record and both words in one bench. The worst sideband was the first harmonic at every corner.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| spur_dbc | −59.0 | −63.3 | −54.4 |
| spur_integer_dbc | −78.3 | −79.2 | −72.8 |
| ripple at 50 MHz, 15.75 (µV) | 645.6 | 457.6 | 885.1 |
| ripple at 50 MHz, 16.0 (µV) | 69.6 | 73.4 | 107.0 |
| kvco_mhz_v | 174.4 | 149.8 | 214.5 |
| band and vctrl at 15.75 (V) | 10, 0.747 | 11, 0.902 | 8, 0.884 |
| filter transfer at 50 MHz (Ω) | 227 | 167 | 294 |
| lock offset, 15.75 and 16.0 (ps) | +20.0, +12.9 | −9.1, −14.1 | +31.4, +14.2 |
| net charge left, 15.75 and 16.0 (fC a cycle) | +0.30, −0.07 | +0.26, +0.47 | +2.29, −0.56 |
| ripple taken out at 50 MHz, 15.75 and 16.0 (µV) | 6.8, 1.6 | 4.4, 7.8 | 67.3, 16.4 |
| CPU: tuning, load, fractional, integer (s) | 180, 27, 314, 217 | 138, 16, 246, 212 | 204, 69, 415, 292 |
| wall time (min) | 8.2 | 6.4 | 10.4 |

In the latest CI run (8-cycle record, bands 6 to 13, the fractional word only) spur_dbc was −59.2, −64.1 and −54.6 dBc at tt, ss_hot and ff_cold, with 9.4, 8.7 and 11.8 min of ngspice CPU. The CI run of the commit that brought in the shared runner, which still ran the integer word, gave spur_integer_dbc of −77.4, −77.0 and −72.9 dBc. `make refspur-integer` runs both words at every corner (bench refspur_integer, no row).

The fractional word's ripple at 50 MHz is six to ten times the integer word's at every corner, so the DAC's charge, spread over the window against the pump's short pulse, sets the figure. The row holds with 19 dB to spare at ff_cold, where the gain and the filter's transfer are both highest. The lock offsets are within 32 ps of ref_pfd, against the 200 ps of the static phase error row. Near lock the charge is not linear in the phase error at ss_hot and ff_cold (at 16.0 and ss_hot it moved by 2.1 fC from +6.1 to −12.2 ps and by 0.02 fC from −12.2 to −14.1 ps), as the peaking bench found for short pump pulses (Peaking and bandwidth bench, Results), so the Newton steps leave up to 2.3 fC a cycle and the correction takes out up to 8 % of the ripple.

Three earlier tt runs with other search blocks (4 and 8 cycles, 24 measured cycles, two of them before the window gate) gave −58.9 to −59.0 dBc at 15.75 and −78.2 to −78.3 dBc at 16.0. The tt, ss_hot and ff_cold runs above were made one after the other while other simulations shared the machine, so their times vary with its load.

### Trim gain from the pulsed run

Until the pulsed run was added, the fractional word's logic ran at a fixed g of 177, while the trim settles at 184 to 187 at tt. Every run below is `signoff sim signoff/pll.toml refspur --corner CORNER` on the schematic, made on one machine while other simulations shared it, so their times vary with its load. The first column is the tree before the change.

| Figure | tt, g = 177 | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| trim gain from the pulsed run | (177 fixed) | 184 (0.719) | 177 (0.691) | 187 (0.730) |
| spur_dbc | −59.20 | −58.62 | −64.12 | −54.33 |
| spur_dbc in the latest CI run, g = 177 | −59.2 | | −64.1 | −54.6 |
| ripple at 50 MHz (µV) | 627.3 | 670.3 | 416.3 | 898.0 |
| of it taken out for the net charge (µV) | 12.5 | 84.5 | 7.6 | 99.2 |
| net charge left (fC a cycle) | +0.55 | −3.73 | −0.45 | +3.37 |
| lock offset (ps) | +44.0 | +45.0 | +37.1 | +63.7 |
| CPU: load, tuning, pulsed, fractional (s) | 20, 89, none, 304 | 41, 125, 261, 301 | 29, 111, 251, 362 | 72, 188, 286, 328 |
| ngspice CPU, wall time (min) | 6.9, 6.7 | 12.1, 13.0 | 12.5, 12.1 | 14.6, 13.4 |

The trimmed gain moves the sideband by +0.6 dB at tt and −0.3 dB at ff_cold, and ss_hot's gain is the old fixed value, so the row keeps 19 dB of margin or more. Part of each change may come from the lock search and not from the gain itself: with the new gains the two Newton steps leave up to 3.7 fC a cycle against the bench's 5 fC limit at tt and ff_cold, and the correction takes out 11 to 13 % of the ripple at 50 MHz there. The pulsed run adds 4 to 5 minutes of CPU to every corner and runs before the fractional lock run, so the bench's wall time grows by about as much.

## Run time

A corner costs 10 to 16 minutes of CPU and 6 to 10 minutes of wall time with both words and the 16-cycle record, and the lock runs dominate. The pulsed run for the trim gain adds 250 to 290 s of CPU a corner (see Trim gain from the pulsed run). XSPICE sets trtol to 1 for the whole circuit, so every edge of the cycle is taken in small steps (about 400 points a cycle). Trial runs of the integer deck at tt settled the options:

| Option | Effect |
|---|---|
| `reltol` 1e-4 against the default | twice the CPU (396 s against 208 s for 26 cycles), the ripple at 50 MHz within 3 % |
| step limit 200 ps against 50 ps | a quarter less CPU in one trial of 80 ns and none in two others, because the edges set most steps, and the ripple within the scatter of the net charge |
| `set xtrtol=7` | 35 % less CPU, but the charge of the first block moved by 11 fC, so it is not used |
| the ring instance on vctrl in place of its capacitance | about 45 % more CPU (89 s against 62 s for 80 ns) for a 400-device block that only loads vctrl |

The tuning run costs about 3 minutes. A sweep of only the bands near 800 MHz would cost less, but the bench keeps the oscillator bench's deck, so that its gain is the oscillator bench's kvco_800_mhz_v.

## Limits

- The devices are nominal. Unit mismatch, which the rotation shapes, and the pump's own mismatch are not drawn.
- One fractional word is run. Its divider phase is periodic, so the record's mean holds no slow residual, which a word near an integer would have.
- The spur is taken from vctrl alone. Ripple reaching the ring through its supply or its bias is not counted.
