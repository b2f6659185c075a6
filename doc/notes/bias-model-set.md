# Bias tuned on the wrong model set

## Symptom

A version tuned to within -11 % and +9 % in scratch decks that loaded `libs.tech/ngspice/sky130.lib.spice` gave 7.9 µA at tt in the bias bench instead of 10.1 µA.

## Cause

signoff loads the models under `libs.tech/combined`. There the xhigh poly resistor has no temperature coefficient and moves by ±15 % with the res setting, against -0.15 %/K and ±8 % in the other set, and the n+ diffusion and high poly resistors move by different amounts as well.

## Fix

Scratch decks now include exactly the header that signoff writes for each corner (the parameter files, models and rescap files under `libs.tech/combined`), and the block was tuned again on it. You should copy that header from a run folder of the bias bench rather than calling the library by hand.
