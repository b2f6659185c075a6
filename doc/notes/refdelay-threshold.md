# Delay line stage threshold

## Symptom

The first line chained starved inverters directly and starved both edges. Its window was 5.1 ns at tt but 9.2 ns at ss with 1.71 V and -40 °C. With a plain inverter added after each stage, the same condition gave a window that started 1.3 ns after ref_in rose instead of with it.

## Cause

A starved stage that drives another starved stage switches when its ramp crosses the next stage's threshold voltage, so the delay followed the NMOS and PMOS thresholds as well as the bias current. Because the falling edge of ref_in was delayed as much as the rising one, tap 8 was still high when the next rising edge arrived once the line delay came close to the 10 ns high time of ref_in, and that held win low.

## Fix

Each stage is a starved inverter whose ramp is squared by a plain inverter with a low-Vt PMOS, so the stage switches near mid-rail at every corner. Only the falling ramp is starved, and the line clears within a few gate delays after ref_in falls. At ss with -40 °C the window came to 7.9 ns for 5.0 ns at tt, centred on ref_pfd. The rest of that spread followed the bias current of the constant-gm reference and the MIM capacitors, and both have since been replaced (see *Delay line window at the crossings with MIM capacitors*).
