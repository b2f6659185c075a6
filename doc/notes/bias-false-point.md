# Bias reference resting with the PNPs off

## Symptom

With equal shunt resistors in both legs and the NMOS pair made unequal (XN2 1.25 times XN1), the reference settled at 4.4 µA at ss with 1.71 V and -40 °C, with ea at 0.43 V and both PNPs off. It started normally at the other corners.

## Cause

While the PNPs are off, each leg is only its shunt resistor, so the two legs are identical and the loop gain is one. The small offset from the unequal pair was smaller than the offset from the different drain voltages of the mirror, and the loop found a resting point there. The kick had already been released, because its sense device saw the NMOS gate voltage rise.

## Fix

The NMOS pair is equal and XRB is 0.85 of XRA. With the PNPs off, the leg with the smaller shunt then needs more current than the mirror gives the other leg, so the loop gain stays above one until the PNPs conduct. The ratio of the two resistors is part of the design and is free of their spread.
