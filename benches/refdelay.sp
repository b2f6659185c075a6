* Reference delay line window and delay
.include spice/bias.sp
.include spice/refdelay.sp
.include spice/pfd.sp
.include spice/cp_bias.sp
.include spice/dac_array.sp

* KLU is left out, because at ff_cold its first operating-point iterations overflow a resistor expression in the bias block.
.option method=trap

.param tref=20n
.param tfirst=5n

* supplies: the line alone on vdly, so that its power can be read
Vdly vdly 0 {vdd}
Vip vdd 0 {vdd}
Vss vss 0 0

* reference through a 50 ohm source and a kit buffer
Vref ref_src 0 pulse(0 {vdd} {tfirst} 100p 100p {tref/2-100p} {tref})
Rref ref_src ref_drv 50
Xref_buf ref_drv vss vss vdd vdd ref_in sky130_fd_sc_hd__buf_2

* divider edge at the nominal comparison, 2.5 ns after the reference, driven like the reference
Vdiv div_src 0 pulse(0 {vdd} {tfirst+2.5n} 100p 100p {tref/2-100p} {tref})
Rdiv div_src div_drv 50
Xdiv_buf div_drv vss vss vdd vdd div sky130_fd_sc_hd__buf_2

* tie cells
* The bias enable and wen each have their own, as in the analog top. On one shared tie cell the
* units' pass gates and pull-downs held that net at 0.84 V at ff, 1.71 V and 125 C, with the bias off.
Xtie_bias vdd vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_2
Xtie_wen vdd vss vss vdd vdd wen sky130_fd_sc_hd__buf_2
Xtie_hi vdd vss vss vdd vdd on sky130_fd_sc_hd__buf_2
Xtie_lo vss vss vss vdd vdd off sky130_fd_sc_hd__buf_2

* start the enables at their logic levels
.nodeset v(bias_en)={vdd} v(wen)={vdd} v(on)={vdd} v(off)=0

* bias and delay line
Xbias vdd vss bias_en ib_cp ib_dac ib_dly ib_vco ib_buf vmid bias
Xdut vdly vss ref_in ib_dly ref_pfd win refdelay

* other bias outputs, ended as their users end them
XPvco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XPbuf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
Cvmid vmid vss 2.5p $ filter preset

* detector on ref_pfd, DAC array on win at code 0 with out held at 0.9 V, pump at code 9
Xpfd vdd vss ref_pfd div off up upb dn dnb pfd
Xcp vdd vss ib_cp on on off off on vctrl psrc nsrc dump cp_bias
Xdac vdd vss up upb dn dnb win wen
+ on on on on on on on on on on on on on on on on
+ off off off off off off off off off off off off off off off off
+ ib_dac psrc nsrc dump vctrl dac_array
Vctrl vctrl 0 0.9

* wire loads as in the analog top
Cw_win win vss 20f
Cw_ref ref_pfd vss 10f

* route and kit buffers to the logic and their loads, as in the analog top
Rw_clk_ref ref_pfd clk_ref 100
Xlb_up up vss vss vdd vdd lock_up sky130_fd_sc_hd__buf_2
Xlb_dn dn vss vss vdd vdd lock_dn sky130_fd_sc_hd__buf_2
Xlb_win win vss vss vdd vdd lock_win sky130_fd_sc_hd__buf_2
Cl_ref clk_ref vss 37.4f
Cl_up lock_up vss 34f
Cl_dn lock_dn vss 34f
Cl_win lock_win vss 37.2f

.control
set num_threads=1
tran 10p 100n 0 20p

* edges of reference cycles 2 to 5, each measure under its own name
let half = v(vdly)[0]/2
meas tran ref2 when v(ref_in)=$&half rise=2
meas tran pfd2 when v(ref_pfd)=$&half rise=2
meas tran on2 when v(win)=$&half rise=2
meas tran off2 when v(win)=$&half fall=2
meas tran ref3 when v(ref_in)=$&half rise=3
meas tran pfd3 when v(ref_pfd)=$&half rise=3
meas tran on3 when v(win)=$&half rise=3
meas tran off3 when v(win)=$&half fall=3
meas tran ref4 when v(ref_in)=$&half rise=4
meas tran pfd4 when v(ref_pfd)=$&half rise=4
meas tran on4 when v(win)=$&half rise=4
meas tran off4 when v(win)=$&half fall=4
meas tran ref5 when v(ref_in)=$&half rise=5
meas tran pfd5 when v(ref_pfd)=$&half rise=5
meas tran on5 when v(win)=$&half rise=5
meas tran off5 when v(win)=$&half fall=5

* averages over the four cycles
let window_ns = ((off2-on2) + (off3-on3) + (off4-on4) + (off5-on5))/4*1e9
let delay_ns = ((pfd2-ref2) + (pfd3-ref3) + (pfd4-ref4) + (pfd5-ref5))/4*1e9
let centre_error_ns = ((on2+off2)/2-pfd2 + (on3+off3)/2-pfd3 + (on4+off4)/2-pfd4 + (on5+off5)/2-pfd5)/4*1e9
meas tran idly avg i(vdly) from=25n to=85n
let power_uw = -idly*v(vdly)[0]*1e6
echo window_ns = $&window_ns
echo delay_ns = $&delay_ns
echo centre_error_ns = $&centre_error_ns
echo power_uw = $&power_uw
.endc
.end
