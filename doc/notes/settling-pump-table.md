# Pump table for word steps at the ratio ends

The pump table holds one pump code for each integer part N (register PUMP, see *Registers*). The ring's gain is close to proportional to its frequency, so the loop gain follows the pump current and hardly depends on N. A word step of 0.02 is a larger share of the output at N = 10 (2000 ppm) than at N = 16 (1250 ppm), yet the reset table (code N − 1) gives N = 10 the least current of all. The table below gives the low ratios more current and keeps N = 13 to 16 at their reset codes.

| N | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|
| Code | 11 | 12 | 12 | 12 | 13 | 14 | 15 |
| Reset code | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
| (code + 1) × 10 µA | 120 | 130 | 130 | 130 | 140 | 150 | 160 |
| c = (code + 1) / N | 1.20 | 1.18 | 1.08 | 1.00 | 1.00 | 1.00 | 1.00 |

The PUMP value is 0x0FED_CCCB. The cancellation's channel factor c follows the table in the logic, and the table keeps c at or below 1.20, where the DAC code is never clipped (see *Cancellation range with a raised pump table*). The register block still resets to code N − 1 (0x0FED_CBA9), and the present sweep of the filter on that table is in *Filter zero for word steps at N = 10*.

## Choosing the codes

`benches/settling_table.py` reads the run folders of the model_peaking bench at tt, ss_hot and ff_cold. It refits the oscillator gain at each N, the pulsed pump at codes 9 and 15 and the filter exactly as the bench does, and stops unless the reset table gives back the bench's own printed peaking_db and bandwidth_mhz within 0.0015. It then evaluates the sampled linear loop of `fnpll/linear.py` at every N with each code from 9 to 15. For each N it takes, among the allowed codes that hold every target at all three corners, the one with the least peaking. Where no code holds the error target, it takes the code with the smallest error whose peaking holds and reports the target as missed.

| Target | Value |
|---|---|
| Peaking, pump current at 0.75, 1 and 1.25 times its fit | at most 3 dB |
| Frequency error after a word step of 0.02, largest over the reference periods that end at or after 1 µs | at most 80 ppm |
| Bandwidth at N = 13, tt | 2.0 to 3.0 MHz |
| c = (code + 1) / N | at most 1.20 |
| Code | at least N − 1 |

The error target leaves 20 % of the 100 ppm for the model's own error against the transistors. The ±25 % on the pump is the filter's sizing rule (see *Loop filter*), which the peaking row does not apply. No code falls below N − 1, so the loop at 15.99, where the loop bench and the jitter budget run, stays as they were made.

You run the sweep from the root of the project once the three model_peaking runs exist:

```
signoff sim signoff/pll.toml model_peaking --corner tt --out build/sim/mp_tt
signoff sim signoff/pll.toml model_peaking --corner ss_hot --out build/sim/mp_ss_hot
signoff sim signoff/pll.toml model_peaking --corner ff_cold --out build/sim/mp_ff_cold
python3 benches/settling_table.py build/sim/mp_tt/spec/model_peaking/tt \
    build/sim/mp_ss_hot/spec/model_peaking/ss_hot build/sim/mp_ff_cold/spec/model_peaking/ff_cold
```

| Option | Effect |
|---|---|
| `--table 11,12,12,12,13,14,15` | judges the given codes for N = 10 to 16 instead of searching |
| `--filter R1,C1,C2,R3,C3` | a typical filter in kΩ and pF, moved to each corner by that corner's fitted ratio to tt |
| `--shape ZERO_NS,C1_OVER_C2[,MHZ]` | a typical filter with that zero and ratio, R3 and C3 as fitted at tt and R1 for MHZ (2.5 by default) at N = 13 and tt with code 12, moved as with `--filter` |
| `--error-limit`, `--peaking-limit`, `--channel-limit` | the targets above (ppm, dB, c) |

The script prints every code's figures as it goes, then the table's figures as `name = value`, and exits 1 when the table misses a target. It takes about 10 s of CPU.

## Results

Every figure below comes from the sampled linear loop (model) with parameters fitted from the schematic by `signoff sim` runs of model_peaking at each corner (folders mp_tt, mp_ss_hot and mp_ff_cold, on the tree with the DAC window gate), evaluated by settling_table on those folders. Those runs printed peaking_db = 2.005, 2.121 and 2.171 and bandwidth_mhz = 2.475, 2.096 and 2.825. The word-step error is the largest over the reference periods that end at or after 1 µs.

| Corner | Table | Word step, N = 10 (ppm) | Word step, N = 16 (ppm) | 100 ppm reached, N = 10 (µs) | 0.5 ns phase step, 100 ppm reached, N = 10 (µs) | Worst peaking (dB) | Worst peaking, pump ±25 % (dB) |
|---|---|---|---|---|---|---|---|
| tt | reset | 86.8 | 31.0 | 0.94 | 0.86 | 2.01 | 2.28 |
| tt | this table | 67.7 | 31.0 | 0.84 | 0.72 | 1.95 | 2.28 |
| ss_hot | reset | 129.1 | 47.9 | 1.10 | 0.90 | 2.12 | 2.61 |
| ss_hot | this table | 95.0 | 47.9 | 0.96 | 0.76 | 2.12 | 2.61 |
| ff_cold | reset | 42.5 | 16.8 | 0.82 | 0.84 | 2.17 | 2.51 |
| ff_cold | this table | 34.9 | 16.8 | 0.72 | 0.70 | 2.00 | 2.28 |

The bandwidth at N = 13 and tt stays at 2.475 MHz, because N = 13 keeps code 12. At ss_hot, the slowest corner, the error from 1 µs is 80.1, 74.9 and 68.7 ppm at N = 11, 12 and 13 (98.1, 81.8 and 68.7 with the reset table). The worst peaking moves from the low-gain end (N = 10 at tt and ff_cold) to N = 16 at ss_hot, which the table does not change.

## What is not met

At ss_hot the table leaves 95.0 ppm at N = 10 and 80.1 ppm at N = 11 against the 80 ppm target, so N = 10 settles under 100 ppm within 1 µs but without margin. Two other settings were judged with the same runs:

| Setting | Worst word-step error from 1 µs (ppm) | Worst peaking, pump ±25 % (dB) | Bandwidth, N = 13, tt (MHz) | What stands against it |
|---|---|---|---|---|
| Present filter, codes 15, 15, 14, 12, 13, 14, 15 | 75.2 (ss_hot, N = 10) | 2.66 | 2.475 | c = 1.60 at N = 10 clips the cancellation (see *Cancellation range with a raised pump table*) |
| Zero at 400 ns (R1 6.63 kΩ, C1 60.4 pF, C2 7.54 pF, R3 and C3 as now), codes 11, 11, 11, 12, 13, 14, 15 | 69.9 (ss_hot, N = 10) | 2.90 | 2.51 | 0.1 dB of peaking margin, and C1 22 % smaller |

On the model_peaking runs with the pump from the short pulsed plan and the reset table, the second setting leaves 104.5 ppm at ss_hot and peaks 3.15 dB at ff_cold (see *Filter zero for word steps at N = 10*). On the runs above, the second setting holds every target. Its filter was sized for 2.5 MHz at N = 13 and tt with code 12, and moved to ss_hot and ff_cold by the ratios of those corners' fitted elements to tt, so the filter must be built and fitted again by model_peaking before its figures count. With it the peaking with the fitted pump is 2.37, 2.48 and 2.49 dB at tt, ss_hot and ff_cold, and the word step at N = 16 leaves 20.4, 38.9 and 7.7 ppm. The smaller C1 makes the droop of the isolated C1 in standby about 1.28 times faster, and the 2 % smaller C2 makes the charge doublet 2 % larger. Earlier zeros (300 and 350 ns) or smaller C1/C2 reach lower errors only with more than 3 dB of peaking at the pump's spread or with C2 under 6 pF.

## Dependent parts

The table is a register default, so these follow it:

- The register block's PUMP reset value and *Registers* must hold 0x0FED_CCCB.
- model_peaking builds each loop with code N − 1 and must take the table's code for each N. With this table it would print peaking_db = 1.95, 2.12 and 2.00 at tt, ss_hot and ff_cold and an unchanged bandwidth_mhz.
- model_jitter takes code N − 1 at 10.02 in its noise deck, in its nominal pump charge (10 µA × N) and, through the co-simulation datapath `rtl/pll_datapath.sv`, in c. At 10.02 it must take code 11, and the jitter there must be run again, because the loop there is 16 to 19 % wider and the charge doublet grows with the pump current.
