# Standing charge from the window edges

## Symptom

At DAC code 0 the first array left about −22 fC a cycle at tt and vctrl 0.9 V, which is about −200 ps of static phase error at N = 10. The steady currents matched within 1 %, and almost all of the charge appeared at the two window edges.

## Cause

Two things went wrong at the edges. The units' NAND turned the dump switch off one inverter before the out switch came on, so each sink's drain dipped and then took charge from out. The source's PMOS out switch was driven through a pass gate straight from the NAND, and its gate was heavy. It turned on about 100 ps after the units and turned off early, because a PMOS switch whose source sits near 1.27 V conducts only while its gate is below about 0.55 V.

## Fix

Each unit now drives its out switch from the inverter after the NAND and its dump switch from one inverter later, so the sink is always connected. The source's dump switch gate comes from an inverter with a strong NMOS and a weak PMOS, one inverter ahead of the out switch gate. It falls fast and rises slowly, so the pair overlaps at each edge and the source's drain never floats. The out switch of the source then follows the units' switches by one inverter. A pure delay adds charge at one edge and removes the same charge at the other, so only the shape of the edges is left, and the out switch driver was sized for the least charge at code 0.

The standing charge that remains grows with vctrl by about 8 fC over the control window, because the switches' thresholds move with their source voltage (see dac-design.md for the figures).
