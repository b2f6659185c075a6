# Closed loop on transistors: run time

The whole loop on transistors (every analog block, 41 kit buffers between the logic and the analog inputs, the logic through d_cosim) was timed on short slices at tt before the full bench was written. Every figure here is CPU time of one ngspice thread on the schematic netlists, measured while other simulations shared the machine.

| Slice | Options | Time points | Newton iterations | CPU |
|---|---|---|---|---|
| 20 ns at tt, ring running from a preset control voltage | trap, default tolerances | 2382 | 8884 | 120 s (76 s in device evaluation) |
| 27 ns probe and 235 ns in lock at tt | trap, KLU | not logged | not logged | 941 s |
| 27 ns probe and 235 ns in lock at ff_cold | trap, KLU | not logged | not logged | 1157 s |

Device evaluation dominates, at about 8 ms for each Newton iteration of the roughly 1,300 transistors. KLU with device bypass cut the analysis time of a 200 ns slice of the settling run from 45 s to 13 s. Bypass kept the ring from starting in some bands (see the note on device bypass), so only the settling run, whose ring is behavioural, keeps it, and every loop deck uses KLU.

## Projection

With KLU, 100 ns of the whole loop costs about 360 s of CPU at tt and 440 s at ff_cold, so the plain closed-loop sequence (phase step, word step and a measured last microsecond, about 3 µs) would take 3 to 3.7 hours a corner. That is far beyond the 30 minutes that the specification allows a corner, so the loop bench runs the specification's two runs in its place (see the closed-loop bench guide).
