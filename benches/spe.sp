* Zero of the net charge of the detector, pump and DAC at one pump code
.include spice/bias.sp
.include spice/refdelay.sp
.include spice/pfd.sp
.include spice/cp_bias.sp
.include spice/dac_array.sp
.include spice/filter.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=trap klu

* Tighten reltol, because at the default the charge of a cycle drifted by several fC between
* cycles at the same offset and its slope came out half of the pump current. 3e-4 moves the
* zeros by at most 3.2 ps from 1e-4 and saves a sixth to a third of the time.
.option reltol=3e-4
.param tref=20n
* pump code of this run; the bench runs codes 15 and 9 as two ngspice processes on the same mismatch draw
.param code = 15
* cycles of the search
.param cycles = 3
.csparam vsup = {vdd}
.csparam period = {tref}
.csparam code = {code}
.csparam n_cycles = {cycles}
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

* pump code, its bits through kit buffers
Vbit0 bit0 0 {vdd*(code - 2*floor(code/2))}
Vbit1 bit1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vbit2 bit2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vbit3 bit3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Xcode0 bit0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
Xcode1 bit1 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
Xcode2 bit2 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
Xcode3 bit3 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2

* unit enables at DAC code 0, the rotation's reset value
* The enables hold still in this bench, so one kit buffer drives each level; the
* static load of 16 unit gates on a buffer changes nothing.
Xen_hi vdd 0 0 vdd vdd en_hi sky130_fd_sc_hd__buf_2
Xen_lo 0 0 0 vdd vdd en_lo sky130_fd_sc_hd__buf_2

* blocks under test
Xbias vdd 0 on ib_cp ib_dac ib_dly ib_vco ib_buf vmid bias
Xrefdelay vdd 0 ref_in ib_dly ref_pfd win refdelay
Xpfd vdd 0 ref_pfd div clear up upb dn dnb pfd
Xcp vdd 0 ib_cp on code0 code1 code2 code3 vctrl psrc nsrc dump cp_bias
Xdac vdd 0 up upb dn dnb win wen en_hi en_hi en_hi en_hi en_hi en_hi en_hi en_hi en_hi en_hi en_hi en_hi en_hi en_hi
+ en_hi en_hi en_lo en_lo en_lo en_lo en_lo en_lo en_lo en_lo en_lo en_lo en_lo en_lo en_lo en_lo en_lo en_lo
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

* route and kit buffers to the logic and their loads, as in the analog top
Rw_clk_ref ref_pfd clk_ref 100
Xlb_up up 0 0 vdd vdd lock_up sky130_fd_sc_hd__buf_2
Xlb_dn dn 0 0 vdd vdd lock_dn sky130_fd_sc_hd__buf_2
Xlb_win win 0 0 vdd vdd lock_win sky130_fd_sc_hd__buf_2
Cl_ref clk_ref 0 37.4f
Cl_up lock_up 0 34f
Cl_dn lock_dn 0 34f
Cl_win lock_win 0 37.2f

* lock voltage
.ic v(out)=0.9 v(vctrl)=0.9 v(xfilter.c1top)=0.9 v(xfilter.zero)=0.9

.control
set num_threads=1

* one transient of a few cycles: Newton steps with the nominal pump current, then the
* secant through the last two cycles
let half = vsup/2
let cycles = n_cycles
let tstop = 1n + cycles*period
let delay = 4.5n
let nominal = (code + 1)*10u*1e3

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
  echo cycle $&k, code $&code: offset $&offset ps, charge $&charge fC, psrc - nsrc $&drains_start V
  if k = 0
    * the reference path's delay, which the mismatch draw alone sets; both codes' runs must agree
    let ref_delay = (t_ref - 2n)*1e12
    echo ref_delay_ps = $&ref_delay
  end

  * take a Newton step with the nominal pump current
  let target = offset - charge/nominal

  * take the secant through the last two cycles, its slope held to 0.5 to 3 times nominal
  if k = cycles - 1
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

echo charge_zero_ps = $&zero
.endc

.end
