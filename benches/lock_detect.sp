* Lock detection through the analog top's ports
.include spice/bias.sp
.include spice/refdelay.sp
.include spice/pfd.sp
.include spice/cp_bias.sp
.include spice/dac_array.sp
.include spice/filter.sp
.include spice/pll_analog.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=trap klu
* Device bypass and looser current and charge tolerances take a cycle from about 4 s of CPU to 1.5 s.
* Against the default options over 30 cycles at tt they moved ref_pfd by 4 ps and the window's close by
* 38 ps. The charge tolerance alone, or reltol 5e-3, broke the delay line there.
.option bypass=1 abstol=1e-10 chgtol=1e-13

* run parameters
.param div_period = 20n
.param div_delay = 2.9n
.param t_stop = 2u
.param max_step = 1n
.csparam t_stop = {t_stop}
.csparam max_step = {max_step}

* supplies, the IP apart from the bench's drivers
Vip vdd 0 {vdd}
Vbench vbench 0 {vdd}

* reference through a 50 ohm source and a kit buffer
Vref ref_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
Rref ref_src ref_drv 50
Xref_buf ref_drv 0 0 vbench vbench ref_in sky130_fd_sc_hd__buf_2

* Divider output from a free-running source, driven like the reference
* It is high for 5 ns, as the divider's output is for at least three oscillator periods.
Vdiv div_src 0 pulse(0 {vdd} {10n + div_delay} 100p 100p 4.9n {div_period})
Rdiv div_src div_drv 50
Xdiv_buf div_drv 0 0 vbench vbench clk_div sky130_fd_sc_hd__buf_2

* tie cells
* The bias enable has a tie cell of its own, as in the analog top.
Xtie_bias vdd 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
.nodeset v(bias_en)={vdd}

* pump side on transistors, joined to the logic through its ports alone
Xpump vdd 0 ref_in clk_div vctrl ib_vco ib_buf code0 code1 code2 code3
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ bias_en pump_en clear wen iso isob preset sample clk_ref lock_up lock_dn lock_win pll_pump

* Load vctrl with the ring's control input and end the ring's bias current in a copy of its mirror input
Cring vctrl 0 31f
XPvco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XPbuf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16

* filter at mid-window
.ic v(vctrl)=0.9 v(xpump.out)=0.9 v(xpump.xfilter.c1top)=0.9 v(xpump.xfilter.zero)=0.9

* logic and its register host in Icarus, on the pump side's outputs as they are loaded there
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=5p fall_delay=5p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=50p t_fall=50p)
.model logic d_cosim simulation="ivlng" sim_args=["lock_host.vvp"] delay=10p
Vrst rst_src 0 pwl(0 0 2n 0 2.1n {vdd})
Rrst rst_src rst_a 1k
Ain [0 lock_win lock_dn lock_up sample rst_a clk_ref clk_div]
+ [din7 din6 din5 din4 din3 din2 din1 din0] to_logic
Alogic [din7 din6 din5 din4 din3 din2 din1 din0]
+ [lg31 lg30 lg29 lg28 lg27 lg26 lg25 lg24 lg23 lg22 lg21 lg20 lg19 lg18 lg17 lg16
+ lg15 lg14 lg13 lg12 lg11 lg10 lg9 lg8 lg7 lg6 lg5 lg4 lg3 lg2 lg1 lg0
+ spare4 spare3 spare2 spare1 spare0 lg_locked lg_pump_en lg_preset lg_isob lg_iso lg_wen lg_clear
+ lg_code3 lg_code2 lg_code1 lg_code0] logic
Aout [lg0 lg1 lg2 lg3 lg4 lg5 lg6 lg7 lg8 lg9 lg10 lg11 lg12 lg13 lg14 lg15
+ lg16 lg17 lg18 lg19 lg20 lg21 lg22 lg23 lg24 lg25 lg26 lg27 lg28 lg29 lg30 lg31
+ lg_code0 lg_code1 lg_code2 lg_code3 lg_clear lg_wen lg_iso lg_isob lg_preset lg_pump_en lg_locked]
+ [ln_en0 ln_en1 ln_en2 ln_en3 ln_en4 ln_en5 ln_en6 ln_en7 ln_en8 ln_en9 ln_en10 ln_en11
+ ln_en12 ln_en13 ln_en14 ln_en15 ln_en16 ln_en17 ln_en18 ln_en19 ln_en20 ln_en21 ln_en22
+ ln_en23 ln_en24 ln_en25 ln_en26 ln_en27 ln_en28 ln_en29 ln_en30 ln_en31
+ ln_code0 ln_code1 ln_code2 ln_code3 ln_clear ln_wen ln_iso ln_isob ln_preset ln_pump_en locked]
+ from_logic
Rlocked locked 0 1meg

* logic outputs to the pump side through kit buffers
Xlb_en0 ln_en0 0 0 vdd vdd en0 sky130_fd_sc_hd__buf_2
Xlb_en1 ln_en1 0 0 vdd vdd en1 sky130_fd_sc_hd__buf_2
Xlb_en2 ln_en2 0 0 vdd vdd en2 sky130_fd_sc_hd__buf_2
Xlb_en3 ln_en3 0 0 vdd vdd en3 sky130_fd_sc_hd__buf_2
Xlb_en4 ln_en4 0 0 vdd vdd en4 sky130_fd_sc_hd__buf_2
Xlb_en5 ln_en5 0 0 vdd vdd en5 sky130_fd_sc_hd__buf_2
Xlb_en6 ln_en6 0 0 vdd vdd en6 sky130_fd_sc_hd__buf_2
Xlb_en7 ln_en7 0 0 vdd vdd en7 sky130_fd_sc_hd__buf_2
Xlb_en8 ln_en8 0 0 vdd vdd en8 sky130_fd_sc_hd__buf_2
Xlb_en9 ln_en9 0 0 vdd vdd en9 sky130_fd_sc_hd__buf_2
Xlb_en10 ln_en10 0 0 vdd vdd en10 sky130_fd_sc_hd__buf_2
Xlb_en11 ln_en11 0 0 vdd vdd en11 sky130_fd_sc_hd__buf_2
Xlb_en12 ln_en12 0 0 vdd vdd en12 sky130_fd_sc_hd__buf_2
Xlb_en13 ln_en13 0 0 vdd vdd en13 sky130_fd_sc_hd__buf_2
Xlb_en14 ln_en14 0 0 vdd vdd en14 sky130_fd_sc_hd__buf_2
Xlb_en15 ln_en15 0 0 vdd vdd en15 sky130_fd_sc_hd__buf_2
Xlb_en16 ln_en16 0 0 vdd vdd en16 sky130_fd_sc_hd__buf_2
Xlb_en17 ln_en17 0 0 vdd vdd en17 sky130_fd_sc_hd__buf_2
Xlb_en18 ln_en18 0 0 vdd vdd en18 sky130_fd_sc_hd__buf_2
Xlb_en19 ln_en19 0 0 vdd vdd en19 sky130_fd_sc_hd__buf_2
Xlb_en20 ln_en20 0 0 vdd vdd en20 sky130_fd_sc_hd__buf_2
Xlb_en21 ln_en21 0 0 vdd vdd en21 sky130_fd_sc_hd__buf_2
Xlb_en22 ln_en22 0 0 vdd vdd en22 sky130_fd_sc_hd__buf_2
Xlb_en23 ln_en23 0 0 vdd vdd en23 sky130_fd_sc_hd__buf_2
Xlb_en24 ln_en24 0 0 vdd vdd en24 sky130_fd_sc_hd__buf_2
Xlb_en25 ln_en25 0 0 vdd vdd en25 sky130_fd_sc_hd__buf_2
Xlb_en26 ln_en26 0 0 vdd vdd en26 sky130_fd_sc_hd__buf_2
Xlb_en27 ln_en27 0 0 vdd vdd en27 sky130_fd_sc_hd__buf_2
Xlb_en28 ln_en28 0 0 vdd vdd en28 sky130_fd_sc_hd__buf_2
Xlb_en29 ln_en29 0 0 vdd vdd en29 sky130_fd_sc_hd__buf_2
Xlb_en30 ln_en30 0 0 vdd vdd en30 sky130_fd_sc_hd__buf_2
Xlb_en31 ln_en31 0 0 vdd vdd en31 sky130_fd_sc_hd__buf_2
Xlb_code0 ln_code0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
Xlb_code1 ln_code1 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
Xlb_code2 ln_code2 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
Xlb_code3 ln_code3 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
Xlb_clear ln_clear 0 0 vdd vdd clear sky130_fd_sc_hd__buf_2
Xlb_wen ln_wen 0 0 vdd vdd wen sky130_fd_sc_hd__buf_2
Xlb_iso ln_iso 0 0 vdd vdd iso sky130_fd_sc_hd__buf_2
Xlb_isob ln_isob 0 0 vdd vdd isob sky130_fd_sc_hd__buf_2
Xlb_preset ln_preset 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2
Xlb_pump ln_pump_en 0 0 vdd vdd pump_en sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(ref_in) v(clear) v(locked) v(clk_div)
tran $&max_step $&t_stop 0 $&max_step
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata lock.txt v(ref_in) v(clear) v(locked) v(clk_div)
.endc
.end
