* Loop filter transfer and oscillator control input
.include spice/bias.sp
.include spice/refdelay.sp
.include spice/pfd.sp
.include spice/cp_bias.sp
.include spice/dac_array.sp
.include spice/filter.sp
.include spice/vco.sp
.include spice/pll_analog.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=trap
.csparam vsup = {vdd}

* supply and tie cells
Vdd vdd 0 {vdd}
Xtie_hi vdd 0 0 vdd vdd on sky130_fd_sc_hd__buf_2
Xtie_lo 0 0 0 vdd vdd off sky130_fd_sc_hd__buf_2

* Hold the pump side idle, with the detector clear and the reference low, the pump code and the
* unit enables at their levels in lock at N = 16. The bench writes this line again from the port
* list of pll_pump.
Xpump vdd 0 off off vctrl ib_vco ib_buf on on on on
+ on on on on on on on on on on on on on on on on
+ off off off off off off off off off off off off off off off off
+ on on on on off on off sample clk_ref lock_up lock_dn lock_win pll_pump
XPbuf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16

* Place the ring on vctrl, held stopped by en, behind a sense source. Only its control stage's
* gate sits on vctrl, and that stage's bias does not move with the ring's swing, so the stopped
* ring loads vctrl as the running one.
Vsense vctrl vring 0
Xvco vdd 0 vring off off off off off ib_vco outp outn vco

* Hold the filter's level through 1 GOhm and inject a test current at out
Vhold hold 0 0.9
Rhold vctrl hold 1e9
Iinject 0 xpump.out dc 0 ac 1

.control
set num_threads=1
echo "vctrl,f_hz,transfer_re,transfer_im,c_ring_f" > load.csv
foreach level 0.5 0.7 0.9 1.1 1.3
  alter vhold dc = $level
  ac lin 5 50meg 250meg
  let transfer = v(vctrl)
  let c = imag(i(vsense)/v(vctrl))/(2*pi*frequency)
  let k = 0
  while k < length(frequency)
    let f = real(frequency[k])
    let re = real(transfer[k])
    let im = imag(transfer[k])
    let ck = real(c[k])
    echo "$level,$&f,$&re,$&im,$&ck" >> load.csv
    let k = k + 1
  end
  destroy all
end
.endc
.end
