# Static phase error bench

The spe bench (`benches/spe.py` with the deck `benches/spe.sp`) finds the untrimmed static phase error of the detector, the pump and the DAC array under mismatch. It is the phase offset between ref_pfd and the divider edge at which the net charge that reaches the loop filter over one reference cycle is zero. The DAC sits at code 0 (its 16-unit source against 16 enabled units during the window, as in lock with cancellation on and no fractional error). The search runs at pump code 15 (N = 16) and at pump code 9 (N = 10), and the figure `phase_error_ps` is the larger magnitude of the two. The row static_phase_error holds it to 200 ps in 16 mismatch samples at tt, ss_hot and ff_cold.

## Testbench

Every block is the project's own schematic, instantiated by name and wired as in the analog top:

| Block | Connection in the bench |
|---|---|
| bias | enabled by a tied kit buffer, ib_vco and ib_buf end in low-Vt PMOS diodes |
| refdelay | ref_in from a 50 MHz pulse source (100 ps edges) through 50 Ω and a kit `buf_2` |
| pfd | div from a pulse source (100 ps edges) through 50 Ω and a kit `buf_2`, clear from a `buf_2` |
| cp_bias | enabled, code0 to code3 from `buf_2` cells driven from the code's bits |
| dac_array | en0 to en15 high from one tied `buf_2`, en16 to en31 low from another |
| filter | the whole filter, iso and preset low, started at 0.9 V |

The wire loads of the analog top (10 fF on div and ref_pfd, 20 fF on out and win) are added. The real filter is used in place of a large capacitor on out, so the pump and the units see the swing of out that they see in lock. The charge that the filter receives is taken from its node voltages weighted by the nominal capacitors, which the deck holds as `c2_weight`, `c1_weight` and `c3_weight`. At the skewed corners all three capacitors move together, which scales the logged charge but does not move its zero. The weights must follow the filter, because a wrong ratio of C2 to C1 turns the charge still on C2 at the end of the cycle into an error.

The enabled units are those of the rotation's reset value (units 0 to 15). At code 0 the rotation advances by 16 units a cycle, so in lock the two halves of the array alternate and the loop sees their mean. One half carries the whole unit mismatch of 16 units, so it gives a wider spread than the loop will show.

## Method

The bench runs the search at pump code 15 and at pump code 9 as two ngspice processes side by side, one deck each with its code as a parameter. Both decks hold the same circuit, so signoff's seed gives them the same mismatch draw. The bench checks this by the delay from the reference source to ref_pfd in the first cycle, which the draw alone sets and which must agree within 0.5 ps.

Each search is one transient of three reference cycles (1 to 61 ns), started from the operating point. The clear input is released at 1 ns, before the first reference edge, while both detector inputs are low, so the first comparison is a real one. Each cycle runs from 1 ns before its reference edge to 1 ns before the next, and its charge is the change of the weighted filter charge over that span. The offset is measured at vdd/2 between ref_pfd and div at the detector's inputs, not taken from the source delay.

The transient is paused at the end of every cycle but the last (`stop when time > ...`, then `resume`). While it is paused, the divider source's delay is changed with `alter` so that the next comparison lands on the next target offset. The pause falls 1 ns before the next reference edge, where the divider is low under the old and the new delay, so the source does not jump.

| Cycle | Divider edge placed at | Used for |
|---|---|---|
| 0 | source delay 4.5 ns | Newton step only, because it holds the first comparison after the operating point |
| 1 | Newton step from cycle 0 | first point |
| 2 | Newton step from cycle 1 | second point, gives the zero |

A Newton step uses the nominal pump current, (code + 1) × 10 µA, as the slope. The zero is taken from the second point with the slope of the secant through the two points. That slope is held between 0.5 and 3 times nominal, so two points that land close together cannot throw the zero far away. Because the second point already sits within about 15 ps of the zero, an error of the slope moves the result little. If no zero lies within ±2.5 ns, the zero and every target stop at that bound.

Every cycle is logged with its offset, its charge and psrc − nsrc at its start. The bench prints the signed zeros as `phase_error_n16_ps` and `phase_error_n10_ps`, and the larger magnitude as `phase_error_ps`. A positive value means that the divider edge lags ref_pfd.

The deck runs with KLU, trap, a 50 ps step limit and `reltol=3e-4`. The tight relative tolerance matters more than the step limit (see Failures met).

Until the last CI run before this change, one transient of five cycles held both codes: three at code 15, then two at code 9 from the zero at N = 16, with the code dropped by its sources at the start of the fourth cycle. At N = 16 the two give the same zeros within 1 ps. At N = 10 the single transient read up to 10 ps lower (tt, samples 1 and 2, development runs), because its first cycle at code 9 came right after the code change, while psrc − nsrc was still falling from 0.68 V to the 0.48 V that a run at code 9 holds from its start. The two processes take a third less wall time a sample, which the planted fault needs (see Run time).

## Results

In the latest CI run (`signoff run signoff/pll.toml` from `.ci/run` on a clean clone, with the two processes, the shared enable buffers and `reltol=3e-4`) the worst of 16 samples was 98.4 ps at tt, 105.4 ps at ss_hot and 116.0 ps at ff_cold, on the schematic, and the planted fault replica_swap was caught. The 120 devices fewer move every later device's mismatch draw, so these are new draws. The CI run before, with one transient for both codes, gave 139.0 ps at tt, 138.8 ps at ss_hot and 138.3 ps at ff_cold, each from sample 3, after the 98 devices of the window gate had shifted the draws in the same way. The CI run before those changes gave 85.9 ps at tt, 98.7 ps at ss_hot and 114.2 ps at ff_cold. The development runs follow.

The figures in the next two tables come from the schematic, by `signoff sim signoff/pll.toml spe --corner CORNER --samples 4`, with the seeds of signoff's samples 1 to 4. They were made with the earlier versions of three blocks: the pump with its legs switched at their gates, the delay line before its ramps moved to gate capacitors, and the filter with C2 = 2.5 pF, C1 = 120 pF and C3 = 1 pF (weights 2.5, 120 and 1 pF). They were also made with the earlier search at the default `reltol`, which leaves an error of up to about 20 ps at N = 10 (see Failures met). The runs with the current blocks and this deck are given at the end of this section.

| Corner | Sample | N = 16 (ps) | N = 10 (ps) | phase_error_ps |
|---|---|---|---|---|
| tt | 1 | +0.6 | −6.1 | 6.1 |
| tt | 2 | +6.5 | −2.0 | 6.5 |
| tt | 3 | +33.3 | +61.1 | 61.1 |
| tt | 4 | −17.6 | −31.7 | 31.7 |
| ss_hot | 1 | −19.7 | −46.2 | 46.2 |
| ss_hot | 2 | +2.3 | −14.1 | 14.1 |
| ss_hot | 3 | +5.9 | −2.4 | 5.9 |
| ss_hot | 4 | −15.8 | −44.0 | 44.0 |
| ff_cold | 1 | −5.4 | −2.9 | 5.4 |
| ff_cold | 2 | +12.0 | +5.0 | 12.0 |
| ff_cold | 3 | +40.2 | +25.7 | 40.2 |
| ff_cold | 4 | −0.6 | +13.7 | 13.7 |

A second draw of eight samples at tt (`--seed 1 --samples 8`, signoff's samples 10001 to 10008) gave the following.

| Sample | N = 16 (ps) | N = 10 (ps) | phase_error_ps |
|---|---|---|---|
| 10001 | +59.8 | +78.4 | 78.4 |
| 10002 | +7.0 | −0.0 | 7.0 |
| 10003 | +3.8 | +1.9 | 3.8 |
| 10004 | −3.2 | −19.5 | 19.5 |
| 10005 | −7.5 | −5.3 | 7.5 |
| 10006 | +52.1 | +95.7 | 95.7 |
| 10007 | +5.7 | −7.2 | 7.2 |
| 10008 | +67.1 | +75.8 | 75.8 |

The worst sample is 96 ps (tt, sample 10006), against the limit of 200 ps. At N = 10 the standard deviation of the signed error is 40 ps over the first four samples at tt and 47 ps over the second eight, close to the 42 ps that the DAC array's own eight samples gave (DAC unit array, Results). The row asks for 16 samples at each corner, and 12 were run at tt and four at ss_hot and ff_cold.

At tt the fitted slope is 0.16 to 0.23 fC/ps at code 15 and 0.09 to 0.10 fC/ps at code 9, near the DC pump currents of 173 and 109 µA, and the scatter described under Failures met accounts for the spread. At tt and ss_hot the larger errors at N = 10 are about twice those at N = 16, as expected when the DAC's standing charge dominates. At ff_cold the two are closer.

With the earlier pump the idle drains sat far from dump in every step. At tt psrc is at 1.24 to 1.37 V and nsrc at 0.69 to 0.77 V, while dump was at 0.90 V (0.59 to 0.69 V for nsrc at ss_hot). This is the idle drain offset described in Closed loop: first pump pulse after release. It was seen here from the operating point on, with the code held at its level, so it does not come from a late pump code alone.

With the current blocks (the pump with its legs steered at their drains, the delay line on gate capacitors, and the filter with C2 = 7.7 pF, C1 = 77 pF and C3 = 0.83 pF), this deck gave the following. The same samples were also run with the earlier search (seven transients of two cycles, each started from the operating point, and a least-squares line), once at the default `reltol` and once with `reltol=1e-4`, to check the shorter search.

| Corner | Sample | Earlier search, default reltol (ps) | Earlier search, reltol 1e-4 (ps) | This deck (ps) | phase_error_ps |
|---|---|---|---|---|---|
| tt | 1 | −29.4 / −40.5 | −24.2 / −40.2 | −23.8 / −39.6 | 39.6 |
| tt | 2 | −42.3 / −78.4 | −33.4 / −68.9 | −30.1 / −65.4 | 65.4 |
| ff_cold | 1 | −9.4 / −43.3 | −9.4 / −21.6 | −9.1 / −22.1 | 22.1 |
| ff_cold | 2 | −27.1 / −58.5 | −24.7 / −61.5 | −22.1 / −61.0 | 61.0 |
| ss_hot | 1 | not run | not run | −47.6 / −73.4 | 73.4 |
| ss_hot | 2 | not run | not run | −43.7 / −80.0 | 80.0 |

Each entry gives the error at N = 16 and then at N = 10. All of them come from the schematic. This deck's figures come from `signoff sim signoff/pll.toml spe --corner CORNER --samples 2`. The earlier search's come from the same command run on the earlier version of this deck, and with `.option reltol=1e-4` added to it. At the same tolerance this deck is within 3.5 ps of the earlier search at every entry. The earlier search at the default tolerance differs from both by up to 21 ps, which is the error of that tolerance and not a spread of the samples.

In the runs of the earlier search the idle drains still sit at 1.34 to 1.39 V (psrc) and 0.71 to 0.78 V (nsrc) at code 15 with dump at 0.89 to 0.90 V. Only two samples have been run at each corner with these blocks, against the row's 16.

The charge of the second comparison was checked against later ones with the earlier blocks at tt, sample 1, pump code 9, with the divider held at the zero found (−5.6 ps) for five cycles in one transient. The cycles gave 4.3, 2.4, 1.9, 2.1 and 2.0 fC. The second comparison is within 0.5 fC of the settled charge (5 ps at N = 10). The 2 fC that is left at the fitted zero is of the size of the error that the default `reltol` leaves (see Failures met).

## Planted fault

`tests/faults/replica_swap.patch` swaps the gates of the two input devices of the pump's replica amplifier (Xa1 and Xa2 in `spice/cp_bias.sp`). The servo of the up current then has positive feedback and drives vbp to a rail.

With the current pump, vbp rises, the up sources stop, and psrc sits at dump (0.89 to 0.90 V). The charge stays near −45 fC at code 15 and −25 to −35 fC at code 9 whatever the offset. The earlier search found no zero within ±2.5 ns and stopped at the bound. This deck moves the divider edge by about 270 ps with each Newton step, finds no slope, holds the slope at half of nominal and puts the zero at about 1.1 ns at N = 16 and 2.0 to 2.1 ns at N = 10. With the earlier pump, vbp fell instead, the up sources ran far above the down current (psrc at 1.78 V, dump at 1.29 to 1.44 V), and the zero moved to −1.0 to −1.3 ns at N = 16 and −2.1 to −2.5 ns at N = 10.

| Pump version | Search | Sample | N = 16 (ps) | N = 10 (ps) | phase_error_ps |
|---|---|---|---|---|---|
| current (legs steered at their drains) | this deck | 1 | +1108 | +2106 | 2106 |
| current (legs steered at their drains) | this deck | 2 | +1066 | +1998 | 1998 |
| current (legs steered at their drains) | earlier | 1 | +2500 | +2500 | 2500 |
| current (legs steered at their drains) | earlier | 2 | +2500 | +2500 | 2500 |
| earlier (legs switched at their gates) | earlier | 1 | −1305 | −2493 | 2493 |
| earlier (legs switched at their gates) | earlier | 2 | −1041 | −2144 | 2144 |

These come from `signoff sim signoff/pll.toml spe --corner tt --samples 2` on a copy of the project with the patch applied (schematic), with this deck and with its earlier version.

## Run time

A sample is two processes of 61 ns each. In development runs on a loaded machine (`signoff sim signoff/pll.toml spe --corner tt --samples 2`, schematic) each process took 31 to 37 s of CPU and a sample 37 to 42 s of wall time at `reltol=1e-4`, and 20 to 23 s and about 25 s at `3e-4`. The five-cycle transient of the single process took 55 to 67 s. With a kit buffer on each DAC enable the array's inputs cost about a sixth of the time, so the enables, which hold still here, come from one buffer for each level. The 120 devices that this removes move every later device's mismatch draw, so the samples are new draws.

The planted fault replica_swap reruns the row, 48 samples, and signoff gives each planted fault its share of the jobs, so the fault's wall time follows the wall time of a sample. In the latest CI run, with every core busy, a sample took 68 to 89 s of CPU on its two processes.

A 1 ns step limit in place of 50 ps saved no time in the three-cycle transient, and it moved the reference path's delay by 2 to 5 ps and the zero at N = 10 by 4 to 5 ps (tt, samples 1 and 2, development runs as above). The deck keeps 50 ps.

## Failures met

**Digits of the charge.** A `meas` inside `.control` keeps the value as printed, with the digits that `numdgt` allows. The filter holds about 110 pC at 0.9 V, so a 0.1 fC change was lost in the eighth digit. The bench subtracts the lock voltage from each node before it weights the voltages.

**Relative tolerance.** At the default `reltol` (1e-3) the charge of one cycle drifted by several femtocoulombs between cycles at the same offset, and its slope against the offset came out about half of the pump current. In the earlier search, which started every point from the operating point, this showed up as a scatter of about ±1.5 to 3 fC about a straight line (10 to 30 ps at N = 10), and a plain secant through two close points wandered by up to 250 ps. This was seen in a transient of seven cycles at ff_cold with the divider held at one offset for three cycles, 120 ps later for two, and back for two, run by ngspice on a deck that signoff wrote for ff_cold (schematic). At the default tolerance the first three cycles gave 22.6, 29.1 and 33.4 fC and the slope was 0.10 fC/ps. With `reltol=1e-4` they gave 26.0, 25.5 and 26.3 fC, repeated cycles agreed within 0.6 fC, and the slope was 0.19 fC/ps, close to the pump current. The deck therefore sets `reltol=1e-4`, which costs about 40 % more CPU time a cycle (98 s against 71 s for that transient). With it, the earlier search and this deck agree within 3.5 ps on the samples under Results, while the earlier search at the default tolerance is up to 21 ps away.

**Step limit.** With a step limit of 100 ps at the default `reltol` the charge of one cycle came out 7 fC away from the one with a 10 ps limit, and `.option bypass=1` gave charges of hundreds of femtocoulombs and wrong edges. At `reltol=1e-4` a 100 ps limit moved the charges of the same seven-cycle transient by up to 0.6 fC (6 ps at N = 10) and saved 21 % of the CPU time (77 s against 98 s). In this deck it moved the zeros of the tt and ff_cold samples under Results by up to 3.5 ps (tt, sample 2, from −30.1 / −65.4 to −26.6 / −63.7 ps) and saved about 10 to 20 % of the CPU time. The deck therefore keeps 50 ps. These figures come from the schematic, by `signoff sim signoff/pll.toml spe --corner CORNER --samples 2` with the step limit set to 100 ps.

**Relative tolerance, second look.** With the search in two processes, the CPU time of the row and of its planted fault set most of CI's length, so `reltol=3e-4` was tried against `1e-4`. On tt samples 1 and 2 and ff_cold samples 1 and 2 (`signoff sim signoff/pll.toml spe --corner CORNER --samples 2`, schematic, development runs on a loaded machine) the zeros moved by −1.5 to +1.4 ps at N = 16 and by −3.2 to +1.3 ps at N = 10, and each process took 20 to 23 s of CPU against 31 to 37 s at tt and 37 to 43 s against 45 to 50 s at ff_cold. The deck now uses `3e-4`.

| Corner, sample | reltol 1e-4 (ps) | reltol 3e-4 (ps) |
|---|---|---|
| tt, 1 | +52.1 / +37.4 | +53.5 / +38.7 |
| tt, 2 | +20.8 / +7.3 | +22.1 / +7.2 |
| ff_cold, 1 | +34.0 / +25.8 | +32.5 / +23.5 |
| ff_cold, 2 | +10.4 / +2.2 | +9.2 / −1.0 |

Each entry gives the zero at N = 16 and then at N = 10.

**Title and figure names.** The shared log scan of the command benches fails a run on any line with "error" in it, anywhere in the line, so that a message of the Icarus shim in the middle of a line is not missed. The deck's title and its final echo first named the static phase error, which ngspice prints back, and the scan failed both runs. The title now names the zero of the net charge, and the deck prints `charge_zero_ps`. The bench names the figures.

**Sign function.** The first clamp of the search at ±2.5 ns used `sgn()`, which the control language of ngspice does not have. The clean runs never reached the clamp, but the faulty pump did, and every run of the fault stopped on the error, which signoff counts as a crash and not as a catch. The clamp now uses two comparisons.
