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
* a series switch opens the bias leg so that en low leaves no current
Xibs ib en ibd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xibu ibd en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
* lvt diode, two 5 uA fingers like the pump legs, keeps the ib pin near 0.9 V
Xibd ibd ibd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 m=2 mult=2

* Mirror into the sink reference
* same fingers as the legs, so the down current is (code + 1) x 10 uA
Xnrp nref ibd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 m=2 mult=2
Xnrd nref nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=2 mult=2
Xnro nref enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2

* Switch sink leg gates
* Each leg gate follows nref when its bit is set and sits at vss otherwise. Minimum pass
* gates are enough because the code is static.
Xg0n gn0 code0 nref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
Xg0p gn0 cb0 nref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
Xg0o gn0 cb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
Xg1n gn1 code1 nref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
Xg1p gn1 cb1 nref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
Xg1o gn1 cb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
Xg2n gn2 code2 nref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
Xg2p gn2 cb2 nref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
Xg2o gn2 cb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
Xg3n gn3 code3 nref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
Xg3p gn3 cb3 nref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
Xg3o gn3 cb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2

* Switch source leg gates
* each leg gate follows the servoed vbp when its bit is set and sits at vdd otherwise
Xh0n gp0 code0 vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
Xh0p gp0 cb0 vbp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
Xh0o gp0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
Xh1n gp1 code1 vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
Xh1p gp1 cb1 vbp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
Xh1o gp1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
Xh2n gp2 code2 vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
Xh2p gp2 cb2 vbp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
Xh2o gp2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
Xh3n gp3 code3 vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
Xh3p gp3 cb3 vbp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
Xh3o gp3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2

* Sink down current
* 5 uA fingers, width for 0.1 V overdrive at vctrl 0.5 V
Xnb nsrc nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=2 mult=2
Xn0 nsrc gn0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=2 mult=2
Xn1 nsrc gn1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=4 mult=4
Xn2 nsrc gn2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=8 mult=8
Xn3 nsrc gn3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=16 mult=16

* Source up current
* lvt 5 uA fingers, so that the servoed gate stays above the amplifier's tail at vctrl 1.3 V
Xpb psrc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 m=2 mult=2
Xp0 psrc gp0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 m=2 mult=2
Xp1 psrc gp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 m=4 mult=4
Xp2 psrc gp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 m=8 mult=8
Xp3 psrc gp3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 m=16 mult=16

* Copy pump at half current
* half the fingers of the pump, so the replica costs half the pump current
Xrnb rn nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xrn0 rn gn0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xrn1 rn gn1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=2 mult=2
Xrn2 rn gn2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=4 mult=4
Xrn3 rn gn3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=8 mult=8
Xrpb rp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
Xrp0 rp gp0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
Xrp1 rp gp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 m=2 mult=2
Xrp2 rp gp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 m=4 mult=4
Xrp3 rp gp3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 m=8 mult=8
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
* the idle DAC units draw about 116 uA from dump, so the output is a PMOS source
Xbt bt nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xb1 bd dump bt vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=41.16 ps=41.16
Xb2 bg vctrl bt vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=41.16 ps=41.16
Xbl1 bd bd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xbl2 bg bd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xbof bg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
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
