# Word step at the low end of the ratio range

## Symptom

In the sampled linear loop (model), with the resized filter and the parameters that the model_peaking runs fitted at each corner, a word step of 0.02 (1 MHz at the output) leaves 93 ppm of frequency error 1 µs after the step at tt and N = 10, 132 ppm at ss_hot and 40 ppm at ff_cold. The error falls below 100 ppm at 0.96, 1.12 and 0.78 µs. At N = 16, the end where the loop bench makes its step from 15.99 to 15.97, the error 1 µs after the step is 17 to 48 ppm. The step responses are `fnpll.linear.frequency_step` of those loops.

## Cause

The register table sets code N − 1, so the pump current grows with N while the oscillator's gain divided by N stays near 0.22 × 50 MHz per volt. The loop gain is then close to proportional to N, and at N = 10 the loop has about 10/13 of the gain that gives 2.5 MHz at N = 13. At ss_hot the oscillator's gain (0.187 f per volt) and the pump (101 µA at code 9 against 114 µA at tt) lower it by another 10 %, after the higher resistors have given part of that back. After a frequency step the error decays at about half the crossover frequency whatever the zero, and the overshoot that the zero leaves decays with the zero's own time constant.

These were tried on the linear loop with the blocks fitted before the delay line was redesigned, which moves the figures by a few percent:

| Attempt | Bandwidth, tt, N = 13 | 100 ppm reached, ss_hot, N = 10 | Error 1 µs after, ss_hot, N = 10 | Worst peaking |
|---|---|---|---|---|
| first filter (zero at 840 ns, C1/C2 = 48) | 2.80 MHz | 1.22 µs | 126 ppm | 1.30 dB |
| first pass before the new ring (zero at 650 ns, C1/C2 = 20) | 2.73 MHz | 1.22 µs | 138 ppm | 1.76 dB |
| zero at 450 ns, C1/C2 = 20 | 2.50 MHz | 1.16 µs | 156 ppm | 2.44 dB |
| zero at 450 ns, C1/C2 = 10 | 2.50 MHz | 1.10 µs | 138 ppm | 2.78 dB |
| chosen (zero at 500 ns, C1/C2 = 10) | 2.51 MHz | 1.12 µs | 135 ppm | 2.55 dB |
| chosen, pump at code 12 for every N | 2.51 MHz | 0.96 µs | 95 ppm | 2.24 dB |

The worst peaking is taken over tt, ss_hot and ff_cold, ±25 % of pump and N = 10 to 16. A zero early enough to matter pushes the peaking at the low-gain end over 3 dB, so the filter alone cannot bring N = 10 at ss_hot well under 100 ppm within 1 µs while the bandwidth is 2.5 MHz at N = 13.

## Fix

Partly fixed by the pump table (see *Pump table for word steps at the ratio ends*). Codes 11, 12, 12, 12, 13, 14 and 15 for N = 10 to 16 raise the loop gain at the low ratios, where it was lowest, and leave N = 13 to 16 as they were. In the model_peaking runs on the tree with the DAC window gate, the word step at N = 10 then leaves 67.7, 95.0 and 34.9 ppm at tt, ss_hot and ff_cold, taken over the reference periods that end at or after 1 µs, against 86.8, 129.1 and 42.5 ppm with the reset table in the same runs. These are sampled linear loop figures (model) on parameters fitted from the schematic. The peaking does not rise and the bandwidth at N = 13 is unchanged.

This falls short of the 80 ppm that leaves margin at ss_hot. The higher codes that would reach it push the cancellation out of its range (see *Cancellation range with a raised pump table*). A filter zero at 400 ns with C1/C2 = 8, together with codes 11, 11, 11, 12, 13, 14 and 15, reaches 69.9 ppm with 0.1 dB of peaking margin at the pump's ±25 %, but that filter is not built. The register default and model_peaking's code for each N (now N − 1) must follow the table before model_peaking judges it.
