# Bias generator

The bias block (`spice/bias.sp`) is a self-biased bandgap current reference followed by a stage that scales its current by the ratio of two kinds of resistor. Each of the two core legs carries about 5 µA, the sum of a current that rises with temperature and one that falls:

- The rising part is set by XRP, an n+ diffusion resistor of about 15 kΩ (`res_generic_nd`, w = 2 µm, l = 250 µm). It carries the difference of the base-emitter voltages of XQ1 and of XQ2, which has eight times the emitter area.
- The falling part is set by XRA and XRB, two xhigh poly resistors of about 730 kΩ (`res_xhigh_po_0p35`), which carry the base-emitter voltage itself.

The PNPs are the kit's vertical devices (`pnp_05v5_W3p40L3p40`, XQ1 two of them, XQ2 sixteen).

No separate amplifier is used. The equal NMOS pair XN1 and XN2 holds ea and eb together, and the PMOS mirror XP1 and XP2 forces equal leg currents. XRB is 0.85 of XRA, which keeps the loop gain above one while the PNPs are still off (see *Bias reference resting with the PNPs off*). XPB is a cascode under XP2 whose gate sits on ea, so the drain of XP2 sits near vbn, which is where the drain of XP1 is. Both mirror halves then see the same drain voltage (see *Bias current moving with the supply*).

XP3 copies twice the leg current (10 µA) through the cascode XPC into XM1, a diode with the xhigh poly resistor XRX (about 40 kΩ) in its source. XM2 repeats the gate voltage over XRD, an n+ diffusion resistor of the same value at tt, so its current is the input scaled by XRX over XRD. Both drops are about 0.4 V at tt, well above the difference of the two gate voltages, so the current ratio follows the resistor ratio to within 0.2 % there. The diode XDX from sx to vdd is reverse biased in operation and carries a few picoamperes. It holds sx within about a diode drop of vdd, far below where the kit's xhigh poly model turns negative (see *Bias operating point with the ratio diode off*). The core current falls as one over a mix of the two resistors, and the ratio stage multiplies it by the poly and divides it by the diffusion, so most of the resistor spread cancels (see *Bias current over temperature and process*). Because the stage divides by the diffusion, whose resistance rises by 0.14 %/K while the xhigh poly is flat in the kit's models, the core carries a larger rising share than a plain reference would.

XPM and XPN pass the scaled current to the diode XB0 under the cascode XC0, whose drain voltages match those of the five output mirrors (l = 2 µm) and their cascodes (l = 1 µm). The gate of XPC comes from the narrow diode XPG fed by XNG, a copy of the cascode-gate diode XV1 (see *Bias output off at the cold corners*). The output cascode gate vcn comes from XV1 fed with 5 µA, which keeps the mirror drains near 0.2 V and leaves room for the pin to go down to 0.4 V.

vmid is half the supply, taken from an xhigh poly divider of about 580 kΩ and buffered by a push-pull source follower (XF1 to XF4), so the filter's out node can be charged or discharged through the preset switch in a few microseconds.

A weak stacked PMOS (XS1, XS5) pulls the kick node high at power-up, and XS3 then pushes current from the PMOS side of the core into the gate of the NMOS pair. XS2 holds the kick node low once ea has risen to where the PNPs conduct, so the kick stays on through the slow part of the start (see *Bias slow to start*).

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V nominal |
| en | input | high enables the block; low leaves every output without current |
| ib_cp, ib_dac, ib_dly, ib_vco, ib_buf | output | NMOS drain that sinks 10 µA from the consumer's diode-connected PMOS |
| vmid | output | vdd/2 from a push-pull follower, used only to preset the loop filter |

Instance line:

```
Xbias vdd vss bias_en ib_cp ib_dac ib_dly ib_vco ib_buf vmid bias
```

Terminate each ib pin in a diode-connected PMOS to vdd. The pin must stay at 0.4 V or above. Note that a standard-Vt PMOS diode with w = 2 µm and l = 1 µm sits at 0.33 V at the slow corner with 1.71 V and -40 °C, so use a low-Vt or a wider diode there. A deck solved at full supply can still settle with sx above vdd and nd at vdd, which puts every output current and the ring's frequency far off. Start such a deck from a supply ramp, or set nodesets on sx and nd near their working levels.

## Testbench

The bias bench (`benches/bias.sp`) ramps vdd from 0 V over 1 µs with en driven through a kit buffer, loads each output with a low-Vt PMOS diode (w = 2 µm, l = 1 µm) and 20 fF of wire, and loads vmid with 2.5 pF. It takes the currents at 25 µs, pulls en low from 30 to 40 µs, and reads the current again at 60 µs. A second copy of the block on a steady supply, with ib_vco held at 0.9 V, gives the .noise of that output current.

A second testbench, `benches/bias_op.sp` (bench `bias_op`), holds one copy alone on a supply that is at its full value from time 0, with en from a kit buffer tied high and the oscillator's own diode (low-Vt PMOS, w = 8 µm, l = 4 µm) on ib_vco, as in the oscillator and loop testbenches, and solves its DC operating point. The copy must stay alone in its deck, because the Newton path of an operating point depends on every device in the circuit, and with other copies present the block that parked sx at megavolts reached its intended state.

| Figure | Meaning |
|---|---|
| ib_cp_ua ... ib_buf_ua | output currents at 25 µs |
| supply_ua | supply current of the block and its five outputs |
| vmid_v | vmid at 25 µs |
| ramp_start_us | time from the start of the ramp until ib_vco reaches 8 µA |
| off_na | ib_vco with en low |
| en_start_us, restart_ua | time from en high until ib_vco reaches 8 µA, and the current at 60 µs |
| noise_10k_pa, noise_100k_pa, noise_1m_pa | output current noise of ib_vco in pA/√Hz |
| op_ib_cp_ua ... op_ib_buf_ua | output currents at the DC operating point (bias_op) |
| op_supply_ua | supply current of the block and its five outputs at the operating point (bias_op) |

Run it at a corner with `signoff sim signoff/pll.toml bias --corner tt`, and at a crossing with, for example, `--corner ss_hot --at temp=-40 --at vdd=1.71`. For the passive crossings (ss_hot with res and cap low, ff_cold with res and cap high), use a scratch configuration with its own corners that does not include the locked limits file.

## Results

Every figure below comes from the bias bench on the schematic (junction areas and estimated wire loads, no layout), run with `signoff sim` in a scratch configuration whose seven corners are the conditions of the table. The output current is ib_vco at 25 µs after the ramp, and the operating point is op_ib_vco_ua.

| Condition | Output current (µA) | Change from 10 µA | Operating point (µA) | Supply current (µA) | vmid (V) | Ramp start (µs) | en start (µs) |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 °C | 10.12 | +1.2 % | 10.11 | 116.5 | 0.894 | 3.75 | 4.09 |
| ss_hot (ss, 1.71 V, 125 °C, res and cap high) | 9.49 | -5.1 % | 9.49 | 111.3 | 0.848 | 2.27 | 2.29 |
| ff_cold (ff, 1.89 V, -40 °C, res and cap low) | 10.52 | +5.2 % | 10.51 | 121.1 | 0.922 | 4.76 | 4.06 |
| ss, 1.71 V, -40 °C, res and cap high | 9.52 | -4.8 % | 9.52 | 103.8 | 0.953 | 4.42 | 3.86 |
| ff, 1.71 V, 125 °C, res and cap low | 10.49 | +4.9 % | 10.49 | 129.0 | 0.745 | 2.28 | 1.10 |
| ss_hot with res and cap low | 10.76 | +7.6 % | 10.76 | 129.9 | 0.866 | 2.00 | 1.79 |
| ff_cold with res and cap high | 9.18 | -8.2 % | 9.17 | 102.7 | 0.908 | 6.02 | 5.36 |

The five outputs agree to within the printed digits at every condition. At tt the block draws 210 µW including the five output currents. With en low each output carries 0.2 nA or less, and after en returns high the current comes back to within 0.1 % of its value before. The DC operating point of the bias_op testbench lands on the running state at every condition, within 0.1 % of the ramped current, which the testbenches that start from an operating point rely on. With the new block in place, the vco bench at tt gives 306 to 1222 MHz with 63 % overlap, close to the figures under Results in *Fractional-N clock synthesizer for SKY130* (303 to 1221 MHz, 64 %).

Two combinations that the specification does not list fall just outside ±10 % in a scratch testbench on the schematic with the same models and loads: ff with res high at 1.71 V and -40 °C gives 8.93 µA (-10.7 %), and ss with res low at 1.89 V and -40 °C gives 11.16 µA (+11.5 %). Over -40 to 125 °C the current moves by less than 2 % at tt, and between 1.71 and 1.89 V by up to 3 % (most at ss with res high and 125 °C).

## Noise

Output current noise of ib_vco, from the .noise run of the bias bench (schematic, pA/√Hz):

| Condition | 10 kHz | 100 kHz | 1 MHz |
|---|---|---|---|
| tt | 14.1 | 7.95 | 5.10 |
| ss_hot | 12.4 | 7.61 | 4.59 |
| ff_cold | 15.9 | 8.28 | 5.37 |

The constant-gm reference that this block replaces gave 20.0, 9.02 and 5.94 pA/√Hz at tt in the same bench (22.2, 9.55 and 5.77 at ff_cold), so the noise that the ring's current floor and the pump copy is lower by 1 to 3 dB at tt.
