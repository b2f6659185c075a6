* Loop filter

.subckt filter vdd vss out vctrl iso isob preset vmid

* Shunt capacitor
XC2 out vss sky130_fd_pr__cap_mim_m3_1 w=61.9 l=61.9 $ 7.7 pF, as large as peaking allows to keep the charge doublet small

* Zero resistor
XR1 out zero vss sky130_fd_pr__res_high_po_0p35 l=5.52 $ 6.5 kOhm with the switch, 2.5 MHz at N = 13

* Isolation switch
XIN zero isob c1top vss sky130_fd_pr__nfet_01v8_lvt w=30 ad=8.7 as=8.7 pd=61.16 ps=61.16 l=0.15 $ low Vt closes the mid-rail gap at 1.71 V cold
XIP zero iso c1top vdd sky130_fd_pr__pfet_01v8_lvt w=100 ad=29 as=29 pd=201.16 ps=201.16 l=0.35 $ minimum length of the low-Vt PMOS
Cw1 c1top vss 60f $ wire across the C1 array

* Integrating capacitor
* Ten plates of 7.7 pF, the same plate as C2. The zero at 500 ns shortens the tail after a word step.
XC1_1 c1top vss sky130_fd_pr__cap_mim_m3_1 w=61.9 l=61.9 $ 7.7 pF
XC1_2 c1top vss sky130_fd_pr__cap_mim_m3_1 w=61.9 l=61.9 $ 7.7 pF
XC1_3 c1top vss sky130_fd_pr__cap_mim_m3_1 w=61.9 l=61.9 $ 7.7 pF
XC1_4 c1top vss sky130_fd_pr__cap_mim_m3_1 w=61.9 l=61.9 $ 7.7 pF
XC1_5 c1top vss sky130_fd_pr__cap_mim_m3_1 w=61.9 l=61.9 $ 7.7 pF
XC1_6 c1top vss sky130_fd_pr__cap_mim_m3_1 w=61.9 l=61.9 $ 7.7 pF
XC1_7 c1top vss sky130_fd_pr__cap_mim_m3_1 w=61.9 l=61.9 $ 7.7 pF
XC1_8 c1top vss sky130_fd_pr__cap_mim_m3_1 w=61.9 l=61.9 $ 7.7 pF
XC1_9 c1top vss sky130_fd_pr__cap_mim_m3_1 w=61.9 l=61.9 $ 7.7 pF
XC1_10 c1top vss sky130_fd_pr__cap_mim_m3_1 w=61.9 l=61.9 $ 7.7 pF

* Third pole
XR3 out vctrl vss sky130_fd_pr__res_high_po_0p35 l=3.88 $ 4.8 kOhm
XC3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=20.2 l=20.2 $ 0.83 pF, pole at 40 MHz

* Preset switch
XQN presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 ad=0.1218 as=0.1218 pd=2 ps=2 l=0.15 $ logic only
XQP presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 l=0.15 $ logic only
XPN out preset vmid vss sky130_fd_pr__nfet_01v8_lvt w=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 l=0.15 $ a few kOhm is enough to settle the preset
XPP out presetb vmid vdd sky130_fd_pr__pfet_01v8_lvt w=6 ad=1.74 as=1.74 pd=13.16 ps=13.16 l=0.35 $ low Vt, conducts at mid-rail

.ends filter
