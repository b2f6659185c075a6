# Bias current moving with the supply

## Symptom

The bandgap reference moved by 2 to 3 % between 1.71 and 1.89 V, most at ss and -40 °C, which used up a large part of the ±15 % budget.

## Cause

The drain of XP1 sits at vbn, about 0.25 V below vdd at 1.71 V and -40 °C, while XP2 is a diode with about 0.75 V across it. The two mirror halves then differ by about 4 % at 1.71 V and by 2 % at 1.89 V. The difference goes straight into the ratio of the PNP currents and so into the rising part of the current. The copy XP3 had the same fault against its own load.

## Fix

XPB, a PMOS cascode with its gate on ea, sits under XP2 and holds the drain of XP2 near vbn, so both halves of the mirror see the same drain voltage. XP3 drives the next stage through the cascode XPC. With the fix the output of that version moved by less than 2 % over the supply range at every corner. The finished block, whose core carries a larger rising share, moves by up to 3 %.
