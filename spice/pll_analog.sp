* Synthesizer analog top

* Pump side: bias, reference path, detector, pump, DAC and filter
.subckt pll_pump vdd vss ref_in clk_div vctrl ib_vco ib_buf code0 code1 code2 code3
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ bias_en pump_en clear wen iso isob preset sample clk_ref lock_up lock_dn lock_win

* bias and reference path
Xbias vdd vss bias_en ib_cp ib_dac ib_dly ib_vco ib_buf vmid bias
Xrefdelay vdd vss ref_in ib_dly ref_pfd win refdelay
Xpfd vdd vss ref_pfd clk_div clear up upb dn dnb pfd

* trim sampler
* high when the divider edge came before ref_pfd; the trim servoes the lock point onto its threshold
Xsample ref_pfd clk_div vss vss vdd vdd sample sky130_fd_sc_hd__dfxtp_1

* pump, DAC and filter
Xcp vdd vss ib_cp pump_en code0 code1 code2 code3 vctrl psrc nsrc dump cp_bias
Xdac vdd vss up upb dn dnb win wen
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ ib_dac psrc nsrc dump out dac_array
Xfilter vdd vss out vctrl iso isob preset vmid filter

* detector and window to the logic
* Kit buffers beside the detector take up, dn and win to the logic, so that the route and the logic's
* pins never load the switch drive of up and dn or the window's edges.
* ref_pfd's last stage is sized for 50 fF and carries about 20 fF here, so it drives the route itself
* and the logic's clock stays on the comparison edge. A kit buffer there put the ring's release at wake
* 170 to 260 ps after the comparison, which the first divider edge carries into the loop.
Rw_clk_ref ref_pfd clk_ref 100
Xlb_up up vss vss vdd vdd lock_up sky130_fd_sc_hd__buf_2
Xlb_dn dn vss vss vdd vdd lock_dn sky130_fd_sc_hd__buf_2
Xlb_win win vss vss vdd vdd lock_win sky130_fd_sc_hd__buf_2

* wire loads on the long nets
Cw_div clk_div vss 10f
Cw_out out vss 20f
Cw_win win vss 20f
Cw_ref ref_pfd vss 10f
Cw_sample sample vss 10f
* about 150 um of route to the logic each, 100 ohm on the one without a buffer
Cw_clk_ref clk_ref vss 30f
Cw_lock_up lock_up vss 30f
Cw_lock_dn lock_dn vss 30f
Cw_lock_win lock_win vss 30f

* logic's input pins: a clock-tree root on clk_ref, two flip-flop data pins on each of up and dn,
* four flip-flop clock pins on win
Cp_clk_ref clk_ref vss 7.4f
Cp_lock_up lock_up vss 4f
Cp_lock_dn lock_dn vss 4f
Cp_lock_win lock_win vss 7.2f
.ends pll_pump

.subckt pll_analog vdd vss ref_in clk_out clk_div
+ band0 band1 band2 band3 code0 code1 code2 code3 p0 p1 p2 p3 p4
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ bias_en pump_en vco_en buf_en rstb clear wen iso isob preset sample clk_ref lock_up lock_dn lock_win

* pump side
Xpump vdd vss ref_in clk_div vctrl ib_vco ib_buf code0 code1 code2 code3
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ bias_en pump_en clear wen iso isob preset sample clk_ref lock_up lock_dn lock_win pll_pump

* oscillator, divider and output
Xvco vdd vss vctrl band0 band1 band2 band3 vco_en ib_vco outp outn vco
Xdiv vdd vss outp outn p0 p1 p2 p3 p4 rstb clk_div divider
Xoutbuf vdd vss outp outn buf_en clk_out outbuf

* spare bias output
* The output buffer needs no bias current, so ib_buf ends in a diode like every other user.
XPbuf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
.ends pll_analog
