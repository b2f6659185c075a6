# Closed loop: first pump pulse after release

## Failure

In the ten-cycle transistor run the first comparison after the detector is released has the divider 0.5 ns early, and the detector gives a dn pulse 0.5 ns longer than its up pulse, as it should. The charge that the filter receives over that comparison is still +11 fC at tt. The later comparisons give −44 to −49 fC for errors of −0.45 to −0.33 ns.

## What the probes show

A rerun of the first 52 ns at tt with the pump's inner nodes saved shows that the pump does not deliver the same charge for the same pulses from one cycle to the next.

| Node before the pulse | First comparison (24.7 ns) | Second comparison (44.7 ns) |
|---|---|---|
| out | 0.811 V | 0.805 V |
| psrc (idle up source drain) | 0.855 V | 1.14 V |
| nsrc (idle down sink drain) | 0.823 V | 0.705 V |
| dump | 0.845 V | 0.796 V |
| Drop of out over the pulses | 4 mV | 20 mV |

Before the first pulse psrc and nsrc sit near out, because the operating point was solved with the control voltage preset. After it they drift apart by several hundred millivolts between pulses, although the idle sources are meant to be held at dump, which tracks vctrl. A pulse then shares the drain node's charge with out on top of the pump current, and that shared charge, not the pump current alone, sets most of what the filter receives. The first pulse, without the shared charge, delivers only about −10 fC for a net 0.5 ns of dn, so the switches and the drain capacitance also cut the current of a short pulse.

## Status

The cause lies in the pump's idle steering (the dump path of `dac_array` and the dump amplifier of `cp_bias`), and it is not fixed yet. Because the delivered charge depends on the history of the drain nodes, the pump's gain and the static phase error will move with the phase error sequence. The row loop_transistor_sign is open in `signoff/pending` with the first comparison's figure, and the spe and refspur benches, when built, must hold the idle drain voltages in view.
