# Charge pump

The pump is split between `spice/cp_bias.sp`, which holds the current sources and their bias, and the output switches at the node out in `spice/dac_array.sp`. The up current leaves cp_bias on psrc and the down current on nsrc. In the DAC array, psrc goes to out while upb is low and to dump otherwise, and nsrc goes to out while dn is high and to dump otherwise. Both sources therefore run all the time, and their idle currents cancel at dump.

The 10 µA from the bias block ends in a low-Vt PMOS diode and is copied into an NMOS reference. The down sinks are 5 µA NMOS fingers (w = 4 µm, l = 1 µm) mirrored from it. The base leg of two fingers is always on, and code0 to code3 connect legs of 2, 4, 8 and 16 fingers, so Icp = (code + 1) × 10 µA. The up sources are matching low-Vt PMOS fingers (w = 8 µm, l = 1 µm) with the same legs. Each leg is switched at its gate by a pass gate, so no switch sits in the current path.

A replica branch at half size (one finger where the pump has two, and switches at half width, always on) carries the same code. Its middle node is held at vctrl by the replica amplifier, which sets the common gate of all up sources. The up current thus equals the down current at the drain voltage that out has, whatever the code and the corner. The amplifier is a five-transistor stage with a wide low-Vt NMOS pair on a 2.5 µA tail. It is compensated by 1 pF across the replica's up source with an 11 kΩ resistor in series.

dump is driven to vctrl by a second amplifier of the same kind with a PMOS output device and a 90 µA standing sink. The idle DAC units draw about 116 µA from dump, so the output device mostly sources current. A 3.2 pF MIM capacitor holds dump through the window edges.

en low opens the bias leg, pulls both reference gates and both amplifier outputs to their off levels, and leaves no current in the block.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V nominal |
| ib | input | 10 µA sunk by the bias block (ib_cp), pin near 0.9 V |
| en | input | high enables the pump |
| code0 to code3 | input | pump code, Icp = (code + 1) × 10 µA |
| vctrl | input | control voltage, gate load only |
| psrc | output | up current, to the switches in dac_array |
| nsrc | output | down current, to the switches in dac_array |
| dump | output | held at vctrl, idle node for the pump and the DAC units |

Instance line:

```
Xcp vdd vss ib_cp pump_en code0 code1 code2 code3 vctrl psrc nsrc dump cp_bias
```

Connect vctrl to the filter's vctrl node. The two amplifier inputs add a few tens of femtofarads to C3.

## Results

The figures come from the schematic in a scratch testbench (not part of the repository). cp_bias drives the switches in `dac_array`, whose up, upb, dn and dnb come from kit inverters, and out and vctrl are held by a voltage source. ib is fed with 10 µA. The up current is measured with up held on and dn off, and the down current the other way round, each after 100 ns. Mismatch is (up − down)/down.

| Corner | Code | vctrl (V) | Up (µA) | Down (µA) | Mismatch (%) | dump (V) |
|---|---|---|---|---|---|---|
| tt | 9 | 0.5 | 105.2 | 105.3 | -0.10 | 0.502 |
| tt | 9 | 0.9 | 109.0 | 109.2 | -0.16 | 0.902 |
| tt | 9 | 1.3 | 110.0 | 110.2 | -0.21 | 1.301 |
| tt | 15 | 0.5 | 167.6 | 167.7 | -0.06 | 0.503 |
| tt | 15 | 0.9 | 173.4 | 173.7 | -0.17 | 0.903 |
| tt | 15 | 1.3 | 175.0 | 175.2 | -0.11 | 1.303 |
| ss_hot | 9 | 0.5 | 104.2 | 104.3 | -0.15 | 0.503 |
| ss_hot | 9 | 0.9 | 107.3 | 107.5 | -0.22 | 0.903 |
| ss_hot | 9 | 1.3 | 108.0 | 108.2 | -0.16 | 1.302 |
| ss_hot | 15 | 0.5 | 165.4 | 165.5 | -0.10 | 0.506 |
| ss_hot | 15 | 0.9 | 170.3 | 170.7 | -0.22 | 0.905 |
| ss_hot | 15 | 1.3 | 172.1 | 171.7 | +0.24 | 1.310 |
| ff_cold | 9 | 0.5 | 107.0 | 107.0 | +0.00 | 0.501 |
| ff_cold | 9 | 0.9 | 111.7 | 111.7 | -0.01 | 0.901 |
| ff_cold | 9 | 1.3 | 113.4 | 113.6 | -0.16 | 1.301 |
| ff_cold | 15 | 0.5 | 170.8 | 170.6 | +0.10 | 0.503 |
| ff_cold | 15 | 0.9 | 178.1 | 178.0 | +0.07 | 0.903 |
| ff_cold | 15 | 1.3 | 180.5 | 180.7 | -0.08 | 1.303 |

Up and down stay within 0.25 % of each other over the control window at every corner. The currents are 4 to 13 % above (code + 1) × 10 µA, and they rise by about 5 % from vctrl 0.5 to 1.3 V. The reference diode sits at about 0.7 V while the legs see vctrl, and the legs are only 1 µm long. The loop filter was designed for a ±25 % pump current, which covers this.

At tt the ib pin sits at 0.92 V. With en low, the only supply current left in the testbench is the DAC array's own bias (41 µA), so cp_bias itself is off.
