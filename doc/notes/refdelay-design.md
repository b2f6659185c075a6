# Reference delay line

The delay line (`spice/refdelay.sp`) takes the 10 µA from the bias block into a low-Vt PMOS diode (XPB), copies it into an NMOS diode (XNB) and starves the pull-down of eight stages with 40 µA each (XSN1 to XSN8). Each stage discharges a 34 fF MIM capacitor (w = l = 4 µm) and a plain inverter squares the ramp. The inverter has a low-Vt PMOS, so its threshold stays near mid-rail at every corner and the stage delay is set by the capacitor, the supply and the bias current rather than by a threshold voltage.

Only the falling ramp is starved. A rising edge on ref_in travels down the line in about 0.6 ns a stage, while a falling edge clears every stage within a few gate delays, so the line is ready for the next rising edge whatever the duty cycle.

ref_pfd is taken after stage 4 and win after stage 8 from the same line, so the two track each other:

- ref_pfd is tap 4 through two inverters, the last one sized for 50 fF.
- win is ref_in AND NOT tap 8 (a NAND and an inverter sized for 50 fF). It goes high one gate pair after ref_in rises and low when tap 8 rises.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V nominal |
| ref_in | input | 50 MHz reference, CMOS levels |
| ib | input | 10 µA sunk by the bias block (pin near vdd - 0.8 V) |
| ref_pfd | output | ref_in delayed by about 2.6 ns, for the PFD |
| win | output | high from ref_in's rising edge for about 5 ns, centred on ref_pfd's rising edge |

Instance line:

```
Xrefdelay vdd vss ref_in ib_dly ref_pfd win refdelay
```

## Results

The figures come from a transient testbench of the schematic (a scratch deck, not part of the repository). ref_in comes from a 50 MHz pulse source with 100 ps edges through a kit `buf_2`, ib comes from the bias block, and each output drives a 53 fF MIM capacitor. Times are taken at vdd/2 on the tenth cycle. The centre offset is the middle of the window minus the rising edge of ref_pfd. The rise time is 10 % to 90 % on ref_pfd.

| Condition | Delay (ns) | Window (ns) | Centre offset (ps) | Rise time (ps) | Power (µW) |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 °C | 2.64 | 4.99 | +6 | 121 | 127 |
| ss, 1.71 V, 125 °C | 2.99 | 5.58 | +6 | 194 | 128 |
| ff, 1.89 V, -40 °C | 2.23 | 4.27 | +15 | 79 | 131 |
| ss, 1.71 V, -40 °C | 4.12 | 7.91 | +32 | 202 | 109 |
| ff, 1.71 V, 125 °C | 1.68 | 3.07 | -4 | 126 | 139 |

The power includes the 10 µA drawn through the ib pin. At the three corners of the specification the window stays within ±25 % of 5 ns (-14 % to +12 %). At the two crossings it misses (+58 % and -39 %), mainly because the bias current moves by -30 % and +46 % there (see bias-temperature.md). The delay is 0.14 ns longer than 2.5 ns at tt because the four gates of the ref_pfd path add to the four stages, and the window was kept at 5 ns with its centre on ref_pfd.
