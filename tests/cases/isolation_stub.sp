* Stand-in for the analog top in the tests of the droop deck
* Ideal capacitors and leakage sources on the nodes that the deck measures, with
* xpll.xpump.out, xpll.vctrl, xpll.xpump.xfilter.c1top, xpll.xpump.dump and xpll.xpump.xcp.vbp
* at the same places as in the analog top. The leakage is linear in the start level.
.subckt stub_top
Xpump vctrl stub_pump
Cvctrl vctrl 0 1p
.ends stub_top

.subckt stub_pump vctrl
Xfilter out vctrl stub_filter
Xcp stub_bias
Cout out 0 10p
Iout out 0 {out_leak * (level - out_null)}
Vdump dump 0 pwl(0 0 {t_wake} 0 {t_wake + 500n} {level})
.ends stub_pump

.subckt stub_filter out vctrl
R3 out vctrl 1k
Rzero zero c1top 1k
Cc1 c1top 0 100p
Ic1 c1top 0 {c1_leak * (level - c1_null)}
.ends stub_filter

.subckt stub_bias
Vbp vbp 0 1.2
.ends stub_bias

Xpll stub_top
.param vdd=1.8 out_leak=1.1n out_null=0.7 c1_leak=20n c1_null=1.1
