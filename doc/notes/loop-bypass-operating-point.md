# Closed loop: false operating point with device bypass

## Failure

Three times the settling run's operating point came out with every kit buffer at about 0.85 V, ref_in among them although its input was at 0 V, and the bench drew 2.2 mA from its own driver supply. Each time the log showed that dynamic gmin stepping had failed and that true gmin stepping had then reported success. The bridge outputs that feed the buffers sat at their right levels, so the buffers themselves had not been evaluated again. Reruns of the very deck that had failed found the right point, so the failure does not reproduce reliably, and it came once with the logic included ahead of the analog blocks and twice after them.

## Cause

The settling deck runs with device bypass, which skips a device's evaluation while its terminal voltages move little. gmin stepping with bypass can then stop on a point that is not a solution. Without bypass, and in the transistor deck, which has none, dynamic gmin stepping always found the right point. Why one run meets the false point and the next does not was not traced.

## Fix

Bypass stays, because it triples the speed of the settling run. Three things guard the start instead.

- The settling run first finds the operating point without bypass, in a transient of 2 ps (a plain `op` would ignore `.ic` and leave the control voltage where leakage puts it), and writes it as `.nodeset` lines for every node inside the blocks and every kit buffer output. The probe and the settling run include those nodesets.
- The bench reads the operating point that ngspice lists at the start of the transient and checks it (ratio, pump code, two unit enables, ref_in, and the control voltage within 10 mV of its preset). On a false point it stops that ngspice at once and starts it again, up to three times.
- Every run's first written point is checked again after it ends.

Setting `gminsteps=0` was tried and dropped. ngspice then finds the point by source stepping and its transient ramp, which ignores `.ic`, so the control voltage started at 0.09 V instead of the preset 0.80 V and the loop was still 800 ppm off after 3 µs.

A nodeset on a net that only a source or an XSPICE input touches makes KLU stop ("cannot create a new element"), so such nets get none.
