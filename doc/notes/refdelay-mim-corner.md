# Delay line window at the crossings with MIM capacitors

## Symptom

With the bandgap bias block in place, the delay line whose stages discharged a MIM capacitor (`cap_mim_m3_1`, w = l = 4 µm) still left the window range of 3.75 to 6.25 ns at three conditions. The refdelay testbench on the schematic (`signoff sim signoff/pll.toml refdelay` at each corner and crossing, as described in *Reference delay line*) gave these windows:

| Condition | Window (ns) |
|---|---|
| tt | 4.93 |
| ss_hot | 5.99 |
| ff_cold | 4.09 |
| ss, 1.71 V, −40 °C, res and cap high | 6.37 |
| ff, 1.71 V, 125 °C, res and cap low | 3.74 |
| ss_hot with res and cap low | 4.21 |
| ff_cold with res and cap high | 6.37 |

## Cause

The stage delay goes as C × (vdd − Vm) / I, with Vm the mid-rail threshold of the squaring inverter. The bias current now moves by only −8.2 % to +7.6 %, but the kit's MIM capacitor moves with the cap corner by +11.5 % and −11 % in its area term, and a 4 µm plate adds its edge term on top, so the capacitor moved by +17 % and −15 %. Where the cap corner and the bias current push the same way (cap high with a low current, or cap low with a high current) and the supply or the process adds a few percent, the window left the range.

## Fix

Each ramp capacitor is now the gate of an NMOS (w = 2.2 µm, l = 2 µm) with its source, drain and body on vss. The gate stays in inversion while the ramp falls from vdd to mid-rail, and the thin oxide has a corner spread of ±3.7 % (`sw_tox_lv_corner`). The window now lies between 4.41 and 5.59 ns at every corner and crossing (see *Reference delay line*, Results and Oxide corner).

