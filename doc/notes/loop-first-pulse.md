# Closed loop: first pump pulse after release

## Failure

In the ten-cycle transistor run the first comparison after the detector is released has the divider 0.5 ns early, and the detector gives a dn pulse 0.5 ns longer than its up pulse, as it should. The charge that the filter receives over that comparison is still +11 fC at tt. The later comparisons give −44 to −49 fC for errors of −0.45 to −0.33 ns.

## Cause

Not traced yet. The charge record shows that the first dn pulse delivers only about −4 fC, while the DAC window around it adds its standing charge of about +13 fC. The pump has been idle with the detector held clear for about 20 ns before that pulse, and its sources may start the first pulse from a collapsed drain node.

## Status

The row loop_transistor_sign is open in `signoff/pending` with this figure. The next step is to probe psrc, nsrc and dump around the first pulse.
