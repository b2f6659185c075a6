* Static phase error of the detector, pump and DAC
.include spice/bias.sp
.include spice/refdelay.sp
.include spice/pfd.sp
.include spice/cp_bias.sp
.include spice/dac_array.sp
.include spice/filter.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=trap
.param tref=20n
.csparam vsup = {vdd}
.csparam period = {tref}
.csparam maxstep = 50p
.csparam limit = 2.5n
.csparam spread = 60p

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

* divider edge through 50 ohm and a kit buffer
Vdiv div_src 0 pulse(0 {vdd} 4.5n 100p 100p {tref/2-100p} {tref})
Rdiv div_src div_drv 50
Xdiv_buf div_drv 0 0 vdd vdd div sky130_fd_sc_hd__buf_2

* detector clear, released while both of its inputs are low
Vclear clear_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
Xclear_buf clear_src 0 0 vdd vdd clear sky130_fd_sc_hd__buf_2

* tie cells
Xtie_hi vdd 0 0 vdd vdd on sky130_fd_sc_hd__buf_2
Xtie_lo 0 0 0 vdd vdd off sky130_fd_sc_hd__buf_2

* pump code, bits 1 and 2 switched between code 15 and code 9
Vcode1 code1_src 0 {vdd}
Vcode2 code2_src 0 {vdd}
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
Xdac vdd 0 up upb dn dnb win en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13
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

* two comparisons, the charge of the second is used
let half = vsup/2
let cycles = 2
let tstop = 1n + cycles*period
let tstart = tstop - period
let tfirst = tstart - period
let tedge = tstart

echo searching for the zero of the charge
foreach code 15 9
  if $code = 9
    alter vcode1 dc = 0
    alter vcode2 dc = 0
  end
  let current = ($code + 1)*10u
  let sum_n = 0
  let sum_x = 0
  let sum_y = 0
  let sum_xx = 0
  let sum_xy = 0
  let step = 0

  * first point at the guess, the code 9 search starts from the code 15 zero
  if $code = 15
    let delay = 4.5n
    let points = 4
  else
    let points = 3
  end
  let target = 0
  while step < points
    if step > 0
      let delay = delay + target - offset
    end
    alter @vdiv[pulse] = [ 0 $&vsup $&delay 100p 100p 9.9n $&period ]
    tran 5p $&tstop 0 $&maxstep

    * edges of the second comparison
    meas tran t_ref when v(ref_pfd)=$&half rise=1 td=$&tedge
    meas tran t_div when v(div)=$&half rise=1 td=$&tedge

    * charge on the filter, about the lock voltage to keep its digits
    let q = c2_weight*(v(out) - 0.9) + c1_weight*(v(xfilter.c1top) - 0.9) + c3_weight*(v(vctrl) - 0.9)
    meas tran q_first find q at=$&tfirst
    meas tran q_start find q at=$&tstart
    meas tran q_stop find q at=$&tstop
    meas tran v_psrc find v(psrc) at=$&tstart
    meas tran v_nsrc find v(nsrc) at=$&tstart
    meas tran v_dump find v(dump) at=$&tstart

    * keep the results, drop the waveforms
    set simplot = $curplot
    setplot const
    let offset = {$simplot}.t_div - {$simplot}.t_ref
    let charge = {$simplot}.q_stop - {$simplot}.q_start
    let charge_first = {$simplot}.q_start - {$simplot}.q_first
    let psrc = {$simplot}.v_psrc
    let nsrc = {$simplot}.v_nsrc
    let dump = {$simplot}.v_dump
    destroy $simplot

    let offset_ps = offset*1e12
    let charge_fc = charge*1e15
    let first_fc = charge_first*1e15
    echo code $code step $&step: offset $&offset_ps ps, charge $&charge_fc fC, first comparison $&first_fc fC, psrc $&psrc V, nsrc $&nsrc V, dump $&dump V

    * fit a line through every point of this code
    let sum_n = sum_n + 1
    let sum_x = sum_x + offset_ps
    let sum_y = sum_y + charge_fc
    let sum_xx = sum_xx + offset_ps*offset_ps
    let sum_xy = sum_xy + offset_ps*charge_fc
    if sum_n < 2
      let slope = current*1e3
      let zero_ps = offset_ps - charge_fc/slope
    else
      let slope = (sum_n*sum_xy - sum_x*sum_y)/(sum_n*sum_xx - sum_x*sum_x)
      if slope < current*1e2
        let slope = current*1e2
      end
      let zero_ps = (sum_x - sum_y/slope)/sum_n
    end
    if zero_ps > limit*1e12
      let zero_ps = limit*1e12
    end
    if zero_ps < -limit*1e12
      let zero_ps = -limit*1e12
    end

    * bracket the predicted zero, then refine at the fitted zero
    let target = zero_ps*1e-12
    if step = 0
      let target = target - spread
    end
    if step = 1
      let target = target + spread
    end
    let step = step + 1
  end
  if $code = 15
    let error16 = zero_ps
  else
    let error10 = zero_ps
  end
  echo code $code: zero at $&zero_ps ps, slope $&slope fC/ps over $&step points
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
