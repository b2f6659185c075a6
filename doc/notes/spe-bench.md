# Static phase error bench

The spe bench (`benches/spe.sp`) finds the untrimmed static phase error of the detector, the pump and the DAC array under mismatch. It is the phase offset between ref_pfd and the divider edge at which the net charge that reaches the loop filter over one reference cycle is zero. The DAC sits at code 0 (its 16-unit source against 16 enabled units during the window, as in lock with cancellation on and no fractional error). The search runs at pump code 15 (N = 16) and at pump code 9 (N = 10), and the figure `phase_error_ps` is the larger magnitude of the two. The row static_phase_error holds it to 200 ps in 16 mismatch samples at tt, ss_hot and ff_cold.

## Testbench

Every block is the project's own schematic, instantiated by name and wired as in the analog top:

| Block | Connection in the bench |
|---|---|
| bias | enabled by a tied kit buffer, ib_vco and ib_buf end in low-Vt PMOS diodes |
| refdelay | ref_in from a 50 MHz pulse source (100 ps edges) through 50 Ω and a kit `buf_2` |
| pfd | div from a pulse source (100 ps edges) through 50 Ω and a kit `buf_2`, clear from a `buf_2` |
| cp_bias | enabled, code0 to code3 from `buf_2` cells tied to their levels |
| dac_array | en0 to en15 high and en16 to en31 low, each from a tied `buf_2` |
| filter | the whole filter, iso and preset low, started at 0.9 V |

The wire loads of the analog top (10 fF on div and ref_pfd, 20 fF on out and win) are added. The real filter is used in place of a large capacitor on out, so the pump and the units see the swing of out that they see in lock. The charge that the filter receives is taken from its node voltages weighted by the nominal capacitors, which the deck holds as `c2_weight`, `c1_weight` and `c3_weight`. At the skewed corners all three capacitors move together, which scales the logged charge but does not move its zero. The weights must follow the filter, because a wrong ratio of C2 to C1 turns the charge still on C2 at the end of the cycle into an error.

The enabled units are those of the rotation's reset value (units 0 to 15). At code 0 the rotation advances by 16 units a cycle, so in lock the two halves of the array alternate and the loop sees their mean. One half carries the whole unit mismatch of 16 units, so it gives a wider spread than the loop will show.

## Method

Each point of the search is a transient of two reference cycles started from the operating point. The clear input is released at 1 ns, before the first reference edge, while both detector inputs are low, so the first comparison is a real one. The charge is taken over the second cycle (21 to 41 ns), which holds the second comparison, because the first comparison after the operating point delivers up to 5 fC more (Closed loop: first pump pulse after release, What the probes show). The offset is measured at vdd/2 between ref_pfd and div at the detector's inputs, not taken from the source delay.

At each pump code the search runs as follows:

1. At code 15, the first point uses a source delay of 4.5 ns. At code 9, it starts from the zero found at code 15.
2. A Newton step with the nominal pump current ((code + 1) × 10 µA) predicts the zero. The next two points sit 60 ps before and after it.
3. A straight line is fitted by least squares through every point of that code, and its zero is taken. At code 15 a fourth point is simulated at that zero and the line is fitted again.

Every step is logged with its offset, its charge, the charge of the first comparison, and psrc, nsrc and dump at the start of the measured cycle. The signed zeros are printed as `phase_error_n16_ps` and `phase_error_n10_ps`. A positive value means that the divider edge lags ref_pfd. If no zero lies within ±2.5 ns, the search stops at that bound and the figure is 2500 ps.

The whole search stays in one ngspice process, and each point changes the divider source with `alter`, so the mismatch drawn for the sample holds for every point and both codes.

## Results

The figures in the next two tables come from the schematic, by `signoff sim signoff/pll.toml spe --corner CORNER --samples 4`, with the seeds of signoff's samples 1 to 4. They were made with the earlier versions of three blocks: the pump with its legs switched at their gates, the delay line before its ramps moved to gate capacitors, and the filter with C2 = 2.5 pF, C1 = 120 pF and C3 = 1 pF (weights 2.5, 120 and 1 pF). The run with the current blocks is given at the end of this section.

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

With the current blocks (the pump with its legs steered at their drains, the delay line on gate capacitors, and the filter with C2 = 7.7 pF, C1 = 77 pF and C3 = 0.83 pF), two samples at tt gave the following.

| Corner | Sample | N = 16 (ps) | N = 10 (ps) | phase_error_ps |
|---|---|---|---|---|
| tt | 1 | −29.4 | −40.5 | 40.5 |
| tt | 2 | −42.3 | −78.4 | 78.4 |

These come from `signoff sim signoff/pll.toml spe --corner tt --samples 2` (schematic). The idle drains still sit at 1.34 to 1.36 V (psrc) and 0.71 V (nsrc) at code 15 with dump at 0.90 V. The other corners and the remaining samples have not been run with these blocks.

The charge of the second comparison was checked against later ones with the earlier blocks at tt, sample 1, pump code 9, with the divider held at the zero found (−5.6 ps) for five cycles in one transient. The cycles gave 4.3, 2.4, 1.9, 2.1 and 2.0 fC. The second comparison is within 0.5 fC of the settled charge (5 ps at N = 10). The 2 fC that is left at the fitted zero is the numerical scatter of one transient against another, described below.

## Planted fault

`tests/faults/replica_swap.patch` swaps the gates of the two input devices of the pump's replica amplifier (Xa1 and Xa2 in `spice/cp_bias.sp`). The servo of the up current then has positive feedback and drives vbp to a rail.

With the current pump, vbp rises, the up sources stop, and psrc sits at dump (0.89 to 0.90 V). The charge stays near −45 fC at code 15 and −25 fC at code 9 whatever the offset, so no zero lies within ±2.5 ns and the figure is the bound. With the earlier pump, vbp fell instead, the up sources ran far above the down current (psrc at 1.78 V, dump at 1.29 to 1.44 V), and the zero moved to −1.0 to −1.3 ns at N = 16 and −2.1 to −2.5 ns at N = 10.

| Pump version | Sample | N = 16 (ps) | N = 10 (ps) | phase_error_ps |
|---|---|---|---|---|
| current (legs steered at their drains) | 1 | +2500 | +2500 | 2500 |
| current (legs steered at their drains) | 2 | +2500 | +2500 | 2500 |
| earlier (legs switched at their gates) | 1 | −1305 | −2493 | 2493 |
| earlier (legs switched at their gates) | 2 | −1041 | −2144 | 2144 |

These come from `signoff sim signoff/pll.toml spe --corner tt --samples 2` on a copy of the project with the patch applied (schematic).

## Run time

One sample costs about 142 s of CPU at tt (seven transients of 41 ns, about 20 s each, with a 50 ps step limit), and about 145 s at ss_hot and 180 s at ff_cold. A corner with the row's 16 samples costs 38 to 48 minutes of CPU, and the row at three corners about 2.3 hours. The planted fault replica_swap reruns the row at every corner and costs as much again.

## Failures met

**Digits of the charge.** A `meas` inside `.control` keeps the value as printed, with the digits that `numdgt` allows. The filter holds about 110 pC at 0.9 V, so a 0.1 fC change was lost in the eighth digit. The bench subtracts the lock voltage from each node before it weights the voltages.

**Step limit and numerical noise.** With a step limit of 100 ps the charge of one cycle came out 7 fC away from the one with a 10 ps limit, and `.option bypass=1` gave charges of hundreds of femtocoulombs and wrong edges. With a 50 ps limit the charge of a point still scatters by about ±1.5 fC from a straight line (about 10 ps at N = 10), and a plain secant through two close points wandered by up to 250 ps. The bench therefore spreads its points by 120 ps and fits a line through all of them. Note that the fitted zero carries an uncertainty of 10 to 20 ps at N = 10 from this scatter.

**Sign function.** The first clamp of the search at ±2.5 ns used `sgn()`, which the control language of ngspice does not have. The clean runs never reached the clamp, but the faulty pump did, and every run of the fault stopped on the error, which signoff counts as a crash and not as a catch. The clamp now uses two comparisons.
