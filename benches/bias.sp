* Bias generator currents, start-up and noise
.include spice/bias.sp
.option method=trap

* supply ramped from 0 V over 1 us
Vdd vdd 0 pwl(0 0 1u {vdd})
Vss vss 0 0

* enable through a kit buffer, low from 30 us to 40 us
Ven ensrc 0 pwl(0 {vdd} 30u {vdd} 30.1u 0 40u 0 40.1u {vdd})
Xbuf_en ensrc vss vss vdd vdd en sky130_fd_sc_hd__buf_2

* block under test
Xbias vdd vss en ib_cp ib_dac ib_dly ib_vco ib_buf vmid bias

* consumer diodes, each on its own sense source
Vcp vdd dcp 0
Vdac vdd ddac 0
Vdly vdd ddly 0
Vvco vdd dvco 0
Vbuf vdd dbuf 0
XLcp ib_cp ib_cp dcp dcp sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XLdac ib_dac ib_dac ddac ddac sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XLdly ib_dly ib_dly ddly ddly sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XLvco ib_vco ib_vco dvco dvco sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XLbuf ib_buf ib_buf dbuf dbuf sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
Cwcp ib_cp vss 20f $ wire to each consumer
Cwdac ib_dac vss 20f
Cwdly ib_dly vss 20f
Cwvco ib_vco vss 20f
Cwbuf ib_buf vss 20f
Cvmid vmid vss 2.5p $ filter preset load

* second copy for noise, on a steady supply with ib_vco held at the consumer's 0.9 V
Vddn vddn 0 dc {vdd} ac 1
Vpin pin 0 0.9
Xbiasn vddn vss vddn ncp ndac ndly pin nbuf nmid bias
XLncp ncp ncp vddn vddn sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XLndac ndac ndac vddn vddn sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XLndly ndly ndly vddn vddn sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XLnbuf nbuf nbuf vddn vddn sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
Cnmid nmid vss 2.5p
* current probe for .noise, 1 V per ampere
Hnoise nout 0 Vpin 1

.control
set num_threads=1

* output current noise of ib_vco
noise v(nout) vddn dec 10 10k 1Meg
setplot noise1
let noise_10k_pa = onoise_spectrum[0]*1e12
let noise_100k_pa = onoise_spectrum[10]*1e12
let noise_1m_pa = onoise_spectrum[20]*1e12
echo noise_10k_pa = $&noise_10k_pa
echo noise_100k_pa = $&noise_100k_pa
echo noise_1m_pa = $&noise_1m_pa

* supply ramp and enable cycle
tran 10n 60u
meas tran icp find i(vcp) at=25u
meas tran idac find i(vdac) at=25u
meas tran idly find i(vdly) at=25u
meas tran ivco find i(vvco) at=25u
meas tran ibuf find i(vbuf) at=25u
meas tran idd find i(vdd) at=25u
meas tran vmid find v(vmid) at=25u
meas tran ioff find i(vvco) at=39.9u
meas tran ion find i(vvco) at=60u
meas tran tramp when i(vvco)=8e-6 rise=1
meas tran ten when i(vvco)=8e-6 rise=2
let ib_cp_ua = icp*1e6
let ib_dac_ua = idac*1e6
let ib_dly_ua = idly*1e6
let ib_vco_ua = ivco*1e6
let ib_buf_ua = ibuf*1e6
let supply_ua = -idd*1e6
let off_na = ioff*1e9
let restart_ua = ion*1e6
let ramp_start_us = tramp*1e6
let en_start_us = (ten-40.1e-6)*1e6
echo ib_cp_ua = $&ib_cp_ua
echo ib_dac_ua = $&ib_dac_ua
echo ib_dly_ua = $&ib_dly_ua
echo ib_vco_ua = $&ib_vco_ua
echo ib_buf_ua = $&ib_buf_ua
echo supply_ua = $&supply_ua
echo vmid_v = $&vmid
echo off_na = $&off_na
echo restart_ua = $&restart_ua
echo ramp_start_us = $&ramp_start_us
echo en_start_us = $&en_start_us

.endc
.end
