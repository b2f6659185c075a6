Closed loop on the behavioural model

.include behavioural.sp

* word, step and start
.param vlevel=1.8 n_int=15 n_step=15 word_start=1038090 word_step=1017119 gain=177 band=0
.param cancel=1 tstep=1u tstop=3u
.csparam tstop={tstop}
.param f0=800e6 kvco=176e6 v0=0.9
* voffset starts the filter off the word's control voltage, as a run that copies another's start needs
.param voffset=0
.param vpreset={v0 + ((n_int + word_start/1048576)*50e6 - f0)/kvco + voffset}

* reference phase
* tdiv0 is the mean divider edge modulo 20 ns from an open-loop run (tcompare
* past tstop), so the first comparison has the reference about tlate late.
.param tdiv0=14.20n tlate=0.5n tref0={tdiv0 + tlate - 2.5n}
.param tcompare=150n

* supplies
Vdd vdd 0 {vlevel}
Vss vss 0 0
Vmid vmid 0 0.9

* reference, 50 MHz
Bref ref_in vss V={0.5*vlevel*(1 + tanh(8*sin(2*pi*50e6*(time - tref0))))}

* start-up controls
Vrst_n rst_n vss pwl(0 0 0.4n 0 0.5n {vlevel})
Vrstb rstb vss pwl(0 0 3n 0 3.1n {vlevel})
Vcancel cancel_en vss {vlevel*cancel}
Vcompare compare vss pwl(0 0 {tcompare} 0 {tcompare + 100p} {vlevel})

* Hold the comparison and the DAC window off while the logic leaves reset,
* because its first cycles run at the integer ratio with no cancellation.
Bref_pfd ref_gated vss V={V(ref_pfd)*model_on(V(compare), vlevel)}
Bdiv_pfd div_gated vss V={V(div)*model_on(V(compare), vlevel)}
Bwin_dac win_dac vss V={V(win)*model_on(V(compare), vlevel)}

* loop
Xdelay vdd vss ref_in ib_dly ref_pfd win refdelay
Xpfd vdd vss ref_gated div_gated vss up upb dn dnb pfd
Xpump vdd vss up upb dn dnb win_dac
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ ib_cp psrc nsrc dump out code0 code1 code2 code3 pumpdac
Xfilter vdd vss out vctrl vss vdd vss vmid filter
* Vdrift adds the transistor ring's own start-up drift, as a control voltage, where a run copies one
Vdrift vctrl_osc vctrl 0
Xvco vdd vss vctrl_osc band0 band1 band2 band3 vdd ib_vco outp outn vco
+ f0={f0} kvco={kvco} v0={v0}
Xdivider vdd vss outp outn p0 p1 p2 p3 p4 rstb div divider

* divider and buffer inputs, wire
Coutp outp vss 30f
Coutn outn vss 30f

* logic words
.func bitof(word, b) {floor(word/pow(2, b)) - 2*floor(word/pow(2, b + 1))}
Vnint0 nint0 vss pwl(0 {vlevel*bitof(n_int, 0)} {tstep} {vlevel*bitof(n_int, 0)}
+ {tstep + 100p} {vlevel*bitof(n_step, 0)})
Vnint1 nint1 vss pwl(0 {vlevel*bitof(n_int, 1)} {tstep} {vlevel*bitof(n_int, 1)}
+ {tstep + 100p} {vlevel*bitof(n_step, 1)})
Vnint2 nint2 vss pwl(0 {vlevel*bitof(n_int, 2)} {tstep} {vlevel*bitof(n_int, 2)}
+ {tstep + 100p} {vlevel*bitof(n_step, 2)})
Vnint3 nint3 vss pwl(0 {vlevel*bitof(n_int, 3)} {tstep} {vlevel*bitof(n_int, 3)}
+ {tstep + 100p} {vlevel*bitof(n_step, 3)})
Vnint4 nint4 vss pwl(0 {vlevel*bitof(n_int, 4)} {tstep} {vlevel*bitof(n_int, 4)}
+ {tstep + 100p} {vlevel*bitof(n_step, 4)})
Vfrac0 frac0 vss pwl(0 {vlevel*bitof(word_start, 0)} {tstep} {vlevel*bitof(word_start, 0)}
+ {tstep + 100p} {vlevel*bitof(word_step, 0)})
Vfrac1 frac1 vss pwl(0 {vlevel*bitof(word_start, 1)} {tstep} {vlevel*bitof(word_start, 1)}
+ {tstep + 100p} {vlevel*bitof(word_step, 1)})
Vfrac2 frac2 vss pwl(0 {vlevel*bitof(word_start, 2)} {tstep} {vlevel*bitof(word_start, 2)}
+ {tstep + 100p} {vlevel*bitof(word_step, 2)})
Vfrac3 frac3 vss pwl(0 {vlevel*bitof(word_start, 3)} {tstep} {vlevel*bitof(word_start, 3)}
+ {tstep + 100p} {vlevel*bitof(word_step, 3)})
Vfrac4 frac4 vss pwl(0 {vlevel*bitof(word_start, 4)} {tstep} {vlevel*bitof(word_start, 4)}
+ {tstep + 100p} {vlevel*bitof(word_step, 4)})
Vfrac5 frac5 vss pwl(0 {vlevel*bitof(word_start, 5)} {tstep} {vlevel*bitof(word_start, 5)}
+ {tstep + 100p} {vlevel*bitof(word_step, 5)})
Vfrac6 frac6 vss pwl(0 {vlevel*bitof(word_start, 6)} {tstep} {vlevel*bitof(word_start, 6)}
+ {tstep + 100p} {vlevel*bitof(word_step, 6)})
Vfrac7 frac7 vss pwl(0 {vlevel*bitof(word_start, 7)} {tstep} {vlevel*bitof(word_start, 7)}
+ {tstep + 100p} {vlevel*bitof(word_step, 7)})
Vfrac8 frac8 vss pwl(0 {vlevel*bitof(word_start, 8)} {tstep} {vlevel*bitof(word_start, 8)}
+ {tstep + 100p} {vlevel*bitof(word_step, 8)})
Vfrac9 frac9 vss pwl(0 {vlevel*bitof(word_start, 9)} {tstep} {vlevel*bitof(word_start, 9)}
+ {tstep + 100p} {vlevel*bitof(word_step, 9)})
Vfrac10 frac10 vss pwl(0 {vlevel*bitof(word_start, 10)} {tstep} {vlevel*bitof(word_start, 10)}
+ {tstep + 100p} {vlevel*bitof(word_step, 10)})
Vfrac11 frac11 vss pwl(0 {vlevel*bitof(word_start, 11)} {tstep} {vlevel*bitof(word_start, 11)}
+ {tstep + 100p} {vlevel*bitof(word_step, 11)})
Vfrac12 frac12 vss pwl(0 {vlevel*bitof(word_start, 12)} {tstep} {vlevel*bitof(word_start, 12)}
+ {tstep + 100p} {vlevel*bitof(word_step, 12)})
Vfrac13 frac13 vss pwl(0 {vlevel*bitof(word_start, 13)} {tstep} {vlevel*bitof(word_start, 13)}
+ {tstep + 100p} {vlevel*bitof(word_step, 13)})
Vfrac14 frac14 vss pwl(0 {vlevel*bitof(word_start, 14)} {tstep} {vlevel*bitof(word_start, 14)}
+ {tstep + 100p} {vlevel*bitof(word_step, 14)})
Vfrac15 frac15 vss pwl(0 {vlevel*bitof(word_start, 15)} {tstep} {vlevel*bitof(word_start, 15)}
+ {tstep + 100p} {vlevel*bitof(word_step, 15)})
Vfrac16 frac16 vss pwl(0 {vlevel*bitof(word_start, 16)} {tstep} {vlevel*bitof(word_start, 16)}
+ {tstep + 100p} {vlevel*bitof(word_step, 16)})
Vfrac17 frac17 vss pwl(0 {vlevel*bitof(word_start, 17)} {tstep} {vlevel*bitof(word_start, 17)}
+ {tstep + 100p} {vlevel*bitof(word_step, 17)})
Vfrac18 frac18 vss pwl(0 {vlevel*bitof(word_start, 18)} {tstep} {vlevel*bitof(word_start, 18)}
+ {tstep + 100p} {vlevel*bitof(word_step, 18)})
Vfrac19 frac19 vss pwl(0 {vlevel*bitof(word_start, 19)} {tstep} {vlevel*bitof(word_start, 19)}
+ {tstep + 100p} {vlevel*bitof(word_step, 19)})
Vgain0 gain0 vss {vlevel*bitof(gain, 0)}
Vgain1 gain1 vss {vlevel*bitof(gain, 1)}
Vgain2 gain2 vss {vlevel*bitof(gain, 2)}
Vgain3 gain3 vss {vlevel*bitof(gain, 3)}
Vgain4 gain4 vss {vlevel*bitof(gain, 4)}
Vgain5 gain5 vss {vlevel*bitof(gain, 5)}
Vgain6 gain6 vss {vlevel*bitof(gain, 6)}
Vgain7 gain7 vss {vlevel*bitof(gain, 7)}
Vbandin0 bandin0 vss {vlevel*bitof(band, 0)}
Vbandin1 bandin1 vss {vlevel*bitof(band, 1)}
Vbandin2 bandin2 vss {vlevel*bitof(band, 2)}
Vbandin3 bandin3 vss {vlevel*bitof(band, 3)}

* logic through d_cosim
* pll_logic_ivl splits each 48-bit vector into its low 32 and high 16 bits,
* each most significant bit first. Without a delay d_cosim adds 1 ns.
.model logic_in adc_bridge(in_low={0.5*vlevel} in_high={0.5*vlevel} rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high={vlevel} out_undef={0.5*vlevel} input_load=1e-15 t_rise=50p t_fall=50p)
.model logic_top d_cosim simulation="ivlng" sim_args=["pll_logic.vvp"] delay=5p
Alogic_in [
+ gain2 gain1 gain0 frac19 frac18 frac17 frac16 frac15 frac14 frac13 frac12
+ frac11 frac10 frac9 frac8 frac7 frac6 frac5 frac4 frac3 frac2 frac1 frac0
+ nint4 nint3 nint2 nint1 nint0 cancel_en rst_n ref_pfd div vss vss vss vss
+ vss vss vss bandin3 bandin2 bandin1 bandin0 gain7 gain6 gain5 gain4 gain3
+ ] [
+ din31 din30 din29 din28 din27 din26 din25 din24 din23 din22 din21 din20
+ din19 din18 din17 din16 din15 din14 din13 din12 din11 din10 din9 din8 din7
+ din6 din5 din4 din3 din2 din1 din0 din47 din46 din45 din44 din43 din42
+ din41 din40 din39 din38 din37 din36 din35 din34 din33 din32
+ ] logic_in
Alogic [
+ din31 din30 din29 din28 din27 din26 din25 din24 din23 din22 din21 din20
+ din19 din18 din17 din16 din15 din14 din13 din12 din11 din10 din9 din8 din7
+ din6 din5 din4 din3 din2 din1 din0 din47 din46 din45 din44 din43 din42
+ din41 din40 din39 din38 din37 din36 din35 din34 din33 din32
+ ] [
+ dout31 dout30 dout29 dout28 dout27 dout26 dout25 dout24 dout23 dout22
+ dout21 dout20 dout19 dout18 dout17 dout16 dout15 dout14 dout13 dout12
+ dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ dout47 dout46 dout45 dout44 dout43 dout42 dout41 dout40 dout39 dout38
+ dout37 dout36 dout35 dout34 dout33 dout32
+ ] logic_top
Alogic_out [
+ dout31 dout30 dout29 dout28 dout27 dout26 dout25 dout24 dout23 dout22
+ dout21 dout20 dout19 dout18 dout17 dout16 dout15 dout14 dout13 dout12
+ dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ dout47 dout46 dout45 dout44 dout43 dout42 dout41 dout40 dout39 dout38
+ dout37 dout36 dout35 dout34 dout33 dout32
+ ] [
+ en26 en25 en24 en23 en22 en21 en20 en19 en18 en17 en16 en15 en14 en13 en12
+ en11 en10 en9 en8 en7 en6 en5 en4 en3 en2 en1 en0 p4 p3 p2 p1 p0 spare2
+ spare1 spare0 band3 band2 band1 band0 code3 code2 code1 code0 en31 en30
+ en29 en28 en27
+ ] logic_out
Rspare0 spare0 vss 1meg
Rspare1 spare1 vss 1meg
Rspare2 spare2 vss 1meg

* preset filter
.ic v(out)={vpreset} v(vctrl)={vpreset} v(xfilter.top)={vpreset}

.option method=trap
.control
set num_threads=1
* vco.osdi and pll_logic.vvp are read from the working folder
pre_osdi vco.osdi
tran 5p $&tstop 0 10p
wrdata loop_model.txt v(outp) v(div) v(ref_pfd) v(vctrl) v(up) v(dn)
.endc
.end
