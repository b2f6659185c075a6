# Closed loop: rejected steps after the logic moved on

ngspice reports `time reversal ... in Icarus Shim VPI` when it rejects a time step after the logic in Icarus has already advanced to the end of that step. The shim cannot take the logic back, so it continues from its later time and a logic event can move by at most one rejected step. A 3 µs settling run at tt with a 1 ns step limit logged 239 of them among about 57,000 points, and the ten transistor cycles logged 6.

The logic's outputs are sampled by the divider at its own edge and by the DAC at the reference's falling edge, with at least 3.5 ns of slack in lock, so a shift of a few picoseconds changes nothing the loop sees. The bench counts these messages, prints the count for each run, and fails on every other simulator error.

The shim writes its messages to the error stream without waiting for the end of a line, so in the merged log a message can start in the middle of a line that ngspice was writing (for example after a `Reference value` progress line). The first scan of the log matched errors only at line starts and could miss such a message. `fnpll.loopcheck.scan_log` now looks for an error anywhere in a line: it counts each time reversal wherever it stands, removes it, and reports any other error word (error, fatal, abort, simulation interrupted, timestep too small) left on the line. Warnings, such as the singular-matrix warning that gmin stepping prints, are not errors.
