# Out stepped within a pulsed transient

## Failure

The first short pulsed run for the jitter budget held out at the vctrl of N.f = 10.02 (0.974 V) for pump code 9 and then stepped it to the vctrl of N.f = 15.99 (0.819 V) for the code 15 steps, in one transient. The step came 7.5 ns after the comparison of the first of two settling cycles, inside that cycle's own charge window. The code 15 steps after it came out wrong against the same steps run alone from an operating point at 0.819 V: the up ratio was 1.022 against 1.053, the charge at zero error −6.94 fC against −5.14 fC, and the worst chord 587 % against 7.9 %.

## Cause

The step of out is not absorbed in two cycles. Cycle by cycle against the run from its own operating point, the charge was 1.9 fC low at the first zero-error step, then 16 to 21 fC low at the ±20 ps and +300 ps steps, and the shortfall then fell by about a third a cycle to 1.6 fC at the last step, 12 cycles after the step of out. Out's own capacitance is recharged by the holding source within the settling cycle, so a shortfall that grows for four cycles and then decays with a time constant of about 45 ns points at the pump's bias loops that follow out (the replica amplifier and the DAC source's servo). After a change of pump code, one settling cycle is enough.

## Fix

Every level of out now has a transient of its own, started from its own operating point, in one ngspice process after one shared probe, as the pumpdac bench runs its three levels. The pump codes can differ from one transient to the next (see the note Short pulsed plan, section Plan), so the jitter budget runs code 9 at one level and code 14 at the other without a second probe.

## Results

The figures come from a scratch command bench (not part of the repository) that ran the short plan through `signoff sim` at tt on the schematic, with three settling cycles at the start and pump code 15 for the second word.

| Figure, code 15 with out at 0.819 V | out stepped from 0.974 V | own operating point |
|---|---|---|
| up ratio | 1.022 | 1.053 |
| down ratio | 1.084 | 1.093 |
| charge at zero error (fC) | −6.94 | −5.14 |
| worst chord (%) | 587 | 7.9 |
| residual after cancellation at N.f = 15.99 (fC rms) | 2.85 | 2.04 |
