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

No change has been made to the circuits or the logic yet. Either of the following removes the fault.

- Lengthen PUMP_CYCLES so that dump has recovered before the first comparison. At ss_hot and 1.3 V that takes about 35 reference cycles from the restart to the comparison, against about 17 now, and every wake grows by the same time.
- Hold dump at vctrl through standby, which also removes most of out's droop (see the note Out droop in standby) and leaves nothing to restart.

Starting bg from its working level instead of vdd would shorten the slew but not the charging of dump from ground.
