* Ring oscillator
.subckt vco vdd vss vctrl band0 band1 band2 band3 en ib outp outn

* mirror the bias current
XPib ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ low Vt keeps the ib pin above the bias compliance
XPfx nfx ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=99.2 l=4 ad=28.768 as=28.768 pd=199.56 ps=199.56  $ x12.4, floor of the ring current
XNfx nfx nfx vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=81.16 ps=81.16

* low-pass the floor mirror gate
XRf nfx nfg vss sky130_fd_pr__res_xhigh_po_0p35 l=1750  $ about 11 MOhm
XCf nfg vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56  $ 10 pF, with the gate of XNfs a corner near 1.3 kHz
XNby nfg enb nfx vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16  $ bypass while en is low, so the gate starts at its working level
XNfs ptail nfg vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=81.16 ps=81.16  $ large and long for low flicker

* convert vctrl to current
XNvi ptail vctrl nvs vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=33.16 ps=33.16  $ low Vt keeps some gain at 0.5 V
XRvi nvs vss vss sky130_fd_pr__res_xhigh_po_1p41 l=11  $ about 16 kOhm sets the gain

* feed the ring supply
XPtd ptail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=241.16 ps=241.16
XPtail vtop ptail vdd vdd sky130_fd_pr__pfet_01v8 w=840 l=0.5 ad=243.6 as=243.6 pd=1681.16 ps=1681.16  $ x7, long for flicker and pushing, wide for headroom at 1.71 V
XCdec vtop vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12  $ 295 fF, steadies the ring supply over a cycle

* invert enable
XNe enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XPe enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16

* decode the band code
* sel j is high for band j and below, so capacitor j is in.
XNs0_1 sel0 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XNs0_2 sel0 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XNs0_3 sel0 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XNs0_4 sel0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XPs0_5 s0_1 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XPs0_6 s0_2 band2 s0_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XPs0_7 s0_3 band1 s0_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XPs0_8 sel0 band0 s0_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XNs1_1 sel1 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XNs1_2 sel1 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XNs1_3 sel1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XPs1_4 s1_1 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XPs1_5 s1_2 band2 s1_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XPs1_6 sel1 band1 s1_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XNs2_1 sel2 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XNs2_2 sel2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XNs2_3 sel2 band1 s2_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XNs2_4 s2_1 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XPs2_5 s2_2 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XPs2_6 s2_3 band2 s2_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XPs2_7 sel2 band1 s2_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XPs2_8 sel2 band0 s2_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XNs3_1 sel3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XNs3_2 sel3 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XPs3_3 s3_1 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XPs3_4 sel3 band2 s3_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XNs4_1 sel4 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XNs4_2 sel4 band2 s4_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XNs4_3 s4_1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XNs4_4 s4_1 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XPs4_5 s4_2 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XPs4_6 sel4 band2 s4_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XPs4_7 s4_3 band1 s4_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XPs4_8 sel4 band0 s4_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XNs5_1 sel5 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XNs5_2 sel5 band2 s5_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XNs5_3 s5_1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XPs5_4 s5_2 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XPs5_5 sel5 band2 s5_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XPs5_6 sel5 band1 s5_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XNs6_1 sel6 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XNs6_2 sel6 band2 s6_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XNs6_3 s6_1 band1 s6_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XNs6_4 s6_2 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XPs6_5 s6_3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XPs6_6 sel6 band2 s6_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XPs6_7 sel6 band1 s6_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XPs6_8 sel6 band0 s6_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XNs7_1 sel7 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XPs7_2 sel7 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XNs8_1 sel8 band3 s8_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XNs8_2 s8_1 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XNs8_3 s8_1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XNs8_4 s8_1 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XPs8_5 sel8 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XPs8_6 s8_2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XPs8_7 s8_3 band1 s8_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XPs8_8 sel8 band0 s8_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XNs9_1 sel9 band3 s9_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XNs9_2 s9_1 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XNs9_3 s9_1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XPs9_4 sel9 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XPs9_5 s9_2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XPs9_6 sel9 band1 s9_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XNs10_1 sel10 band3 s10_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XNs10_2 s10_1 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XNs10_3 s10_1 band1 s10_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XNs10_4 s10_2 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XPs10_5 sel10 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XPs10_6 s10_3 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XPs10_7 sel10 band1 s10_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XPs10_8 sel10 band0 s10_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XNs11_1 sel11 band3 s11_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XNs11_2 s11_1 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XPs11_3 sel11 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XPs11_4 sel11 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XNs12_1 sel12 band3 s12_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XNs12_2 s12_1 band2 s12_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XNs12_3 s12_2 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XNs12_4 s12_2 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XPs12_5 sel12 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XPs12_6 sel12 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XPs12_7 s12_3 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XPs12_8 sel12 band0 s12_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XNs13_1 sel13 band3 s13_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XNs13_2 s13_1 band2 s13_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XNs13_3 s13_2 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XPs13_4 sel13 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XPs13_5 sel13 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XPs13_6 sel13 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XNs14_1 sel14 band3 s14_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XNs14_2 s14_1 band2 s14_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XNs14_3 s14_2 band1 s14_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XNs14_4 s14_3 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XPs14_5 sel14 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XPs14_6 sel14 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XPs14_7 sel14 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XPs14_8 sel14 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16

* build stage 1
XPma1 a1 b4 pma1 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=25.16 ps=25.16
XPsa1 pma1 enb vtop vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=73.16 ps=73.16
XNma1 a1 b4 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
XNha1 a1 enb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
XNka1 a1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=4.16 ps=4.16
XPka1 a1 b1 vtop vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
XC0a1 a1 c0a1 sky130_fd_pr__cap_mim_m3_1 w=3.496 l=3.496  $ 26.6 fF
XNc0a1 c0a1 sel0 vss vss sky130_fd_pr__nfet_01v8 w=1.477 l=0.15 ad=0.4283 as=0.4283 pd=4.114 ps=4.114
XC1a1 a1 c1a1 sky130_fd_pr__cap_mim_m3_1 w=3.326 l=3.326  $ 24.2 fF
XNc1a1 c1a1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=1.343 l=0.15 ad=0.3895 as=0.3895 pd=3.846 ps=3.846
XC2a1 a1 c2a1 sky130_fd_pr__cap_mim_m3_1 w=3.164 l=3.164  $ 22.0 fF
XNc2a1 c2a1 sel2 vss vss sky130_fd_pr__nfet_01v8 w=1.22 l=0.15 ad=0.3538 as=0.3538 pd=3.6 ps=3.6
XC3a1 a1 c3a1 sky130_fd_pr__cap_mim_m3_1 w=3.010 l=3.010  $ 20.0 fF
XNc3a1 c3a1 sel3 vss vss sky130_fd_pr__nfet_01v8 w=1.11 l=0.15 ad=0.3219 as=0.3219 pd=3.38 ps=3.38
XC4a1 a1 c4a1 sky130_fd_pr__cap_mim_m3_1 w=2.863 l=2.863  $ 18.2 fF
XNc4a1 c4a1 sel4 vss vss sky130_fd_pr__nfet_01v8 w=1.009 l=0.15 ad=0.2926 as=0.2926 pd=3.178 ps=3.178
XC5a1 a1 c5a1 sky130_fd_pr__cap_mim_m3_1 w=2.723 l=2.723  $ 16.5 fF
XNc5a1 c5a1 sel5 vss vss sky130_fd_pr__nfet_01v8 w=0.917 l=0.15 ad=0.2659 as=0.2659 pd=2.994 ps=2.994
XC6a1 a1 c6a1 sky130_fd_pr__cap_mim_m3_1 w=2.589 l=2.589  $ 15.0 fF
XNc6a1 c6a1 sel6 vss vss sky130_fd_pr__nfet_01v8 w=0.834 l=0.15 ad=0.2419 as=0.2419 pd=2.828 ps=2.828
XC7a1 a1 c7a1 sky130_fd_pr__cap_mim_m3_1 w=2.462 l=2.462  $ 13.6 fF
XNc7a1 c7a1 sel7 vss vss sky130_fd_pr__nfet_01v8 w=0.758 l=0.15 ad=0.2198 as=0.2198 pd=2.676 ps=2.676
XC8a1 a1 c8a1 sky130_fd_pr__cap_mim_m3_1 w=2.340 l=2.340  $ 12.4 fF
XNc8a1 c8a1 sel8 vss vss sky130_fd_pr__nfet_01v8 w=0.689 l=0.15 ad=0.1998 as=0.1998 pd=2.538 ps=2.538
XC9a1 a1 c9a1 sky130_fd_pr__cap_mim_m3_1 w=2.224 l=2.224  $ 11.3 fF
XNc9a1 c9a1 sel9 vss vss sky130_fd_pr__nfet_01v8 w=0.626 l=0.15 ad=0.1815 as=0.1815 pd=2.412 ps=2.412
XC10a1 a1 c10a1 sky130_fd_pr__cap_mim_m3_1 w=2.114 l=2.114  $ 10.2 fF
XNc10a1 c10a1 sel10 vss vss sky130_fd_pr__nfet_01v8 w=0.569 l=0.15 ad=0.165 as=0.165 pd=2.298 ps=2.298
XC11a1 a1 c11a1 sky130_fd_pr__cap_mim_m3_1 w=2.008 l=2.008  $ 9.3 fF
XNc11a1 c11a1 sel11 vss vss sky130_fd_pr__nfet_01v8 w=0.518 l=0.15 ad=0.1502 as=0.1502 pd=2.196 ps=2.196
XC12a1 a1 c12a1 sky130_fd_pr__cap_mim_m3_1 w=1.908 l=1.908  $ 8.5 fF
XNc12a1 c12a1 sel12 vss vss sky130_fd_pr__nfet_01v8 w=0.471 l=0.15 ad=0.1366 as=0.1366 pd=2.102 ps=2.102
XC13a1 a1 c13a1 sky130_fd_pr__cap_mim_m3_1 w=1.812 l=1.812  $ 7.7 fF
XNc13a1 c13a1 sel13 vss vss sky130_fd_pr__nfet_01v8 w=0.428 l=0.15 ad=0.1241 as=0.1241 pd=2.016 ps=2.016
XC14a1 a1 c14a1 sky130_fd_pr__cap_mim_m3_1 w=1.721 l=1.721  $ 7.0 fF
XNc14a1 c14a1 sel14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
Cwa1 a1 vss 4f
XPmb1 b1 a4 vtop vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=25.16 ps=25.16
XNmb1 b1 a4 nmb1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
XNsb1 nmb1 en vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=37.16 ps=37.16
XPhb1 b1 en vtop vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
XNkb1 b1 a1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=4.16 ps=4.16
XPkb1 b1 a1 vtop vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
XC0b1 b1 c0b1 sky130_fd_pr__cap_mim_m3_1 w=3.496 l=3.496
XNc0b1 c0b1 sel0 vss vss sky130_fd_pr__nfet_01v8 w=1.477 l=0.15 ad=0.4283 as=0.4283 pd=4.114 ps=4.114
XC1b1 b1 c1b1 sky130_fd_pr__cap_mim_m3_1 w=3.326 l=3.326
XNc1b1 c1b1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=1.343 l=0.15 ad=0.3895 as=0.3895 pd=3.846 ps=3.846
XC2b1 b1 c2b1 sky130_fd_pr__cap_mim_m3_1 w=3.164 l=3.164
XNc2b1 c2b1 sel2 vss vss sky130_fd_pr__nfet_01v8 w=1.22 l=0.15 ad=0.3538 as=0.3538 pd=3.6 ps=3.6
XC3b1 b1 c3b1 sky130_fd_pr__cap_mim_m3_1 w=3.010 l=3.010
XNc3b1 c3b1 sel3 vss vss sky130_fd_pr__nfet_01v8 w=1.11 l=0.15 ad=0.3219 as=0.3219 pd=3.38 ps=3.38
XC4b1 b1 c4b1 sky130_fd_pr__cap_mim_m3_1 w=2.863 l=2.863
XNc4b1 c4b1 sel4 vss vss sky130_fd_pr__nfet_01v8 w=1.009 l=0.15 ad=0.2926 as=0.2926 pd=3.178 ps=3.178
XC5b1 b1 c5b1 sky130_fd_pr__cap_mim_m3_1 w=2.723 l=2.723
XNc5b1 c5b1 sel5 vss vss sky130_fd_pr__nfet_01v8 w=0.917 l=0.15 ad=0.2659 as=0.2659 pd=2.994 ps=2.994
XC6b1 b1 c6b1 sky130_fd_pr__cap_mim_m3_1 w=2.589 l=2.589
XNc6b1 c6b1 sel6 vss vss sky130_fd_pr__nfet_01v8 w=0.834 l=0.15 ad=0.2419 as=0.2419 pd=2.828 ps=2.828
XC7b1 b1 c7b1 sky130_fd_pr__cap_mim_m3_1 w=2.462 l=2.462
XNc7b1 c7b1 sel7 vss vss sky130_fd_pr__nfet_01v8 w=0.758 l=0.15 ad=0.2198 as=0.2198 pd=2.676 ps=2.676
XC8b1 b1 c8b1 sky130_fd_pr__cap_mim_m3_1 w=2.340 l=2.340
XNc8b1 c8b1 sel8 vss vss sky130_fd_pr__nfet_01v8 w=0.689 l=0.15 ad=0.1998 as=0.1998 pd=2.538 ps=2.538
XC9b1 b1 c9b1 sky130_fd_pr__cap_mim_m3_1 w=2.224 l=2.224
XNc9b1 c9b1 sel9 vss vss sky130_fd_pr__nfet_01v8 w=0.626 l=0.15 ad=0.1815 as=0.1815 pd=2.412 ps=2.412
XC10b1 b1 c10b1 sky130_fd_pr__cap_mim_m3_1 w=2.114 l=2.114
XNc10b1 c10b1 sel10 vss vss sky130_fd_pr__nfet_01v8 w=0.569 l=0.15 ad=0.165 as=0.165 pd=2.298 ps=2.298
XC11b1 b1 c11b1 sky130_fd_pr__cap_mim_m3_1 w=2.008 l=2.008
XNc11b1 c11b1 sel11 vss vss sky130_fd_pr__nfet_01v8 w=0.518 l=0.15 ad=0.1502 as=0.1502 pd=2.196 ps=2.196
XC12b1 b1 c12b1 sky130_fd_pr__cap_mim_m3_1 w=1.908 l=1.908
XNc12b1 c12b1 sel12 vss vss sky130_fd_pr__nfet_01v8 w=0.471 l=0.15 ad=0.1366 as=0.1366 pd=2.102 ps=2.102
XC13b1 b1 c13b1 sky130_fd_pr__cap_mim_m3_1 w=1.812 l=1.812
XNc13b1 c13b1 sel13 vss vss sky130_fd_pr__nfet_01v8 w=0.428 l=0.15 ad=0.1241 as=0.1241 pd=2.016 ps=2.016
XC14b1 b1 c14b1 sky130_fd_pr__cap_mim_m3_1 w=1.721 l=1.721
XNc14b1 c14b1 sel14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
Cwb1 b1 vss 4f

* build stage 2
XPma2 a2 a1 vtop vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=25.16 ps=25.16
XNma2 a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
XNka2 a2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=4.16 ps=4.16
XPka2 a2 b2 vtop vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
XC0a2 a2 c0a2 sky130_fd_pr__cap_mim_m3_1 w=3.496 l=3.496
XNc0a2 c0a2 sel0 vss vss sky130_fd_pr__nfet_01v8 w=1.477 l=0.15 ad=0.4283 as=0.4283 pd=4.114 ps=4.114
XC1a2 a2 c1a2 sky130_fd_pr__cap_mim_m3_1 w=3.326 l=3.326
XNc1a2 c1a2 sel1 vss vss sky130_fd_pr__nfet_01v8 w=1.343 l=0.15 ad=0.3895 as=0.3895 pd=3.846 ps=3.846
XC2a2 a2 c2a2 sky130_fd_pr__cap_mim_m3_1 w=3.164 l=3.164
XNc2a2 c2a2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=1.22 l=0.15 ad=0.3538 as=0.3538 pd=3.6 ps=3.6
XC3a2 a2 c3a2 sky130_fd_pr__cap_mim_m3_1 w=3.010 l=3.010
XNc3a2 c3a2 sel3 vss vss sky130_fd_pr__nfet_01v8 w=1.11 l=0.15 ad=0.3219 as=0.3219 pd=3.38 ps=3.38
XC4a2 a2 c4a2 sky130_fd_pr__cap_mim_m3_1 w=2.863 l=2.863
XNc4a2 c4a2 sel4 vss vss sky130_fd_pr__nfet_01v8 w=1.009 l=0.15 ad=0.2926 as=0.2926 pd=3.178 ps=3.178
XC5a2 a2 c5a2 sky130_fd_pr__cap_mim_m3_1 w=2.723 l=2.723
XNc5a2 c5a2 sel5 vss vss sky130_fd_pr__nfet_01v8 w=0.917 l=0.15 ad=0.2659 as=0.2659 pd=2.994 ps=2.994
XC6a2 a2 c6a2 sky130_fd_pr__cap_mim_m3_1 w=2.589 l=2.589
XNc6a2 c6a2 sel6 vss vss sky130_fd_pr__nfet_01v8 w=0.834 l=0.15 ad=0.2419 as=0.2419 pd=2.828 ps=2.828
XC7a2 a2 c7a2 sky130_fd_pr__cap_mim_m3_1 w=2.462 l=2.462
XNc7a2 c7a2 sel7 vss vss sky130_fd_pr__nfet_01v8 w=0.758 l=0.15 ad=0.2198 as=0.2198 pd=2.676 ps=2.676
XC8a2 a2 c8a2 sky130_fd_pr__cap_mim_m3_1 w=2.340 l=2.340
XNc8a2 c8a2 sel8 vss vss sky130_fd_pr__nfet_01v8 w=0.689 l=0.15 ad=0.1998 as=0.1998 pd=2.538 ps=2.538
XC9a2 a2 c9a2 sky130_fd_pr__cap_mim_m3_1 w=2.224 l=2.224
XNc9a2 c9a2 sel9 vss vss sky130_fd_pr__nfet_01v8 w=0.626 l=0.15 ad=0.1815 as=0.1815 pd=2.412 ps=2.412
XC10a2 a2 c10a2 sky130_fd_pr__cap_mim_m3_1 w=2.114 l=2.114
XNc10a2 c10a2 sel10 vss vss sky130_fd_pr__nfet_01v8 w=0.569 l=0.15 ad=0.165 as=0.165 pd=2.298 ps=2.298
XC11a2 a2 c11a2 sky130_fd_pr__cap_mim_m3_1 w=2.008 l=2.008
XNc11a2 c11a2 sel11 vss vss sky130_fd_pr__nfet_01v8 w=0.518 l=0.15 ad=0.1502 as=0.1502 pd=2.196 ps=2.196
XC12a2 a2 c12a2 sky130_fd_pr__cap_mim_m3_1 w=1.908 l=1.908
XNc12a2 c12a2 sel12 vss vss sky130_fd_pr__nfet_01v8 w=0.471 l=0.15 ad=0.1366 as=0.1366 pd=2.102 ps=2.102
XC13a2 a2 c13a2 sky130_fd_pr__cap_mim_m3_1 w=1.812 l=1.812
XNc13a2 c13a2 sel13 vss vss sky130_fd_pr__nfet_01v8 w=0.428 l=0.15 ad=0.1241 as=0.1241 pd=2.016 ps=2.016
XC14a2 a2 c14a2 sky130_fd_pr__cap_mim_m3_1 w=1.721 l=1.721
XNc14a2 c14a2 sel14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
Cwa2 a2 vss 4f
XNda2 vss a2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
XPda2 vdd a2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
XPmb2 b2 b1 vtop vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=25.16 ps=25.16
XNmb2 b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
XNkb2 b2 a2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=4.16 ps=4.16
XPkb2 b2 a2 vtop vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
XC0b2 b2 c0b2 sky130_fd_pr__cap_mim_m3_1 w=3.496 l=3.496
XNc0b2 c0b2 sel0 vss vss sky130_fd_pr__nfet_01v8 w=1.477 l=0.15 ad=0.4283 as=0.4283 pd=4.114 ps=4.114
XC1b2 b2 c1b2 sky130_fd_pr__cap_mim_m3_1 w=3.326 l=3.326
XNc1b2 c1b2 sel1 vss vss sky130_fd_pr__nfet_01v8 w=1.343 l=0.15 ad=0.3895 as=0.3895 pd=3.846 ps=3.846
XC2b2 b2 c2b2 sky130_fd_pr__cap_mim_m3_1 w=3.164 l=3.164
XNc2b2 c2b2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=1.22 l=0.15 ad=0.3538 as=0.3538 pd=3.6 ps=3.6
XC3b2 b2 c3b2 sky130_fd_pr__cap_mim_m3_1 w=3.010 l=3.010
XNc3b2 c3b2 sel3 vss vss sky130_fd_pr__nfet_01v8 w=1.11 l=0.15 ad=0.3219 as=0.3219 pd=3.38 ps=3.38
XC4b2 b2 c4b2 sky130_fd_pr__cap_mim_m3_1 w=2.863 l=2.863
XNc4b2 c4b2 sel4 vss vss sky130_fd_pr__nfet_01v8 w=1.009 l=0.15 ad=0.2926 as=0.2926 pd=3.178 ps=3.178
XC5b2 b2 c5b2 sky130_fd_pr__cap_mim_m3_1 w=2.723 l=2.723
XNc5b2 c5b2 sel5 vss vss sky130_fd_pr__nfet_01v8 w=0.917 l=0.15 ad=0.2659 as=0.2659 pd=2.994 ps=2.994
XC6b2 b2 c6b2 sky130_fd_pr__cap_mim_m3_1 w=2.589 l=2.589
XNc6b2 c6b2 sel6 vss vss sky130_fd_pr__nfet_01v8 w=0.834 l=0.15 ad=0.2419 as=0.2419 pd=2.828 ps=2.828
XC7b2 b2 c7b2 sky130_fd_pr__cap_mim_m3_1 w=2.462 l=2.462
XNc7b2 c7b2 sel7 vss vss sky130_fd_pr__nfet_01v8 w=0.758 l=0.15 ad=0.2198 as=0.2198 pd=2.676 ps=2.676
XC8b2 b2 c8b2 sky130_fd_pr__cap_mim_m3_1 w=2.340 l=2.340
XNc8b2 c8b2 sel8 vss vss sky130_fd_pr__nfet_01v8 w=0.689 l=0.15 ad=0.1998 as=0.1998 pd=2.538 ps=2.538
XC9b2 b2 c9b2 sky130_fd_pr__cap_mim_m3_1 w=2.224 l=2.224
XNc9b2 c9b2 sel9 vss vss sky130_fd_pr__nfet_01v8 w=0.626 l=0.15 ad=0.1815 as=0.1815 pd=2.412 ps=2.412
XC10b2 b2 c10b2 sky130_fd_pr__cap_mim_m3_1 w=2.114 l=2.114
XNc10b2 c10b2 sel10 vss vss sky130_fd_pr__nfet_01v8 w=0.569 l=0.15 ad=0.165 as=0.165 pd=2.298 ps=2.298
XC11b2 b2 c11b2 sky130_fd_pr__cap_mim_m3_1 w=2.008 l=2.008
XNc11b2 c11b2 sel11 vss vss sky130_fd_pr__nfet_01v8 w=0.518 l=0.15 ad=0.1502 as=0.1502 pd=2.196 ps=2.196
XC12b2 b2 c12b2 sky130_fd_pr__cap_mim_m3_1 w=1.908 l=1.908
XNc12b2 c12b2 sel12 vss vss sky130_fd_pr__nfet_01v8 w=0.471 l=0.15 ad=0.1366 as=0.1366 pd=2.102 ps=2.102
XC13b2 b2 c13b2 sky130_fd_pr__cap_mim_m3_1 w=1.812 l=1.812
XNc13b2 c13b2 sel13 vss vss sky130_fd_pr__nfet_01v8 w=0.428 l=0.15 ad=0.1241 as=0.1241 pd=2.016 ps=2.016
XC14b2 b2 c14b2 sky130_fd_pr__cap_mim_m3_1 w=1.721 l=1.721
XNc14b2 c14b2 sel14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
Cwb2 b2 vss 4f
XNdb2 vss b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
XPdb2 vdd b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16

* build stage 3
XPma3 a3 a2 vtop vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=25.16 ps=25.16
XNma3 a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
XNka3 a3 b3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=4.16 ps=4.16
XPka3 a3 b3 vtop vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
XC0a3 a3 c0a3 sky130_fd_pr__cap_mim_m3_1 w=3.496 l=3.496
XNc0a3 c0a3 sel0 vss vss sky130_fd_pr__nfet_01v8 w=1.477 l=0.15 ad=0.4283 as=0.4283 pd=4.114 ps=4.114
XC1a3 a3 c1a3 sky130_fd_pr__cap_mim_m3_1 w=3.326 l=3.326
XNc1a3 c1a3 sel1 vss vss sky130_fd_pr__nfet_01v8 w=1.343 l=0.15 ad=0.3895 as=0.3895 pd=3.846 ps=3.846
XC2a3 a3 c2a3 sky130_fd_pr__cap_mim_m3_1 w=3.164 l=3.164
XNc2a3 c2a3 sel2 vss vss sky130_fd_pr__nfet_01v8 w=1.22 l=0.15 ad=0.3538 as=0.3538 pd=3.6 ps=3.6
XC3a3 a3 c3a3 sky130_fd_pr__cap_mim_m3_1 w=3.010 l=3.010
XNc3a3 c3a3 sel3 vss vss sky130_fd_pr__nfet_01v8 w=1.11 l=0.15 ad=0.3219 as=0.3219 pd=3.38 ps=3.38
XC4a3 a3 c4a3 sky130_fd_pr__cap_mim_m3_1 w=2.863 l=2.863
XNc4a3 c4a3 sel4 vss vss sky130_fd_pr__nfet_01v8 w=1.009 l=0.15 ad=0.2926 as=0.2926 pd=3.178 ps=3.178
XC5a3 a3 c5a3 sky130_fd_pr__cap_mim_m3_1 w=2.723 l=2.723
XNc5a3 c5a3 sel5 vss vss sky130_fd_pr__nfet_01v8 w=0.917 l=0.15 ad=0.2659 as=0.2659 pd=2.994 ps=2.994
XC6a3 a3 c6a3 sky130_fd_pr__cap_mim_m3_1 w=2.589 l=2.589
XNc6a3 c6a3 sel6 vss vss sky130_fd_pr__nfet_01v8 w=0.834 l=0.15 ad=0.2419 as=0.2419 pd=2.828 ps=2.828
XC7a3 a3 c7a3 sky130_fd_pr__cap_mim_m3_1 w=2.462 l=2.462
XNc7a3 c7a3 sel7 vss vss sky130_fd_pr__nfet_01v8 w=0.758 l=0.15 ad=0.2198 as=0.2198 pd=2.676 ps=2.676
XC8a3 a3 c8a3 sky130_fd_pr__cap_mim_m3_1 w=2.340 l=2.340
XNc8a3 c8a3 sel8 vss vss sky130_fd_pr__nfet_01v8 w=0.689 l=0.15 ad=0.1998 as=0.1998 pd=2.538 ps=2.538
XC9a3 a3 c9a3 sky130_fd_pr__cap_mim_m3_1 w=2.224 l=2.224
XNc9a3 c9a3 sel9 vss vss sky130_fd_pr__nfet_01v8 w=0.626 l=0.15 ad=0.1815 as=0.1815 pd=2.412 ps=2.412
XC10a3 a3 c10a3 sky130_fd_pr__cap_mim_m3_1 w=2.114 l=2.114
XNc10a3 c10a3 sel10 vss vss sky130_fd_pr__nfet_01v8 w=0.569 l=0.15 ad=0.165 as=0.165 pd=2.298 ps=2.298
XC11a3 a3 c11a3 sky130_fd_pr__cap_mim_m3_1 w=2.008 l=2.008
XNc11a3 c11a3 sel11 vss vss sky130_fd_pr__nfet_01v8 w=0.518 l=0.15 ad=0.1502 as=0.1502 pd=2.196 ps=2.196
XC12a3 a3 c12a3 sky130_fd_pr__cap_mim_m3_1 w=1.908 l=1.908
XNc12a3 c12a3 sel12 vss vss sky130_fd_pr__nfet_01v8 w=0.471 l=0.15 ad=0.1366 as=0.1366 pd=2.102 ps=2.102
XC13a3 a3 c13a3 sky130_fd_pr__cap_mim_m3_1 w=1.812 l=1.812
XNc13a3 c13a3 sel13 vss vss sky130_fd_pr__nfet_01v8 w=0.428 l=0.15 ad=0.1241 as=0.1241 pd=2.016 ps=2.016
XC14a3 a3 c14a3 sky130_fd_pr__cap_mim_m3_1 w=1.721 l=1.721
XNc14a3 c14a3 sel14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
Cwa3 a3 vss 4f
XNda3 vss a3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
XPda3 vdd a3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
XPmb3 b3 b2 vtop vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=25.16 ps=25.16
XNmb3 b3 b2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
XNkb3 b3 a3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=4.16 ps=4.16
XPkb3 b3 a3 vtop vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
XC0b3 b3 c0b3 sky130_fd_pr__cap_mim_m3_1 w=3.496 l=3.496
XNc0b3 c0b3 sel0 vss vss sky130_fd_pr__nfet_01v8 w=1.477 l=0.15 ad=0.4283 as=0.4283 pd=4.114 ps=4.114
XC1b3 b3 c1b3 sky130_fd_pr__cap_mim_m3_1 w=3.326 l=3.326
XNc1b3 c1b3 sel1 vss vss sky130_fd_pr__nfet_01v8 w=1.343 l=0.15 ad=0.3895 as=0.3895 pd=3.846 ps=3.846
XC2b3 b3 c2b3 sky130_fd_pr__cap_mim_m3_1 w=3.164 l=3.164
XNc2b3 c2b3 sel2 vss vss sky130_fd_pr__nfet_01v8 w=1.22 l=0.15 ad=0.3538 as=0.3538 pd=3.6 ps=3.6
XC3b3 b3 c3b3 sky130_fd_pr__cap_mim_m3_1 w=3.010 l=3.010
XNc3b3 c3b3 sel3 vss vss sky130_fd_pr__nfet_01v8 w=1.11 l=0.15 ad=0.3219 as=0.3219 pd=3.38 ps=3.38
XC4b3 b3 c4b3 sky130_fd_pr__cap_mim_m3_1 w=2.863 l=2.863
XNc4b3 c4b3 sel4 vss vss sky130_fd_pr__nfet_01v8 w=1.009 l=0.15 ad=0.2926 as=0.2926 pd=3.178 ps=3.178
XC5b3 b3 c5b3 sky130_fd_pr__cap_mim_m3_1 w=2.723 l=2.723
XNc5b3 c5b3 sel5 vss vss sky130_fd_pr__nfet_01v8 w=0.917 l=0.15 ad=0.2659 as=0.2659 pd=2.994 ps=2.994
XC6b3 b3 c6b3 sky130_fd_pr__cap_mim_m3_1 w=2.589 l=2.589
XNc6b3 c6b3 sel6 vss vss sky130_fd_pr__nfet_01v8 w=0.834 l=0.15 ad=0.2419 as=0.2419 pd=2.828 ps=2.828
XC7b3 b3 c7b3 sky130_fd_pr__cap_mim_m3_1 w=2.462 l=2.462
XNc7b3 c7b3 sel7 vss vss sky130_fd_pr__nfet_01v8 w=0.758 l=0.15 ad=0.2198 as=0.2198 pd=2.676 ps=2.676
XC8b3 b3 c8b3 sky130_fd_pr__cap_mim_m3_1 w=2.340 l=2.340
XNc8b3 c8b3 sel8 vss vss sky130_fd_pr__nfet_01v8 w=0.689 l=0.15 ad=0.1998 as=0.1998 pd=2.538 ps=2.538
XC9b3 b3 c9b3 sky130_fd_pr__cap_mim_m3_1 w=2.224 l=2.224
XNc9b3 c9b3 sel9 vss vss sky130_fd_pr__nfet_01v8 w=0.626 l=0.15 ad=0.1815 as=0.1815 pd=2.412 ps=2.412
XC10b3 b3 c10b3 sky130_fd_pr__cap_mim_m3_1 w=2.114 l=2.114
XNc10b3 c10b3 sel10 vss vss sky130_fd_pr__nfet_01v8 w=0.569 l=0.15 ad=0.165 as=0.165 pd=2.298 ps=2.298
XC11b3 b3 c11b3 sky130_fd_pr__cap_mim_m3_1 w=2.008 l=2.008
XNc11b3 c11b3 sel11 vss vss sky130_fd_pr__nfet_01v8 w=0.518 l=0.15 ad=0.1502 as=0.1502 pd=2.196 ps=2.196
XC12b3 b3 c12b3 sky130_fd_pr__cap_mim_m3_1 w=1.908 l=1.908
XNc12b3 c12b3 sel12 vss vss sky130_fd_pr__nfet_01v8 w=0.471 l=0.15 ad=0.1366 as=0.1366 pd=2.102 ps=2.102
XC13b3 b3 c13b3 sky130_fd_pr__cap_mim_m3_1 w=1.812 l=1.812
XNc13b3 c13b3 sel13 vss vss sky130_fd_pr__nfet_01v8 w=0.428 l=0.15 ad=0.1241 as=0.1241 pd=2.016 ps=2.016
XC14b3 b3 c14b3 sky130_fd_pr__cap_mim_m3_1 w=1.721 l=1.721
XNc14b3 c14b3 sel14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
Cwb3 b3 vss 4f
XNdb3 vss b3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
XPdb3 vdd b3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16

* build stage 4
XPma4 a4 a3 vtop vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=25.16 ps=25.16
XNma4 a4 a3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
XNka4 a4 b4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=4.16 ps=4.16
XPka4 a4 b4 vtop vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
XC0a4 a4 c0a4 sky130_fd_pr__cap_mim_m3_1 w=3.496 l=3.496
XNc0a4 c0a4 sel0 vss vss sky130_fd_pr__nfet_01v8 w=1.477 l=0.15 ad=0.4283 as=0.4283 pd=4.114 ps=4.114
XC1a4 a4 c1a4 sky130_fd_pr__cap_mim_m3_1 w=3.326 l=3.326
XNc1a4 c1a4 sel1 vss vss sky130_fd_pr__nfet_01v8 w=1.343 l=0.15 ad=0.3895 as=0.3895 pd=3.846 ps=3.846
XC2a4 a4 c2a4 sky130_fd_pr__cap_mim_m3_1 w=3.164 l=3.164
XNc2a4 c2a4 sel2 vss vss sky130_fd_pr__nfet_01v8 w=1.22 l=0.15 ad=0.3538 as=0.3538 pd=3.6 ps=3.6
XC3a4 a4 c3a4 sky130_fd_pr__cap_mim_m3_1 w=3.010 l=3.010
XNc3a4 c3a4 sel3 vss vss sky130_fd_pr__nfet_01v8 w=1.11 l=0.15 ad=0.3219 as=0.3219 pd=3.38 ps=3.38
XC4a4 a4 c4a4 sky130_fd_pr__cap_mim_m3_1 w=2.863 l=2.863
XNc4a4 c4a4 sel4 vss vss sky130_fd_pr__nfet_01v8 w=1.009 l=0.15 ad=0.2926 as=0.2926 pd=3.178 ps=3.178
XC5a4 a4 c5a4 sky130_fd_pr__cap_mim_m3_1 w=2.723 l=2.723
XNc5a4 c5a4 sel5 vss vss sky130_fd_pr__nfet_01v8 w=0.917 l=0.15 ad=0.2659 as=0.2659 pd=2.994 ps=2.994
XC6a4 a4 c6a4 sky130_fd_pr__cap_mim_m3_1 w=2.589 l=2.589
XNc6a4 c6a4 sel6 vss vss sky130_fd_pr__nfet_01v8 w=0.834 l=0.15 ad=0.2419 as=0.2419 pd=2.828 ps=2.828
XC7a4 a4 c7a4 sky130_fd_pr__cap_mim_m3_1 w=2.462 l=2.462
XNc7a4 c7a4 sel7 vss vss sky130_fd_pr__nfet_01v8 w=0.758 l=0.15 ad=0.2198 as=0.2198 pd=2.676 ps=2.676
XC8a4 a4 c8a4 sky130_fd_pr__cap_mim_m3_1 w=2.340 l=2.340
XNc8a4 c8a4 sel8 vss vss sky130_fd_pr__nfet_01v8 w=0.689 l=0.15 ad=0.1998 as=0.1998 pd=2.538 ps=2.538
XC9a4 a4 c9a4 sky130_fd_pr__cap_mim_m3_1 w=2.224 l=2.224
XNc9a4 c9a4 sel9 vss vss sky130_fd_pr__nfet_01v8 w=0.626 l=0.15 ad=0.1815 as=0.1815 pd=2.412 ps=2.412
XC10a4 a4 c10a4 sky130_fd_pr__cap_mim_m3_1 w=2.114 l=2.114
XNc10a4 c10a4 sel10 vss vss sky130_fd_pr__nfet_01v8 w=0.569 l=0.15 ad=0.165 as=0.165 pd=2.298 ps=2.298
XC11a4 a4 c11a4 sky130_fd_pr__cap_mim_m3_1 w=2.008 l=2.008
XNc11a4 c11a4 sel11 vss vss sky130_fd_pr__nfet_01v8 w=0.518 l=0.15 ad=0.1502 as=0.1502 pd=2.196 ps=2.196
XC12a4 a4 c12a4 sky130_fd_pr__cap_mim_m3_1 w=1.908 l=1.908
XNc12a4 c12a4 sel12 vss vss sky130_fd_pr__nfet_01v8 w=0.471 l=0.15 ad=0.1366 as=0.1366 pd=2.102 ps=2.102
XC13a4 a4 c13a4 sky130_fd_pr__cap_mim_m3_1 w=1.812 l=1.812
XNc13a4 c13a4 sel13 vss vss sky130_fd_pr__nfet_01v8 w=0.428 l=0.15 ad=0.1241 as=0.1241 pd=2.016 ps=2.016
XC14a4 a4 c14a4 sky130_fd_pr__cap_mim_m3_1 w=1.721 l=1.721
XNc14a4 c14a4 sel14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
Cwa4 a4 vss 4f
XNda4 vss a4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
XPda4 vdd a4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
XPmb4 b4 b3 vtop vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=25.16 ps=25.16
XNmb4 b4 b3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
XNkb4 b4 a4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=4.16 ps=4.16
XPkb4 b4 a4 vtop vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
XC0b4 b4 c0b4 sky130_fd_pr__cap_mim_m3_1 w=3.496 l=3.496
XNc0b4 c0b4 sel0 vss vss sky130_fd_pr__nfet_01v8 w=1.477 l=0.15 ad=0.4283 as=0.4283 pd=4.114 ps=4.114
XC1b4 b4 c1b4 sky130_fd_pr__cap_mim_m3_1 w=3.326 l=3.326
XNc1b4 c1b4 sel1 vss vss sky130_fd_pr__nfet_01v8 w=1.343 l=0.15 ad=0.3895 as=0.3895 pd=3.846 ps=3.846
XC2b4 b4 c2b4 sky130_fd_pr__cap_mim_m3_1 w=3.164 l=3.164
XNc2b4 c2b4 sel2 vss vss sky130_fd_pr__nfet_01v8 w=1.22 l=0.15 ad=0.3538 as=0.3538 pd=3.6 ps=3.6
XC3b4 b4 c3b4 sky130_fd_pr__cap_mim_m3_1 w=3.010 l=3.010
XNc3b4 c3b4 sel3 vss vss sky130_fd_pr__nfet_01v8 w=1.11 l=0.15 ad=0.3219 as=0.3219 pd=3.38 ps=3.38
XC4b4 b4 c4b4 sky130_fd_pr__cap_mim_m3_1 w=2.863 l=2.863
XNc4b4 c4b4 sel4 vss vss sky130_fd_pr__nfet_01v8 w=1.009 l=0.15 ad=0.2926 as=0.2926 pd=3.178 ps=3.178
XC5b4 b4 c5b4 sky130_fd_pr__cap_mim_m3_1 w=2.723 l=2.723
XNc5b4 c5b4 sel5 vss vss sky130_fd_pr__nfet_01v8 w=0.917 l=0.15 ad=0.2659 as=0.2659 pd=2.994 ps=2.994
XC6b4 b4 c6b4 sky130_fd_pr__cap_mim_m3_1 w=2.589 l=2.589
XNc6b4 c6b4 sel6 vss vss sky130_fd_pr__nfet_01v8 w=0.834 l=0.15 ad=0.2419 as=0.2419 pd=2.828 ps=2.828
XC7b4 b4 c7b4 sky130_fd_pr__cap_mim_m3_1 w=2.462 l=2.462
XNc7b4 c7b4 sel7 vss vss sky130_fd_pr__nfet_01v8 w=0.758 l=0.15 ad=0.2198 as=0.2198 pd=2.676 ps=2.676
XC8b4 b4 c8b4 sky130_fd_pr__cap_mim_m3_1 w=2.340 l=2.340
XNc8b4 c8b4 sel8 vss vss sky130_fd_pr__nfet_01v8 w=0.689 l=0.15 ad=0.1998 as=0.1998 pd=2.538 ps=2.538
XC9b4 b4 c9b4 sky130_fd_pr__cap_mim_m3_1 w=2.224 l=2.224
XNc9b4 c9b4 sel9 vss vss sky130_fd_pr__nfet_01v8 w=0.626 l=0.15 ad=0.1815 as=0.1815 pd=2.412 ps=2.412
XC10b4 b4 c10b4 sky130_fd_pr__cap_mim_m3_1 w=2.114 l=2.114
XNc10b4 c10b4 sel10 vss vss sky130_fd_pr__nfet_01v8 w=0.569 l=0.15 ad=0.165 as=0.165 pd=2.298 ps=2.298
XC11b4 b4 c11b4 sky130_fd_pr__cap_mim_m3_1 w=2.008 l=2.008
XNc11b4 c11b4 sel11 vss vss sky130_fd_pr__nfet_01v8 w=0.518 l=0.15 ad=0.1502 as=0.1502 pd=2.196 ps=2.196
XC12b4 b4 c12b4 sky130_fd_pr__cap_mim_m3_1 w=1.908 l=1.908
XNc12b4 c12b4 sel12 vss vss sky130_fd_pr__nfet_01v8 w=0.471 l=0.15 ad=0.1366 as=0.1366 pd=2.102 ps=2.102
XC13b4 b4 c13b4 sky130_fd_pr__cap_mim_m3_1 w=1.812 l=1.812
XNc13b4 c13b4 sel13 vss vss sky130_fd_pr__nfet_01v8 w=0.428 l=0.15 ad=0.1241 as=0.1241 pd=2.016 ps=2.016
XC14b4 b4 c14b4 sky130_fd_pr__cap_mim_m3_1 w=1.721 l=1.721
XNc14b4 c14b4 sel14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
Cwb4 b4 vss 4f
XNdb4 vss b4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
XPdb4 vdd b4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16

* restore the ring swing to the rails
XNca x a1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
XNcb y b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
XPca xp a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
XPcb yp b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
XPcx x y xp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
XPcy y x yp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16

* drive outp and outn
XNip mp y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XPip mp y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
XNop outp mp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
XPop outp mp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
XNin mn x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XPin mn x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
XNon outn mn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
XPon outn mn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
.ends vco
