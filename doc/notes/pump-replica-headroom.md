# Pump replica amplifier headroom

## Symptom

With standard-vt PMOS current sources, the replica loop held the up and down currents within 0.1 % at vctrl 0.5 and 0.9 V but lost control at 1.3 V. The up current then rose to about 1.5 times the down current and dump was pulled to the supply.

## Cause

The standard pfet_01v8 needs about 1.15 V of gate drive at 5 µA per finger, so the servoed gate of the up sources sits near 0.65 V. The replica amplifier has an NMOS input pair, and its output cannot go below its own tail node, which follows vctrl down by one gate-source voltage (about 0.9 V at vctrl 1.3 V). The loop could not reach the gate voltage it needed.

## Fix

The up sources, their replica, the bias diode and the amplifier loads use pfet_01v8_lvt. Their gate sits near 1.2 V at tt and 1.18 V at ss_hot, above the amplifier's tail over the whole control window. The input pair is a wide lvt pair on a 2.5 µA tail, so the tail node stays above 0.1 V at vctrl 0.5 V. A PMOS-input amplifier would not help, because a PMOS pair runs out of headroom near the top of the window at 1.71 V.
