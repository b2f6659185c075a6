* Closed loop on transistors
.include spice/bias.sp
.include spice/refdelay.sp
.include spice/pfd.sp
.include spice/cp_bias.sp
.include spice/dac_array.sp
.include spice/filter.sp
.include spice/vco.sp
.include spice/divider.sp
.include spice/outbuf.sp
.include spice/pll_analog.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=trap klu

* run parameters
.param band = 13
.param vctrl0 = 0.80
.param t_ref0 = 2n
.param t_release = 1
.param t_stop = 27n
.param n_before = 16
.param frac_before = 0
.param n_after = 16
.param frac_after = 0
.param t_step = 1
.param gain = 177
.param t_hold = 1.5n
.param roll_from = 1
.param roll_until = 1.000001
.param max_step = 25p
.csparam t_stop = {t_stop}
.csparam max_step = {max_step}

* supplies, the IP apart from the bench's drivers
Vip vdd 0 {vdd}
Vbench vbench 0 {vdd}

* reference through a 50 ohm source and a kit buffer
Vref ref_src 0 pulse(0 {vdd} {t_ref0} 100p 100p {10n - 100p} 20n)
Rref ref_src ref_drv 50
Xref_buf ref_drv 0 0 vbench vbench ref_in sky130_fd_sc_hd__buf_2

* tie cells and bench-timed controls
* The bias enable has a tie cell of its own, as in the analog top.
Xtie_bias vdd 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
Xtie_hi vdd 0 0 vdd vdd on sky130_fd_sc_hd__buf_2
Xtie_lo 0 0 0 vdd vdd off sky130_fd_sc_hd__buf_2
.nodeset v(bias_en)={vdd}
Vring ring_src 0 pwl(0 0 1n 0 1.1n {vdd})
Xring_buf ring_src 0 0 vdd vdd ring_on sky130_fd_sc_hd__buf_2
Vrstb rstb_src 0 pwl(0 0 3n 0 3.1n {vdd})
Xrstb_buf rstb_src 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_2
Vclear clear_src 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 100p} 0)
Xclear_buf clear_src 0 0 vdd vdd clear sky130_fd_sc_hd__buf_2
Xwen_inv clear_src 0 0 vdd vdd wen sky130_fd_sc_hd__inv_1

* band bits
Vband0 band0_src 0 {vdd * bit(band, 0)}
Vband1 band1_src 0 {vdd * bit(band, 1)}
Vband2 band2_src 0 {vdd * bit(band, 2)}
Vband3 band3_src 0 {vdd * bit(band, 3)}
Xband_buf0 band0_src 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
Xband_buf1 band1_src 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
Xband_buf2 band2_src 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
Xband_buf3 band3_src 0 0 vdd vdd band3 sky130_fd_sc_hd__buf_2

* every analog block on transistors
Xpll vdd 0 ref_in clk_out div band0 band1 band2 band3 code0 code1 code2 code3 p0 p1 p2 p3 p4
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ bias_en on ring_on on rstb clear wen off on off sample clk_ref lock_up lock_dn lock_win pll_analog
Ctree clk_out 0 0.5p

* preset control voltage
.ic v(xpll.vctrl)={vctrl0} v(xpll.xpump.out)={vctrl0} v(xpll.xpump.xfilter.c1top)={vctrl0}
+ v(xpll.xpump.xfilter.zero)={vctrl0}

* logic, placed after the analog blocks
.include benches/loop_logic.sp

.control
set num_threads=1
tran $&max_step $&t_stop 0 $&max_step
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata transistor.txt v(xpll.outp) v(div) v(xpll.xpump.ref_pfd) v(ref_in) v(xpll.xpump.out) v(xpll.vctrl)
+ v(xpll.xpump.xfilter.c1top) v(xpll.xpump.xcp.vbp) v(xpll.xpump.xcp.nref) i(vip)
+ v(p0) v(p1) v(p2) v(p3) v(p4) v(code0) v(code1) v(code2) v(code3) v(en0) v(en16)
.endc
.end
