# Loop filter

The filter (`spice/filter.sp`) is the third-order passive network of the loop. It is built from kit MIM capacitors (`cap_mim_m3_1`) and high-resistance poly resistors (`res_high_po_0p35`).

| Element | Between | Nominal | Device |
|---|---|---|---|
| C2 | out and vss | 2.5 pF | one MIM plate, 35.2 µm square |
| R1 | out and the isolation switch | 7 kΩ | poly, l = 6.0 µm |
| C1 | isolation switch and vss | 120 pF | 24 MIM plates, 49.85 µm square |
| R3 | out and vctrl | 6 kΩ | poly, l = 5.1 µm |
| C3 | vctrl and vss | 1 pF | one MIM plate, 22.2 µm square |

The isolation switch in series with C1 is a transmission gate of low-Vt devices (NMOS w = 30 µm, l = 0.15 µm, PMOS w = 100 µm, l = 0.35 µm). iso high opens it and isob must be its complement. The preset switch is a smaller low-Vt transmission gate from out to vmid, closed while preset is high. The block makes its own complement of preset.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | for the switch gates and the preset inverter |
| out | inout | pump and DAC node |
| vctrl | output | oscillator control voltage |
| iso, isob | input | iso high isolates C1 (standby) |
| preset | input | high ties out to vmid (band search) |
| vmid | input | preset level from the bias block |

Instance line:

```
Xfilter vdd vss out vctrl iso isob preset vmid filter
```

## Results

The element values were fitted to an AC sweep (1 kHz to 1 GHz) of the impedance at out and of the transfer to vctrl, with out biased at 0.9 V. The figures come from the schematic in a scratch testbench. R1 includes the on-resistance of the isolation switch at 0.9 V.

| Condition | R1 (kΩ) | C1 (pF) | C2 (pF) | R3 (kΩ) | C3 (pF) |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 °C | 6.99 | 120.5 | 2.50 | 6.04 | 1.00 |
| ss, 1.71 V, 125 °C, R and C high | 8.12 | 134.6 | 2.81 | 7.01 | 1.12 |
| ff, 1.89 V, -40 °C, R and C low | 6.00 | 106.9 | 2.22 | 5.20 | 0.88 |
| ss, 1.71 V, -40 °C, R and C high | 7.61 | 134.7 | 2.81 | 6.48 | 1.12 |
| ff, 1.71 V, 125 °C, R and C low | 6.51 | 106.8 | 2.22 | 5.62 | 0.88 |

The on-resistance of the isolation switch was taken from the AC voltage across it at 1 MHz with out held at 0.3 to 1.5 V in 0.1 V to 0.2 V steps. Its highest value must stay under 350 Ω (5 % of R1).

| Condition | Highest on-resistance (Ω) | At out (V) |
|---|---|---|
| tt, 1.8 V, 27 °C | 79 | 1.1 |
| ss, 1.71 V, 125 °C | 126 | 1.0 |
| ff, 1.89 V, -40 °C | 47 | 1.2 |
| ss, 1.71 V, -40 °C | 193 | 0.9 |
| ff, 1.71 V, 125 °C | 67 | 1.1 |

In standby, with C1 isolated at 0.9 V and out held at 0.5 V or 1.3 V, C1 moved by at most 0.16 mV between 5 µs and 100 µs at ss with 125 °C, and by 1.05 mV at ff with 1.71 V and 125 °C (out at 1.3 V).
