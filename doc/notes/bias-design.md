# Bias generator

The bias block (`spice/bias.sp`) is a constant-gm reference. XN2 is four times XN1 and carries a high-resistance poly resistor (XR1, `res_high_po_0p35`, l = 6.2 µm) in its source, so the loop settles where the gm of XN1 is set by that resistor and the branch current is about 10 µA. The PMOS mirrors of the core are low-Vt devices with l = 2 µm, because standard-Vt PMOS need more than 1.3 V of gate drive at 10 µA at the slow corner and -40 °C.

The reference current is copied once more into a cascoded diode (XC0, XB0) whose drain voltages match those of the five outputs. Each output is an NMOS mirror (l = 2 µm) under a cascode (l = 1 µm). The cascode gate comes from a weak diode (XV1) fed with 5 µA, which keeps the mirror drains near 0.15 V and leaves room for the pin to go down to 0.4 V.

vmid is half the supply. It is taken from an xhigh poly divider of about 580 kΩ and buffered by a push-pull source follower (XF1 to XF4), so the filter's out node can be charged or discharged through the preset switch in a few microseconds.

A weak stacked PMOS (XS1, XS5) pulls the kick node high at power-up, and XS3 then pushes current from the PMOS diode into the NMOS diode. Once the core runs, XS2 holds the kick node near ground.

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

Terminate each ib pin in a diode-connected PMOS to vdd. The pin must stay at 0.4 V or above. Note that a standard-Vt PMOS diode with w = 2 µm and l = 1 µm sits at 0.33 V at the slow corner with 1.71 V and -40 °C, so use a low-Vt or a wider diode there.

## Results

The figures come from transient and DC testbenches of the schematic (scratch decks, not part of the repository). Each run ramps vdd from 0 V over 1 µs with en tied to vdd, loads the outputs with PMOS diodes and vmid with the filter's preset load (2.5 pF, and 7 kΩ in series with 120 pF).

| Corner | Output current (µA) | Spread over pin 0.4 V to vdd - 0.3 V | vmid (V) | Supply current without outputs (µA) |
|---|---|---|---|---|
| tt, 1.8 V, 27 °C | 9.96 | 0.76 % | 0.895 | 51.6 |
| ss, 1.71 V, 125 °C | 10.67 | 0.80 % | 0.848 | 54.1 |
| ff, 1.89 V, -40 °C | 9.98 | 0.84 % | 0.924 | 52.9 |
| ss, 1.71 V, -40 °C | 7.05 | 0.66 % | 0.946 | 36.0 |
| ff, 1.71 V, 125 °C | 14.60 | 0.91 % | 0.754 | 74.7 |

At tt the block draws 93 µW from its own supply and 183 µW including the five output currents. Every output carries 5 µA within 1.0 µs of the start of the ramp at all five conditions, so the reference starts while vdd is still rising. With en low (driven through a kit buffer), the block and the filter draw less than 20 nA together and each output carries about 1 nA or less. After en returns high, the currents come back to the same values. With a 100 µs supply ramp the reference also starts (checked at ss and ff with -40 °C). At tt the output current changes by about 2 % per 100 mV of supply.

Through the filter's preset switch, the out node reaches 0.8 V 2.4 µs after the start of the ramp at tt (4.8 µs at ss, 1.71 V, 125 °C).

The output current rises with temperature, which is inherent to a constant-gm reference. At the three corners of the specification it stays within -1 % and +7 % of 10 µA. At the two crossings it moves by -30 % and +46 %, outside the ±25 % that the consumers were given (see bias-temperature.md).
