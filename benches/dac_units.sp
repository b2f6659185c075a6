* DAC unit currents under a mismatch draw
.include spice/bias.sp
.include spice/cp_bias.sp
.include spice/dac_array.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=trap

* Draw the kit's mismatch. The bench puts the draw's seed above the corner's header, because
* ngspice keeps the first seed option that it reads.
.param mc_mm_switch = 1
.param vout = 0.9

* supply
Vdd vdd 0 {vdd}

* tie cells, the bias enable and wen on their own and started at their levels
Xtie_hi vdd 0 0 vdd vdd on sky130_fd_sc_hd__buf_2
Xtie_lo 0 0 0 vdd vdd off sky130_fd_sc_hd__buf_2
Xtie_bias vdd 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
Xtie_wen vdd 0 0 vdd vdd wen sky130_fd_sc_hd__buf_2
.nodeset v(bias_en)={vdd} v(wen)={vdd} v(on)={vdd} v(off)=0

* bias, with diodes on the outputs whose users are absent
Xbias vdd 0 bias_en ib_cp ib_dac ib_dly ib_vco ib_buf vmid bias
XPdly ib_dly ib_dly vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XPvco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XPbuf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
Cvmid vmid 0 2.5p

* Hold the window open and the pump idle at code 12, so that only the source and the enabled
* units reach out, and hold out with the measuring source
Xcp vdd 0 ib_cp on off off on on out psrc nsrc dump cp_bias
Xdac vdd 0 off on off on on wen en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13
+ en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ ib_dac psrc nsrc dump out dac_array
Vhold out 0 {vout}

* Unit enables through 1 kOhm, about a kit buffer's output resistance. The selector's value is the
* one unit enabled, and -1 enables none.
Vselect select 0 -1
Ben0 en_src0 0 V={vdd}*(abs(V(select) - 0) < 0.5)
Ren0 en_src0 en0 1k
Ben1 en_src1 0 V={vdd}*(abs(V(select) - 1) < 0.5)
Ren1 en_src1 en1 1k
Ben2 en_src2 0 V={vdd}*(abs(V(select) - 2) < 0.5)
Ren2 en_src2 en2 1k
Ben3 en_src3 0 V={vdd}*(abs(V(select) - 3) < 0.5)
Ren3 en_src3 en3 1k
Ben4 en_src4 0 V={vdd}*(abs(V(select) - 4) < 0.5)
Ren4 en_src4 en4 1k
Ben5 en_src5 0 V={vdd}*(abs(V(select) - 5) < 0.5)
Ren5 en_src5 en5 1k
Ben6 en_src6 0 V={vdd}*(abs(V(select) - 6) < 0.5)
Ren6 en_src6 en6 1k
Ben7 en_src7 0 V={vdd}*(abs(V(select) - 7) < 0.5)
Ren7 en_src7 en7 1k
Ben8 en_src8 0 V={vdd}*(abs(V(select) - 8) < 0.5)
Ren8 en_src8 en8 1k
Ben9 en_src9 0 V={vdd}*(abs(V(select) - 9) < 0.5)
Ren9 en_src9 en9 1k
Ben10 en_src10 0 V={vdd}*(abs(V(select) - 10) < 0.5)
Ren10 en_src10 en10 1k
Ben11 en_src11 0 V={vdd}*(abs(V(select) - 11) < 0.5)
Ren11 en_src11 en11 1k
Ben12 en_src12 0 V={vdd}*(abs(V(select) - 12) < 0.5)
Ren12 en_src12 en12 1k
Ben13 en_src13 0 V={vdd}*(abs(V(select) - 13) < 0.5)
Ren13 en_src13 en13 1k
Ben14 en_src14 0 V={vdd}*(abs(V(select) - 14) < 0.5)
Ren14 en_src14 en14 1k
Ben15 en_src15 0 V={vdd}*(abs(V(select) - 15) < 0.5)
Ren15 en_src15 en15 1k
Ben16 en_src16 0 V={vdd}*(abs(V(select) - 16) < 0.5)
Ren16 en_src16 en16 1k
Ben17 en_src17 0 V={vdd}*(abs(V(select) - 17) < 0.5)
Ren17 en_src17 en17 1k
Ben18 en_src18 0 V={vdd}*(abs(V(select) - 18) < 0.5)
Ren18 en_src18 en18 1k
Ben19 en_src19 0 V={vdd}*(abs(V(select) - 19) < 0.5)
Ren19 en_src19 en19 1k
Ben20 en_src20 0 V={vdd}*(abs(V(select) - 20) < 0.5)
Ren20 en_src20 en20 1k
Ben21 en_src21 0 V={vdd}*(abs(V(select) - 21) < 0.5)
Ren21 en_src21 en21 1k
Ben22 en_src22 0 V={vdd}*(abs(V(select) - 22) < 0.5)
Ren22 en_src22 en22 1k
Ben23 en_src23 0 V={vdd}*(abs(V(select) - 23) < 0.5)
Ren23 en_src23 en23 1k
Ben24 en_src24 0 V={vdd}*(abs(V(select) - 24) < 0.5)
Ren24 en_src24 en24 1k
Ben25 en_src25 0 V={vdd}*(abs(V(select) - 25) < 0.5)
Ren25 en_src25 en25 1k
Ben26 en_src26 0 V={vdd}*(abs(V(select) - 26) < 0.5)
Ren26 en_src26 en26 1k
Ben27 en_src27 0 V={vdd}*(abs(V(select) - 27) < 0.5)
Ren27 en_src27 en27 1k
Ben28 en_src28 0 V={vdd}*(abs(V(select) - 28) < 0.5)
Ren28 en_src28 en28 1k
Ben29 en_src29 0 V={vdd}*(abs(V(select) - 29) < 0.5)
Ren29 en_src29 en29 1k
Ben30 en_src30 0 V={vdd}*(abs(V(select) - 30) < 0.5)
Ren30 en_src30 en30 1k
Ben31 en_src31 0 V={vdd}*(abs(V(select) - 31) < 0.5)
Ren31 en_src31 en31 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* Step the selector
dc vselect -1 31 1
wrdata units_draw.txt i(vhold)
destroy all

* Nominal devices, whose units are all alike, so the source and unit 0
alterparam mc_mm_switch = 0
reset
dc vselect -1 0 1
wrdata units_nominal.txt i(vhold)
echo "units done"
.endc
.end
