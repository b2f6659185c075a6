# Phase-frequency detector

The PFD (`spice/pfd.sp`) is a tri-state detector built from two dynamic edge-capture cells and a delayed reset. Each cell precharges a node while its input is low and pulls a second node low on the input's rising edge, which raises that side's output (up for ref, dn for div). When both sides are high, a NAND and three inverters assert the reset after about 300 ps at tt. Both outputs then stay high for the same reset time, so a phase error of a few picoseconds still gives a full pulse on each side and the detector has no dead zone. A weak keeper on each evaluated node holds it between edges at 125 °C.

Each output pair is buffered for the pump switches in the DAC array. up comes from two inverters and upb from a pass gate and one inverter, so the pair crosses within a few picoseconds. The same holds for dn and dnb. Evaluation devices and buffers use nfet_01v8_lvt for fast edges. The PMOS devices are standard-vt because pfet_01v8_lvt has no model below 0.35 µm length.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V nominal |
| ref | input | reference edge (ref_pfd from the delay line) |
| div | input | divider output |
| up, upb | output | high (low) while ref leads, and for the reset time at every comparison |
| dn, dnb | output | high (low) while div leads, and for the reset time at every comparison |

Instance line:

```
Xpfd vdd vss ref_pfd div_out clear up upb dn dnb pfd
```

## Results

The figures come from the schematic in the pump and DAC testbench (a scratch deck, not part of the repository). ref and div come from 50 MHz pulse sources with 100 ps edges through kit `buf_2` cells, with zero phase error, and the outputs drive the pump switches of `dac_array`. Widths are taken at vdd/2 on the fourth cycle.

| Corner | up width (ps) | dn width (ps) | dn rise minus up rise (ps) | Supply power (µW) |
|---|---|---|---|---|
| tt, 1.8 V, 27 °C | 314 | 316 | −2.8 | 31 |
| ss, 1.71 V, 125 °C | 420 | 422 | −3.6 | 29 |
| ff, 1.89 V, −40 °C | 249 | 250 | −2.1 | 34 |

The widths are taken with vctrl at 0.9 V and change by less than 2 ps over 0.5 to 1.3 V. The supply power includes the output buffers driving the pump switches and their wires. The width is set by gate delays, so it moves with the corner. At ss_hot it is 420 ps, above the 250 ps target, which costs a little pump noise and nothing in accuracy (see pfd-reset-width.md).
