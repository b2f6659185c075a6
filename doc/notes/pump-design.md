# Charge pump

The pump is split between `spice/cp_bias.sp`, which holds the current sources and their bias, and the output switches at the node out in `spice/dac_array.sp`. The up current leaves cp_bias on psrc and the down current on nsrc. In the DAC array, psrc goes to out while upb is low and to dump otherwise, and nsrc goes to out while dn is high and to dump otherwise. Both sources therefore run all the time, and their idle currents cancel at dump. Each of the four switch gates has its own skewed inverter, so the switch that takes a source's current turns on before the other turns off and psrc and nsrc never float at an edge (see the note Pump drains at the switch edges).

The 10 µA from the bias block ends in a low-Vt PMOS diode and is copied into an NMOS reference. The down sinks are 5 µA NMOS fingers (w = 4 µm, l = 1 µm) mirrored from it. The base leg of two fingers is always on, and code0 to code3 connect legs of 2, 4, 8 and 16 fingers, so Icp = (code + 1) × 10 µA. The up sources are matching low-Vt PMOS fingers (w = 8 µm, l = 1 µm) with the same legs. Every leg runs all the time with its gate on the shared reference (nref for the sinks, the servoed vbp for the sources), and is steered at its drain by a pair of minimum-length switches, one finger of switch for each finger of leg: to psrc or nsrc while its code bit is set, and to dump otherwise. The base leg has the same switch, held on. A code change therefore moves neither the shared gates nor the legs' drains, and the idle up and down legs of one bit cancel at dump (see the note on the pump code step).

A replica branch at half size (one finger where the pump has two, the same steering, and output switches at half width, always on) carries the same code. Its middle node is held at vctrl by the replica amplifier, which sets the common gate of all up sources. The up current thus equals the down current at the drain voltage that out has, whatever the code and the corner. The amplifier is a five-transistor stage with a wide low-Vt NMOS pair on a 2.5 µA tail. It is compensated by 1 pF across the replica's up source with an 11 kΩ resistor in series.

dump is driven to vctrl by a second amplifier of the same kind with a PMOS output device and a 90 µA standing sink. The idle DAC units draw about 116 µA from dump, so the output device mostly sources current. A 3.2 pF MIM capacitor holds dump through the window edges. The amplifier's tail is mirrored from a diode of its own on the bias leg, at the current density of nref, so it carries the same 2.5 µA as the replica amplifier's tail.

en low opens the mirror into nref and grounds nref, and pulls vbp to vdd, so every leg, the replica, its amplifier and the standing sink stop. The bias leg and the dump hold amplifier keep running, so dump, psrc and nsrc stay at vctrl in standby and the switches on out have almost nothing across them (see the note Out droop in standby). The DAC array has no enable, and its units and source keep running into dump, so in standby the amplifier's output device sources their net 116 µA. With the bias leg, the amplifier's diode and its tail, the block then draws about 134 µA.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V nominal |
| ib | input | 10 µA sunk by the bias block (ib_cp), pin near 0.9 V |
| en | input | high enables the pump, low stops its currents and keeps dump at vctrl |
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

The figures come from the schematic in a scratch testbench (not part of the repository). cp_bias drives the switches in `dac_array`, whose up, upb, dn and dnb come from kit inverters, and out and vctrl are held by a voltage source. ib is fed with 10 µA. The up current is measured with up held on and dn off, and the down current the other way round, each over the last 10 ns of a 100 ns pulse. Mismatch is (up − down)/down. The table is for the drain-steered legs at tt.

| Corner | Code | vctrl (V) | Up (µA) | Down (µA) | Mismatch (%) | dump (V) |
|---|---|---|---|---|---|---|
| tt | 9 | 0.5 | 105.1 | 105.0 | +0.10 | 0.496 |
| tt | 9 | 0.9 | 108.8 | 108.9 | -0.07 | 0.898 |
| tt | 9 | 1.3 | 109.7 | 109.8 | -0.12 | 1.297 |
| tt | 15 | 0.5 | 167.5 | 166.9 | +0.37 | 0.493 |
| tt | 15 | 0.9 | 173.1 | 172.9 | +0.11 | 0.897 |
| tt | 15 | 1.3 | 174.7 | 174.5 | +0.15 | 1.296 |

Up and down stay within 0.4 % of each other over the control window. The currents are 5 to 10 % above (code + 1) × 10 µA, and they rise by about 5 % from vctrl 0.5 to 1.3 V. The reference diode sits at about 0.7 V while the legs see vctrl, and the legs are only 1 µm long. The loop filter was designed for a ±25 % pump current, which covers this. With the gate-switched legs the same testbench gave within 0.25 % at tt, ss_hot and ff_cold. The drain-steered legs have not been run at ss_hot and ff_cold in this testbench; the closed-loop bench runs them at every corner.

With en low, nref is pulled to vss and vbp to vdd, so every leg is off whichever way it is steered, while dump stays 1.3 to 3.4 mV above vctrl (schematic, operating point of a copy of the isolation deck at 0.9 V and 125 °C, ss_hot to ff_cold). The isolation bench gives the droop of out in standby and the pump's restart at the wake (see the notes Isolation-switch bench and Pump restart after standby). The pump_offset bench before and after the hold was added is compared in the latter.
