# Bias current over temperature and process

The constant-gm reference that the block used before gave a current that rose with temperature, because the mobility falls, and that followed the square of the resistor's spread. At the three corners of the specification the process and temperature shifts partly cancelled (ss is hot, ff is cold), but at the crossings they added up. The bandgap current reference with a resistor ratio stage described in *Bias generator* replaces it.

Output current from the bias bench on the schematic, before and after (the new block as described in *Bias generator*, with the clamp diode of *Bias operating point with the ratio diode off*):

| Condition | Constant-gm (µA) | New block (µA) | Change from 10 µA |
|---|---|---|---|
| tt, 1.8 V, 27 °C | 9.99 | 10.12 | +1.2 % |
| ss_hot | 10.69 | 9.49 | -5.1 % |
| ff_cold | 10.01 | 10.52 | +5.2 % |
| ss, 1.71 V, -40 °C, res and cap high | 7.07 | 9.52 | -4.8 % |
| ff, 1.71 V, 125 °C, res and cap low | 14.64 | 10.49 | +4.9 % |
| ss_hot with res and cap low | | 10.76 | +7.6 % |
| ff_cold with res and cap high | | 9.18 | -8.2 % |

Every output now stays within ±10 % of 10 µA at every corner and crossing of the specification.

## Resistor spread

In the kit's models that signoff loads (`libs.tech/combined`), the resistors used here move as follows between the res settings:

| Resistor | res high | res low | Temperature coefficient |
|---|---|---|---|
| `res_generic_nd`, w = 2 µm | +8 % | -12 % at ss, -8 % at ff | +0.14 %/K |
| `res_xhigh_po_0p35` | +15 % | -15 % | flat |
| `res_high_po_0p35` | +10 % | -17 % at ss, -12 % at ff | +0.05 %/K |

Any reference whose current is a voltage divided by one kind of resistor carries that resistor's spread, about ±12 % or more here, so a better temperature balance alone can't reach ±10 %. A first version without the ratio stage (core resistors n+ diffusion and xhigh poly, as now) stayed within -12.7 % and +12.9 % at the same conditions and no closer.

The ratio stage multiplies the core current by an xhigh resistor and divides it by an n+ diffusion resistor. The core current goes as one over a mix of the two, so the output goes roughly as the xhigh resistor over the square of the diffusion, and their common spread cancels. What remains is the difference between the two kinds, mostly the n+ diffusion's dependence on the transistor corner (it moves further at ss than at ff), which is why the two corners with res low and res high at opposite process ends are the worst.

Note that the models under `libs.tech/ngspice` give the xhigh poly a spread of only ±8 % and a temperature coefficient of -0.15 %/K, so a design tuned on them is off by several percent in signoff's runs (see *Bias tuned on the wrong model set*).
