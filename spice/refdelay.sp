* Reference delay line

.subckt refdelay vdd vss ref_in ib ref_pfd win

* Starve bias
XPB ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 l=1 $ diode for the 10 uA input
XPM nbias ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 l=1 $ copy of ib
XNB nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 l=1 $ diode for the NMOS starve gates
Cib ib vss 20f $ wire from bias
Cnb nbias vss 15f $ wire along the line

* Input buffer
XIAN refn ref_in vss vss sky130_fd_pr__nfet_01v8 w=0.65 ad=0.1885 as=0.1885 pd=2.46 ps=2.46 l=0.15 $ small load on ref_in
XIAP refn ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 ad=0.377 as=0.377 pd=3.76 ps=3.76 l=0.15 $ twice N for equal edges
XIBN refp refn vss vss sky130_fd_pr__nfet_01v8 w=0.65 ad=0.1885 as=0.1885 pd=2.46 ps=2.46 l=0.15 $ drives the first stage
XIBP refp refn vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 ad=0.377 as=0.377 pd=3.76 ps=3.76 l=0.15 $ twice N for equal edges

* Starved stages
* Only the falling ramp is starved, so a rising edge on ref_in is delayed and a falling edge clears the line within a few gate delays.
* Each ramp is squared by a plain inverter so that the stage delay depends on mid-rail rather than on a threshold voltage.
* The ramp capacitor is an NMOS gate, which stays in inversion while the ramp falls to mid-rail. The thin oxide has
* a corner spread of 3.7 %, where a MIM capacitor of this size moves by +17 and -15 % with the cap corner.
XWP1 ramp1 refp vdd vdd sky130_fd_pr__pfet_01v8 w=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 l=0.15 $ fast reset of the ramp
XWN1 ramp1 refp sn1 vss sky130_fd_pr__nfet_01v8 w=0.5 ad=0.145 as=0.145 pd=2.16 ps=2.16 l=0.15 $ switch only
XSN1 sn1 nbias vss vss sky130_fd_pr__nfet_01v8 w=8 ad=2.32 as=2.32 pd=17.16 ps=17.16 l=1 $ four times XNB, 40 uA
XC1 vss ramp1 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=2 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ width for a 5 ns window at tt
XRN1 tap1 ramp1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 ad=0.145 as=0.145 pd=2.16 ps=2.16 l=0.15 $ threshold near mid-rail
XRP1 tap1 ramp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 ad=0.435 as=0.435 pd=4.16 ps=4.16 l=0.35 $ low Vt keeps the threshold near mid-rail
XWP2 ramp2 tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 l=0.15 $ fast reset of the ramp
XWN2 ramp2 tap1 sn2 vss sky130_fd_pr__nfet_01v8 w=0.5 ad=0.145 as=0.145 pd=2.16 ps=2.16 l=0.15 $ switch only
XSN2 sn2 nbias vss vss sky130_fd_pr__nfet_01v8 w=8 ad=2.32 as=2.32 pd=17.16 ps=17.16 l=1 $ four times XNB, 40 uA
XC2 vss ramp2 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=2 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ width for a 5 ns window at tt
XRN2 tap2 ramp2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 ad=0.145 as=0.145 pd=2.16 ps=2.16 l=0.15 $ threshold near mid-rail
XRP2 tap2 ramp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 ad=0.435 as=0.435 pd=4.16 ps=4.16 l=0.35 $ low Vt keeps the threshold near mid-rail
XWP3 ramp3 tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 l=0.15 $ fast reset of the ramp
XWN3 ramp3 tap2 sn3 vss sky130_fd_pr__nfet_01v8 w=0.5 ad=0.145 as=0.145 pd=2.16 ps=2.16 l=0.15 $ switch only
XSN3 sn3 nbias vss vss sky130_fd_pr__nfet_01v8 w=8 ad=2.32 as=2.32 pd=17.16 ps=17.16 l=1 $ four times XNB, 40 uA
XC3 vss ramp3 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=2 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ width for a 5 ns window at tt
XRN3 tap3 ramp3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 ad=0.145 as=0.145 pd=2.16 ps=2.16 l=0.15 $ threshold near mid-rail
XRP3 tap3 ramp3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 ad=0.435 as=0.435 pd=4.16 ps=4.16 l=0.35 $ low Vt keeps the threshold near mid-rail
XWP4 ramp4 tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 l=0.15 $ fast reset of the ramp
XWN4 ramp4 tap3 sn4 vss sky130_fd_pr__nfet_01v8 w=0.5 ad=0.145 as=0.145 pd=2.16 ps=2.16 l=0.15 $ switch only
XSN4 sn4 nbias vss vss sky130_fd_pr__nfet_01v8 w=8 ad=2.32 as=2.32 pd=17.16 ps=17.16 l=1 $ four times XNB, 40 uA
XC4 vss ramp4 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=2 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ width for a 5 ns window at tt
XRN4 tap4 ramp4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 ad=0.145 as=0.145 pd=2.16 ps=2.16 l=0.15 $ threshold near mid-rail
XRP4 tap4 ramp4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 ad=0.435 as=0.435 pd=4.16 ps=4.16 l=0.35 $ low Vt keeps the threshold near mid-rail
XWP5 ramp5 tap4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 l=0.15 $ fast reset of the ramp
XWN5 ramp5 tap4 sn5 vss sky130_fd_pr__nfet_01v8 w=0.5 ad=0.145 as=0.145 pd=2.16 ps=2.16 l=0.15 $ switch only
XSN5 sn5 nbias vss vss sky130_fd_pr__nfet_01v8 w=8 ad=2.32 as=2.32 pd=17.16 ps=17.16 l=1 $ four times XNB, 40 uA
XC5 vss ramp5 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=2 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ width for a 5 ns window at tt
XRN5 tap5 ramp5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 ad=0.145 as=0.145 pd=2.16 ps=2.16 l=0.15 $ threshold near mid-rail
XRP5 tap5 ramp5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 ad=0.435 as=0.435 pd=4.16 ps=4.16 l=0.35 $ low Vt keeps the threshold near mid-rail
XWP6 ramp6 tap5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 l=0.15 $ fast reset of the ramp
XWN6 ramp6 tap5 sn6 vss sky130_fd_pr__nfet_01v8 w=0.5 ad=0.145 as=0.145 pd=2.16 ps=2.16 l=0.15 $ switch only
XSN6 sn6 nbias vss vss sky130_fd_pr__nfet_01v8 w=8 ad=2.32 as=2.32 pd=17.16 ps=17.16 l=1 $ four times XNB, 40 uA
XC6 vss ramp6 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=2 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ width for a 5 ns window at tt
XRN6 tap6 ramp6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 ad=0.145 as=0.145 pd=2.16 ps=2.16 l=0.15 $ threshold near mid-rail
XRP6 tap6 ramp6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 ad=0.435 as=0.435 pd=4.16 ps=4.16 l=0.35 $ low Vt keeps the threshold near mid-rail
XWP7 ramp7 tap6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 l=0.15 $ fast reset of the ramp
XWN7 ramp7 tap6 sn7 vss sky130_fd_pr__nfet_01v8 w=0.5 ad=0.145 as=0.145 pd=2.16 ps=2.16 l=0.15 $ switch only
XSN7 sn7 nbias vss vss sky130_fd_pr__nfet_01v8 w=8 ad=2.32 as=2.32 pd=17.16 ps=17.16 l=1 $ four times XNB, 40 uA
XC7 vss ramp7 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=2 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ width for a 5 ns window at tt
XRN7 tap7 ramp7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 ad=0.145 as=0.145 pd=2.16 ps=2.16 l=0.15 $ threshold near mid-rail
XRP7 tap7 ramp7 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 ad=0.435 as=0.435 pd=4.16 ps=4.16 l=0.35 $ low Vt keeps the threshold near mid-rail
XWP8 ramp8 tap7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 l=0.15 $ fast reset of the ramp
XWN8 ramp8 tap7 sn8 vss sky130_fd_pr__nfet_01v8 w=0.5 ad=0.145 as=0.145 pd=2.16 ps=2.16 l=0.15 $ switch only
XSN8 sn8 nbias vss vss sky130_fd_pr__nfet_01v8 w=8 ad=2.32 as=2.32 pd=17.16 ps=17.16 l=1 $ four times XNB, 40 uA
XC8 vss ramp8 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=2 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ width for a 5 ns window at tt
XRN8 tap8 ramp8 vss vss sky130_fd_pr__nfet_01v8 w=0.5 ad=0.145 as=0.145 pd=2.16 ps=2.16 l=0.15 $ threshold near mid-rail
XRP8 tap8 ramp8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 ad=0.435 as=0.435 pd=4.16 ps=4.16 l=0.35 $ low Vt keeps the threshold near mid-rail

* Sharpen half tap
XHAN halfn tap4 vss vss sky130_fd_pr__nfet_01v8 w=0.75 ad=0.2175 as=0.2175 pd=2.66 ps=2.66 l=0.15 $ light load on the tap
XHAP halfn tap4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 ad=0.435 as=0.435 pd=4.16 ps=4.16 l=0.15 $ twice N
XHBN ref_pfd halfn vss vss sky130_fd_pr__nfet_01v8 w=3 ad=0.87 as=0.87 pd=7.16 ps=7.16 l=0.15 $ drives 50 fF
XHBP ref_pfd halfn vdd vdd sky130_fd_pr__pfet_01v8 w=6 ad=1.74 as=1.74 pd=13.16 ps=13.16 l=0.15 $ drives 50 fF

* Sharpen full tap
XFAN fulln tap8 vss vss sky130_fd_pr__nfet_01v8 w=0.5 ad=0.145 as=0.145 pd=2.16 ps=2.16 l=0.15 $ light load on the tap
XFAP fulln tap8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 l=0.15 $ twice N

* Window gate
XGN1 gmid ref_in vss vss sky130_fd_pr__nfet_01v8 w=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 l=0.15 $ series pair, twice the single width
XGN2 winb fulln gmid vss sky130_fd_pr__nfet_01v8 w=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 l=0.15 $ series pair
XGP1 winb ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 l=0.15 $ single pull-up
XGP2 winb fulln vdd vdd sky130_fd_pr__pfet_01v8 w=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 l=0.15 $ single pull-up
XWN win winb vss vss sky130_fd_pr__nfet_01v8 w=3 ad=0.87 as=0.87 pd=7.16 ps=7.16 l=0.15 $ drives 50 fF
XWP win winb vdd vdd sky130_fd_pr__pfet_01v8 w=6 ad=1.74 as=1.74 pd=13.16 ps=13.16 l=0.15 $ drives 50 fF

.ends refdelay
