* Pump side in lock for the reference spur
.include spice/bias.sp
.include spice/refdelay.sp
.include spice/pfd.sp
.include spice/cp_bias.sp
.include spice/dac_array.sp
.include spice/filter.sp
.include spice/pll_analog.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=trap klu

* run parameters
.param vctrl0 = 0.9
.param c_ring = 31f
.param t_base = 2.5n
.param ref_start = 20n
.param t_stop = 1u
.param max_step = 200p
.param warm = 2
.param block = 8
.param blocks = 2
.param icp_nominal = 160u
.param shift_limit = 2.5n
.param c2_weight = 7.7p
.param c1_weight = 77p
.param c3_weight = 0.83p
.csparam vsup = {vdd}
.csparam period = 20n
.csparam t_base = {t_base}
.csparam ref_start = {ref_start}
.csparam t_stop = {t_stop}
.csparam max_step = {max_step}
.csparam warm = {warm}
.csparam block = {block}
.csparam blocks = {blocks}
.csparam icp_nominal = {icp_nominal}
.csparam shift_limit = {shift_limit}
.csparam c2_weight = {c2_weight}
.csparam c1_weight = {c1_weight}
.csparam c3_weight = {c3_weight}
.csparam vctrl0 = {vctrl0}

* supplies, the IP apart from the bench's drivers
Vip vdd 0 {vdd}
Vbench vbench 0 {vdd}

* reference through a 50 ohm source and a kit buffer
Vref ref_src 0 pulse(0 {vdd} {ref_start} 100p 100p 9.9n 20n)
Rref ref_src ref_drv 50
Xref_buf ref_drv 0 0 vbench vbench ref_in sky130_fd_sc_hd__buf_2

* tie cells
Xtie_hi vdd 0 0 vdd vdd on sky130_fd_sc_hd__buf_2
Xtie_lo 0 0 0 vdd vdd off sky130_fd_sc_hd__buf_2

* detector clear, released while both of its inputs are low
Vclear clear_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
Xclear_buf clear_src 0 0 vdd vdd clear sky130_fd_sc_hd__buf_2

* Place the pump side as in the analog top. The bench writes this line again from the port
* list of pll_pump, so that every port is met by name, together with the tie cells of bias_en and wen.
Xpump vdd 0 ref_in clk_div vctrl ib_vco ib_buf code0 code1 code2 code3
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ bias_en on clear wen off on off sample clk_ref lock_up lock_dn lock_win pll_pump

* Load vctrl with the ring's control input, measured at the lock voltage, and end the ring's
* bias current in a copy of its mirror input
Cring vctrl 0 {c_ring}
XPvco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XPbuf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16

* preset control voltage
.ic v(vctrl)={vctrl0} v(xpump.out)={vctrl0} v(xpump.xfilter.c1top)={vctrl0} v(xpump.xfilter.zero)={vctrl0}

* logic and ideal divider in Icarus
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=5p fall_delay=5p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=100p t_fall=100p)
.model logic d_cosim simulation="ivlng" sim_args=["refspur_logic.vvp"] delay=1p
Acancel [on] [cancel_d] to_logic
* The shim takes each port's highest bit first
Alogic [cancel_d]
+ [le31 le30 le29 le28 le27 le26 le25 le24 le23 le22 le21 le20 le19 le18 le17 le16
+ le15 le14 le13 le12 le11 le10 le9 le8 le7 le6 le5 le4 le3 le2 le1 le0
+ ls9 ls8 ls7 ls6 ls5 ls4 ls3 ls2 ls1 ls0] logic
Aout [le0 le1 le2 le3 le4 le5 le6 le7 le8 le9 le10 le11 le12 le13 le14 le15
+ le16 le17 le18 le19 le20 le21 le22 le23 le24 le25 le26 le27 le28 le29 le30 le31
+ ls0 ls1 ls2 ls3 ls9]
+ [lg_en0 lg_en1 lg_en2 lg_en3 lg_en4 lg_en5 lg_en6 lg_en7 lg_en8 lg_en9 lg_en10 lg_en11
+ lg_en12 lg_en13 lg_en14 lg_en15 lg_en16 lg_en17 lg_en18 lg_en19 lg_en20 lg_en21 lg_en22
+ lg_en23 lg_en24 lg_en25 lg_en26 lg_en27 lg_en28 lg_en29 lg_en30 lg_en31
+ lg_code0 lg_code1 lg_code2 lg_code3 div_src] from_logic

* divider edge through a 50 ohm source and a kit buffer
Rdiv div_src div_drv 50
Xdiv_buf div_drv 0 0 vbench vbench clk_div sky130_fd_sc_hd__buf_2

* unit enables and pump code through kit buffers
Xlb_en0 lg_en0 0 0 vdd vdd en0 sky130_fd_sc_hd__buf_2
Xlb_en1 lg_en1 0 0 vdd vdd en1 sky130_fd_sc_hd__buf_2
Xlb_en2 lg_en2 0 0 vdd vdd en2 sky130_fd_sc_hd__buf_2
Xlb_en3 lg_en3 0 0 vdd vdd en3 sky130_fd_sc_hd__buf_2
Xlb_en4 lg_en4 0 0 vdd vdd en4 sky130_fd_sc_hd__buf_2
Xlb_en5 lg_en5 0 0 vdd vdd en5 sky130_fd_sc_hd__buf_2
Xlb_en6 lg_en6 0 0 vdd vdd en6 sky130_fd_sc_hd__buf_2
Xlb_en7 lg_en7 0 0 vdd vdd en7 sky130_fd_sc_hd__buf_2
Xlb_en8 lg_en8 0 0 vdd vdd en8 sky130_fd_sc_hd__buf_2
Xlb_en9 lg_en9 0 0 vdd vdd en9 sky130_fd_sc_hd__buf_2
Xlb_en10 lg_en10 0 0 vdd vdd en10 sky130_fd_sc_hd__buf_2
Xlb_en11 lg_en11 0 0 vdd vdd en11 sky130_fd_sc_hd__buf_2
Xlb_en12 lg_en12 0 0 vdd vdd en12 sky130_fd_sc_hd__buf_2
Xlb_en13 lg_en13 0 0 vdd vdd en13 sky130_fd_sc_hd__buf_2
Xlb_en14 lg_en14 0 0 vdd vdd en14 sky130_fd_sc_hd__buf_2
Xlb_en15 lg_en15 0 0 vdd vdd en15 sky130_fd_sc_hd__buf_2
Xlb_en16 lg_en16 0 0 vdd vdd en16 sky130_fd_sc_hd__buf_2
Xlb_en17 lg_en17 0 0 vdd vdd en17 sky130_fd_sc_hd__buf_2
Xlb_en18 lg_en18 0 0 vdd vdd en18 sky130_fd_sc_hd__buf_2
Xlb_en19 lg_en19 0 0 vdd vdd en19 sky130_fd_sc_hd__buf_2
Xlb_en20 lg_en20 0 0 vdd vdd en20 sky130_fd_sc_hd__buf_2
Xlb_en21 lg_en21 0 0 vdd vdd en21 sky130_fd_sc_hd__buf_2
Xlb_en22 lg_en22 0 0 vdd vdd en22 sky130_fd_sc_hd__buf_2
Xlb_en23 lg_en23 0 0 vdd vdd en23 sky130_fd_sc_hd__buf_2
Xlb_en24 lg_en24 0 0 vdd vdd en24 sky130_fd_sc_hd__buf_2
Xlb_en25 lg_en25 0 0 vdd vdd en25 sky130_fd_sc_hd__buf_2
Xlb_en26 lg_en26 0 0 vdd vdd en26 sky130_fd_sc_hd__buf_2
Xlb_en27 lg_en27 0 0 vdd vdd en27 sky130_fd_sc_hd__buf_2
Xlb_en28 lg_en28 0 0 vdd vdd en28 sky130_fd_sc_hd__buf_2
Xlb_en29 lg_en29 0 0 vdd vdd en29 sky130_fd_sc_hd__buf_2
Xlb_en30 lg_en30 0 0 vdd vdd en30 sky130_fd_sc_hd__buf_2
Xlb_en31 lg_en31 0 0 vdd vdd en31 sky130_fd_sc_hd__buf_2
Xlb_code0 lg_code0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
Xlb_code1 lg_code1 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
Xlb_code2 lg_code2 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
Xlb_code3 lg_code3 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
let half = vsup/2
let boundary = 13n
let shift = 0
echo "block first last shift_ps offset_ps charge_fc" > search.txt

* Search the lock phase in blocks of cycles at one reference phase each. The first step puts
* ref_pfd on the mean divider edge, which takes out the delay line's spread, and the next take
* a Newton step on the nominal pump current each. The pump delivers within about 30 % of
* nominal, so each of those leaves a third of the error or less.
let b = 0
let tnext = (warm + block)*period + t_base + boundary
stop when time > $&tnext
tran $&max_step $&t_stop 0 $&max_step
while b < blocks
  let first = warm + b*block + 1
  let last = first + block - 1
  let tb = (first - 1)*period + t_base + boundary
  let te = last*period + t_base + boundary

  * mean charge of the block, node voltages less the preset to keep the digits
  let q = c2_weight*(v(xpump.out) - vctrl0) + c1_weight*(v(xpump.xfilter.c1top) - vctrl0) + c3_weight*(v(vctrl) - vctrl0)
  meas tran q_begin find q at=$&tb
  meas tran q_end find q at=$&te
  let charge = (q_end - q_begin)/block

  * mean divider edge against ref_pfd
  let xsum = 0
  let j = first
  while j <= last
    let tj = (j - 1)*period + t_base + boundary
    let t_pfd = -1
    let t_div = -1
    meas tran t_pfd when v(xpump.ref_pfd)=$&half rise=1 td=$&tj
    meas tran t_div when v(clk_div)=$&half rise=1 td=$&tj
    if (t_pfd < tj) | (t_pfd > tj + period) | (t_div < tj) | (t_div > tj + period)
      echo "refspur_error: no ref_pfd or divider edge in cycle $&j"
      quit 1
    end
    let xsum = xsum + t_div - t_pfd
    let j = j + 1
  end
  let x = xsum/block

  * step the reference, a late reference giving less up charge
  if b = 0
    let shift = shift + x
  else
    let shift = shift + charge/icp_nominal
  end
  if shift > shift_limit
    let shift = shift_limit
  end
  if shift < -shift_limit
    let shift = -shift_limit
  end
  let shift_ps = shift*1e12
  let x_ps = x*1e12
  let charge_fc = charge*1e15
  echo "$&b $&first $&last $&shift_ps $&x_ps $&charge_fc" >> search.txt

  * Move the reference while it is low under the old and the new phase
  let td = ref_start + shift
  alter @vref[pulse] = [ 0 $&vsup $&td 100p 100p 9.9n $&period ]
  delete all
  let b = b + 1
  if b < blocks
    let tnext = (warm + (b + 1)*block)*period + t_base + boundary
    stop when time > $&tnext
  end
  resume
end

wrdata refspur.txt v(vctrl) v(xpump.out) v(xpump.xfilter.c1top) v(xpump.ref_pfd) v(clk_div) v(ref_in)
.endc
.end
