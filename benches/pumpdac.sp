* Pulsed pump and DAC
* The bench script writes the steps file into the run folder and includes it by the run's name in
* place of pumpdac_steps.sp: the divider, pump code, unit enable and clear sources for every
* reference cycle, and the stop time. It also sets the levels of out in the foreach line, and the
* pump codes may differ from one transient to the next through the parameter run.
.include spice/bias.sp
.include spice/refdelay.sp
.include spice/pfd.sp
.include spice/cp_bias.sp
.include spice/dac_array.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=trap klu

* Tighten reltol to 1e-4, because at the default the delay line's edges moved by up to 100 ps
* and the charge of a cycle by several fC against a run at 1e-4.
.option reltol=1e-4
.param vout=0.9 div_shift=0 run=0
.csparam vsup = {vdd}
.csparam maxstep = 100p

* supplies
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* tie cells
Xtie_hi vdd 0 0 vdd vdd on sky130_fd_sc_hd__buf_2
Xtie_lo 0 0 0 vdd vdd off sky130_fd_sc_hd__buf_2

* reference through 50 ohm and a kit buffer
Vref ref_src 0 pulse(0 {vdd} 4n 100p 100p 9.9n 20n)
Rref ref_src ref_drv 50
Xref_buf ref_drv 0 0 vbench vbench ref_in sky130_fd_sc_hd__buf_2

* divider, pump code, enables and clear, one step a reference cycle
.include pumpdac_steps.sp
Rdiv div_src div_drv 50
Xdiv_buf div_drv 0 0 vbench vbench div sky130_fd_sc_hd__buf_2
Xcode_buf0 code_src0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
Xcode_buf1 code_src1 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
Xcode_buf2 code_src2 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
Xcode_buf3 code_src3 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
Xclear_buf clear_src 0 0 vdd vdd clear sky130_fd_sc_hd__buf_2
Xwen_inv clear_src 0 0 vdd vdd wen sky130_fd_sc_hd__inv_1

* Unit enables through 1 kOhm, about a kit buffer's output resistance. They are static through the
* window, and 32 buffers would add a fifth to the devices of the deck.
Ren0 en_src0 en0 1k
Ren1 en_src1 en1 1k
Ren2 en_src2 en2 1k
Ren3 en_src3 en3 1k
Ren4 en_src4 en4 1k
Ren5 en_src5 en5 1k
Ren6 en_src6 en6 1k
Ren7 en_src7 en7 1k
Ren8 en_src8 en8 1k
Ren9 en_src9 en9 1k
Ren10 en_src10 en10 1k
Ren11 en_src11 en11 1k
Ren12 en_src12 en12 1k
Ren13 en_src13 en13 1k
Ren14 en_src14 en14 1k
Ren15 en_src15 en15 1k
Ren16 en_src16 en16 1k
Ren17 en_src17 en17 1k
Ren18 en_src18 en18 1k
Ren19 en_src19 en19 1k
Ren20 en_src20 en20 1k
Ren21 en_src21 en21 1k
Ren22 en_src22 en22 1k
Ren23 en_src23 en23 1k
Ren24 en_src24 en24 1k
Ren25 en_src25 en25 1k
Ren26 en_src26 en26 1k
Ren27 en_src27 en27 1k
Ren28 en_src28 en28 1k
Ren29 en_src29 en29 1k
Ren30 en_src30 en30 1k
Ren31 en_src31 en31 1k

* bias, with diodes on the outputs whose users are absent
Xbias vdd 0 on ib_cp ib_dac ib_dly ib_vco ib_buf vmid bias
XPvco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XPbuf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
Cvmid vmid 0 2.5p

* detector, pump and DAC, out and vctrl held by the measuring source
Xrefdelay vdd 0 ref_in ib_dly ref_pfd win refdelay
Xpfd vdd 0 ref_pfd div clear up upb dn dnb pfd
Xcp vdd 0 ib_cp on code0 code1 code2 code3 out psrc nsrc dump cp_bias
Xdac vdd 0 up upb dn dnb win wen en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13
+ en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ ib_dac psrc nsrc dump out dac_array
Vhold out 0 {vout}

* wire loads, as in the analog top
Cw_div div 0 10f
Cw_win win 0 20f
Cw_ref ref_pfd 0 10f

* route and kit buffers to the logic and their loads, as in the analog top
Rw_clk_ref ref_pfd clk_ref 100
Xlb_up up 0 0 vdd vdd lock_up sky130_fd_sc_hd__buf_2
Xlb_dn dn 0 0 vdd vdd lock_dn sky130_fd_sc_hd__buf_2
Xlb_win win 0 0 vdd vdd lock_win sky130_fd_sc_hd__buf_2
Cl_ref clk_ref 0 37.4f
Cl_up lock_up 0 34f
Cl_dn lock_dn 0 34f
Cl_win lock_win 0 37.2f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
let half = vsup/2
save v(ref_pfd) v(div) i(vhold) v(psrc) v(nsrc) v(dump)

* Probe the fourth in-phase cycle, after the delay line has settled, and move the divider onto ref_pfd
tran 5p 89n 0 $&maxstep
meas tran probe_ref when v(ref_pfd)=$&half rise=4
meas tran probe_div when v(div)=$&half rise=4
let shift = probe_ref - probe_div
set shift = "$&shift"
echo "divider moved by $shift s"
destroy all

* Run every step at each level of out, each from its own operating point
let index = 0
foreach level 0.5 0.9 1.3
  alterparam vout = $level
  alterparam div_shift = $shift
  alterparam run = $&index
  reset
  tran 5p $&tstop 0 $&maxstep
  wrdata pumpdac_{$level}.txt v(ref_pfd) v(div) i(vhold) v(psrc) v(nsrc) v(dump)
  echo "out at $level V done"
  destroy all
  let index = index + 1
end
.endc
.end
