* Pump, DAC, filter and reference-path noise
* The jitter bench puts the kit header and the cells ahead of this text, and writes
* loop_noise_params.sp into the run folder: for each word the control voltage and the pump
* code bits, and the frequency range.
* KLU is left out because it breaks .noise.
.option method=trap
.csparam vsup = {vdd}

* supply, tie cells and bias block
* The bias enable and wen have tie cells of their own, as in the analog top, so that the units'
* pass gates and pull-downs can't hold a shared enable net between the rails.
Vdd vdd 0 {vdd}
Xtie_bias vdd 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
Xtie_wen vdd 0 0 vdd vdd wen sky130_fd_sc_hd__buf_2
Xtie_hi vdd 0 0 vdd vdd on sky130_fd_sc_hd__buf_2
Xtie_lo 0 0 0 vdd vdd off sky130_fd_sc_hd__buf_2
.nodeset v(bias_en)={vdd} v(wen)={vdd} v(on)={vdd} v(off)=0
Xbias vdd 0 bias_en ib_cp ib_dac ib_dly ib_vco ib_buf vmid bias
XPvco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XPbuf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16

* pump code, detector outputs and window through kit cells
Vcode0 code_src0 0 0
Vcode1 code_src1 0 0
Vcode2 code_src2 0 0
Vcode3 code_src3 0 0
Vup up_src 0 0
Vdn dn_src 0 0
Vwin win_src 0 0
Xb_code0 code_src0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
Xb_code1 code_src1 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
Xb_code2 code_src2 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
Xb_code3 code_src3 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
Xb_up up_src 0 0 vdd vdd up sky130_fd_sc_hd__buf_2
Xi_up up_src 0 0 vdd vdd upb sky130_fd_sc_hd__inv_1
Xb_dn dn_src 0 0 vdd vdd dn sky130_fd_sc_hd__buf_2
Xi_dn dn_src 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_1
Xb_win win_src 0 0 vdd vdd win sky130_fd_sc_hd__buf_2

* pump and DAC at code 0 (16 units) with out held at the control voltage
Xcp vdd 0 ib_cp on code0 code1 code2 code3 vctrl psrc nsrc dump cp_bias
Xdac vdd 0 up upb dn dnb win wen
+ on on on on on on on on on on on on on on on on
+ off off off off off off off off off off off off off off off off
+ ib_dac psrc nsrc dump out dac_array
Vctrl vctrl 0 0.9
Vout out 0 0.9
Hpump sense_pump 0 Vout 1

* filter, fed a test current at out for its impedance
Xfilter vdd 0 fout fctrl off on off vmid filter
Itest 0 fout dc 0 ac 1
Rhold fout fhold 1e12
Vhold fhold 0 0.9

* Reference delay line with ref_in low. Its starve devices carry no current at rest, so a
* copy of one of them, held at mid-rail, reads the current that a ramp would draw.
Xrefdelay vdd 0 off ib_dly ref_pfd win_line refdelay
Cref_pfd ref_pfd 0 10f
Cwin_line win_line 0 20f
XSNcopy copy xrefdelay.nbias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
Vcopy copy 0 0.9
Hdelay sense_delay 0 Vcopy 1

* noise input of no effect, for the analysis syntax
Vnin nin 0 dc 0 ac 1
Rnin nin 0 1k

.include loop_noise_params.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* filter admittance and transfer to vctrl
ac dec 20 $&f_low $&f_filter
let admittance = 1 / v(fout)
let transfer = v(fctrl) / v(fout)
let admittance_re = real(admittance)
let admittance_im = imag(admittance)
let transfer_re = real(transfer)
let transfer_im = imag(transfer)
wrdata loop_filter.txt admittance_re admittance_im transfer_re transfer_im
destroy all

* reference path starve current
op
let starve = vcopy#branch
echo "starve_current $&starve" > loop_currents.txt
noise v(sense_delay) vnin dec 5 $&f_low $&f_high 1
setplot noise1
wrdata loop_delay.txt all
destroy all

* pump and DAC for each word in four states: 0 idle, 1 up, 2 down, 3 window
let w = 0
while w < words
  alter vcode0 dc = vsup * code0_$&w
  alter vcode1 dc = vsup * code1_$&w
  alter vcode2 dc = vsup * code2_$&w
  alter vcode3 dc = vsup * code3_$&w
  alter vctrl dc = vctrl_$&w
  alter vout dc = vctrl_$&w
  set word = "$&w"
  foreach state 0 1 2 3
    alter vup dc = vsup * ($state = 1)
    alter vdn dc = vsup * ($state = 2)
    alter vwin dc = vsup * ($state = 3)
    op
    let out_current = vout#branch
    echo "state_{$state}_{$word} $&out_current" >> loop_currents.txt
    destroy all
    if $state > 0
      noise v(sense_pump) vnin dec 5 $&f_low $&f_high
      setplot noise1
      wrdata loop_pump_{$state}_{$word}.txt all
      destroy all
    end
  end
  let w = w + 1
end
.endc
.end
