# Bias start-up at the cold corners

## Symptom

With standard-Vt PMOS in the core, the reference started at tt and at ss with 1.71 V and 125 °C, but at ff and at ss with -40 °C the supply ramp left it at 0.4 to 4 µA with the kick node still high.

## Cause

At the slow corner and -40 °C a standard-Vt PMOS with l = 2 µm needs about 1.4 V of gate drive for 10 µA, so the PMOS diode and the NMOS diode together need more than 1.71 V. The start-up device then sat in a second operating point where it joined both diodes, and the weak pull-up (about 1 µA) was stronger than XS2 at the low core current.

## Fix

The core and copy PMOS are low-Vt devices, which need about 0.94 V at 10 µA in the same condition. The pull-up is two l = 8 µm devices in series and XS2 is twice as wide, so XS2 wins as soon as the core carries a few microamps.

Note that a single PMOS with w = 0.42 µm and l = 20 µm stops ngspice at ss with 125 °C ("Pclm is not positive" in the kit's model bin), which is why the pull-up is built from two shorter devices.
