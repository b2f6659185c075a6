# Output buffer

The output buffer (`spice/outbuf.sp`) turns the oscillator's outp and outn into one clock for the 0.5 pF clock tree. Each input drives a small inverter (about 3 fF of gate load), and a weak cross-coupled pair between the two inverter outputs pulls their edges together, so both ring phases set the output edge. The an side goes through a NAND with en, and three inverters with a taper of 4 (2/4, 8/16 and 32/64 µm) drive the tree. The ap side drives an identical NAND whose output is left open, so outp and outn see the same load.

With en low the NAND output is high and clk_out is held low. The buffer then draws only leakage.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V nominal |
| inp, inn | input | complementary clocks from the oscillator |
| en | input | high passes the clock; low holds clk_out low |
| clk_out | output | clock in phase with inp, into the 0.5 pF tree load |

Instance line:

```
Xoutbuf vdd vss outp outn en clk_out outbuf
```

## Results

The figures come from a scratch transient testbench of the schematic at tt (1.8 V, 27 °C) with the bias block and the oscillator at band 13 and vctrl 0.803 V (797 MHz), clk_out loaded with 0.5 pF.

| Quantity | Value |
|---|---|
| Supply power at 797 MHz | 2.09 mW |
| Rise time, 10 % to 90 % | 109 ps |
| Duty cycle | 51.0 % |
| Delay from outp to clk_out | 222 ps |
| Supply current with en low | 21 nA, clk_out at 0 V |
