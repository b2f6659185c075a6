# Range at the corner crossings

The floor of the ring current is a copy of the bias block's output, so the ring frequency follows that current at every corner. Range at the crossings therefore comes from the band bank, which spans a factor of about 5.3 at tt in equal steps of about 10 %, while each band spans about 19 %.

## Failure with the first gentle control stage

The first version of the gentle control stage used a 22 kΩ high-poly resistor on XNvi, a tail ratio of 14 and band steps of 11 %. It gave 0.185 × f per volt at tt. At ff with 1.71 V and 125 °C, run with the constant-gm reference that the bias block then used, the bands were only 7.5 % to 9.2 % wide and the least overlap was -21.8 % (vco bench, schematic), although the range (446 to 2168 MHz) was covered.

The cause is that the gain as a share of f falls wherever the floor grows against the control current. At that crossing the control stage was weak against the floor, the gain fell to about 0.11 × f per volt, and the bands no longer reached each other.

Four changes mended it together: the gain at tt was raised to about 0.23 × f per volt, XRvi became xhigh poly, the ratio of XPtd to XPtail went to 7, and the steps went down to 10 %. With the same reference, the least overlap at that crossing became 26.9 % and the lowest frequency 476 MHz. The final ring differs from that version only in the floor ratio and XRvi (for 0.22 at tt) and in the length of XNfx and XNfs.

## Results

All figures come from the vco testbench on the schematic. The two temperature crossings were run with `signoff sim signoff/pll.toml vco --corner ss_hot --at temp=-40 --at vdd=1.71` and `--corner ff_cold --at temp=125 --at vdd=1.71`. The two passive crossings (ss_hot with res and cap low, ff_cold with res and cap high) were run from a scratch configuration with those corners, which does not include the locked limits file.

With the bias block in its bandgap form with the resistor ratio stage:

| Run | fmin (MHz) | fmax (MHz) | Least overlap | Band for 800 MHz | vctrl (V) | KVCO / f (1/V) | Ring power (mW) | Pushing (MHz/V) | ib (µA) |
|---|---|---|---|---|---|---|---|---|---|
| ss, 1.71 V, -40 °C, res and cap high | 194.2 | 1186.4 | 18.3 % | 12 | 1.113 | 0.179 | 2.14 | 236.0 | |
| ff, 1.71 V, 125 °C, res and cap low | 373.5 | 1663.4 | 46.1 % | 7 | 1.027 | 0.204 | 2.57 | 150.8 | |
| ss_hot with res and cap low | 473.8 | 1813.6 | -22.9 % | 5 | 1.134 | 0.092 | 3.74 | 124.3 | 20.5 |
| ff_cold with res and cap high | 218.6 | 1461.5 | 30.6 % | 11 | 0.917 | 0.242 | 2.33 | 194.1 | |

The row of ss_hot with res and cap low first missed the overlap. At that crossing the DC operating point of the testbench put 20.5 µA on ib_vco (10.1 µA at tt in the same testbench), while the bias bench, which starts the block from a supply ramp, gave 10.76 µA there. With the floor at twice its current, the gain fell to 0.09 × f per volt and the bands stopped overlapping. The cause was a false operating point of the bias block's ratio stage, which a clamp diode now prevents (see *Bias operating point with the ratio diode off*). With that fix the same crossing gives 339.99 to 1460.5 MHz, 46.2 % overlap, band 8 at 1.104 V for 800 MHz, 161.9 MHz/V (0.202 × f per volt), 2.62 mW and 163.1 MHz/V of pushing, on the schematic (`signoff sim` of the vco bench from the scratch configuration of the passive crossings).

With the first version of the bandgap reference, before its resistor ratio stage, the same four crossings gave:

| Run | fmin (MHz) | fmax (MHz) | Least overlap | Band for 800 MHz | vctrl (V) | KVCO / f (1/V) | Ring power (mW) | Pushing (MHz/V) |
|---|---|---|---|---|---|---|---|---|
| ss, 1.71 V, -40 °C, res and cap high | 183.8 | 1139.2 | 24.9 % | 13 | 0.741 | 0.218 | 1.91 | 88.8 |
| ff, 1.71 V, 125 °C, res and cap low | 388.0 | 1707.1 | 42.1 % | 7 | 0.868 | 0.196 | 2.58 | 128.2 |
| ss_hot with res and cap low | 347.5 | 1482.6 | 44.4 % | 8 | 1.017 | 0.199 | 2.62 | 135.6 |
| ff_cold with res and cap high | 209.4 | 1418.4 | 34.3 % | 11 | 1.052 | 0.253 | 2.34 | 126.8 |

The bank must also hold the spread of the constant-gm reference (-30 % at the slow and cold crossing and +46 % at the fast and hot one, see Bias current over temperature and process). To check that, the two temperature crossings were run with the ring's ib pin fed from a fixed sink in the testbench (scratch copies of the testbench, not part of the repository) of 7.0 µA and 14.6 µA:

| Run | Sink at ib | fmin (MHz) | fmax (MHz) | Least overlap | Band for 800 MHz | vctrl (V) | KVCO / f (1/V) |
|---|---|---|---|---|---|---|---|
| ss, 1.71 V, -40 °C, res and cap high | 7.0 µA | 148.4 | 978.4 | 44.3 % | 14 | 0.979 | 0.262 |
| ff, 1.71 V, 125 °C, res and cap low | 14.6 µA | 453.2 | 1903.0 | 23.6 % | 5 | 1.175 | 0.146 |

Both rows hold with 9 % or more of margin at the range ends. The same scratch testbench with a fixed 10 µA sink gives 13.2 % of overlap at the slow and cold crossing, the smallest margin met, because the gain there is lowest (0.18 × f per volt). Note that the gain as a share of f moves with the floor current, from 0.146 to 0.262 between these two cases, so the loop filter must be checked at the crossings with the reference that is actually used.
