* Closed loop with behavioural oscillator and divider
.include spice/bias.sp
.include spice/refdelay.sp
.include spice/pfd.sp
.include spice/cp_bias.sp
.include spice/dac_array.sp
.include spice/filter.sp
.include spice/pll_analog.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=trap klu

* Device bypass triples the speed here. It is left out of the decks with the ring,
* where it kept the fastest bands from starting at ff_cold. With bypass, gmin stepping
* can stop on a false operating point, so the transient starts from nodesets taken
* from an operating point found without it.
.option bypass=1

* run parameters
.param band = 13
.param vctrl0 = 0.80
.param t_ref0 = 100n
.param t_release = 1
.param t_stop = 200n
.param n_before = 15
.param frac_before = 1038090
.param n_after = 15
.param frac_after = 1017119
.param t_step = 1
.param gain = 177
.param t_hold = 1.5n
.param roll_from = 1
.param roll_until = 1.000001
.param max_step = 25p
.param settle_max_step = 1n
.param op_only = 0
.csparam t_stop = {t_stop}
.csparam max_step = {max_step}
.csparam settle_max_step = {settle_max_step}
.csparam op_only = {op_only}

* operating point seed from a run without bypass
.include settling_nodeset.sp

* oscillator curve of the band at this corner
.model ring_model d_osc(cntl_array=[0.5 0.9 1.3] freq_array=[7.4e8 8.0e8 8.6e8] duty_cycle=0.5
+ init_phase=0 rise_delay=1p fall_delay=1p)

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
Vrstb rstb_src 0 pwl(0 0 3n 0 3.1n {vdd})
Xrstb_buf rstb_src 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_2
Vclear clear_src 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 100p} 0)
Xclear_buf clear_src 0 0 vdd vdd clear sky130_fd_sc_hd__buf_2
Xwen_inv clear_src 0 0 vdd vdd wen sky130_fd_sc_hd__inv_1

* pump side on transistors
Xpump vdd 0 ref_in div vctrl ib_vco ib_buf code0 code1 code2 code3
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ bias_en on clear wen off on off sample clk_ref lock_up lock_dn lock_win pll_pump

* bias outputs whose users are behavioural here
XPvco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XPbuf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16

* preset control voltage
.ic v(vctrl)={vctrl0} v(xpump.out)={vctrl0} v(xpump.xfilter.c1top)={vctrl0} v(xpump.xfilter.zero)={vctrl0}

* oscillator from the band's curve
Aring vctrl vco_clk ring_model

* divider: five-bit counter, ratio latched on its own output edge
.model div_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model div_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1e-15 t_rise=30p t_fall=30p)
.model div_ff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=0)
.model div_not d_inverter(rise_delay=2p fall_delay=2p input_load=1e-15)
.model div_and d_and(rise_delay=2p fall_delay=2p input_load=1e-15)
.model div_or d_or(rise_delay=2p fall_delay=2p input_load=1e-15)
.model div_nor d_nor(rise_delay=2p fall_delay=2p input_load=1e-15)
.model div_xor d_xor(rise_delay=2p fall_delay=2p input_load=1e-15)
.model div_xnor d_xnor(rise_delay=2p fall_delay=2p input_load=1e-15)
Aword [p0 p1 p2 p3 p4 rstb] [bd_w0 bd_w1 bd_w2 bd_w3 bd_w4 bd_run] div_in
Areset bd_run bd_clear div_not
Anot0 bd_c0 bd_inc0 div_not
Axor1 [bd_c1 bd_c0] bd_inc1 div_xor
Acarry2 [bd_c1 bd_c0] bd_k2 div_and
Axor2 [bd_c2 bd_k2] bd_inc2 div_xor
Acarry3 [bd_c2 bd_k2] bd_k3 div_and
Axor3 [bd_c3 bd_k3] bd_inc3 div_xor
Acarry4 [bd_c3 bd_k3] bd_k4 div_and
Axor4 [bd_c4 bd_k4] bd_inc4 div_xor
Aeq0 [bd_c0 bd_l0] bd_e0 div_xnor
Aeq1 [bd_c1 bd_l1] bd_e1 div_xnor
Aeq2 [bd_c2 bd_l2] bd_e2 div_xnor
Aeq3 [bd_c3 bd_l3] bd_e3 div_xnor
Aeq4 [bd_c4 bd_l4] bd_e4 div_xnor
Aterm [bd_e0 bd_e1 bd_e2 bd_e3 bd_e4] bd_term div_and
Ahold bd_term bd_hold div_not
Anext0 [bd_term bd_inc0] bd_n0 div_or
Anext1 [bd_hold bd_inc1] bd_n1 div_and
Anext2 [bd_hold bd_inc2] bd_n2 div_and
Anext3 [bd_hold bd_inc3] bd_n3 div_and
Anext4 [bd_hold bd_inc4] bd_n4 div_and
Ahigh [bd_n4 bd_n3 bd_n2] bd_low3 div_nor
Alow [bd_n1 bd_n0] bd_some div_or
Aset [bd_low3 bd_some] bd_high div_and
Acount0 bd_n0 vco_clk NULL bd_clear bd_c0 NULL div_ff
Acount1 bd_n1 vco_clk NULL bd_clear bd_c1 NULL div_ff
Acount2 bd_n2 vco_clk NULL bd_clear bd_c2 NULL div_ff
Acount3 bd_n3 vco_clk NULL bd_clear bd_c3 NULL div_ff
Acount4 bd_n4 vco_clk NULL bd_clear bd_c4 NULL div_ff
Aoutff bd_high vco_clk NULL bd_clear bd_q NULL div_ff
Alatch0 bd_w0 bd_q NULL bd_clear bd_l0 NULL div_ff
Alatch1 bd_w1 bd_q NULL bd_clear bd_l1 NULL div_ff
Alatch2 bd_w2 bd_q NULL bd_clear bd_l2 NULL div_ff
Alatch3 bd_w3 bd_q NULL bd_clear bd_l3 NULL div_ff
Alatch4 bd_w4 bd_q NULL bd_clear bd_l4 NULL div_ff
Adiv_out [bd_q] [div] div_out

* divide the oscillator by 16 for the frequency measurement
.model div_toggle d_tff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
Aone bd_one_d div_high
.model div_high d_pullup(load=1e-15)
Atoggle1 bd_one_d vco_clk NULL NULL bd_half1 NULL div_toggle
Atoggle2 bd_one_d bd_half1 NULL NULL bd_half2 NULL div_toggle
Atoggle3 bd_one_d bd_half2 NULL NULL bd_half3 NULL div_toggle
Atoggle4 bd_one_d bd_half3 NULL NULL bd_half4 NULL div_toggle
Avco16 [bd_half4] [vco16] div_out
Rvco16 vco16 0 100k

* logic, placed after the analog blocks
.include benches/loop_logic.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* find the operating point without bypass, or run the transient from its seed
* The short transient gives the operating point with the .ic values, which op would ignore.
if $&op_only
  option bypass=0
  tran 1p 2p
  wrdata settling_op.txt all
else
  tran $&max_step $&t_stop 0 $&settle_max_step
  wrdata settling.txt v(vco16) v(div) v(xpump.ref_pfd) v(ref_in) v(vctrl)
+ v(p0) v(p1) v(p2) v(p3) v(p4) v(code0) v(code1) v(code2) v(code3) v(en0) v(en16)
end
.endc
.end
