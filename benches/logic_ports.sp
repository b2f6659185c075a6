* Delay of the analog top's outputs to the logic
.include spice/bias.sp
.include spice/refdelay.sp
.include spice/pfd.sp
.include spice/cp_bias.sp
.include spice/dac_array.sp
.include spice/filter.sp
.include spice/pll_analog.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=trap klu
.csparam vsup = {vdd}

* supplies, the IP apart from the bench's drivers
Vip vdd 0 {vdd}
Vbench vbench 0 {vdd}

* reference through a 50 ohm source and a kit buffer
Vref ref_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
Rref ref_src ref_drv 50
Xref_buf ref_drv 0 0 vbench vbench ref_in sky130_fd_sc_hd__buf_2

* Divider edges about 1.5 ns before the comparison in the first two cycles and after it in the third, so
* that dn and then up give a pulse of that width
Vdiv div_src 0 pwl(0 0 11n 0 11.1n {vdd} 16n {vdd} 16.1n 0 31n 0 31.1n {vdd} 36n {vdd} 36.1n 0
+ 54n 0 54.1n {vdd} 59n {vdd} 59.1n 0)
Rdiv div_src div_drv 50
Xdiv_buf div_drv 0 0 vbench vbench clk_div sky130_fd_sc_hd__buf_2

* tie cells, the logic's outputs at their levels in lock at N = 10 with the detector released
Xtie_bias vdd 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
Xtie_wen vdd 0 0 vdd vdd wen sky130_fd_sc_hd__buf_2
Xtie_hi vdd 0 0 vdd vdd on sky130_fd_sc_hd__buf_2
Xtie_lo 0 0 0 vdd vdd off sky130_fd_sc_hd__buf_2
.nodeset v(bias_en)={vdd} v(wen)={vdd} v(on)={vdd} v(off)=0

* pump side on transistors
Xpump vdd 0 ref_in clk_div vctrl ib_vco ib_buf on off off on
+ on on on on on on on on on on on on on on on on
+ off off off off off off off off off off off off off off off off
+ bias_en on off wen off on off sample clk_ref lock_up lock_dn lock_win pll_pump

* Load vctrl with the ring's control input and end the ring's bias current in a copy of its mirror input
Cring vctrl 0 31f
XPvco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XPbuf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xsample_load sample 0 0 vdd vdd sample_logic sky130_fd_sc_hd__inv_1

* filter at mid-window
.ic v(vctrl)=0.9 v(xpump.out)=0.9 v(xpump.xfilter.c1top)=0.9 v(xpump.xfilter.zero)=0.9

.control
set num_threads=1
tran 10p 62n 0 20p
let half = vsup/2

* Edges of the second reference cycle, dn's pulse in the second and up's in the third
meas tran ref_rise when v(xpump.ref_pfd)=$&half rise=2
meas tran clk_rise when v(clk_ref)=$&half rise=2
meas tran ref_fall when v(xpump.ref_pfd)=$&half fall=2
meas tran clk_fall when v(clk_ref)=$&half fall=2
meas tran win_rise when v(xpump.win)=$&half rise=2
meas tran port_win_rise when v(lock_win)=$&half rise=2
meas tran win_fall when v(xpump.win)=$&half fall=2
meas tran port_win_fall when v(lock_win)=$&half fall=2
meas tran up_rise when v(xpump.up)=$&half rise=1 from=50n to=62n
meas tran port_up_rise when v(lock_up)=$&half rise=1 from=50n to=62n
meas tran up_fall when v(xpump.up)=$&half fall=1 from=50n to=62n
meas tran port_up_fall when v(lock_up)=$&half fall=1 from=50n to=62n
meas tran dn_rise when v(xpump.dn)=$&half rise=1 from=30n to=50n
meas tran port_dn_rise when v(lock_dn)=$&half rise=1 from=30n to=50n
meas tran dn_fall when v(xpump.dn)=$&half fall=1 from=30n to=50n
meas tran port_dn_fall when v(lock_dn)=$&half fall=1 from=30n to=50n
let up_width = (up_fall - up_rise) * 1e9
let dn_width = (dn_fall - dn_rise) * 1e9
echo "up pulse $&up_width ns, dn pulse $&dn_width ns"

let ref_rise_ps = (clk_rise - ref_rise) * 1e12
let ref_fall_ps = (clk_fall - ref_fall) * 1e12
let win_rise_ps = (port_win_rise - win_rise) * 1e12
let win_fall_ps = (port_win_fall - win_fall) * 1e12
let up_rise_ps = (port_up_rise - up_rise) * 1e12
let up_fall_ps = (port_up_fall - up_fall) * 1e12
let dn_rise_ps = (port_dn_rise - dn_rise) * 1e12
let dn_fall_ps = (port_dn_fall - dn_fall) * 1e12
echo port_clk_ref_rise_ps = $&ref_rise_ps
echo port_clk_ref_fall_ps = $&ref_fall_ps
echo port_lock_win_rise_ps = $&win_rise_ps
echo port_lock_win_fall_ps = $&win_fall_ps
echo port_lock_up_rise_ps = $&up_rise_ps
echo port_lock_up_fall_ps = $&up_fall_ps
echo port_lock_dn_rise_ps = $&dn_rise_ps
echo port_lock_dn_fall_ps = $&dn_fall_ps
.endc
.end
