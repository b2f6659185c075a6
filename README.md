# Fractional-N clock synthesizer for SKY130

This IP multiplies a 50 MHz reference into a 500 to 800 MHz clock for the cores of a many-core accelerator, in 47.7 Hz steps set by a 20-bit fractional word. It runs from 1.8 V ±5 % between −40 and 125 °C. The quantization error of its MASH 1-1-1 modulator is cancelled at the loop filter by a current DAC of 32 thermometer units, rotated by a barrel shifter and fired during a 5 ns window centred on each phase comparison. Everything else is a plain type-II charge-pump loop.

```
 ref_in ─► refdelay ─┬─ ref_pfd ─► pfd ─ up/dn ─► dac_array ◄─ psrc/nsrc/dump ─ cp_bias
                     └─ win ─────────────────────► (pump switches ◄─ en[31:0]
                                           ▲          + 32 units) ─ out ─► filter ─ vctrl ─► vco ─► outbuf ─► clk_out
                                           │                                                    │
                                        divider ◄──────────── p[4:0] ◄── logic ◄── clk_div ◄─────┘
 bias ─► currents for cp_bias, dac_array, refdelay, vco, outbuf; vmid for the filter preset
```

The analog blocks are hand-written SPICE subcircuits on the kit's devices, one block a file in `spice/`. The bias block is a bandgap current reference whose outputs hold within −8.2 % and +7.6 % of 10 µA over the corners and crossings. The ring oscillator takes its range from a decoded bank of 15 capacitors on every node and tunes gently (about 0.22 × f per volt), and its current floor is low-passed well below 10 kHz. The logic that runs at the reference rate is synthesisable SystemVerilog in `rtl/`, under one top (`pll_logic`): the modulator, the cancellation datapath, the auxiliary modulator and unit rotation, the register block, the band search, the lock detection, the standby sequencing and the start-up trim of the cancellation gain. The trim reads a kit flip-flop in the pump side that samples the divider output at ref_pfd. The behavioural loop model is in `model/`, and the measurement code, the sampled linear loop and the noise budget are in `fnpll/`.

## Results

| Row | Limit | tt | ss_hot | ff_cold | Run | Source |
|---|---|---|---|---|---|---|
| Oscillator range, low end | ≤ 500 MHz | 275.7 | 232.7 | 330.0 | vco bench | schematic |
| Oscillator range, high end | ≥ 800 MHz | 1468.6 | 1321.9 | 1664.6 | vco bench | schematic |
| Overlap of adjacent bands | ≥ 10 % | 41.4 | 22.4 | 57.9 | vco bench | schematic |
| Oscillator gain at 800 MHz (recorded) | near 0.22 × f per volt | 174.4 MHz/V | 149.8 | 214.5 | vco bench | schematic |
| Supply pushing at 800 MHz (recorded) | | 173.8 MHz/V | 151.7 | 175.3 | vco bench | schematic |
| Reference spur, N.f = 15.75 with the DAC codes running | ≤ −35 dBc | −58.6 | −64.1 | −54.3 | refspur bench | schematic, pump side in lock with the logic's codes at the trim's gain for the corner (184, 177, 187 from the bench's own pulsed run), oscillator gain from the vco deck at the corner |
| Reference spur at N.f = 16.0, DAC at code 0 (recorded) | | −77.4 | −77.0 | −72.9 | refspur_integer bench (`make refspur-integer`), not in CI | schematic |
| Static phase error, untrimmed, worst of 16 mismatch samples | ≤ 200 ps | 98.4 | 105.4 | 116.0 | spe bench | schematic |
| Phase offset of the nominal pump's charge at zero error, code 9 (own row) | ≤ 200 ps | 11.6 | 11.1 | 7.3 | pump_offset bench | schematic, short pulsed run with out at 0.9 V |
| Power at 800 MHz, analog blocks and the logic's kit buffers | ≤ 22 mW | 6.40 | 5.89 (recorded) | 7.08 (recorded, earlier CI run) | loop bench, transistor run | schematic |
| Lock, frequency error over the last microsecond | ≤ 100 ppm | 10.4 | 24.8 | 51.2 (earlier CI run) | loop bench, settling run | schematic, ring and divider behavioural |
| Oscillator cycles per divider cycle, ten cycles started in lock (now the phase step's 20) | 0 errors | 0 | 0 | 0 (earlier CI run) | loop bench, transistor run | schematic |
| Comparisons whose charge has the wrong sign, ten cycles started in lock | 0 | 0 | 0 | 0 (earlier CI run) | loop bench, transistor run | schematic |
| Divider ratio sequence, miscounted cycles | 0 | 0 | 0 | 0 | divider bench | schematic |
| Integrated jitter, 10 kHz to 25 MHz (worst of N.f = 10.02, 15.99, 10.01, 10.001 and 10 + 2⁻¹⁰) | ≤ 15 ps rms | 12.8 at 10.01 (12.6 at 10.02, 11.4 at 15.99) | | | model_jitter bench | estimate from simulated sensitivities and device noise (schematic), pump and DAC charges fitted from a pulsed run at tt (schematic), through the sampled loop (model); the largest term, 9.3 ps, is the ring's own supply mirror |
| Closed-loop peaking, worst over N = 10 to 16 | ≤ 3 dB | 2.09 (2.07 before the fit's repair) | 2.19 (2.10) | 2.23 (2.22) | model_peaking bench, CI run of the commit that added the model's step comparison, with every pump code, the pump at each ratio's control voltage, the loop's delay and the ring's input on vctrl (note Peaking and bandwidth bench); before: the CI run of the commit that listed the relock row as missed | model, fitted from the schematic (pump from the pulsed pump and DAC deck) |
| Closed-loop bandwidth at N = 13 | 2.0 to 3.0 MHz | 2.33 (2.34 before) | 2.09 (recorded) | 2.68 (recorded) | model_peaking bench, as above | model, fitted from the schematic |
| Outputs unknown after reset | 0 | 0 | | | reset bench | Icarus |
| Failed checks of the logic bench | 0 | 0 | | | logic bench | RTL in Icarus around the loop's per-cycle twin (model), its pump and DAC fitted from a pulsed run at tt (schematic), checked against the ngspice model's phase step |
| Checks made by the logic bench | ≥ 1000 | 44832 | | | logic bench | as above |
| Fractional spur with cancellation on, worst of 11 words at N = 10, 13 and 15 | ≤ −35 dBc | −44.1 | −45.7 | −43.4 | model_spur bench | model: mixed per-cycle method with the pump, DAC, unit mismatch (seed 1), filter and oscillator fitted from the schematic at the corner; worst word 13 + 1/32 at every corner |
| Fractional spur with cancellation off (recorded) | | −36.7 | −38.7 | −36.6 | model_spur bench | as above, the modulator's own line at 1.5625 MHz |
| Worst spur with cancellation off less on (stretch) | ≥ 10 dB | 7.4 | 7.1 | 6.8 | model_spur bench | as above; missed, see the note Fractional spur bench |
| Method check: ngspice model less the mixed method at N.f = 13 + 1/32 (recorded) | within 2 dB | −1.09 (−0.46 with cancellation on) | | | model_spur bench, at tt only | model against model |
| Relock to 100 ppm after 100 µs of standby at 125 °C, worst of four entries at N.f = 10.02 | ≤ 1.5 µs | 1.37 | 1.65 (missed) | 1.45 | model_relock bench, `signoff sim` at 125 °C | model: the system model (the whole logic in ngspice, blocks fitted from the schematic at the corner), droop and wake level from the isolation deck (schematic); see the note Relock after standby |
| Cold start with band search, bias ready to 100 ppm at N.f = 10.98 (stretch) | ≤ 15 µs | 6.28 | 5.26 | 5.82 | model_coldstart bench, `signoff sim` | model: the system model |
| Frequency change while running, 12.5 to 15.99, write to 100 ppm (recorded) | | 8.89 | | | model_word_change bench (`make word-change`), not in CI | model: the system model |
| Model against transistors, phase step 0.5 ns at N = 16: largest difference of the phase error at 20 comparisons, share of its peak | ≤ 20 % | 4.27 | 9.13 | 6.19 | loop bench, phase step run and the ngspice model beside it, CI run of the commit that added them | schematic against model fitted from the schematic at the corner, the ring's start-up drift carried into the model |
| Model against transistors, frequency step 16.0 to 15.96 | ≤ 20 % | 8.1 | 14.5 | 12.0 | loop bench under `make frequency-step`, not in CI (`signoff/pending`); tt and ff_cold from development runs of its model side on the transistor records, ss_hot from `LOOP_FREQUENCY_STEP=1 signoff sim signoff/pll.toml loop --corner ss_hot` | schematic against model fitted from the schematic at the corner |
| Flow rows | see `signoff/pending` | not built | | | | |

Every figure in the table comes from `signoff run signoff/pll.toml` in one CI run (`.ci/run` on a clean clone of the commit that added the fractional spur bench, with the locked limits beside it and an empty HOME), with four exceptions. The relock, cold-start and frequency-change rows and the logic bench's checks come from `signoff sim` runs of the tree as committed with them, because no CI run had made them when the table was written (notes System model and Relock after standby). In that run the loop bench's settling run at ff_cold placed its reference from its own edges, missed the placement by 26 ps and stopped, so that change is taken back and the loop bench's ff_cold figures come from the CI run of the commit that gave the lower-priority benches their time-outs, on the same settling deck with its probe (doc/notes/loop-settling-placement.md). The reference spur at the integer word comes from the CI run of the commit that shared one ngspice runner among the command benches (doc/notes/signoff-run-time.md). The static phase error is the largest magnitude of 16 mismatch samples at each corner. The jitter row is held at the typical corner only, and the power and bandwidth rows too, so their other corners are recorded and not judged. The bias block, the delay line, the pulsed pump and DAC and the standby droop have benches of their own (`bias`, `bias_op`, `refdelay`, `pumpdac`, `isolation`) that no row uses, so CI does not run them; their figures are in their notes. Every model bench and the logic bench's twin take the pump and DAC charges from a short pulsed run of the same deck at their own corner (doc/notes/pump-pulsed-zero.md).

A figure marked *schematic* comes from the transistor netlists with junction areas and estimated wire loads, and a figure marked *model* from the sampled linear loop or the behavioural loop with parameters fitted from schematic runs at the same corner. The jitter figure is an estimate from simulated sensitivities and device noise (ngspice has no periodic noise analysis). No block has been laid out yet, so no figure comes from an extracted layout. The power row covers every analog block and the kit buffers that carry the logic's outputs to them; the synthesised logic is not counted until the flow gives its routed power.

The open rows and every part that is not built yet are listed in `signoff/pending`, which CI prints.

![Tuning curves](doc/img/tuning.png)

![Lock transient](doc/img/lock.png)

![Phase noise by source](doc/img/phase_noise.png)

![Fractional spur at tt](doc/img/spur.png)

## Building and checking

You need ngspice with XSPICE and its Icarus shim, Icarus Verilog, OpenVAF, Yosys, Python 3.11 or later with pip, and the SKY130 PDK under `$PDK_ROOT`. The project also needs `signoff`, the sign-off tool installed on the design machines. It judges every row of the specification from the project's own benches, and only its verdict SIGNOFF PASS means the design is signed off.

The Python packages are pinned in `requirements.txt`. `make` and `make test` first run `make setup`, which installs them with pip into the `python3` on your `PATH` (a virtual environment, if one is active) when they are missing or at another version, and stops with the names of any tools, Python modules or PDK that it cannot find. When everything is in place it prints nothing.

| Command | What it does |
|---|---|
| `make` | sets up (as `make setup`), then compiles the datapath and the whole logic for co-simulation and the oscillator model, in a few seconds |
| `make setup` | installs the pinned Python packages where they are missing and checks ngspice, iverilog, vvp, openvaf, yosys, signoff, the Python modules and the PDK |
| `make synth` | synthesises the whole logic with Yosys as a check (generic cells, no flow yet) |
| `make test` | sets up and builds, then runs the tests (`python3 -m pytest`), about two minutes on one core |
| `make loop` | runs the closed-loop bench at the typical corner through `signoff sim`, about 20 minutes of wall time on two cores; it exits non-zero while a row of that bench is open (the model's agreement with the transistors is not built yet) |
| `make spur-sweep` | runs the full fractional spur sweep (32 words, 10 mismatch draws) at `SPUR_CORNER` (tt by default), with its log and summary in `runs/spur_sweep/`, failures too |
| `make refspur-integer` | runs the reference spur bench at the integer word too, at every corner, with each corner's log in `runs/refspur_integer/` (about 8 minutes of wall time a corner) |
| `make check` | runs the tests and then `signoff run` on every configuration in `signoff/`, with half again as many jobs as cores |
| `signoff sim signoff/pll.toml BENCH --corner tt` | runs one bench at one corner while you work |

CI runs `.ci/run`, which installs make, runs `make setup`, builds from source, runs `make check` and prints `signoff/pending`.

## Documents

| Document | Contents |
|---|---|
| `doc/design_review.rst` | faults found in the plan and in the first loop, their fixes and the runs that cover them |
| `doc/loop.md` | the closed-loop bench, its two runs and their timing |
| `doc/modes.md` | operating modes and the rules that the sequencing follows |
| `doc/registers.md` | the register map |
| `doc/notes/` | one note for each block's design and for each design failure met, with its cause and fix |

The design follows the cancellation scheme of *A 700-kHz Bandwidth ΣΔ Fractional Synthesizer With Spurs Compensation and Linearization Techniques for WCDMA Applications* (E. Temporiti et al., IEEE Journal of Solid-State Circuits, 2004), Section V.
