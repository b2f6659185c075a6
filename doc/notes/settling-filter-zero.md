# Filter zero for word steps at N = 10

## Symptom

With the reset pump table (code N − 1), a word step of 0.02 at N = 10 leaves 102.4 ppm of frequency error at tt, 133.5 ppm at ss_hot and 45.5 ppm at ff_cold, taken as the largest over the reference periods that end at or after 1 µs. The error falls below 100 ppm at 1.00, 1.12 and 0.84 µs. The target of the pump table sweep is 80 ppm at every corner and ratio (see *Pump table for word steps at the ratio ends*), so N = 10 misses it at tt and ss_hot, and N = 11 and 12 miss it at ss_hot with 100.1 and 83.1 ppm.

These are figures of the sampled linear loop (model) with the oscillator, pump and filter fitted from the schematic by model_peaking at each corner, evaluated by `benches/settling_table.py` on those runs with `--table 9,10,11,12,13,14,15`. The runs were made on the tree of the commit that shares the pulsed fits' reading of the steps:

```
signoff sim signoff/pll.toml model_peaking --corner tt --out /tmp/h3/mp_tt
signoff sim signoff/pll.toml model_peaking --corner ss_hot --out /tmp/h3/mp_ss_hot
signoff sim signoff/pll.toml model_peaking --corner ff_cold --out /tmp/h3/mp_ff_cold
python3 benches/settling_table.py /tmp/h3/mp_tt/spec/model_peaking/tt \
    /tmp/h3/mp_ss_hot/spec/model_peaking/ss_hot /tmp/h3/mp_ff_cold/spec/model_peaking/ff_cold \
    --table 9,10,11,12,13,14,15
```

| Corner | peaking_db (at N) | bandwidth_mhz | icp_code9_ua, icp_code15_ua | R1 (kΩ), C1 (pF), C2 (pF) | CPU, tuning + pulsed (s) | Wall time (min) |
|---|---|---|---|---|---|---|
| tt | 2.070 (10) | 2.337 | 109.23, 172.66 | 6.515, 77.51, 7.705 | 115 + 261 | 4.4 |
| ss_hot | 2.107 (16) | 2.070 | 101.38, 160.50 | 7.602, 86.64, 8.617 | 102 + 254 | 4.2 |
| ff_cold | 2.215 (10) | 2.673 | 116.03, 183.68 | 5.591, 68.82, 6.836 | 148 + 266 | 4.4 |

The three runs give the same figures as the runs in *Peaking and bandwidth bench* after the bench moved to the short pulsed plan. settling_table reads them without change and reproduces each run's printed peaking and bandwidth. Each of its runs takes 9 to 14 s of CPU.

The settling table note recorded 129.1 ppm at ss_hot and N = 10 on earlier runs, whose bandwidth at N = 13 and tt was 2.475 MHz. With the pump from the short pulsed plan the bandwidth there is 2.337 MHz, so the loop at N = 10 is slower than when the filter was sized.

## Cause

The loop gain at N = 10 is about 10/13 of the gain at N = 13, because the pump current follows the code N − 1 while the oscillator's gain over N hardly changes (see *Word step at the low end of the ratio range*). At ss_hot the filter's resistors and capacitors are both high, so the zero R1 C1 lies 30 % later than at tt while the gain is lowest, and the tail after a word step decays with the zero. At ff_cold the zero lies 24 % earlier than at tt, which comes closest to the crossover at the low-gain end and sets the peaking with the pump 25 % low. An earlier zero shortens the tail at ss_hot and raises the peaking at ff_cold, and C1/C2 trades the peaking at ff_cold and N = 10 against the peaking at ss_hot and N = 16.

## Settings judged

The pump table stays at its reset, because a raised table at N = 10 needs a wider DAC code range than the 32 units give (see *Cancellation range with a raised pump table*). Every filter below is the typical filter at tt, moved to ss_hot and ff_cold by each corner's fitted ratio to tt. The settings after the first two were sized with `--shape ZERO_NS,C1_OVER_C2[,MHZ]`, which keeps R3 and C3 as fitted at tt and sets R1 so that N = 13 with code 12 has the bandwidth at tt (2.5 MHz unless given). The word-step error is the largest over N = 10 to 16 and the three corners and lies at ss_hot and N = 10 in every row, and the peaking is the largest with the pump at 0.75, 1 and 1.25 times its fit.

| Setting | R1 (kΩ), C1 (pF), C2 (pF) at tt | Bandwidth, N = 13, tt (MHz) | Word step, N = 10, tt / ss_hot / ff_cold (ppm) | 100 ppm reached, ss_hot, N = 10 (µs) | Worst peaking, pump ±25 % (dB) | Targets |
|---|---|---|---|---|---|---|
| present filter | 6.515, 77.51, 7.705 | 2.337 | 102.4 / 133.5 / 45.5 | 1.12 | 2.583 | error missed |
| `--filter 6.63,60.4,7.54,4.82,0.828` (zero at 400 ns from the settling table note) | 6.63, 60.4, 7.54 | 2.373 | 55.6 / 104.5 / 9.1 | 1.00 | 3.148 | both missed |
| `--shape 505,10.06` (present shape at 2.5 MHz) | 7.063, 71.50, 7.107 | 2.500 | 86.3 / 112.1 / 40.1 | 1.06 | 2.834 | error missed |
| `--shape 420,8` | 7.141, 58.82, 7.352 | 2.500 | 52.7 / 88.4 / 8.7 | 0.96 | 3.184 | both missed |
| `--shape 400,8` | 7.065, 56.62, 7.078 | 2.500 | 46.2 / 87.1 / 4.1 | 0.96 | 3.060 | both missed |
| `--shape 410,8.5` | 7.012, 58.47, 6.879 | 2.500 | 53.8 / 94.6 / 6.3 | 0.98 | 2.965 | error missed |
| `--shape 400,9` | 6.909, 57.89, 6.433 | 2.500 | 53.8 / 98.8 / 4.8 | 0.98 | 2.973 | error missed |
| `--shape 380,10` | 6.762, 56.20, 5.620 | 2.500 | 51.0 / 102.7 / 9.2 | 1.00 | 3.006 | both missed |
| `--shape 350,6` | 7.360, 47.56, 7.926 | 2.500 | 5.0 / 39.6 / 20.7 | 0.86 | 3.839 | peaking missed |
| `--shape 390,8.5,2.6` | 7.283, 53.55, 6.300 | 2.600 | 41.7 / 82.2 / 3.4 | 0.94 | 2.999 | error missed |
| `--shape 380,9,2.7` | 7.505, 50.63, 5.626 | 2.700 | 37.3 / 77.3 / 2.9 | 0.92 | 2.947 | held |
| `--shape 360,9,2.8` | 7.765, 46.36, 5.151 | 2.800 | 27.3 / 66.7 / 4.2 | 0.88 | 2.996 | held |

Before these runs, a grid of zeros from 360 to 520 ns in 10 ns steps and C1/C2 from 6 to 12 in steps of 0.5, each sized for its bandwidth in the same way, was evaluated on the same fitted loops in a scratch script. With peaking at most 3 dB it found no setting below 108.3, 94.6, 82.2, 77.3 and 66.7 ppm at 2.4, 2.5, 2.6, 2.7 and 2.8 MHz, and the rows above are its best points and their neighbours. Halving R3 or taking it to a quarter, with R1 sized again, moved the peaking by less than 0.1 dB and the error by less than 3 ppm.

## Result

No filter that keeps the sizing rules of *Loop filter* holds the targets, so none is built and `spice/filter.sp` is unchanged. At 2.5 MHz the best setting leaves 94.6 ppm at ss_hot (zero at 410 ns, C1/C2 = 8.5), against 133.5 ppm with the present filter.

The two settings that hold the sweep's targets break rule 1 of the filter. They widen the loop to 2.7 and 2.8 MHz at tt (3.1 and 3.2 MHz at ff_cold), take C2 down by 27 and 33 %, which raises the charge doublet's phase kick by 37 and 50 %, and leave 0.053 and 0.004 dB of peaking margin. That margin is smaller than the error of the fit itself, because pump codes 10 to 14 are interpolated between 9 and 15 and the filter's sweep leaves out the ring's input, each a few percent of the peaking. Neither was run through model_jitter or model_spur.

The present filter also sits 6.5 % below its own 2.5 MHz since the pump moved to the short pulsed plan. R1 7.06 kΩ with C1 71.5 pF and C2 7.11 pF (`--shape 505,10.06`) brings it back and takes ss_hot from 133.5 to 112.1 ppm with 2.83 dB of peaking, which does not repair N = 10 by itself.

## What is open

The word step at N = 10 is listed in `signoff/pending` (settling-ratio-ends). It needs more loop gain at the low ratios than the filter can give within 3 dB, that is the raised pump table together with a DAC code range to about ±20, or DAC units whose current follows the pump code with c taken back to N / N.f in the logic. The loop bench prints the 1 µs windows ending 0.2 and 0.1 µs before its stop beside lock_ppm, so a run that stops on a slow tail shows it (see *Closed-loop bench*).
