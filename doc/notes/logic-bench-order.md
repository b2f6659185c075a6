# Logic bench run order

The logic bench (see the note Logic bench) starts its pulsed run of the pump and DAC at once and runs the case groups that do not judge against its charges beside it. The groups of `tb/logic_cases.sv` are split by what their checks need from the twin's pump and DAC.

| Groups | Twin values | Run | Why |
|---|---|---|---|
| rotation, words, refused, bands, searchword, steps | design values of `model/behavioural.sp` | beside the pulsed run | their checks judge the logic's own behaviour (the unit rotation, the ratios taken during word writes, refused register values, the band kept by the search, words written during a search, word steps while running), which a few percent more or less charge does not change |
| trim, fails, coldstart, standby | the pulsed fit | after the pulsed run, beside the model's phase step | the trim cases compare g with the gain that the fit asks for, the calibrations that cannot succeed and the cold starts depend on where that gain lies against the trim's range, and the standby cases judge the first comparisons' charge |

Each group runs in its own vvp process with `+only=GROUP`. The bench reads the group names from `run_cases` in `tb/logic_cases.sv` and stops unless the two lists above hold each of them exactly once, so a group added to the testbench cannot be left out. Every log must hold the twin line for the values that its group was given, and its own summary. The bench adds up the checks, failures, cases and figures over the ten logs and fails on a case name or a figure that two logs both print.

## Results

`signoff sim signoff/pll.toml logic --corner tt` (pulsed run on the schematic, cases in Icarus around the twin, which is a model) printed `failures = 0` and `checks = 30370`, the same count as the CI run in which every group ran on the fitted values. The four groups on the design values made 12,241 checks (8003, 4139, 48 and 51) and the four on the fit 18,128, and the twin's phase step made one.

| Part | CPU |
|---|---|
| pulsed run (ngspice, 35 reference cycles at pump codes 9 and 15) | 253 s |
| rotation, words, refused and bands (vvp, beside the pulsed run) | 19 s |
| trim, fails, coldstart and standby (vvp, after it) | 20 s |
| model's phase step (ngspice, beside those) | 26 s |

The bench took 322 s of wall time on a machine shared with other simulations. The pulsed run sets it, so the four groups beside it save about their own 19 s.

With the words during a search and the word steps added to the groups beside the pulsed run, `signoff sim signoff/pll.toml logic --corner tt --out /tmp/h1/logic` printed `failures = 0` and `checks = 44832`. The six groups beside the pulsed run took 19 s of CPU in vvp against 245 s for the pulsed run, so they still add nothing to the bench's wall time of 283 s.
