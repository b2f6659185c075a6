# Isolation switch dead zone

## Symptom

With standard-Vt devices (NMOS w = 40 µm, PMOS w = 80 µm, both l = 0.15 µm) the isolation switch measured under 270 Ω at tt and ss with 125 °C, but 5.3 kΩ with out at 1.0 V at ss with 1.71 V and -40 °C.

## Cause

At that condition the NMOS threshold with body effect and the PMOS threshold are both close to 0.9 V, so with a 1.71 V gate drive neither device conducts well in the middle of the control window.

## Fix

The switch uses low-Vt devices (NMOS w = 30 µm, l = 0.15 µm, PMOS w = 100 µm, l = 0.35 µm, the shortest low-Vt PMOS). The highest on-resistance is now 193 Ω at that condition. The preset switch uses low-Vt devices for the same reason. Note that low-Vt devices leak more in standby, and the droop figures in the note *Loop filter* (section Results) were taken with them.
