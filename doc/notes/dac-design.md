# DAC unit array

The DAC array (`spice/dac_array.sp`) holds the pump output switches and the 32 unit cells that share the node out. Each unit is one NMOS sink (w = 8 µm, l = 4 µm) carrying 7.25 µA and a pair of low-Vt NMOS switches that steer it to out or to dump. A unit goes to out while win, wen and its own en are all high. Its gate logic (a NAND and two inverters) drives the out switch first and the dump switch one inverter later, so the sink never floats while it joins out.

The units are mirrored from ib (ib_dac) through a low-Vt PMOS mirror of ratio 2.9 into a diode of four unit devices, so each unit carries 0.725 of ib. A matched low-Vt PMOS source of 116 µA (eight fingers of w = 36 µm, l = 2 µm) goes to out while win is high and to dump otherwise. Its gate comes from a replica loop inside the block: two source fingers feed four replica units, and an amplifier (the same five-transistor stage as in the pump) holds their common drain at dump. The source is then exactly 16 units' worth of the same mirror, so the ratio tracks over corners and bias current, and only device mismatch is left.

With n units enabled, the net charge in one window is (16 − n) × 7.25 µA × 5 ns, so 36.25 fC for each unit. At DAC code 0 (16 units) the source and the units cancel, and what remains is the standing charge that sets the static phase error. One percent of imbalance is 5.8 fC, or 58 ps at N = 10.

The source's dump switch gate falls fast, rises slowly and comes one inverter ahead of its out switch gate, so the pair overlaps at each edge and the source's drain never floats. The out switch of the source turns on one inverter after those of the units. That delay appears at both window edges with opposite sign and cancels (see dac-window-edges.md).

The array has no enable of its own. In standby wen is low, so every unit and the source steer to dump and keep running, and cp_bias holds dump at vctrl. The units' out switches then have almost nothing across them (see the note Out droop in standby), and the array's net 116 µA comes from the dump hold amplifier.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V nominal |
| up, upb, dn, dnb | input | pump switch drives from the PFD |
| win | input | 5 ns window from the delay line |
| wen | input | window enable from the logic; low steers every unit and the source to dump (see the note DAC window gate) |
| en0 to en31 | input | unit enables from the logic, held through the window |
| ib | input | 10 µA sunk by the bias block (ib_dac), pin near 1.15 V |
| psrc, nsrc | input | up and down currents from cp_bias |
| dump | inout | idle node, held at vctrl by cp_bias |
| out | output | pump and DAC node, to the filter |

Instance line:

```
Xdac vdd vss up upb dn dnb win wen en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13
+ en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ ib_dac psrc nsrc dump out dac_array
```

## Results

The table below was made before the window gate and the pump switch drivers were added; the pulsed pump and DAC bench (see its note) gives the present block's figures at every corner. The figures come from the schematic in the pump and DAC testbench (a scratch deck, not part of the repository). vctrl is held on out by a voltage source, ref and div come from 50 MHz pulse sources with 100 ps edges through kit `buf_2` cells, with zero phase error, and win comes from a 5 ns pulse through a `buf_2`, centred on the ref edge. Each en comes from a `buf_2` and changes 10 ns after the window. The pump code is 9 (N = 10), and both ib pins are fed with 10 µA. The charge is the integral of the current into out over one 20 ns reference cycle, positive when it charges out, after three cycles of settling.

| Corner | vctrl (V) | Code 0 (fC) | Step 16 to 17 units (fC) | Code −16 (fC) | Code −8 (fC) | Code 8 (fC) | Code 16 (fC) | Slope (fC a code) | Largest deviation from a line (fC) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.5 | −0.6 | −35.5 | 560 | 280 | −279 | −558 | −35.0 | 1.2 |
| tt | 0.9 | 2.7 | −35.6 | 571 | 288 | −279 | −565 | −35.5 | 1.6 |
| tt | 1.3 | 5.3 | −35.8 | 575 | 291 | −276 | −565 | −35.6 | 2.8 |
| ss_hot | 0.5 | 1.5 | −35.0 | 559 | 280 | −274 | −552 | −34.7 | 1.5 |
| ss_hot | 0.9 | 4.7 | −35.2 | 569 | 286 | −275 | −555 | −35.1 | 1.3 |
| ss_hot | 1.3 | 7.4 | −35.0 | 571 | 288 | −273 | −553 | −35.1 | 0.8 |
| ff_cold | 0.5 | 0.6 | −33.9 | 564 | 283 | −279 | −559 | −35.1 | 1.2 |
| ff_cold | 0.9 | −0.8 | −34.3 | 574 | 290 | −280 | −572 | −35.8 | 3.9 |
| ff_cold | 1.3 | 3.3 | −35.9 | 582 | 294 | −280 | −574 | −36.1 | 3.4 |

The code 0 column includes the pump's own pulse pair at zero phase error, about −5.5 fC at tt. The remainder comes from the window edges (see dac-window-edges.md). The charge at code 0 divided by the pump current at N = 10 (about 109 µA) gives the static phase error before mismatch, −8 to +69 ps.

Eight mismatch samples at tt and vctrl 0.9 V (`mc_mm_switch` = 1, seeds 1 to 8) give a code 0 charge of −3.2, 5.4, −3.5, −0.1, 9.4, 3.8, 3.7 and 6.6 fC. The mean is 2.8 fC and the standard deviation 4.6 fC, which is 25 ± 42 ps at N = 10, with the worst sample at 86 ps. The spread is 0.8 % of the 580 fC that each side carries, close to the 1 % that the units were sized for.

Together with cp_bias the block draws 1.15 mW at tt with the pump at code 9 and vctrl at 0.9 V, above the 1.0 mW that the two blocks were given. The 90 µA standing sink on dump (see pump-dump-sink.md) accounts for 0.16 mW of it.
