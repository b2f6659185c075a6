# Closed-loop bench

The closed-loop bench (`benches/loop.py`, bench `loop` of `signoff/pll.toml`) shows that the synthesizer reaches and holds lock at each corner, and it measures the power of the analog blocks near 800 MHz. It is a command bench: signoff starts it once for each corner with the corner's model header and the netlists of every listed block, and the script writes and runs its own decks in the run folder.

The whole loop on transistors costs about 360 s of CPU for every 100 ns at tt and 440 s at ff_cold (see the note on loop timing), so a run through a phase step, a word step and a measured last microsecond (about 3 µs) would take 3 to 3.7 hours a corner. The bench therefore runs the two runs that the specification allows in its place, and every figure names the run that made it.

## Sequence

| Step | Deck | What it does |
|---|---|---|
| 1 | `preset` | Runs the oscillator bench's own deck at the corner and reads its tuning table. The band and control voltage for each wanted frequency come from `fnpll.tuning.choose_band`. |
| 2 | `transistor_probe` | Every analog block on transistors, integer ratio 16, detector held clear. Finds the first two divider edges and the delay from the reference source to ref_pfd. |
| 3 | `transistor` | The same loop started in lock at 800 MHz. The reference is placed so that the second divider edge is compared with the reference 0.5 ns late, and the detector is released between the first and the second comparison, 12 ns after a ref_pfd edge, when both of its inputs are low. It runs ten reference cycles and more. |
| 4 | `settling_probe` | Oscillator and divider behavioural, everything else on transistors, no reference and the detector held clear. Finds a divider edge after the logic's pipeline has filled (140 ns). |
| 5 | `settling` | The same deck with the reference 0.5 ns late at that divider edge and the detector released 12 ns after the ref_pfd edge before it, when both of its inputs are low. The word is 15.99 for 55 reference cycles, then 15.97 for 1.9 µs. |

In both runs the logic runs through d_cosim in Icarus (`rtl/pll_logic_ivl.sv`), and its outputs reach the analog inputs through kit buffers. The reference comes from a pulse source with 100 ps edges through 50 Ω and a kit buffer, the output buffer drives a 0.5 pF tree load, and the control voltage starts from the preset value.

In the settling run the oscillator is an XSPICE controlled oscillator whose frequency follows the band's curve from step 1, and the divider is a five-bit counter that latches its ratio on its own output edge, as the transistor divider does. Its output edges are exact oscillator edges. A divide-by-16 of the oscillator gives the frequency measurement.

## Figures

| Figure | Run | How it is measured |
|---|---|---|
| `lock_ppm` | settling | Frequency error against 15.97 × 50 MHz over the last microsecond, from a least-squares line through the divide-by-16 edges (`fnpll.measure.fitted_frequency_error_ppm`) |
| `power_mw` | transistor | Mean supply power of every analog block and the logic's kit buffers over the last five reference cycles at 800 MHz, bench drivers excluded |
| `transistor_count_errors` | transistor | Divider cycles after the release whose count of oscillator edges is not 16 |
| `transistor_wrong_sign` | transistor | Comparisons with more than 50 ps of phase error whose charge on C2 and C1 (nominal values) has the wrong sign |

## Results

These figures come from `signoff run signoff/pll.toml` in CI (`.ci/run` on a clean clone), one corner a thread, on the schematic netlists.

| Corner | lock_ppm (settling) | power_mw (transistor) | Count errors | Wrong signs | CPU: preset, transistor run, settling run |
|---|---|---|---|---|---|
| tt | 3.8 | 6.60 | 0 | 1 | 94 s, 874 s, 1026 s |
| ss_hot | 18.9 | 6.61 | 0 | 1 | 85 s, 726 s, 945 s |
| ff_cold | 9.5 | 7.20 | 0 | 1 | 127 s, 1008 s, 1103 s |

The wrong sign at every corner is the first comparison after the detector's release. That first dn pulse delivers about −4 fC at tt where the later pulses deliver about −50 to −70 fC for the same error, so the DAC window's own standing charge (about +13 fC) decides the sign. Every later comparison has the right sign and the phase error settles as expected. The cause is not traced yet, and the row stays open in `signoff/pending`.

In an earlier `signoff sim signoff/pll.toml loop --corner tt,ss_hot,ff_cold` with the same decks the transistor run (a 27 ns probe and about 235 ns of loop) took 941 s of CPU at tt and 1157 s at ff_cold, so 100 ns of the whole loop costs about 360 s at tt and 440 s at ff_cold.

## Limits of the method

The settling run holds the oscillator and divider to their fitted behaviour, so it does not show the ring's start-up, its supply sensitivity or the divider's delay. The transistor run shows those, but over ten reference cycles only, which is not long enough to settle. The comparison of the behavioural model with the transistors on a phase step and a frequency step (rows model_phase_step and model_frequency_step) is not built yet and is listed in `signoff/pending`.

The reference path delay changes by about 0.5 ns over the first five reference cycles after the reference starts (`refdelay`, seen in the transistor run), so the first comparisons carry that drift on top of the 0.5 ns step.
