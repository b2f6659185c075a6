* Bias generator

.subckt bias vdd vss en ib_cp ib_dac ib_dly ib_vco ib_buf vmid

* Invert enable
XIN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 ad=0.1218 as=0.1218 pd=2 ps=2 l=0.15 $ logic only
XIP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 l=0.15 $ logic only

* Reference core
XP1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 ad=4.64 as=4.64 pd=33.16 ps=33.16 l=4 m=4 mult=4 $ wide low Vt for headroom at 1.71 V cold
XP2 pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 ad=4.64 as=4.64 pd=33.16 ps=33.16 l=4 m=4 mult=4 $ matches XP1, 5 uA a leg
XPB vbp ea pb pb sky130_fd_pr__pfet_01v8_lvt w=16 ad=4.64 as=4.64 pd=33.16 ps=33.16 l=1 m=6 mult=6 $ holds pb near vbn, so XP1 and XP2 see the same drain voltage
XN1 vbn vbn ea vss sky130_fd_pr__nfet_01v8_lvt w=8 ad=2.32 as=2.32 pd=17.16 ps=17.16 l=4 m=6 mult=6 $ equal pair holds ea and eb together
XN2 vbp vbn eb vss sky130_fd_pr__nfet_01v8_lvt w=8 ad=2.32 as=2.32 pd=17.16 ps=17.16 l=4 m=6 mult=6 $ matches XN1
XQ1 vss vss ea sky130_fd_pr__pnp_05v5_W3p40L3p40 m=2 mult=2
XQ2 vss vss eq sky130_fd_pr__pnp_05v5_W3p40L3p40 m=16 mult=16 $ eight times XQ1
XRP eb eq vss sky130_fd_pr__res_generic_nd w=2 l=250 $ n+ diffusion, about 15 kOhm, sets the rising part
XRA ea vss vss sky130_fd_pr__res_xhigh_po_0p35 l=100 $ about 730 kOhm, sets the falling part
XRB eb vss vss sky130_fd_pr__res_xhigh_po_0p35 l=85 $ 0.85 of XRA, keeps the loop gain above one until the PNPs conduct

* Start-up leg
XS1 kick enb kickp vdd sky130_fd_pr__pfet_01v8 w=0.42 ad=0.1218 as=0.1218 pd=2 ps=2 l=8 $ weak pull-up, stacked
XS5 kickp enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 ad=0.1218 as=0.1218 pd=2 ps=2 l=8 $ second half of the weak pull-up
XS2 kick ea vss vss sky130_fd_pr__nfet_01v8_lvt w=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 l=0.5 $ releases the kick only once the PNPs conduct
XS3 vbp kick vbn vss sky130_fd_pr__nfet_01v8 w=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 l=0.5 $ kicks current into the core
XS4 kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 ad=0.1218 as=0.1218 pd=2 ps=2 l=0.15 $ logic only

* Shut down
XD1 vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 ad=0.1218 as=0.1218 pd=2 ps=2 l=0.15 $ logic only
XD2 vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 ad=0.1218 as=0.1218 pd=2 ps=2 l=0.15 $ logic only
XD3 nref enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 ad=0.1218 as=0.1218 pd=2 ps=2 l=0.15 $ logic only
XD4 vcn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 ad=0.1218 as=0.1218 pd=2 ps=2 l=0.15 $ logic only

* Cascode gate
XP4 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 ad=4.64 as=4.64 pd=33.16 ps=33.16 l=4 m=4 mult=4 $ matches XP1, 5 uA
XV1 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 l=4 $ weak diode, sets bottom drains near 0.2 V

* Mirror reference
XP3 ncp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 ad=4.64 as=4.64 pd=33.16 ps=33.16 l=4 m=8 mult=8 $ twice XP1, 10 uA
XPC nd vcp ncp vdd sky130_fd_pr__pfet_01v8_lvt w=16 ad=4.64 as=4.64 pd=33.16 ps=33.16 l=1 m=8 mult=8 $ cascode holds XP3 drain still against vdd
XPG vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 l=4 $ narrow diode, gate of XPC
XNG vcp vcn vss vss sky130_fd_pr__nfet_01v8 w=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 l=4 $ copy of XV1, fed from vcn so that nd can't hold XPC off
XC0 nref vcn ncas0 vss sky130_fd_pr__nfet_01v8 w=8 ad=2.32 as=2.32 pd=17.16 ps=17.16 l=1 $ matches output cascodes
XB0 ncas0 nref vss vss sky130_fd_pr__nfet_01v8 w=8 ad=2.32 as=2.32 pd=17.16 ps=17.16 l=2 $ matches output mirrors

* Resistor ratio stage
XM1 nd nd sx vss sky130_fd_pr__nfet_01v8 w=8 ad=2.32 as=2.32 pd=17.16 ps=17.16 l=4 m=2 mult=2 $ degenerated diode
XRX sx vss vss sky130_fd_pr__res_xhigh_po_0p35 l=5.5 $ about 40 kOhm, 0.4 V at 10 uA
XDX sx vdd sky130_fd_pr__diode_pd2nw_05v5 area=0.5 perim=3 $ holds sx within a diode drop of vdd, far below where the xhigh poly model turns negative (see Bias operating point with the ratio diode off)
XM2 pm nd sd vss sky130_fd_pr__nfet_01v8 w=8 ad=2.32 as=2.32 pd=17.16 ps=17.16 l=4 m=2 mult=2 $ matches XM1
XRD sd vss vss sky130_fd_pr__res_generic_nd w=2 l=667 $ n+ diffusion, equal to XRX at tt, scales the current by XRX over XRD
XPM pm pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 ad=4.64 as=4.64 pd=33.16 ps=33.16 l=4 m=8 mult=8
XPN nref pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 ad=4.64 as=4.64 pd=33.16 ps=33.16 l=4 m=8 mult=8 $ matches XPM, 10 uA into the mirror reference
XD8 nd enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 ad=0.1218 as=0.1218 pd=2 ps=2 l=0.15 $ logic only

* Output mirrors
Cw1 nref vss 20f $ wire to the output mirrors
Cw2 vcn vss 20f $ wire to the output cascodes
XB1 ncas1 nref vss vss sky130_fd_pr__nfet_01v8 w=8 ad=2.32 as=2.32 pd=17.16 ps=17.16 l=2 $ long for matching
XC1 ib_cp vcn ncas1 vss sky130_fd_pr__nfet_01v8 w=8 ad=2.32 as=2.32 pd=17.16 ps=17.16 l=1 $ cascode for output resistance
XB2 ncas2 nref vss vss sky130_fd_pr__nfet_01v8 w=8 ad=2.32 as=2.32 pd=17.16 ps=17.16 l=2 $ long for matching
XC2 ib_dac vcn ncas2 vss sky130_fd_pr__nfet_01v8 w=8 ad=2.32 as=2.32 pd=17.16 ps=17.16 l=1 $ cascode for output resistance
XB3 ncas3 nref vss vss sky130_fd_pr__nfet_01v8 w=8 ad=2.32 as=2.32 pd=17.16 ps=17.16 l=2 $ long for matching
XC3 ib_dly vcn ncas3 vss sky130_fd_pr__nfet_01v8 w=8 ad=2.32 as=2.32 pd=17.16 ps=17.16 l=1 $ cascode for output resistance
XB4 ncas4 nref vss vss sky130_fd_pr__nfet_01v8 w=8 ad=2.32 as=2.32 pd=17.16 ps=17.16 l=2 $ long for matching
XC4 ib_vco vcn ncas4 vss sky130_fd_pr__nfet_01v8 w=8 ad=2.32 as=2.32 pd=17.16 ps=17.16 l=1 $ cascode for output resistance
XB5 ncas5 nref vss vss sky130_fd_pr__nfet_01v8 w=8 ad=2.32 as=2.32 pd=17.16 ps=17.16 l=2 $ long for matching
XC5 ib_buf vcn ncas5 vss sky130_fd_pr__nfet_01v8 w=8 ad=2.32 as=2.32 pd=17.16 ps=17.16 l=1 $ cascode for output resistance

* Mid-rail divider
XR2 vdd vref vss sky130_fd_pr__res_xhigh_po_0p35 l=40 $ about 290 kOhm, 3 uA total
XR3 vref vrbot vss sky130_fd_pr__res_xhigh_po_0p35 l=40 $ matches XR2
XD5 vrbot en vss vss sky130_fd_pr__nfet_01v8 w=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 l=0.15 $ drop under 1 mV

* Mid-rail buffer
XP5 nup vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 ad=4.64 as=4.64 pd=33.16 ps=33.16 l=4 m=4 mult=4 $ 5 uA
XF1 vss vref nup nup sky130_fd_pr__pfet_01v8_lvt w=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 l=0.5 $ low Vt keeps XP5 saturated
XN5 ndn nref vss vss sky130_fd_pr__nfet_01v8 w=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 l=2 $ 5 uA
XF2 vdd vref ndn vss sky130_fd_pr__nfet_01v8_lvt w=16 ad=4.64 as=4.64 pd=33.16 ps=33.16 l=0.5 $ level shift down
XF3 vdd nup vmid vss sky130_fd_pr__nfet_01v8_lvt w=32 ad=9.28 as=9.28 pd=65.16 ps=65.16 l=0.5 $ output pull-up
XF4 vss ndn vmid vmid sky130_fd_pr__pfet_01v8_lvt w=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 l=0.5 $ output pull-down
XD6 nup enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 ad=0.1218 as=0.1218 pd=2 ps=2 l=0.15 $ logic only
XD7 ndn en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 ad=0.1218 as=0.1218 pd=2 ps=2 l=0.15 $ logic only

.ends bias
