# DAC window gate

The DAC array has a window gate input, `wen`, next to `win`. While wen is high the array behaves as before. While wen is low every unit and the 16-unit source steer to dump whatever win and the enables do, so nothing reaches out. The sequencer holds wen low whenever the detector's clear is high (band search, standby and start-up), which is the case "detector and DAC idle" of the operating modes guide.

## Design

The window's own path is left as it was, because the standing charge at code 0 comes from the timing of the window edges in the units against the source (see the note on the standing charge from the window edges).

- The source's window NAND already had a second, always-on input that matched the units' enable input. That input is now wen, so the source's NAND is the same circuit as before with its spare input used.
- Each unit's enable passes to its window NAND through a pass gate that wen opens, and a pull-down holds the NAND input low while wen is low. The enables are static through the window, so the gate adds no delay to any window edge. One inverter in the array makes the complement of wen for the 32 pass gates.

The logic's sequencers drive `window_off`, which is high while the window is gated, so the analog input is its complement through a kit inverter. A testbench that holds the detector with a clear pulse drives wen from the complement of the same source, and a testbench whose detector is always released ties wen high.

| Port | Direction | Description |
|---|---|---|
| wen | input | high lets the window reach the units and the source, low steers every unit and the source to dump |

The port follows `win` in `dac_array`, and follows `clear` in `pll_pump` and `pll_analog`:

```
Xdac vdd vss up upb dn dnb win wen en0 en1 ... en31 ib_dac psrc nsrc dump out dac_array
Xpump vdd vss ref_in clk_div vctrl ib_vco ib_buf code0 code1 code2 code3 en0 ... en31
+ bias_en pump_en clear wen iso isob preset pll_pump
```

## Results

The figures come from the schematic at tt, in a scratch testbench (not part of the repository) with the bias, delay line, detector, pump at code 9 and the DAC array, out held at 0.9 V by a voltage source, the reference through 50 Ω and a kit buffer, and each enable from a kit buffer. The charge is the integral of the current into out over one reference cycle.

| Case | Charge a cycle (fC) |
|---|---|
| wen low, clear high, enables stepped through 16, 32, 0, 16 and 16 units (the other half) | −0.0002 to −0.0073 |
| wen high, 16 units (code 0) | 4.95 (4.87 without the gate) |
| wen high, 32 units (code 16) | −601.2 (−601.2 without the gate) |
| wen high, no unit (code −16) | 608.4 (608.6 without the gate) |

With wen high the gated array gives the charges of the array without the gate within 0.4 fC in every cycle of the same stimulus, which is the scatter between cycles of that testbench. The refdelay bench at tt gives the same window (5.014 ns), delay (2.615 ns) and centre error (112 ps) with and without the gate.

The pulsed pump and DAC bench ends each level of out with two cycles at clear high and wen low, with all 32 units and then none enabled. No such cycle takes more than 0.15 fC at tt, 0.24 fC at ss_hot and 0.10 fC at ff_cold, with out at 0.5, 0.9 and 1.3 V (schematic, `signoff sim signoff/pll.toml pumpdac --corner CORNER`).

The gate adds 98 devices to the array, three for each unit and one inverter.
