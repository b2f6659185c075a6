# Bias output off at the cold corners

## Symptom

After the cascode XPC was added above the reference diode, every output carried no current at -40 °C at every corner, while the core ran normally.

## Cause

The gate of XPC was first made by a diode fed from a sink mirrored from nref. With nref at 0 V that sink is off, so the gate rises to vdd less one threshold, XPC is off and nref stays at 0 V. At 125 °C leakage broke the loop, at -40 °C it did not.

## Fix

The sink XNG is a copy of the cascode-gate diode XV1, which is fed from the core through XP4 and does not depend on the current that XPC passes.
