* Behavioural loop blocks

* logic level of a pin, smooth
.func model_on(x, vh) {0.5*(1 + tanh((x - 0.5*vh)/0.04))}

* oscillator
* Needs vco.osdi loaded with pre_osdi before the netlist is read.
.subckt vco vdd vss vctrl band0 band1 band2 band3 en ib outp outn
+ f0=800e6 kvco=176e6 v0=0.9 vlevel=1.8
.model vco_core vco_model f0={f0} kvco={kvco} v0={v0} vlevel={vlevel}
Ncore vctrl en outp outn vss vco_core

* keep unused pins defined
Rband0 band0 vss 1g
Rband1 band1 vss 1g
Rband2 band2 vss 1g
Rband3 band3 vss 1g
Rib ib vdd 1g
.ends vco

* reference delay line
* Ideal lines give the delays, because long digital delays next to
* analog breakpoints stalled the event scheduler.
.subckt refdelay vdd vss ref_in ib ref_pfd win
+ vlevel=1.8 delay=2.5n window=5n
Bdrive drive vss V={V(ref_in, vss)}
Rsend drive send 50
Tpfd send vss tap vss z0=50 td={delay}
Rtap tap vss 50
Bdrive_end drive_end vss V={V(ref_in, vss)}
Rsend_end drive_end send_end 50
Tend send_end vss end vss z0=50 td={window}
Rend end vss 50

* taps at full swing
Bref_pfd ref_pfd vss V={vlevel*model_on(2*V(tap, vss), vlevel)}
Bwin win vss V={vlevel*model_on(V(ref_in, vss), vlevel)*(1 - model_on(2*V(end, vss), vlevel))}
Rib ib vdd 1g
.ends refdelay

* tri-state phase detector
.subckt pfd vdd vss ref div clear up upb dn dnb
+ vlevel=1.8 treset=250p tclk=10p
.model pfd_in adc_bridge(in_low={0.5*vlevel} in_high={0.5*vlevel} rise_delay=1p fall_delay=1p)
.model pfd_out dac_bridge(out_low=0 out_high={vlevel} out_undef={0.5*vlevel} input_load=1e-15 t_rise=30p t_fall=30p)
* tclk carries the detector and pump's delay from an edge to the charge
.model pfd_ff d_dff(clk_delay={tclk} set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=0)
.model pfd_rst d_and(rise_delay={treset} fall_delay=10p input_load=1e-15)
.model pfd_one d_pullup(load=1e-15)
.model pfd_or d_or(rise_delay=10p fall_delay=10p input_load=1e-15)
Aref_in [ref] [ref_d] pfd_in
Adiv_in [div] [div_d] pfd_in
Aclear_in [clear] [clear_d] pfd_in
Aone one_d pfd_one

* flops and reset
Aup_ff one_d ref_d NULL rst_d up_d upb_d pfd_ff
Adn_ff one_d div_d NULL rst_d dn_d dnb_d pfd_ff
Areset [up_d dn_d] both_d pfd_rst
Aclear [both_d clear_d] rst_d pfd_or

Aout [up_d upb_d dn_d dnb_d] [up upb dn dnb] pfd_out
.ends pfd

* pump and DAC units at the filter node
* Net current into out is Icp x (up - dn) plus, while win is high, the
* source's 16 units less the enabled units. unit0..unit31 scale each unit.
.subckt pumpdac vdd vss up upb dn dnb win
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ ib psrc nsrc dump out code0 code1 code2 code3
+ vlevel=1.8 ipump=10u up_scale=1 dn_scale=1 iunit=7.25u source_scale=1 code_offset=0 qzero=0 toverlap=250p
+ unit0=1 unit1=1 unit2=1 unit3=1 unit4=1 unit5=1 unit6=1 unit7=1
+ unit8=1 unit9=1 unit10=1 unit11=1 unit12=1 unit13=1 unit14=1 unit15=1
+ unit16=1 unit17=1 unit18=1 unit19=1 unit20=1 unit21=1 unit22=1 unit23=1
+ unit24=1 unit25=1 unit26=1 unit27=1 unit28=1 unit29=1 unit30=1 unit31=1

* pump current from code, (code + 1 + code_offset) x ipump, so that two fitted codes both hold
Bcode code vss V={1 + code_offset + model_on(V(code0),vlevel) + 2*model_on(V(code1),vlevel)
+ + 4*model_on(V(code2),vlevel) + 8*model_on(V(code3),vlevel)}

* headroom of the switches
Bheadroom room vss V={model_on(V(vdd) - V(out), 0.4) - 1 + model_on(V(out) - V(vss), 0.4)}

Bpump vss out I={ipump*V(code)*V(room)*(up_scale*model_on(V(up),vlevel)
+ - dn_scale*model_on(V(dn),vlevel))}

* charge at zero error, delivered while up and dn overlap in the detector's reset
Bzero vss out I={qzero/toverlap*V(room)*model_on(V(up),vlevel)*model_on(V(dn),vlevel)}

* enabled unit count
Bunits units vss V={
+ unit0*model_on(V(en0),vlevel) + unit1*model_on(V(en1),vlevel)
+ + unit2*model_on(V(en2),vlevel) + unit3*model_on(V(en3),vlevel)
+ + unit4*model_on(V(en4),vlevel) + unit5*model_on(V(en5),vlevel)
+ + unit6*model_on(V(en6),vlevel) + unit7*model_on(V(en7),vlevel)
+ + unit8*model_on(V(en8),vlevel) + unit9*model_on(V(en9),vlevel)
+ + unit10*model_on(V(en10),vlevel) + unit11*model_on(V(en11),vlevel)
+ + unit12*model_on(V(en12),vlevel) + unit13*model_on(V(en13),vlevel)
+ + unit14*model_on(V(en14),vlevel) + unit15*model_on(V(en15),vlevel)
+ + unit16*model_on(V(en16),vlevel) + unit17*model_on(V(en17),vlevel)
+ + unit18*model_on(V(en18),vlevel) + unit19*model_on(V(en19),vlevel)
+ + unit20*model_on(V(en20),vlevel) + unit21*model_on(V(en21),vlevel)
+ + unit22*model_on(V(en22),vlevel) + unit23*model_on(V(en23),vlevel)
+ + unit24*model_on(V(en24),vlevel) + unit25*model_on(V(en25),vlevel)
+ + unit26*model_on(V(en26),vlevel) + unit27*model_on(V(en27),vlevel)
+ + unit28*model_on(V(en28),vlevel) + unit29*model_on(V(en29),vlevel)
+ + unit30*model_on(V(en30),vlevel) + unit31*model_on(V(en31),vlevel)}

Bdac vss out I={iunit*V(room)*model_on(V(win),vlevel)*(16*source_scale - V(units))}

* keep unused pins defined
Rib ib vdd 1g
Rpsrc psrc vss 1g
Rnsrc nsrc vss 1g
Rdump dump vss 1g
Rupb upb vss 1g
Rdnb dnb vss 1g
.ends pumpdac

* loop filter
* The isolation and preset switches are plain conductances of gon.
.subckt filter vdd vss out vctrl iso isob preset vmid
+ vlevel=1.8 c1=77.5p r1=6.5k c2=7.7p r3=4.8k c3=0.83p gon=10m
C2 out vss {c2}
R1 out zero {r1}
Biso zero top I={(V(zero) - V(top))*gon*model_on(V(isob),vlevel)}
Roff zero top 1t
C1 top vss {c1}
R3 out vctrl {r3}
C3 vctrl vss {c3}
Bpreset out vmid I={(V(out) - V(vmid))*gon*model_on(V(preset),vlevel)}
Rvdd vdd vss 1g
Riso iso vss 1g
.ends filter

* programmable divider
* A five-bit counter runs from 1 up to the latched ratio and wraps to 1.
* The output is high for counts 1 to 3 and latches p on its rising edge, so
* the ratio read at an output edge sets the length of the cycle it starts.
.subckt divider vdd vss clkp clkn p0 p1 p2 p3 p4 rstb out
+ vlevel=1.8 tgate=2p latency=10p
.model div_clk adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model div_in adc_bridge(in_low={0.5*vlevel} in_high={0.5*vlevel} rise_delay=1p fall_delay=1p)
.model div_out dac_bridge(out_low=0 out_high={vlevel} out_undef={0.5*vlevel} input_load=1e-15 t_rise=30p t_fall=30p)
.model div_ff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=0)
* the output flop carries the divider's latency from the oscillator edge that ends a count
.model div_out_ff d_dff(clk_delay={latency} set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=0)
.model div_not d_inverter(rise_delay={tgate} fall_delay={tgate} input_load=1e-15)
.model div_and d_and(rise_delay={tgate} fall_delay={tgate} input_load=1e-15)
.model div_or d_or(rise_delay={tgate} fall_delay={tgate} input_load=1e-15)
.model div_nor d_nor(rise_delay={tgate} fall_delay={tgate} input_load=1e-15)
.model div_xor d_xor(rise_delay={tgate} fall_delay={tgate} input_load=1e-15)
.model div_xnor d_xnor(rise_delay={tgate} fall_delay={tgate} input_load=1e-15)
Aclk [%vd(clkp clkn)] [clk] div_clk
Aword [p0 p1 p2 p3 p4 rstb] [w0 w1 w2 w3 w4 run] div_in
Areset run clear div_not

* count plus one
Anot0 c0 inc0 div_not
Axor1 [c1 c0] inc1 div_xor
Acarry2 [c1 c0] k2 div_and
Axor2 [c2 k2] inc2 div_xor
Acarry3 [c2 k2] k3 div_and
Axor3 [c3 k3] inc3 div_xor
Acarry4 [c3 k3] k4 div_and
Axor4 [c4 k4] inc4 div_xor

* terminal count at the latched ratio
Aeq0 [c0 l0] e0 div_xnor
Aeq1 [c1 l1] e1 div_xnor
Aeq2 [c2 l2] e2 div_xnor
Aeq3 [c3 l3] e3 div_xnor
Aeq4 [c4 l4] e4 div_xnor
Aterm [e0 e1 e2 e3 e4] term div_and
Ahold term hold div_not

* next count, 1 after the terminal count
Anext0 [term inc0] n0 div_or
Anext1 [hold inc1] n1 div_and
Anext2 [hold inc2] n2 div_and
Anext3 [hold inc3] n3 div_and
Anext4 [hold inc4] n4 div_and

* output high for counts 1 to 3
Ahigh [n4 n3 n2] low3 div_nor
Alow [n1 n0] some div_or
Aset [low3 some] high div_and

* counter, output and ratio flops
Acount0 n0 clk NULL clear c0 NULL div_ff
Acount1 n1 clk NULL clear c1 NULL div_ff
Acount2 n2 clk NULL clear c2 NULL div_ff
Acount3 n3 clk NULL clear c3 NULL div_ff
Acount4 n4 clk NULL clear c4 NULL div_ff
Aoutff high clk NULL clear q NULL div_out_ff
Alatch0 w0 q NULL clear l0 NULL div_ff
Alatch1 w1 q NULL clear l1 NULL div_ff
Alatch2 w2 q NULL clear l2 NULL div_ff
Alatch3 w3 q NULL clear l3 NULL div_ff
Alatch4 w4 q NULL clear l4 NULL div_ff

Aout [q] [out] div_out
Rvdd vdd vss 1g
.ends divider
