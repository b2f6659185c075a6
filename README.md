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

The analog blocks are hand-written SPICE subcircuits on the kit's devices, one block a file in `spice/`. The logic that runs at the reference rate (modulator, cancellation datapath, auxiliary modulator and unit rotation) is synthesisable SystemVerilog in `rtl/`. The behavioural loop model is in `model/`, and the measurement code in `fnpll/`.

## Results

| Row | Limit | Result | Run | Source |
|---|---|---|---|---|
| Oscillator range, low end | ≤ 500 MHz | 303 / 289 / 345 MHz (tt / ss_hot / ff_cold) | vco bench | schematic |
| Oscillator range, high end | ≥ 800 MHz | 1221 / 1081 / 1454 MHz | vco bench | schematic |
| Overlap of adjacent bands | ≥ 10 % | 64 / 42 / 75 % | vco bench | schematic |
| Divider ratio sequence, miscounted cycles | 0 | 0 / 0 / 0 | divider bench | schematic |
| Lock, frequency error over the last microsecond | ≤ 100 ppm | 3.8 / 18.9 / 9.5 ppm | loop bench, settling run | schematic, ring and divider behavioural |
| Power at 800 MHz, typical | ≤ 22 mW | 6.60 mW (6.61 at ss_hot, 7.20 at ff_cold) | loop bench, transistor run | schematic |
| Oscillator cycles per divider cycle, ten cycles in lock | all 16 | 0 errors at every corner | loop bench, transistor run | schematic |
| Charge of each comparison has the right sign | 0 wrong | 1 wrong at every corner (the first comparison after release), listed as open | loop bench, transistor run | schematic |
| Reference spur, static phase error, jitter, fractional spur, relock, peaking, model agreement | see `signoff/pending` | not measured yet | | |

Every figure in the table comes from `signoff run signoff/pll.toml` in CI (`.ci/run` on a clean clone, 41 minutes of wall time on 8 cores). The loop bench took 29 to 38 minutes of CPU a corner (doc/loop.md). The plots are made by `doc/plots.py` from the run folders of that CI run.

The oscillator's gain near 800 MHz is 325 MHz/V at tt (0.41 f per volt), about twice the gain that the loop filter was sized for, so the peaking row must be checked with the measured gain before the filter is final.

![Tuning curves](doc/img/tuning.png)

![Lock transient](doc/img/lock.png)

A figure marked *schematic* comes from the transistor netlists with junction areas and estimated wire loads, and a figure marked *model* from the behavioural loop. No block has been laid out yet, so no figure comes from an extracted layout. The open rows and every part that is not built yet are listed in `signoff/pending`, which CI prints.

## Building and checking

You need ngspice with XSPICE and its Icarus shim, Icarus Verilog, OpenVAF, Yosys and the SKY130 PDK under `$PDK_ROOT`. The Python packages are in `requirements.txt`. The project also needs `signoff`, the sign-off tool installed on the design machines. It judges every row of the specification from the project's own benches, and only its verdict SIGNOFF PASS means the design is signed off.

| Command | What it does |
|---|---|
| `make` | compiles the logic and the oscillator model, then runs the closed-loop bench at the typical corner |
| `make check` | runs the tests (`python3 -m pytest`) and then `signoff run` on every configuration in `signoff/` |
| `signoff sim signoff/pll.toml BENCH --corner tt` | runs one bench at one corner while you work |

CI runs `.ci/run`, which installs the packages, builds from source, runs `make check` and prints `signoff/pending`.

## Documents

| Document | Contents |
|---|---|
| `doc/design_review.rst` | faults found in the plan, their fixes and the runs that cover them |
| `doc/loop.md` | the closed-loop bench, its two runs and their timing |
| `doc/modes.md` | operating modes and the rules that the mode sequencer must follow |
| `doc/notes/` | one note for each block's design and for each design failure met, with its cause and fix |

The design follows the cancellation scheme of *A 700-kHz Bandwidth ΣΔ Fractional Synthesizer With Spurs Compensation and Linearization Techniques for WCDMA Applications* (E. Temporiti et al., IEEE Journal of Solid-State Circuits, 2004), Section V.
