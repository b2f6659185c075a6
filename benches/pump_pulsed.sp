* Pulsed pump and filter AC
.include spice/bias.sp
.include spice/refdelay.sp
.include spice/pfd.sp
.include spice/cp_bias.sp
.include spice/dac_array.sp
.include spice/filter.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=trap klu
.csparam vsup = {vdd}
.csparam div_start = {div_delay}

* pump code, divider lag and phase errors
.param pump_code=9 div_delay=2.6n e_small=200p e_large=400p
.func bitof(word, b) {floor(word/pow(2, b)) - 2*floor(word/pow(2, b + 1))}

* supplies
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* tie cells
Xtie_hi vdd 0 0 vdd vdd on sky130_fd_sc_hd__buf_2
Xtie_lo 0 0 0 vdd vdd off sky130_fd_sc_hd__buf_2

* bias, with diodes on the outputs whose users are absent
Xbias vdd 0 on ib_cp ib_dac ib_dly ib_vco ib_buf vmid bias
XPvco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XPbuf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16

* reference through 50 ohm and a kit buffer
Vref ref_src 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
Rref ref_src ref_drv 50
Xref_buf ref_drv 0 0 vbench vbench ref_in sky130_fd_sc_hd__buf_2

* divider edges: five cycles in phase, then two cycles at each error
* div_delay puts the in-phase edges on ref_pfd, and is set by the probe below.
Vdiv div_src 0 pwl(0 0
+ {2n + div_delay} 0 {2.1n + div_delay} {vdd} {7n + div_delay} {vdd} {7.1n + div_delay} 0
+ {22n + div_delay} 0 {22.1n + div_delay} {vdd} {27n + div_delay} {vdd} {27.1n + div_delay} 0
+ {42n + div_delay} 0 {42.1n + div_delay} {vdd} {47n + div_delay} {vdd} {47.1n + div_delay} 0
+ {62n + div_delay} 0 {62.1n + div_delay} {vdd} {67n + div_delay} {vdd} {67.1n + div_delay} 0
+ {82n + div_delay} 0 {82.1n + div_delay} {vdd} {87n + div_delay} {vdd} {87.1n + div_delay} 0
+ {102n + div_delay + e_small} 0 {102.1n + div_delay + e_small} {vdd} {107n + div_delay + e_small} {vdd} {107.1n + div_delay + e_small} 0
+ {122n + div_delay + e_small} 0 {122.1n + div_delay + e_small} {vdd} {127n + div_delay + e_small} {vdd} {127.1n + div_delay + e_small} 0
+ {142n + div_delay - e_small} 0 {142.1n + div_delay - e_small} {vdd} {147n + div_delay - e_small} {vdd} {147.1n + div_delay - e_small} 0
+ {162n + div_delay - e_small} 0 {162.1n + div_delay - e_small} {vdd} {167n + div_delay - e_small} {vdd} {167.1n + div_delay - e_small} 0
+ {182n + div_delay + e_large} 0 {182.1n + div_delay + e_large} {vdd} {187n + div_delay + e_large} {vdd} {187.1n + div_delay + e_large} 0
+ {202n + div_delay + e_large} 0 {202.1n + div_delay + e_large} {vdd} {207n + div_delay + e_large} {vdd} {207.1n + div_delay + e_large} 0
+ {222n + div_delay - e_large} 0 {222.1n + div_delay - e_large} {vdd} {227n + div_delay - e_large} {vdd} {227.1n + div_delay - e_large} 0
+ {242n + div_delay - e_large} 0 {242.1n + div_delay - e_large} {vdd} {247n + div_delay - e_large} {vdd} {247.1n + div_delay - e_large} 0)
Rdiv div_src div_drv 50
Xdiv_buf div_drv 0 0 vbench vbench div sky130_fd_sc_hd__buf_2

* pump code and unit enables through kit buffers, DAC at code 0
Vcode0 code_src0 0 {vdd*bitof(pump_code, 0)}
Vcode1 code_src1 0 {vdd*bitof(pump_code, 1)}
Vcode2 code_src2 0 {vdd*bitof(pump_code, 2)}
Vcode3 code_src3 0 {vdd*bitof(pump_code, 3)}
Xcode_buf0 code_src0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
Xcode_buf1 code_src1 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
Xcode_buf2 code_src2 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
Xcode_buf3 code_src3 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
Xen_on on 0 0 vdd vdd units_on sky130_fd_sc_hd__buf_2
Xen_off off 0 0 vdd vdd units_off sky130_fd_sc_hd__buf_2

* detector, pump and DAC, out and vctrl held at 0.9 V
Xrefdelay vdd 0 ref_in ib_dly ref_pfd win refdelay
Xpfd vdd 0 ref_pfd div off up upb dn dnb pfd
Xcp vdd 0 ib_cp on code0 code1 code2 code3 out psrc nsrc dump cp_bias
Xdac vdd 0 up upb dn dnb win on
+ units_on units_on units_on units_on units_on units_on units_on units_on
+ units_on units_on units_on units_on units_on units_on units_on units_on
+ units_off units_off units_off units_off units_off units_off units_off units_off
+ units_off units_off units_off units_off units_off units_off units_off units_off
+ ib_dac psrc nsrc dump out dac_array
Vhold out 0 0.9

* wire loads as in the analog top
Cw_div div 0 10f
Cw_win win 0 20f
Cw_ref ref_pfd 0 10f

* filter alone, C1 connected, out driven for the AC sweep
Xfilter vdd 0 fout fvctrl off on off vmid filter
Vfilter fout 0 dc 0.9 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
let half = 0.5 * vsup

save v(ref_pfd) v(div) i(vhold) i(vfilter) v(fvctrl)

* sweep the filter
ac dec 20 1k 1g
let admittance_re = real(-i(vfilter))
let admittance_im = imag(-i(vfilter))
let transfer_re = real(v(fvctrl))
let transfer_im = imag(v(fvctrl))
wrdata filter_ac.txt admittance_re admittance_im transfer_re transfer_im
destroy all

* Probe three in-phase cycles and move div_delay so that the third lands on ref_pfd.
tran 10p 65n 0 100p
meas tran probe_ref when v(ref_pfd)=$&half rise=3
meas tran probe_div when v(div)=$&half rise=3
let moved = div_start - (probe_div - probe_ref)
set div_aligned = "$&moved"
echo "divider edge $&probe_div s, ref_pfd edge $&probe_ref s"

* run each pump code with the divider aligned
foreach code 9 15
  alterparam pump_code = $code
  alterparam div_delay = $div_aligned
  reset
  tran 10p 265n 0 100p
  wrdata pulsed_{$code}.txt v(ref_pfd) v(div) i(vhold)
  echo "pump code $code done"
  end
.endc
.end
