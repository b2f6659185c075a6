* Divider latency: its output edge after the oscillator edge that ends a count
.include spice/divider.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=trap klu

* 650 MHz, ratio 13, the middle of the range
.param tper = 1.5385n
.csparam tper = {tper}

Vdd vdd 0 {vdd}
Vss vss 0 0

* differential clock through kit inverters, as the ring's outputs reach the divider with real edges
Vsrcn srcn 0 pulse({vdd} 0 0 100p 100p {tper/2-100p} {tper})
Vsrcp srcp 0 pulse(0 {vdd} 0 100p 100p {tper/2-100p} {tper})
Xinp srcn vss vss vdd vdd clkp sky130_fd_sc_hd__inv_1
Xinn srcp vss vss vdd vdd clkn sky130_fd_sc_hd__inv_1

* reset released after two clock periods, through a kit buffer
Vrst rsrc 0 pwl(0 0 {2.5*tper} 0 {2.5*tper+100p} {vdd})
Xbrst rsrc vss vss vdd vdd rstb sky130_fd_sc_hd__buf_2

* ratio 13 from tie cells, as the logic's flops hold it in a locked cycle
Xtie_hi vdd vss vss vdd vdd one sky130_fd_sc_hd__buf_2
Xtie_lo vss vss vss vdd vdd zero sky130_fd_sc_hd__buf_2

Xdut vdd vss clkp clkn one zero one one zero rstb out divider
* detector input and wire, and the logic's clock buffer, as in the loop
Cpfd out vss 15f
Xbclk out vss vss vdd vdd clkdiv sky130_fd_sc_hd__buf_2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
let tstep = tper/25
let tstop = 45*tper
tran $&tstep $&tstop 0 $&tstep
wrdata divider_latency.txt v(clkp) v(out)
.endc
.end
