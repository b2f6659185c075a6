* Loop filter admittance and transfer
.include spice/filter.sp
.include spice/bias.sp
.include spice/vco.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=trap

* supplies
Vdd vdd 0 {vdd}

* tie cells
Xtie_hi vdd 0 0 vdd vdd on sky130_fd_sc_hd__buf_2
Xtie_lo 0 0 0 vdd vdd off sky130_fd_sc_hd__buf_2

* bias block for vmid, its enable on a tie cell of its own
Xtie_bias vdd 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
Xbias vdd 0 bias_en ib_cp ib_dac ib_dly ib_vco ib_buf vmid bias
XPcp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XPdac ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XPdly ib_dly ib_dly vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XPbuf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16

* filter with the ring's control input on vctrl, C1 connected, preset open, out driven at mid-rail
Xfilter vdd 0 fout fvctrl off on off vmid filter
* The control input (XNvi's gate, source-degenerated into the ring's diode) is biased by vctrl
* whether the ring runs or not, so the ring is held stopped here and has an operating point.
Xvco vdd 0 fvctrl off off off off off ib_vco ring_p ring_n vco
Vfilter fout 0 dc 0.9 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
ac dec 20 1k 1g
let admittance_re = real(-i(vfilter))
let admittance_im = imag(-i(vfilter))
let transfer_re = real(v(fvctrl))
let transfer_im = imag(v(fvctrl))
wrdata filter_ac.txt admittance_re admittance_im transfer_re transfer_im
.endc
.end
