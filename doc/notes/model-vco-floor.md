# Oscillator model ran 40 ppm fast

## Symptom

An open-loop run with the control voltage preset for 799.5 MHz gave 799.532 MHz, 40 ppm above the linear law.

## Cause

The Verilog-A oscillator keeps its frequency above `fmin` with a smooth maximum. The rounding was as wide as `fmin` (10 MHz), and it adds about fmin²/(4f) to the frequency, which is 32 kHz at 800 MHz.

## Fix

The rounding width is now fixed at 100 kHz, which adds about 3 Hz at 800 MHz. The same open-loop run then gave 799.499992 MHz (−0.01 ppm).
