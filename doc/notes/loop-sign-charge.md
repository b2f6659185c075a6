# Closed loop: charge of a comparison

## Failure

Once the transistor run started in lock, the first comparison gave −65.7 fC for the divider 499 ps early at tt, as it should, but the fourth gave −2.8 fC for the divider 59 ps late, so row loop_transistor_sign still counted one wrong sign.

## Cause

The bench took the charge of a comparison as the change of C2 × v(out) + C1 × v(c1top) over 12 ns. C3 (1 pF at vctrl, behind R3) was left out. After a pulse, C3 follows out and then gives its charge back while out relaxes into C1 through R1, so the sum over C2 and C1 drifted by about −0.5 fC/ns between comparisons, and by −5 fC over the fourth comparison's window. The pulse itself added only about +1 fC, against about +10 fC that the pump's DC current would give for 59 ps.

Rebuilding v(vctrl) from v(out) through R3 and C3 made the sum flat between comparisons (within 0.1 fC per 2 ns) and gave +1.5 fC for the fourth comparison and −81 fC for the first.

## Fix

The charge is now C2 × v(out) + C1 × v(c1top) + C3 × v(vctrl), and v(vctrl) is saved by the transistor deck. The three capacitances are read from the filter in the corner's netlist (`fnpll.loopcheck.mim_capacitance`, drawn area at the kit's 2 fF/µm²), so a resized filter is followed without an edit to the bench.

With the new sum, transistor runs at ss_hot and ff_cold (with the ring and bias block before their redesign) gave no wrong sign. The smallest comparison over the threshold was +70 ps at ff_cold, with +3.2 fC. The loop bench at tt with the current ring and bias block, through `make`, also counted none.
