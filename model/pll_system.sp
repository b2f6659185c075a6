System model: behavioural loop with the whole logic

.include behavioural.sp

.param vlevel=1.8 tstop=20u
.param vstart=0.9 vmid=0.9
.param droop_c1=0 droop_out=0
.csparam tstop={tstop}

* supplies
Vdd vdd 0 {vlevel}
Vss vss 0 0
Vmid vmid 0 {vmid}

* reference, 50 MHz
Bref ref_in vss V={0.5*vlevel*(1 + tanh(8*sin(2*pi*50e6*time)))}

* reset of the logic
Vrst_n rst_n vss pwl(0 0 0.4n 0 0.5n {vlevel})

* loop
Xdelay vdd vss ref_in ib_dly ref_pfd win refdelay
Xpfd vdd vss ref_pfd div clear up upb dn dnb pfd
Xpump vdd vss up_pump upb dn_pump dnb win_dac
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ ib_cp psrc nsrc dump out code0 code1 code2 code3 pumpdac
Xfilter vdd vss out vctrl iso isob preset vmid filter
Xvco vdd vss fctl band0 band1 band2 band3 vco_en ib_vco outp outn vco
+ f0=1e9 kvco=1e9 v0=1
Xdivider vdd vss outp outn p0 p1 p2 p3 p4 rstb div divider

* pump enable and DAC window gate
Bup_pump up_pump vss V={V(up)*model_on(V(pump_en), vlevel)}
Bdn_pump dn_pump vss V={V(dn)*model_on(V(pump_en), vlevel)}
Bwin_dac win_dac vss V={V(win)*model_on(V(wen), vlevel)}

* oscillator law by band, frequency in GHz
Bband fctl vss V={1}

* divider and buffer inputs, wire
Coutp outp vss 30f
Coutn outn vss 30f

* trim sampler, divider sampled at ref_pfd
.model sample_in adc_bridge(in_low={0.5*vlevel} in_high={0.5*vlevel} rise_delay=1p fall_delay=1p)
.model sample_ff d_dff(clk_delay=100p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=0)
.model sample_out dac_bridge(out_low=0 out_high={vlevel} out_undef={0.5*vlevel} input_load=1e-15 t_rise=50p t_fall=50p)
Asample_in [div ref_pfd] [div_d ref_d] sample_in
Asample div_d ref_d NULL NULL sample_d NULL sample_ff
Asample_out [sample_d] [sample] sample_out

* standby droop
* The isolation bench's droop of C1 and of the control node over 100 us goes in as currents while
* C1 is isolated, scaled to the model's shorter standby.
.param tiso=1u c1_droop=77.5p out_droop=8.5p
Bdroop_c1 vss xfilter.top I={model_on(V(iso), vlevel)*c1_droop*droop_c1/tiso}
Bdroop_out vss out I={model_on(V(iso), vlevel)*out_droop*droop_out/tiso}

* logic through d_cosim
* Each port's bits go most significant first. The analog top gives the logic ref_pfd over its route, a
* few ps late, and up, dn and win through kit buffers, port_delay late.
.param port_delay=100p
.model logic_in adc_bridge(in_low={0.5*vlevel} in_high={0.5*vlevel} rise_delay=1p fall_delay=1p)
.model port_in adc_bridge(in_low={0.5*vlevel} in_high={0.5*vlevel} rise_delay={port_delay} fall_delay={port_delay})
.model logic_out dac_bridge(out_low=0 out_high={vlevel} out_undef={0.5*vlevel} input_load=1e-15 t_rise=50p t_fall=50p)
.model logic_top d_cosim simulation="ivlng" sim_args=["pll_system.vvp"] delay=5p
Aport_in [win dn up] [din6 din5 din4] port_in
Alogic_in [vss sample rst_n ref_pfd div] [din7 din3 din2 din1 din0] logic_in
Alogic [din7 din6 din5 din4 din3 din2 din1 din0] [
+ low31 low30 low29 low28 low27 low26 low25 low24 low23 low22 low21 low20 low19 low18 low17 low16
+ low15 low14 low13 low12 low11 low10 low9 low8 low7 low6 low5 low4 low3 low2 low1 low0
+ high31 high30 high29 high28 high27 high26 high25 high24 high23 high22 high21 high20 high19 high18 high17 high16
+ high15 high14 high13 high12 high11 high10 high9 high8 high7 high6 high5 high4 high3 high2 high1 high0
+ ] logic_top
Alogic_out [
+ low31 low30 low29 low28 low27 low26 low25 low24 low23 low22 low21 low20 low19 low18 low17 low16
+ low15 low14 low13 low12 low11 low10 low9 low8 low7 low6 low5 low4 low3 low2 low1 low0
+ high31 high30 high29 high28 high27 high26 high25 high24 high23 high22 high21 high20 high19 high18 high17 high16
+ high15 high14 high13 high12 high11 high10 high9 high8 high7 high6 high5 high4 high3 high2 high1 high0
+ ] [
+ en31 en30 en29 en28 en27 en26 en25 en24 en23 en22 en21 en20 en19 en18 en17 en16
+ en15 en14 en13 en12 en11 en10 en9 en8 en7 en6 en5 en4 en3 en2 en1 en0
+ spare1 spare0 bias_done search_busy band_fail mark2 mark1 mark0 asleep ready lock
+ rstb vco_en pump_en preset isob iso wen clear band3 band2 band1 band0 code3 code2 code1 code0
+ p4 p3 p2 p1 p0
+ ] logic_out
Rspare0 spare0 vss 1meg
Rspare1 spare1 vss 1meg

* start
.ic v(out)={vmid} v(vctrl)={vmid} v(xfilter.top)={vstart}

.option method=trap
.control
set num_threads=1
pre_osdi vco.osdi
tran 25p $&tstop 0 25p
wrdata system.txt v(outp) v(div) v(ref_pfd) v(vctrl) v(xfilter.top)
.endc
.end
