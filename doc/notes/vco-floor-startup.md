# Start-up of the filtered floor

The gate of XNfs, which sets the ring's current floor, sits behind an 11 MΩ resistor and about 12 pF, a time constant near 125 µs. While en is low, XNby shorts the resistor, so the gate follows the diode XNfx as the bias block starts. When en rises, XNby opens and the gate holds the level it already has, so the ring starts at its working current.

## Checks

The runs below are transients of the vco testbench's circuit on the schematic at tt, band 10 and vctrl 0.876 V (the 800 MHz point), with vdd ramped from 0 V over 1 µs and the run started from zero (uic). The reference is the same point started from the DC operating point on a steady supply. The bias block was the first version of the bandgap reference, before its resistor ratio stage. These are scratch decks, not part of the repository.

| Run | en rises at | Gate of XNfs when en rises | Frequency after en |
|---|---|---|---|
| Steady supply, from the operating point | 5 µs | 0.986 V (diode 0.986 V) | 798.8 MHz (20 to 40 ns), 799.2 MHz (120 to 140 ns) |
| Ramp, with XNby | 5 µs | 0.984 V (diode 0.986 V) | 799.2 MHz (20 to 40 ns), 798.7 MHz (120 to 140 ns) |
| Ramp, XNby removed | 5 µs | 0.026 V (diode 0.986 V) | 141 MHz (5 to 25 ns), 129 MHz (20 to 40 ns) |
| Ramp, with XNby, en early | 1.5 µs | 0.43 V (diode 0.47 V) | 139 MHz (5 to 25 ns), 131 MHz (20 to 40 ns) |

With the bypass, the gate follows the diode while the bias block starts (within 32 mV at 3 µs and 1.8 mV at 5 µs), and the ring runs within 0.1 % of the steady run from its first cycles. Without the bypass, the gate would take about half a millisecond to reach its level, and the ring would run at a sixth of its frequency until then.

## Rule for the enable

en must stay low until the bias block's current is up. If en rises earlier, XNby opens while the diode is still rising, the gate keeps about the level it had when en rose (0.43 V, and 0.46 V 100 ns later, in the early run above), and the ring runs slow for the filter's time constant. The bias bench gives the start time of the bias block (2.55 µs at tt after a 1 µs supply ramp, 3.31 µs at ff_cold with res and cap high). At tt the gate is within 2 mV of its level 5 µs after the start of the ramp, so hold en low for at least 5 µs after the bias block's enable or the supply, and longer at the slow-starting corners. In standby en is low, so XNby holds the gate at its level and the ring restarts on wake at its working current.

The testbenches that start from the DC operating point (the vco bench and the loop benches) see the gate at its working level from the start, because the resistor carries no DC current.
