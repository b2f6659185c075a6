* Filter droop in standby
.include spice/bias.sp
.include spice/refdelay.sp
.include spice/pfd.sp
.include spice/cp_bias.sp
.include spice/dac_array.sp
.include spice/filter.sp
.include spice/vco.sp
.include spice/outbuf.sp
.include spice/pll_analog.sp
.option method=trap klu
.option reltol=1e-4

.param level=0.9 sequence=0
.param t_isolate=20n t_entry=40n t_hold=100u
.param t_wake={t_entry + t_hold}
.csparam t_entry = {t_entry}
.csparam t_wake = {t_wake}
.csparam t_release = {t_wake + 240n}
.csparam t_restarted = {t_wake + 1.5u}
.csparam max_step = 500n
.csparam vsup = {vdd}

* supplies, the IP apart from the bench's drivers
Vip vdd 0 {vdd}
Vbench vbench 0 {vdd}

* reference held low through 50 ohm and a kit buffer
* The reference keeps running in standby, but its edges reach only the cleared detector and the
* gated window, and 5000 cycles of the delay line would cost far more than the hold itself.
Vref ref_src 0 0
Rref ref_src ref_drv 50
Xref_buf ref_drv 0 0 vbench vbench ref_in sky130_fd_sc_hd__buf_2

* sequenced controls through kit buffers
* With sequence high the run starts locked with C1 connected and the pump running, isolates C1 at
* t_isolate and stops the pump at t_entry (entry steps 2 and 3). Otherwise it starts in standby.
* The pump restarts at t_wake and C1 is reconnected 8 reference cycles later, as the sequencer does.
Vpump_src pump_src 0 pwl(0 {sequence * vdd} {t_entry} {sequence * vdd} {t_entry + 100p} 0
+ {t_wake} 0 {t_wake + 100p} {vdd})
Xlb_pump pump_src 0 0 vdd vdd pump_en sky130_fd_sc_hd__buf_2
Viso_src iso_src 0 pwl(0 {(1 - sequence) * vdd} {t_isolate} {(1 - sequence) * vdd} {t_isolate + 100p} {vdd}
+ {t_wake + 160n} {vdd} {t_wake + 160.1n} 0)
Xlb_iso iso_src 0 0 vdd vdd iso sky130_fd_sc_hd__buf_2
Xlb_isob iso_src 0 0 vdd vdd isob sky130_fd_sc_hd__inv_1

* static controls, each from its own kit buffer as the logic drives them
* The bias enable has a tie cell of its own, as in the analog top, and buf_en, which the logic does
* not drive, is tied high as in the loop decks. The ring is stopped from the start, one entry step early.
Xtie_bias vdd 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
Xlb_vco 0 0 0 vdd vdd vco_en sky130_fd_sc_hd__buf_2
Xlb_buf vdd 0 0 vdd vdd buf_en sky130_fd_sc_hd__buf_2
Xlb_rstb 0 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_2
Xlb_clear vdd 0 0 vdd vdd clear sky130_fd_sc_hd__buf_2
Xlb_wen 0 0 0 vdd vdd wen sky130_fd_sc_hd__buf_2
Xlb_preset 0 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2
.nodeset v(bias_en)={vdd} v(wen)=0 v(clear)={vdd}

* kept state: band 8, ratio 10, pump code 9 (N = 10), units 0 to 15 enabled (code 0)
Xlb_band0 0 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
Xlb_band1 0 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
Xlb_band2 0 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
Xlb_band3 vdd 0 0 vdd vdd band3 sky130_fd_sc_hd__buf_2
Xlb_code0 vdd 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
Xlb_code1 0 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
Xlb_code2 0 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
Xlb_code3 vdd 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
Xlb_p0 0 0 0 vdd vdd p0 sky130_fd_sc_hd__buf_2
Xlb_p1 vdd 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_2
Xlb_p2 0 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_2
Xlb_p3 vdd 0 0 vdd vdd p3 sky130_fd_sc_hd__buf_2
Xlb_p4 0 0 0 vdd vdd p4 sky130_fd_sc_hd__buf_2
Xlb_en0 vdd 0 0 vdd vdd en0 sky130_fd_sc_hd__buf_2
Xlb_en1 vdd 0 0 vdd vdd en1 sky130_fd_sc_hd__buf_2
Xlb_en2 vdd 0 0 vdd vdd en2 sky130_fd_sc_hd__buf_2
Xlb_en3 vdd 0 0 vdd vdd en3 sky130_fd_sc_hd__buf_2
Xlb_en4 vdd 0 0 vdd vdd en4 sky130_fd_sc_hd__buf_2
Xlb_en5 vdd 0 0 vdd vdd en5 sky130_fd_sc_hd__buf_2
Xlb_en6 vdd 0 0 vdd vdd en6 sky130_fd_sc_hd__buf_2
Xlb_en7 vdd 0 0 vdd vdd en7 sky130_fd_sc_hd__buf_2
Xlb_en8 vdd 0 0 vdd vdd en8 sky130_fd_sc_hd__buf_2
Xlb_en9 vdd 0 0 vdd vdd en9 sky130_fd_sc_hd__buf_2
Xlb_en10 vdd 0 0 vdd vdd en10 sky130_fd_sc_hd__buf_2
Xlb_en11 vdd 0 0 vdd vdd en11 sky130_fd_sc_hd__buf_2
Xlb_en12 vdd 0 0 vdd vdd en12 sky130_fd_sc_hd__buf_2
Xlb_en13 vdd 0 0 vdd vdd en13 sky130_fd_sc_hd__buf_2
Xlb_en14 vdd 0 0 vdd vdd en14 sky130_fd_sc_hd__buf_2
Xlb_en15 vdd 0 0 vdd vdd en15 sky130_fd_sc_hd__buf_2
Xlb_en16 0 0 0 vdd vdd en16 sky130_fd_sc_hd__buf_2
Xlb_en17 0 0 0 vdd vdd en17 sky130_fd_sc_hd__buf_2
Xlb_en18 0 0 0 vdd vdd en18 sky130_fd_sc_hd__buf_2
Xlb_en19 0 0 0 vdd vdd en19 sky130_fd_sc_hd__buf_2
Xlb_en20 0 0 0 vdd vdd en20 sky130_fd_sc_hd__buf_2
Xlb_en21 0 0 0 vdd vdd en21 sky130_fd_sc_hd__buf_2
Xlb_en22 0 0 0 vdd vdd en22 sky130_fd_sc_hd__buf_2
Xlb_en23 0 0 0 vdd vdd en23 sky130_fd_sc_hd__buf_2
Xlb_en24 0 0 0 vdd vdd en24 sky130_fd_sc_hd__buf_2
Xlb_en25 0 0 0 vdd vdd en25 sky130_fd_sc_hd__buf_2
Xlb_en26 0 0 0 vdd vdd en26 sky130_fd_sc_hd__buf_2
Xlb_en27 0 0 0 vdd vdd en27 sky130_fd_sc_hd__buf_2
Xlb_en28 0 0 0 vdd vdd en28 sky130_fd_sc_hd__buf_2
Xlb_en29 0 0 0 vdd vdd en29 sky130_fd_sc_hd__buf_2
Xlb_en30 0 0 0 vdd vdd en30 sky130_fd_sc_hd__buf_2
Xlb_en31 0 0 0 vdd vdd en31 sky130_fd_sc_hd__buf_2

* every analog block on transistors, in standby
Xpll vdd 0 ref_in clk_out div band0 band1 band2 band3 code0 code1 code2 code3 p0 p1 p2 p3 p4
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ bias_en pump_en vco_en buf_en rstb clear wen iso isob preset sample clk_ref lock_up lock_dn lock_win
+ pll_analog

* loads of the outputs: the clock tree and the logic's inputs
Ctree clk_out 0 0.5p
Xdiv_load div 0 0 vdd vdd div_logic sky130_fd_sc_hd__inv_1
Xsample_load sample 0 0 vdd vdd sample_logic sky130_fd_sc_hd__inv_1

* locked level on C1, out and vctrl
.ic v(xpll.vctrl)={level} v(xpll.xpump.out)={level} v(xpll.xpump.xfilter.c1top)={level}
+ v(xpll.xpump.xfilter.zero)={level}

.control
set num_threads=1
option numdgt=8

* Hold each level in standby from its own operating point for the droops, then run the whole
* entry, standby and wake for the levels at the release
let index = 0
foreach tag 0p5 0p9 1p3
  let start_level = 0.5 + 0.4 * index
  alterparam level = $&start_level
  alterparam sequence = 0
  reset
  let t_end = t_wake + 1n
  tran 1n $&t_end 0 $&max_step
  meas tran c1_start find v(xpll.xpump.xfilter.c1top) at=$&t_entry
  meas tran out_start find v(xpll.xpump.out) at=$&t_entry
  meas tran vctrl_start find v(xpll.vctrl) at=$&t_entry
  meas tran c1_end find v(xpll.xpump.xfilter.c1top) at=$&t_wake
  meas tran out_end find v(xpll.xpump.out) at=$&t_wake
  meas tran vctrl_end find v(xpll.vctrl) at=$&t_wake
  let c1_mv = (c1_end - c1_start) * 1000
  let out_mv = (out_end - out_start) * 1000
  let vctrl_mv = (vctrl_end - vctrl_start) * 1000
  let points = length(time)
  echo "level $tag held: $&c1_start V on C1 and $&out_start V on out at the start, $&points time points"
  echo droop_c1_{$tag}_mv = $&c1_mv
  echo droop_out_{$tag}_mv = $&out_mv
  echo droop_vctrl_{$tag}_mv = $&vctrl_mv
  set c1_mv = "$&c1_mv"
  set out_mv = "$&out_mv"
  destroy all

  * Start the largest magnitudes from the first level, so that a failed level leaves them unset
  let c1_size = abs($c1_mv)
  let out_size = abs($out_mv)
  if index = 0
    let worst_c1 = c1_size
    let worst_out = out_size
  end
  if c1_size > worst_c1
    let worst_c1 = c1_size
  end
  if out_size > worst_out
    let worst_out = out_size
  end

  alterparam level = $&start_level
  alterparam sequence = 1
  reset
  tran 1n $&t_restarted 0 $&max_step
  let t_stopped = t_entry + 1u
  let t_settled = t_release - 10n
  meas tran out_stopped find v(xpll.xpump.out) at=$&t_stopped
  meas tran c1_stopped find v(xpll.xpump.xfilter.c1top) at=$&t_stopped
  meas tran c1_wake find v(xpll.xpump.xfilter.c1top) at=$&t_release
  meas tran vctrl_wake find v(xpll.vctrl) at=$&t_release
  meas tran dump_wake find v(xpll.xpump.dump) at=$&t_release
  meas tran vbp_settled find v(xpll.xpump.xcp.vbp) at=$&t_settled
  meas tran vbp_wake find v(xpll.xpump.xcp.vbp) at=$&t_release
  let entry_out_mv = (out_stopped - v(xpll.xpump.out)[0]) * 1000
  let entry_c1_mv = (c1_stopped - v(xpll.xpump.xfilter.c1top)[0]) * 1000
  let wake_c1_mv = (c1_wake - v(xpll.xpump.xfilter.c1top)[0]) * 1000
  let wake_vctrl_mv = (vctrl_wake - v(xpll.vctrl)[0]) * 1000
  let dump_gap = v(xpll.xpump.dump) - v(xpll.vctrl)
  meas tran dump_ready when dump_gap=-10m rise=1 from=$&t_wake
  let dump_mv = (dump_wake - vctrl_wake) * 1000
  let restart_ns = (dump_ready - t_wake) * 1e9
  let vbp_mv = (vbp_wake - vbp_settled) * 1000
  let points = length(time)
  echo "level $tag entered and woken: vbp moved $&vbp_mv mV over the 10 ns before the release, $&points time points"
  echo entry_out_{$tag}_mv = $&entry_out_mv
  echo entry_c1_{$tag}_mv = $&entry_c1_mv
  echo wake_c1_{$tag}_mv = $&wake_c1_mv
  echo wake_vctrl_{$tag}_mv = $&wake_vctrl_mv
  echo wake_dump_{$tag}_mv = $&dump_mv
  echo pump_restart_{$tag}_ns = $&restart_ns
  destroy all
  let index = index + 1
end
echo droop_c1_mv = $&worst_c1
echo droop_out_mv = $&worst_out
.endc
.end
