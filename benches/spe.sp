* Static phase error of the detector, pump and DAC
.include spice/bias.sp
.include spice/refdelay.sp
.include spice/pfd.sp
.include spice/cp_bias.sp
.include spice/dac_array.sp
.include spice/filter.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=trap klu

* Tighten reltol to 1e-4, because at the default the charge of a cycle drifted by several fC
* between cycles at the same offset and its slope came out half of the pump current.
.option reltol=1e-4
.param tref=20n
.csparam vsup = {vdd}
.csparam period = {tref}
.csparam maxstep = 50p
.csparam limit = 2.5n

* Weigh the filter's nodes by its nominal capacitors (C2, C1, C3). Keep these equal to the
* filter's values, or the charge left on C2 at the end of the cycle moves the zero.
.csparam c2_weight = 7.7p
.csparam c1_weight = 77p
.csparam c3_weight = 0.83p

* supply
Vdd vdd 0 {vdd}

* reference through 50 ohm and a kit buffer
Vref ref_src 0 pulse(0 {vdd} 2n 100p 100p {tref/2-100p} {tref})
Rref ref_src ref_drv 50
Xref_buf ref_drv 0 0 vdd vdd ref_in sky130_fd_sc_hd__buf_2

* divider edge through 50 ohm and a kit buffer, its delay moved between cycles
Vdiv div_src 0 pulse(0 {vdd} 4.5n 100p 100p {tref/2-100p} {tref})
Rdiv div_src div_drv 50
Xdiv_buf div_drv 0 0 vdd vdd div sky130_fd_sc_hd__buf_2

* detector clear, released while both of its inputs are low, and the window gate with it
Vclear clear_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
Xclear_buf clear_src 0 0 vdd vdd clear sky130_fd_sc_hd__buf_2
Xwen_inv clear_src 0 0 vdd vdd wen sky130_fd_sc_hd__inv_1

* tie cells
Xtie_hi vdd 0 0 vdd vdd on sky130_fd_sc_hd__buf_2
Xtie_lo 0 0 0 vdd vdd off sky130_fd_sc_hd__buf_2

* pump code, bits 1 and 2 dropped from code 15 to code 9 at the start of the fourth cycle
Vcode1 code1_src 0 pwl(0 {vdd} 61.2n {vdd} 61.3n 0)
Vcode2 code2_src 0 pwl(0 {vdd} 61.2n {vdd} 61.3n 0)
Xcode0 vdd 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
Xcode1 code1_src 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
Xcode2 code2_src 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
Xcode3 vdd 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2

* unit enables at DAC code 0, the rotation's reset value
Xen0 vdd 0 0 vdd vdd en0 sky130_fd_sc_hd__buf_2
Xen1 vdd 0 0 vdd vdd en1 sky130_fd_sc_hd__buf_2
Xen2 vdd 0 0 vdd vdd en2 sky130_fd_sc_hd__buf_2
Xen3 vdd 0 0 vdd vdd en3 sky130_fd_sc_hd__buf_2
Xen4 vdd 0 0 vdd vdd en4 sky130_fd_sc_hd__buf_2
Xen5 vdd 0 0 vdd vdd en5 sky130_fd_sc_hd__buf_2
Xen6 vdd 0 0 vdd vdd en6 sky130_fd_sc_hd__buf_2
Xen7 vdd 0 0 vdd vdd en7 sky130_fd_sc_hd__buf_2
Xen8 vdd 0 0 vdd vdd en8 sky130_fd_sc_hd__buf_2
Xen9 vdd 0 0 vdd vdd en9 sky130_fd_sc_hd__buf_2
Xen10 vdd 0 0 vdd vdd en10 sky130_fd_sc_hd__buf_2
Xen11 vdd 0 0 vdd vdd en11 sky130_fd_sc_hd__buf_2
Xen12 vdd 0 0 vdd vdd en12 sky130_fd_sc_hd__buf_2
Xen13 vdd 0 0 vdd vdd en13 sky130_fd_sc_hd__buf_2
Xen14 vdd 0 0 vdd vdd en14 sky130_fd_sc_hd__buf_2
Xen15 vdd 0 0 vdd vdd en15 sky130_fd_sc_hd__buf_2
Xen16 0 0 0 vdd vdd en16 sky130_fd_sc_hd__buf_2
Xen17 0 0 0 vdd vdd en17 sky130_fd_sc_hd__buf_2
Xen18 0 0 0 vdd vdd en18 sky130_fd_sc_hd__buf_2
Xen19 0 0 0 vdd vdd en19 sky130_fd_sc_hd__buf_2
Xen20 0 0 0 vdd vdd en20 sky130_fd_sc_hd__buf_2
Xen21 0 0 0 vdd vdd en21 sky130_fd_sc_hd__buf_2
Xen22 0 0 0 vdd vdd en22 sky130_fd_sc_hd__buf_2
Xen23 0 0 0 vdd vdd en23 sky130_fd_sc_hd__buf_2
Xen24 0 0 0 vdd vdd en24 sky130_fd_sc_hd__buf_2
Xen25 0 0 0 vdd vdd en25 sky130_fd_sc_hd__buf_2
Xen26 0 0 0 vdd vdd en26 sky130_fd_sc_hd__buf_2
Xen27 0 0 0 vdd vdd en27 sky130_fd_sc_hd__buf_2
Xen28 0 0 0 vdd vdd en28 sky130_fd_sc_hd__buf_2
Xen29 0 0 0 vdd vdd en29 sky130_fd_sc_hd__buf_2
Xen30 0 0 0 vdd vdd en30 sky130_fd_sc_hd__buf_2
Xen31 0 0 0 vdd vdd en31 sky130_fd_sc_hd__buf_2

* blocks under test
Xbias vdd 0 on ib_cp ib_dac ib_dly ib_vco ib_buf vmid bias
Xrefdelay vdd 0 ref_in ib_dly ref_pfd win refdelay
Xpfd vdd 0 ref_pfd div clear up upb dn dnb pfd
Xcp vdd 0 ib_cp on code0 code1 code2 code3 vctrl psrc nsrc dump cp_bias
Xdac vdd 0 up upb dn dnb win wen en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13
+ en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ ib_dac psrc nsrc dump out dac_array
Xfilter vdd 0 out vctrl off on off vmid filter

* oscillator and buffer bias inputs
XPvco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XPbuf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16

* wire loads, as in the analog top
Cw_div div 0 10f
Cw_out out 0 20f
Cw_win win 0 20f
Cw_ref ref_pfd 0 10f

* lock voltage
.ic v(out)=0.9 v(vctrl)=0.9 v(xfilter.c1top)=0.9 v(xfilter.zero)=0.9

.control
set num_threads=1

* one transient of five cycles, code 15 in the first three and code 9 in the last two
let half = vsup/2
let cycles = 5
let tstop = 1n + cycles*period
let delay = 4.5n

* stop at the end of every cycle to place the next divider edge
let tnext = 1n + period
stop when time > $&tnext
tran 5p $&tstop 0 $&maxstep

let k = 0
while k < cycles
  let tb = 1n + k*period
  let te = tb + period

  * measure the edges and the charge of this cycle
  meas tran t_ref when v(ref_pfd)=$&half rise=1 td=$&tb
  meas tran t_div when v(div)=$&half rise=1 td=$&tb
  let q = c2_weight*(v(out) - 0.9) + c1_weight*(v(xfilter.c1top) - 0.9) + c3_weight*(v(vctrl) - 0.9)
  let drains = v(psrc) - v(nsrc)
  meas tran q_begin find q at=$&tb
  meas tran q_end find q at=$&te
  meas tran v_drains find drains at=$&tb
  let offset = (t_div - t_ref)*1e12
  let charge = (q_end - q_begin)*1e15
  let drains_start = v_drains
  let code = 15
  if k > 2
    let code = 9
  end
  echo cycle $&k, code $&code: offset $&offset ps, charge $&charge fC, psrc - nsrc $&drains_start V

  * take a Newton step with the nominal pump current
  let nominal = (code + 1)*10u*1e3
  let target = offset - charge/nominal

  * take the secant through the last two points of a code, its slope held to 0.5 to 3 times nominal
  if (k = 2) | (k = 4)
    let slope = nominal
    if abs(offset - offset_last) > 1
      let slope = (charge - charge_last)/(offset - offset_last)
    end
    if slope < nominal/2
      let slope = nominal/2
    end
    if slope > nominal*3
      let slope = nominal*3
    end
    let zero = offset - charge/slope
    if zero > limit*1e12
      let zero = limit*1e12
    end
    if zero < -limit*1e12
      let zero = -limit*1e12
    end
    echo code $&code: zero at $&zero ps, slope $&slope fC/ps
    if k = 2
      let error16 = zero
      let target = zero
    else
      let error10 = zero
    end
  end
  let offset_last = offset
  let charge_last = charge

  * Move the next divider edge only here, 1 ns before the next reference edge, where the
  * divider is low under the old and the new delay, so that the pulse source does not jump.
  if k < cycles - 1
    if target > limit*1e12
      let target = limit*1e12
    end
    if target < -limit*1e12
      let target = -limit*1e12
    end
    let delay = delay + (target - offset)*1e-12
    alter @vdiv[pulse] = [ 0 $&vsup $&delay 100p 100p 9.9n $&period ]
    delete all
    if k < cycles - 2
      let tnext = te + period
      stop when time > $&tnext
    end
    resume
  end
  let k = k + 1
end

* signed errors and the figure
echo phase_error_n16_ps = $&error16
echo phase_error_n10_ps = $&error10
let worst = abs(error16)
if abs(error10) > worst
  let worst = abs(error10)
end
echo phase_error_ps = $&worst
.endc

.end
