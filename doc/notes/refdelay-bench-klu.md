# Delay line testbench voided at ff_cold

## Symptom

The first refdelay testbench set `.option klu`. At ff_cold, ngspice printed `Error: 1.11824e+184, 2 out of range for ^` for the resistor expression `b.xbias.xr3.x0.brbody` at the start of the operating point. It then went on through gmin stepping and printed every figure, but signoff voids a run that prints an ngspice error, so the corner failed. The other corners and crossings ran cleanly.

## Cause

With the KLU solver, the first Newton iterations of the operating point at ff_cold drive the body node of the xhigh poly resistor XR3 in the bias block so far that the power law in the kit's resistor model overflows. The same deck with the default solver reaches the same operating point without the error and gives the same figures to the printed digits (a window of 4.092 ns for the line with MIM capacitors in both runs).

## Fix

The testbench leaves KLU out, and a corner then takes 55 to 81 s of CPU. A deck that includes the bias block and starts from an operating point at ff_cold should do the same, or ramp the supply as the bias testbench does.
