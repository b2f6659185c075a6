* Synthesizer analog top

* Pump side: bias, reference path, detector, pump, DAC and filter
.subckt pll_pump vdd vss ref_in clk_div vctrl ib_vco ib_buf code0 code1 code2 code3
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ bias_en pump_en clear wen iso isob preset sample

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

* wire loads on the long nets
Cw_div clk_div vss 10f
Cw_out out vss 20f
Cw_win win vss 20f
Cw_ref ref_pfd vss 10f
Cw_sample sample vss 10f
.ends pll_pump

.subckt pll_analog vdd vss ref_in clk_out clk_div
+ band0 band1 band2 band3 code0 code1 code2 code3 p0 p1 p2 p3 p4
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ bias_en pump_en vco_en buf_en rstb clear wen iso isob preset sample

* pump side
Xpump vdd vss ref_in clk_div vctrl ib_vco ib_buf code0 code1 code2 code3
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ bias_en pump_en clear wen iso isob preset sample pll_pump

* oscillator, divider and output
Xvco vdd vss vctrl band0 band1 band2 band3 vco_en ib_vco outp outn vco
Xdiv vdd vss outp outn p0 p1 p2 p3 p4 rstb clk_div divider
Xoutbuf vdd vss outp outn buf_en clk_out outbuf

* spare bias output
* The output buffer needs no bias current, so ib_buf ends in a diode like every other user.
XPbuf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
.ends pll_analog
