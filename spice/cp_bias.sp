* Charge pump current sources

.subckt cp_bias vdd vss ib en code0 code1 code2 code3 vctrl psrc nsrc dump

* Decode enable and code
* minimum inverters, static signals
Xeni enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
Xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
Xc0n cb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
Xc0p cb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
Xc1n cb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
Xc1p cb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
Xc2n cb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
Xc2p cb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
Xc3n cb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
Xc3p cb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84

* Terminate ib
* The leg runs while en is low too, because the dump hold amplifier is biased from it. The
* series device stays, its gate on vdd, to keep the pin's level.
Xibs ib vdd ibd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
* lvt diode, two 5 uA fingers like the pump legs, keeps the ib pin near 0.9 V
Xibd ibd ibd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 m=2 mult=2

* Mirror into the sink reference
* same fingers as the legs, so the down current is (code + 1) x 10 uA
Xnrp nrs ibd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 m=2 mult=2
* en low opens the mirror and grounds nref, so every leg, the replica and the standing sink stop.
* The switch is wide to drop only about 1 mV.
Xnrs nrs en nref vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=17.16 ps=17.16
Xnrd nref nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=2 mult=2
Xnro nref enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2

* Sink down current
* 5 uA fingers, width for 0.1 V overdrive at vctrl 0.5 V. Every leg keeps its gate on nref and
* is steered at its drain, to nsrc when its bit is set and to dump otherwise, so that a code change
* moves neither the shared gate nor the leg's drain. The base leg has the same switch, held on.
Xnb nlb nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=2 mult=2
Xsnb nsrc vdd nlb vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16 m=2 mult=2
Xn0 nl0 nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=2 mult=2
Xsn0 nsrc code0 nl0 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16 m=2 mult=2
Xdn0 dump cb0 nl0 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16 m=2 mult=2
Xn1 nl1 nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=4 mult=4
Xsn1 nsrc code1 nl1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16 m=4 mult=4
Xdn1 dump cb1 nl1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16 m=4 mult=4
Xn2 nl2 nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=8 mult=8
Xsn2 nsrc code2 nl2 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16 m=8 mult=8
Xdn2 dump cb2 nl2 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16 m=8 mult=8
Xn3 nl3 nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=16 mult=16
Xsn3 nsrc code3 nl3 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16 m=16 mult=16
Xdn3 dump cb3 nl3 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16 m=16 mult=16

* Source up current
* lvt 5 uA fingers, so that the servoed gate stays above the amplifier's tail at vctrl 1.3 V,
* steered at the drain like the sink legs
Xpb plb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 m=2 mult=2
Xspb psrc vss plb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 m=2 mult=2
Xp0 pl0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 m=2 mult=2
Xsp0 psrc cb0 pl0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 m=2 mult=2
Xdp0 dump code0 pl0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 m=2 mult=2
Xp1 pl1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 m=4 mult=4
Xsp1 psrc cb1 pl1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 m=4 mult=4
Xdp1 dump code1 pl1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 m=4 mult=4
Xp2 pl2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 m=8 mult=8
Xsp2 psrc cb2 pl2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 m=8 mult=8
Xdp2 dump code2 pl2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 m=8 mult=8
Xp3 pl3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 m=16 mult=16
Xsp3 psrc cb3 pl3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 m=16 mult=16
Xdp3 dump code3 pl3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 m=16 mult=16

* Copy pump at half current
* half the fingers of the pump and the same steering, so the replica costs half the pump current
Xrnb rnlb nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xsrnb rn vdd rnlb vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
Xrn0 rnl0 nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xsrn0 rn code0 rnl0 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
Xdrn0 dump cb0 rnl0 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
Xrn1 rnl1 nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=2 mult=2
Xsrn1 rn code1 rnl1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16 m=2 mult=2
Xdrn1 dump cb1 rnl1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16 m=2 mult=2
Xrn2 rnl2 nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=4 mult=4
Xsrn2 rn code2 rnl2 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16 m=4 mult=4
Xdrn2 dump cb2 rnl2 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16 m=4 mult=4
Xrn3 rnl3 nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=8 mult=8
Xsrn3 rn code3 rnl3 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16 m=8 mult=8
Xdrn3 dump cb3 rnl3 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16 m=8 mult=8
Xrpb rplb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
Xsrpb rp vss rplb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
Xrp0 rpl0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
Xsrp0 rp cb0 rpl0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
Xdrp0 dump code0 rpl0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
Xrp1 rpl1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 m=2 mult=2
Xsrp1 rp cb1 rpl1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 m=2 mult=2
Xdrp1 dump code1 rpl1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 m=2 mult=2
Xrp2 rpl2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 m=4 mult=4
Xsrp2 rp cb2 rpl2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 m=4 mult=4
Xdrp2 dump code2 rpl2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 m=4 mult=4
Xrp3 rpl3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 m=8 mult=8
Xsrp3 rp cb3 rpl3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 m=8 mult=8
Xdrp3 dump code3 rpl3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 m=8 mult=8
* replica switches, half the width of the output switches
Xrsp rp vss rep vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xrsn rep vdd rn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16

* Servo replica drain to vctrl
* lvt input pair deep in weak inversion on a 2.5 uA tail, so that it works down to vctrl 0.5 V
Xat at nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xa1 ad rep at vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=41.16 ps=41.16
Xa2 vbp vctrl at vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=41.16 ps=41.16
Xal1 ad ad vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xal2 vbp ad vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xaof vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
* Miller capacitor around the replica source, 1 pF for a 5 MHz loop, with an 11 kOhm
* zero-nulling resistor near 1/gm of the replica at code 9
XCa rz vbp sky130_fd_pr__cap_mim_m3_1 w=20 l=25
XRa rz rep vss sky130_fd_pr__res_high_po_0p35 l=10

* Hold dump at vctrl
* The amplifier keeps running while en is low, so dump, psrc, nsrc and the idle units' sources stay
* at vctrl in standby. Near ground, the lvt out switches would hold the whole control level and leak
* out of out. The tail's own diode runs at the current density of nref, so the tail carries 2.5 uA.
Xbrp nbt ibd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
Xbrd nbt nbt vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
* the idle DAC units draw about 116 uA from dump, so the output is a PMOS source
Xbt bt nbt vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xb1 bd dump bt vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=41.16 ps=41.16
Xb2 bg vctrl bt vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=41.16 ps=41.16
Xbl1 bd bd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xbl2 bg bd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
* output device sized for 450 uA at 0.4 V headroom
Xbo dump bg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=41.16 ps=41.16 m=6 mult=6
* 90 uA standing sink absorbs the idle up current while dn alone is on
Xbs dump nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=18 mult=18
* Miller capacitor of 1 pF and a 2 kOhm zero-nulling resistor
XCb bz bg sky130_fd_pr__cap_mim_m3_1 w=20 l=25
XRb bz dump vss sky130_fd_pr__res_high_po_0p35 l=2
* 3.2 pF holds dump through the window edges
XCd dump vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* Load switch wires
Cwp psrc vss 20f
Cwn nsrc vss 20f
Cwd dump vss 20f
.ends
