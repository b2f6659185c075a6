# Pump restart after standby

## Symptom

In the isolation bench's sequence run, dump is still 0.31 to 1.19 V below vctrl at the release, 240 ns after pump_en rises (PUMP_CYCLES = 8 and CONNECT_CYCLES = 4). It comes within 10 mV of vctrl only 449 to 571 ns after the restart at tt, 577 to 695 ns at ss_hot and 375 to 464 ns at ff_cold (schematic, `signoff sim signoff/pll.toml isolation --corner CORNER --at temp=125`, figures `wake_dump_L_mv` and `pump_restart_L_ns`). The detector's first comparison comes 80 to 100 ns after the release, 320 to 340 ns after the restart, so at every corner and level it meets a pump whose idle nodes have not recovered.

| Corner at 125 °C | Restart at 0.5 / 0.9 / 1.3 V (ns) | dump less vctrl at the release (mV) |
|---|---|---|
| tt | 449 / 478 / 571 | −385 / −717 / −1099 |
| ss_hot | 577 / 581 / 695 | −428 / −801 / −1191 |
| ff_cold | 375 / 387 / 464 | −313 / −492 / −848 |

## Cause

In standby the dump hold amplifier is off with its output gate (bg) pulled to vdd, and the DAC's sinks pull dump to ground (see the note Out droop in standby). At the restart the pump's bias and the up servo settle within about 100 ns, and vbp moves by about 1 mV at most over the 10 ns before the release. bg, however, must come down from vdd through the amplifier's 1 pF Miller capacitor on its small tail. In a copy of the deck at ss_hot and 0.9 V (schematic, not part of the repository) bg fell at about 2 V/µs, from 1.71 V to 1.33 V at the release and to its working level of about 1.2 V some 400 ns after the restart, and only then did the output device lift dump.

Until dump has recovered, psrc, nsrc and the sources of the idle units sit near dump, several hundred millivolts from out. The first pump pulses and DAC windows after the release then start by sharing charge between out and those nodes. The bench keeps the detector cleared, so it does not measure that charge, and a relock model whose pump restarts at once does not carry it either.

## Fix

dump is now held at vctrl through standby, because the dump hold amplifier keeps running while pump_en is low (see the note Out droop in standby). bg stays at its working level, and psrc, nsrc and the idle units' sources never leave vctrl, so nothing is left to recharge at the wake. At the restart, nref and the legs come up in about 100 ns as before, and the sinks, which start ahead of the servoed sources, pull dump down briefly while the amplifier takes up their current and that of the standing sink.

The isolation bench's sequence run at 125 °C, with the same PUMP_CYCLES = 8 and CONNECT_CYCLES = 4, gives these figures (schematic, `signoff sim signoff/pll.toml isolation --corner CORNER --at temp=125`, 84 s of CPU for the whole command at tt, 95 s at ss_hot and 94 s at ff_cold).

| Corner at 125 °C | Restart at 0.5 / 0.9 / 1.3 V (ns) | dump less vctrl at the release (mV) |
|---|---|---|
| tt | 114 / 92 / 93 | −0.7 / −1.2 / −2.8 |
| ss_hot | 127 / 91 / 112 | −1.7 / −2.4 / −0.2 |
| ff_cold | 100 / 87 / 80 | −0.1 / −0.7 / −1.6 |

dump is within 3 mV of vctrl at the release and has been within 10 mV of it from 80 to 127 ns after the restart, well ahead of the first comparison 320 to 340 ns after it. vbp moves by 0.35 mV at most over the 10 ns before the release. PUMP_CYCLES can therefore stay at 8.

The active pump is unchanged. The dump hold amplifier's tail carries the same 2.5 µA from its own diode, and the switch added in the nref mirror drops about 1 mV. The pump_offset bench (`signoff sim signoff/pll.toml pump_offset --corner CORNER`, schematic) gives the figures below, against the last CI run of the unchanged pump.

| Corner | Phase offset before / now (ps) | Charge at zero error before / now (fC) | Up slope before / now (fC/ps) | Down slope before / now (fC/ps) | CPU now (s) |
|---|---|---|---|---|---|
| tt | 11.6 / 11.1 | −1.268 / −1.211 | 0.10794 / 0.10811 | 0.11064 / 0.11060 | 140 |
| ss_hot | 11.1 / 15.4 | −1.126 / −1.565 | 0.10060 / 0.10076 | 0.10265 / 0.10219 | 135 |
| ff_cold | 7.3 / 8.0 | −0.846 / −0.927 | 0.11515 / 0.11503 | 0.11727 / 0.11698 | 147 |

The bench takes its zero-error charge from one cycle, whose charge scatters by a few tenths of a femtocoulomb with the time steps (see the note Pulsed charge through zero error). At ss_hot that cycle landed at −2.08 ps instead of +0.08 ps. The unchanged pump with the amplifier's new diode added and left unused moved the same figure from 11.1 to 12.1 ps (the same command at ss_hot on a scratch copy of the tree, schematic). To separate the scatter from the circuit, a copy of the bench's deck at ss_hot with five zero-error cycles among steps of ±5 to ±1000 ps was run in ngspice on both pumps (schematic, not part of the repository, 141 s and 157 s of CPU). It gives −1.119 fC at zero error and 11.0 ps before, and −1.185 fC and 11.7 ps now, with both slopes within 0.3 %. dump followed the same course in every cycle of the two runs within 0.1 mV.

## Relock with the hold

model_relock takes its droop and its control voltage at the release from the isolation deck, so it runs with the held dump as soon as the deck does. At 125 °C it gives the figures below (model, fitted from the schematic at the corner, `signoff sim signoff/pll.toml model_relock --corner CORNER --at temp=125`, 12.4 to 13.2 min of ngspice CPU a corner). The ss_hot row before the hold comes from the same command on a scratch copy of the tree with the committed pump (11.7 min of CPU).

| Corner at 125 °C | Largest Δφ (µs) | Δφ near 0 (µs) | Remainder near +0.5 (µs) | Remainder near −0.5 (µs) | wake vctrl from the deck (mV) |
|---|---|---|---|---|---|
| tt | 1.368 | 1.368 | 1.328 | 1.288 | −1.76 |
| ss_hot | 1.368 | 1.248 | 1.648 | 1.308 | −2.04 |
| ss_hot, before the hold | 1.388 | 1.328 | 1.248 | 1.228 | −3.12 |
| ff_cold | 1.448 | 1.428 | 1.308 | 1.388 | −1.70 |

At ss_hot the wake with the remainder near +0.5 now takes 1.648 µs, above the specification's 1.5 µs, although the control voltage at the release is 1.1 mV closer to the locked level than before. Its cause has not been traced. The same case took 1.248 µs with the larger droop, so its time does not follow the size of the droop, and the relock's margin at ss_hot is thinner than the other cases suggest.
