* Bias operating point at full supply
.include spice/bias.sp
.option method=trap

* Keep this copy alone in its deck, because the Newton path of an operating point depends
* on every device in the circuit, and other copies steered it clear of a false point.

* supply at full value from time 0, enable tied high through a kit buffer
Vddo vddo 0 {vdd}
Xbuf_eno vddo 0 0 vddo vddo eno sky130_fd_sc_hd__buf_2
Xbiaso vddo 0 eno ocp odac odly ovco obuf omid bias

* consumer diodes, the oscillator's own on ib_vco
Vocp vddo docp 0
Vodac vddo dodac 0
Vodly vddo dodly 0
Vovco vddo dovco 0
Vobuf vddo dobuf 0
XLocp ocp ocp docp docp sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XLodac odac odac dodac dodac sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XLodly odly odly dodly dodly sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XLovco ovco ovco dovco dovco sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XLobuf obuf obuf dobuf dobuf sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
Cwocp ocp 0 20f
Cwodac odac 0 20f
Cwodly odly 0 20f
Cwovco ovco 0 20f
Cwobuf obuf 0 20f
Comid omid 0 2.5p

.control
set num_threads=1
op
let op_ib_cp_ua = i(vocp)*1e6
let op_ib_dac_ua = i(vodac)*1e6
let op_ib_dly_ua = i(vodly)*1e6
let op_ib_vco_ua = i(vovco)*1e6
let op_ib_buf_ua = i(vobuf)*1e6
let op_supply_ua = -i(vddo)*1e6
echo op_ib_cp_ua = $&op_ib_cp_ua
echo op_ib_dac_ua = $&op_ib_dac_ua
echo op_ib_dly_ua = $&op_ib_dly_ua
echo op_ib_vco_ua = $&op_ib_vco_ua
echo op_ib_buf_ua = $&op_ib_buf_ua
echo op_supply_ua = $&op_supply_ua
.endc
.end
