# Bias slow to start

## Symptom

The bandgap reference took 6 to 8 µs after the supply ramp, and as long after en, to reach 8 µA at tt and at the cold corners, against under 1 µs for the constant-gm reference it replaced.

## Cause

XS2 sensed the gate of the NMOS pair, which passes its threshold while the core is still far below its operating point with the PNPs off. The kick was released there, and the loop then crept up with a loop gain only a little above one.

## Fix

XS2 is a low-Vt device that senses ea, which reaches the PNPs' base-emitter voltage only once they conduct. That version reached 8 µA within 3.3 µs of the start of the ramp and within 2.7 µs of en at every corner and crossing. The finished block, with the resistor ratio stage, takes up to 6.0 µs and 5.4 µs (ff_cold with res and cap high). The kick node settles below 15 mV in every case, so XS3 leaves the running core alone.
