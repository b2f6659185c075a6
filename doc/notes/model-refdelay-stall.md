# Simulation stalls at a reference edge

## Symptom

The first closed-loop decks stopped advancing after 0.1 to 0.6 µs. ngspice kept printing the same time point and used full CPU. The stall always came at a reference edge or at the end of the DAC window, and its time moved when the maximum step changed.

## Cause

Two parts of the deck placed event times a hair away from analog breakpoints: a `pulse` source for the reference, and a reference delay line built from XSPICE buffers with 2.5 ns and 5 ns delays. The event scheduler then repeated the same step without end.

## Fix

The reference is a smooth B-source (`tanh` of a 50 MHz sine), so it has no breakpoints. The behavioural `refdelay` takes its two delays from lossless transmission lines matched at both ends, and forms `ref_pfd` and `win` with B-sources. After both changes, 3 µs closed-loop runs with the logic through `d_cosim` finish every time. Keep long digital delays out of the model, and give any new stimulus smooth edges.
