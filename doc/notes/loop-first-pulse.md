# Closed loop: first pump pulse after release

## Failure

In the ten-cycle transistor run the first comparison after the detector was released had the divider 0.5 ns early, and the detector gave a dn pulse 0.5 ns longer than its up pulse, as it should. The charge that the filter received over that comparison was still +11 fC at tt, and that comparison was the one wrong sign of row loop_transistor_sign at every corner. The later comparisons gave −44 to −49 fC for errors of −0.45 to −0.33 ns.

A rerun of the first 52 ns at tt with the pump's inner nodes saved showed that psrc and nsrc did not sit where they sat at later comparisons.

| Node before the pulse | First comparison (24.7 ns) | Second comparison (44.7 ns) |
|---|---|---|
| out | 0.811 V | 0.805 V |
| psrc (idle up source drain) | 0.855 V | 1.14 V |
| nsrc (idle down sink drain) | 0.823 V | 0.705 V |
| dump | 0.845 V | 0.796 V |
| Drop of out over the pulses | 4 mV | 20 mV |

## Cause

The run did not start in lock. d_cosim's outputs are 0 at the operating point and take the logic's values at its first event, so the operating point was solved with pump code 0, ratio 0 and no unit enabled. At about 0.2 ns the code stepped to 15, and because each pump leg was switched at its gate, the step shared the idle legs' gate charge with the up sources' servoed gate, which went from 1.19 V to 1.72 V and was still recovering when the first comparison came (see the note on the pump code step). psrc and nsrc were therefore unsettled at the first pulse.

## Fix

Two changes remove it.

- The bench holds every logic output whose reset value is 1 (ratio N, units 0 to 15, pump code N − 1) at that value from the operating point until 1.5 ns, after the logic's first event. The pump, divider and DAC then start from the state that the logic gives them, and nothing steps at the start.
- The pump's legs are steered at their drains and keep their gates on the shared bias, so a code change no longer moves the servoed gate.

The bench also checks from its probe run that the servoed gate has drifted by no more than 2 mV over the 10 ns before the release, and logs the gate's voltage at the release.

## Results

With both changes the servoed gate drifted by 0.1 mV at most over the 10 ns before the release, and the first comparison (divider 500 ps early) received the right charge at every corner. The figures come from the schematic.

| Corner | Servoed gate at release | First comparison | Run |
|---|---|---|---|
| tt | 1.1875 V | −499 ps, −65.7 fC (C2 and C1 only) | loop bench at tt, ring and bias before their redesign |
| tt | 1.1862 V | −500 ps, −80.9 fC | loop bench at tt through `make`, current ring and bias |
| ss_hot | 1.1531 V | −500 ps, −72.2 fC | transistor run alone, ring and bias before their redesign |
| ff_cold | 1.2545 V | −500 ps, −93.0 fC | transistor run alone, ring and bias before their redesign |

The first tt run still counted one wrong sign, at a later comparison, which the note on the charge of a comparison explains. The run through `make` counted none.
