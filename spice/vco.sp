* Ring oscillator
.subckt vco vdd vss vctrl band0 band1 band2 band3 en ib outp outn

* mirror the bias current
XPib ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ low Vt keeps the ib pin near 0.9 V, above the bias compliance
XPfx nfx ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=33.16 ps=33.16  $ x8, floor of the ring current
XNfx nfx nfx vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=21.16 ps=21.16  $ long for matching and low flicker
XNfs ptail nfx vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=21.16 ps=21.16

* convert vctrl to current
XNvi ptail vctrl nvs vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ low threshold keeps some gain at 0.5 V
XRvi nvs vss vss sky130_fd_pr__res_high_po_0p35 l=10  $ about 11 kOhm sets the gain

* feed the ring supply
XPtd ptail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.35 ad=11.6 as=11.6 pd=81.16 ps=81.16  $ low overdrive keeps Nvi saturated at 1.3 V and 1.71 V
XPtail vtop ptail vdd vdd sky130_fd_pr__pfet_01v8 w=570 l=0.35 ad=165.3 as=165.3 pd=1141 ps=1141  $ x14, 1.1 to 1.9 mA into the ring, wide for headroom
XCdec vtop vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12  $ 295 fF, steadies the ring supply over a cycle

* invert enable and band bits
XNe enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XPe enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XNb0 sel0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16  $ scaled with the switches it drives
XPb0 sel0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XNb1 sel1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XPb1 sel1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
XNb2 sel2 band2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
XPb2 sel2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
XNb3 sel3 band3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
XPb3 sel3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=17.16 ps=17.16

* build stage 1
* Stage 1 is gated by en, so a1 is held low and b1 high while the ring is stopped.
XPma1 a1 b4 pma1 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=25.16 ps=25.16  $ minimum length, the top band needs the speed
XPsa1 pma1 enb vtop vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=73.16 ps=73.16  $ 3x wide so stage 1 keeps pace
XNma1 a1 b4 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16  $ half the PMOS width for even edges
XNha1 a1 enb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
XNka1 a1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=4.16 ps=4.16  $ quarter strength latch locks a and b in antiphase
XPka1 a1 b1 vtop vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
XC0a1 a1 c0a1 sky130_fd_pr__cap_mim_m3_1 w=2.449 l=2.449  $ 13.5 fF unit, bank of 15 units
XNc0a1 c0a1 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.66 ps=2.66  $ on resistance well under the cap reactance
XC1a1 a1 c1a1 sky130_fd_pr__cap_mim_m3_1 w=3.464 l=3.464
XNc1a1 c1a1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=4.16 ps=4.16
XC2a1 a1 c2a1 sky130_fd_pr__cap_mim_m3_1 w=4.899 l=4.899
XNc2a1 c2a1 sel2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
XC3a1 a1 c3a1 sky130_fd_pr__cap_mim_m3_1 w=6.928 l=6.928
XNc3a1 c3a1 sel3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
XCfa1 a1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ fixed 34 fF sets the top band step and narrows the corner spread
Cwa1 a1 vss 4f  $ wire
XPmb1 b1 a4 vtop vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=25.16 ps=25.16
XNmb1 b1 a4 nmb1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
XNsb1 nmb1 en vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=37.16 ps=37.16
XPhb1 b1 en vtop vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
XNkb1 b1 a1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=4.16 ps=4.16
XPkb1 b1 a1 vtop vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
XC0b1 b1 c0b1 sky130_fd_pr__cap_mim_m3_1 w=2.449 l=2.449
XNc0b1 c0b1 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.66 ps=2.66
XC1b1 b1 c1b1 sky130_fd_pr__cap_mim_m3_1 w=3.464 l=3.464
XNc1b1 c1b1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=4.16 ps=4.16
XC2b1 b1 c2b1 sky130_fd_pr__cap_mim_m3_1 w=4.899 l=4.899
XNc2b1 c2b1 sel2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
XC3b1 b1 c3b1 sky130_fd_pr__cap_mim_m3_1 w=6.928 l=6.928
XNc3b1 c3b1 sel3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
XCfb1 b1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Cwb1 b1 vss 4f  $ wire

* build stage 2
XPma2 a2 a1 vtop vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=25.16 ps=25.16
XNma2 a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
XNka2 a2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=4.16 ps=4.16
XPka2 a2 b2 vtop vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
XC0a2 a2 c0a2 sky130_fd_pr__cap_mim_m3_1 w=2.449 l=2.449
XNc0a2 c0a2 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.66 ps=2.66
XC1a2 a2 c1a2 sky130_fd_pr__cap_mim_m3_1 w=3.464 l=3.464
XNc1a2 c1a2 sel1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=4.16 ps=4.16
XC2a2 a2 c2a2 sky130_fd_pr__cap_mim_m3_1 w=4.899 l=4.899
XNc2a2 c2a2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
XC3a2 a2 c3a2 sky130_fd_pr__cap_mim_m3_1 w=6.928 l=6.928
XNc3a2 c3a2 sel3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
XCfa2 a2 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Cwa2 a2 vss 4f  $ wire
XNda2 vss a2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ dummy converter input
XPda2 vdd a2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
XPmb2 b2 b1 vtop vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=25.16 ps=25.16
XNmb2 b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
XNkb2 b2 a2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=4.16 ps=4.16
XPkb2 b2 a2 vtop vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
XC0b2 b2 c0b2 sky130_fd_pr__cap_mim_m3_1 w=2.449 l=2.449
XNc0b2 c0b2 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.66 ps=2.66
XC1b2 b2 c1b2 sky130_fd_pr__cap_mim_m3_1 w=3.464 l=3.464
XNc1b2 c1b2 sel1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=4.16 ps=4.16
XC2b2 b2 c2b2 sky130_fd_pr__cap_mim_m3_1 w=4.899 l=4.899
XNc2b2 c2b2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
XC3b2 b2 c3b2 sky130_fd_pr__cap_mim_m3_1 w=6.928 l=6.928
XNc3b2 c3b2 sel3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
XCfb2 b2 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Cwb2 b2 vss 4f  $ wire
XNdb2 vss b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
XPdb2 vdd b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16

* build stage 3
XPma3 a3 a2 vtop vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=25.16 ps=25.16
XNma3 a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
XNka3 a3 b3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=4.16 ps=4.16
XPka3 a3 b3 vtop vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
XC0a3 a3 c0a3 sky130_fd_pr__cap_mim_m3_1 w=2.449 l=2.449
XNc0a3 c0a3 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.66 ps=2.66
XC1a3 a3 c1a3 sky130_fd_pr__cap_mim_m3_1 w=3.464 l=3.464
XNc1a3 c1a3 sel1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=4.16 ps=4.16
XC2a3 a3 c2a3 sky130_fd_pr__cap_mim_m3_1 w=4.899 l=4.899
XNc2a3 c2a3 sel2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
XC3a3 a3 c3a3 sky130_fd_pr__cap_mim_m3_1 w=6.928 l=6.928
XNc3a3 c3a3 sel3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
XCfa3 a3 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Cwa3 a3 vss 4f  $ wire
XNda3 vss a3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
XPda3 vdd a3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
XPmb3 b3 b2 vtop vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=25.16 ps=25.16
XNmb3 b3 b2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
XNkb3 b3 a3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=4.16 ps=4.16
XPkb3 b3 a3 vtop vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
XC0b3 b3 c0b3 sky130_fd_pr__cap_mim_m3_1 w=2.449 l=2.449
XNc0b3 c0b3 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.66 ps=2.66
XC1b3 b3 c1b3 sky130_fd_pr__cap_mim_m3_1 w=3.464 l=3.464
XNc1b3 c1b3 sel1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=4.16 ps=4.16
XC2b3 b3 c2b3 sky130_fd_pr__cap_mim_m3_1 w=4.899 l=4.899
XNc2b3 c2b3 sel2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
XC3b3 b3 c3b3 sky130_fd_pr__cap_mim_m3_1 w=6.928 l=6.928
XNc3b3 c3b3 sel3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
XCfb3 b3 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Cwb3 b3 vss 4f  $ wire
XNdb3 vss b3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
XPdb3 vdd b3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16

* build stage 4
XPma4 a4 a3 vtop vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=25.16 ps=25.16
XNma4 a4 a3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
XNka4 a4 b4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=4.16 ps=4.16
XPka4 a4 b4 vtop vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
XC0a4 a4 c0a4 sky130_fd_pr__cap_mim_m3_1 w=2.449 l=2.449
XNc0a4 c0a4 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.66 ps=2.66
XC1a4 a4 c1a4 sky130_fd_pr__cap_mim_m3_1 w=3.464 l=3.464
XNc1a4 c1a4 sel1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=4.16 ps=4.16
XC2a4 a4 c2a4 sky130_fd_pr__cap_mim_m3_1 w=4.899 l=4.899
XNc2a4 c2a4 sel2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
XC3a4 a4 c3a4 sky130_fd_pr__cap_mim_m3_1 w=6.928 l=6.928
XNc3a4 c3a4 sel3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
XCfa4 a4 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Cwa4 a4 vss 4f  $ wire
XNda4 vss a4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
XPda4 vdd a4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
XPmb4 b4 b3 vtop vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=25.16 ps=25.16
XNmb4 b4 b3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
XNkb4 b4 a4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=4.16 ps=4.16
XPkb4 b4 a4 vtop vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
XC0b4 b4 c0b4 sky130_fd_pr__cap_mim_m3_1 w=2.449 l=2.449
XNc0b4 c0b4 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.66 ps=2.66
XC1b4 b4 c1b4 sky130_fd_pr__cap_mim_m3_1 w=3.464 l=3.464
XNc1b4 c1b4 sel1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=4.16 ps=4.16
XC2b4 b4 c2b4 sky130_fd_pr__cap_mim_m3_1 w=4.899 l=4.899
XNc2b4 c2b4 sel2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
XC3b4 b4 c3b4 sky130_fd_pr__cap_mim_m3_1 w=6.928 l=6.928
XNc3b4 c3b4 sel3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
XCfb4 b4 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Cwb4 b4 vss 4f  $ wire
XNdb4 vss b4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
XPdb4 vdd b4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16

* restore the ring swing to the rails
XNca x a1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ pulls through while the PMOS stack is weak
XNcb y b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
XPca xp a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
XPcb yp b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
XPcx x y xp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
XPcy y x yp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16

* drive outp and outn
XNip mp y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XPip mp y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
XNop outp mp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16  $ drives about 30 fF
XPop outp mp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
XNin mn x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XPin mn x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
XNon outn mn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
XPon outn mn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
.ends vco
