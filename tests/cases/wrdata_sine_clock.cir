wrdata sine and clock case
* Run from tests/cases with ngspice -b wrdata_sine_clock.cir to remake wrdata_sine_clock.txt.

* sources
vsin a 0 sin(0.9 0.9 50meg)
vclk clk 0 pulse(0 1.8 2n 100p 100p 6n 20n)
rclk clk 0 10k

* supply drawing 1 mA
vdd vdd 0 1.8
rload vdd 0 1.8k

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 40n 0 1n
wrdata wrdata_sine_clock.txt v(a) v(clk) i(vdd)
.endc
.end
