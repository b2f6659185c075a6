* Logic for the closed-loop decks

* bit k of a word as 0 or 1
.func bit(word, k) {floor(word / 2**k) - 2 * floor(word / 2**(k + 1))}

* bridges and the logic in Icarus
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=5p fall_delay=5p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=50p t_fall=50p)
.model logic d_cosim simulation="ivlng" sim_args=["pll_logic.vvp"] delay=10p
.model preset_or d_or(rise_delay=1p fall_delay=1p input_load=1e-15)
.model roll_and d_and(rise_delay=1p fall_delay=1p input_load=1e-15)
Ain [div clk_ref rst_a cancel_a din_a4 din_a5 din_a6 din_a7 din_a8 din_a9 din_a10 din_a11 din_a12
+ din_a13 din_a14 din_a15 din_a16 din_a17 din_a18 din_a19 din_a20 din_a21 din_a22 din_a23 din_a24
+ din_a25 din_a26 din_a27 din_a28 din_a29 din_a30 din_a31 din_a32 din_a33 din_a34 din_a35 din_a36
+ din_a37 din_a38 din_a39 din_a40 din_a41 din_a42 din_a43 din_a44 din_a45 din_a46 din_a47]
+ [div_d din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 din16 din17
+ din18 din19 din20 din21 din22 din23 din24 din25 din26 din27 din28 din29 din30 din31 din32 din33
+ din34 din35 din36 din37 din38 din39 din40 din41 din42 din43 din44 din45 din46 din47] to_logic
* Pre-roll: clock pulses into the logic alone from roll_from to roll_until, after its reset and
* before the divider's first edge, that fill its pipeline at the starting word as a running loop's is
* filled, so that a word written in the first cycles meets the pipeline of a loop in lock. The decks
* place the window past the run unless a run asks for the pulses.
Vroll roll_a 0 pulse(0 {vdd} {roll_from} 5p 5p 25p 60p)
Vroll_window roll_w 0 pwl(0 0 {roll_from - 20p} 0 {roll_from - 10p} {vdd} {roll_until} {vdd} {roll_until + 10p} 0)
Aroll [roll_a roll_w] [roll_d roll_wd] to_logic
Aroll_and [roll_d roll_wd] roll_on roll_and
Adiv_roll [div_d roll_on] din0 preset_or
* The shim takes each port's highest bit first
Alogic [din31 din30 din29 din28 din27 din26 din25 din24 din23 din22 din21 din20 din19 din18 din17
+ din16 din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0 din47
+ din46 din45 din44 din43 din42 din41 din40 din39 din38 din37 din36 din35 din34 din33 din32]
+ [dout31 dout30 dout29 dout28 dout27 dout26 dout25 dout24 dout23 dout22 dout21 dout_raw20
+ dout_raw19 dout_raw18 dout_raw17 dout_raw16 dout_raw15 dout_raw14 dout_raw13 dout_raw12 dout_raw11
+ dout_raw10 dout_raw9 dout_raw8 dout_raw7 dout_raw6 dout_raw5 dout_raw4 dout_raw3 dout_raw2
+ dout_raw1 dout_raw0 dout47 dout46 dout45 dout44 dout43 dout42 dout41 dout_raw40 dout_raw39
+ dout_raw38 dout_raw37 dout36 dout35 dout34 dout33 dout32] logic
Aout [dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14
+ dout15 dout16 dout17 dout18 dout19 dout20 dout21 dout22 dout23 dout24 dout25 dout26 dout27 dout28
+ dout29 dout30 dout31 dout32 dout33 dout34 dout35 dout36 dout37 dout38 dout39 dout40 dout41 dout42
+ dout43 dout44 dout45 dout46 dout47]
+ [lg0 lg1 lg2 lg3 lg4 lg5 lg6 lg7 lg8 lg9 lg10 lg11 lg12 lg13 lg14 lg15 lg16 lg17 lg18 lg19 lg20
+ lg21 lg22 lg23 lg24 lg25 lg26 lg27 lg28 lg29 lg30 lg31 lg32 lg33 lg34 lg35 lg36 lg37 lg38 lg39
+ lg40 lg41 lg42 lg43 lg44 lg45 lg46 lg47] from_logic

* Hold the reset values until the first event
* d_cosim's outputs are 0 at the operating point and take the logic's values at its first event.
* Every output whose reset value is 1 (ratio n_before, 16 units, pump code n_before - 1) is held
* there until t_hold, so the pump, divider and DAC start from the state that the logic gives them.
Vpreset preset_units_a 0 pwl(0 {vdd} {t_hold} {vdd} {t_hold + 100p} 0)
Vpreset_p0 preset_p0_a 0 pwl(0 {vdd * bit(n_before, 0)} {t_hold} {vdd * bit(n_before, 0)} {t_hold + 100p} 0)
Vpreset_p1 preset_p1_a 0 pwl(0 {vdd * bit(n_before, 1)} {t_hold} {vdd * bit(n_before, 1)} {t_hold + 100p} 0)
Vpreset_p2 preset_p2_a 0 pwl(0 {vdd * bit(n_before, 2)} {t_hold} {vdd * bit(n_before, 2)} {t_hold + 100p} 0)
Vpreset_p3 preset_p3_a 0 pwl(0 {vdd * bit(n_before, 3)} {t_hold} {vdd * bit(n_before, 3)} {t_hold + 100p} 0)
Vpreset_p4 preset_p4_a 0 pwl(0 {vdd * bit(n_before, 4)} {t_hold} {vdd * bit(n_before, 4)} {t_hold + 100p} 0)
Vpreset_c0 preset_c0_a 0 pwl(0 {vdd * bit(n_before - 1, 0)} {t_hold} {vdd * bit(n_before - 1, 0)} {t_hold + 100p} 0)
Vpreset_c1 preset_c1_a 0 pwl(0 {vdd * bit(n_before - 1, 1)} {t_hold} {vdd * bit(n_before - 1, 1)} {t_hold + 100p} 0)
Vpreset_c2 preset_c2_a 0 pwl(0 {vdd * bit(n_before - 1, 2)} {t_hold} {vdd * bit(n_before - 1, 2)} {t_hold + 100p} 0)
Vpreset_c3 preset_c3_a 0 pwl(0 {vdd * bit(n_before - 1, 3)} {t_hold} {vdd * bit(n_before - 1, 3)} {t_hold + 100p} 0)
Apreset_bridge [preset_units_a preset_p0_a preset_p1_a preset_p2_a preset_p3_a preset_p4_a
+ preset_c0_a preset_c1_a preset_c2_a preset_c3_a]
+ [preset_units preset_p0 preset_p1 preset_p2 preset_p3 preset_p4
+ preset_c0 preset_c1 preset_c2 preset_c3] to_logic
Apreset0 [dout_raw0 preset_p0] dout0 preset_or
Apreset1 [dout_raw1 preset_p1] dout1 preset_or
Apreset2 [dout_raw2 preset_p2] dout2 preset_or
Apreset3 [dout_raw3 preset_p3] dout3 preset_or
Apreset4 [dout_raw4 preset_p4] dout4 preset_or
Apreset5 [dout_raw5 preset_units] dout5 preset_or
Apreset6 [dout_raw6 preset_units] dout6 preset_or
Apreset7 [dout_raw7 preset_units] dout7 preset_or
Apreset8 [dout_raw8 preset_units] dout8 preset_or
Apreset9 [dout_raw9 preset_units] dout9 preset_or
Apreset10 [dout_raw10 preset_units] dout10 preset_or
Apreset11 [dout_raw11 preset_units] dout11 preset_or
Apreset12 [dout_raw12 preset_units] dout12 preset_or
Apreset13 [dout_raw13 preset_units] dout13 preset_or
Apreset14 [dout_raw14 preset_units] dout14 preset_or
Apreset15 [dout_raw15 preset_units] dout15 preset_or
Apreset16 [dout_raw16 preset_units] dout16 preset_or
Apreset17 [dout_raw17 preset_units] dout17 preset_or
Apreset18 [dout_raw18 preset_units] dout18 preset_or
Apreset19 [dout_raw19 preset_units] dout19 preset_or
Apreset20 [dout_raw20 preset_units] dout20 preset_or
Apreset37 [dout_raw37 preset_c0] dout37 preset_or
Apreset38 [dout_raw38 preset_c1] dout38 preset_or
Apreset39 [dout_raw39 preset_c2] dout39 preset_or
Apreset40 [dout_raw40 preset_c3] dout40 preset_or

* reset and cancellation enable
Vrst rst_src 0 pwl(0 0 2n 0 2.1n {vdd})
Rrst rst_src rst_a 1k
Vcancel cancel_a 0 {vdd}

* word before and after t_step, and the trim gain
Vdin4 din_a4 0 pwl(0 {vdd * bit(n_before, 0)} {t_step} {vdd * bit(n_before, 0)} {t_step + 100p} {vdd * bit(n_after, 0)})
Vdin5 din_a5 0 pwl(0 {vdd * bit(n_before, 1)} {t_step} {vdd * bit(n_before, 1)} {t_step + 100p} {vdd * bit(n_after, 1)})
Vdin6 din_a6 0 pwl(0 {vdd * bit(n_before, 2)} {t_step} {vdd * bit(n_before, 2)} {t_step + 100p} {vdd * bit(n_after, 2)})
Vdin7 din_a7 0 pwl(0 {vdd * bit(n_before, 3)} {t_step} {vdd * bit(n_before, 3)} {t_step + 100p} {vdd * bit(n_after, 3)})
Vdin8 din_a8 0 pwl(0 {vdd * bit(n_before, 4)} {t_step} {vdd * bit(n_before, 4)} {t_step + 100p} {vdd * bit(n_after, 4)})
Vdin9 din_a9 0 pwl(0 {vdd * bit(frac_before, 0)} {t_step} {vdd * bit(frac_before, 0)} {t_step + 100p} {vdd * bit(frac_after, 0)})
Vdin10 din_a10 0 pwl(0 {vdd * bit(frac_before, 1)} {t_step} {vdd * bit(frac_before, 1)} {t_step + 100p} {vdd * bit(frac_after, 1)})
Vdin11 din_a11 0 pwl(0 {vdd * bit(frac_before, 2)} {t_step} {vdd * bit(frac_before, 2)} {t_step + 100p} {vdd * bit(frac_after, 2)})
Vdin12 din_a12 0 pwl(0 {vdd * bit(frac_before, 3)} {t_step} {vdd * bit(frac_before, 3)} {t_step + 100p} {vdd * bit(frac_after, 3)})
Vdin13 din_a13 0 pwl(0 {vdd * bit(frac_before, 4)} {t_step} {vdd * bit(frac_before, 4)} {t_step + 100p} {vdd * bit(frac_after, 4)})
Vdin14 din_a14 0 pwl(0 {vdd * bit(frac_before, 5)} {t_step} {vdd * bit(frac_before, 5)} {t_step + 100p} {vdd * bit(frac_after, 5)})
Vdin15 din_a15 0 pwl(0 {vdd * bit(frac_before, 6)} {t_step} {vdd * bit(frac_before, 6)} {t_step + 100p} {vdd * bit(frac_after, 6)})
Vdin16 din_a16 0 pwl(0 {vdd * bit(frac_before, 7)} {t_step} {vdd * bit(frac_before, 7)} {t_step + 100p} {vdd * bit(frac_after, 7)})
Vdin17 din_a17 0 pwl(0 {vdd * bit(frac_before, 8)} {t_step} {vdd * bit(frac_before, 8)} {t_step + 100p} {vdd * bit(frac_after, 8)})
Vdin18 din_a18 0 pwl(0 {vdd * bit(frac_before, 9)} {t_step} {vdd * bit(frac_before, 9)} {t_step + 100p} {vdd * bit(frac_after, 9)})
Vdin19 din_a19 0 pwl(0 {vdd * bit(frac_before, 10)} {t_step} {vdd * bit(frac_before, 10)} {t_step + 100p} {vdd * bit(frac_after, 10)})
Vdin20 din_a20 0 pwl(0 {vdd * bit(frac_before, 11)} {t_step} {vdd * bit(frac_before, 11)} {t_step + 100p} {vdd * bit(frac_after, 11)})
Vdin21 din_a21 0 pwl(0 {vdd * bit(frac_before, 12)} {t_step} {vdd * bit(frac_before, 12)} {t_step + 100p} {vdd * bit(frac_after, 12)})
Vdin22 din_a22 0 pwl(0 {vdd * bit(frac_before, 13)} {t_step} {vdd * bit(frac_before, 13)} {t_step + 100p} {vdd * bit(frac_after, 13)})
Vdin23 din_a23 0 pwl(0 {vdd * bit(frac_before, 14)} {t_step} {vdd * bit(frac_before, 14)} {t_step + 100p} {vdd * bit(frac_after, 14)})
Vdin24 din_a24 0 pwl(0 {vdd * bit(frac_before, 15)} {t_step} {vdd * bit(frac_before, 15)} {t_step + 100p} {vdd * bit(frac_after, 15)})
Vdin25 din_a25 0 pwl(0 {vdd * bit(frac_before, 16)} {t_step} {vdd * bit(frac_before, 16)} {t_step + 100p} {vdd * bit(frac_after, 16)})
Vdin26 din_a26 0 pwl(0 {vdd * bit(frac_before, 17)} {t_step} {vdd * bit(frac_before, 17)} {t_step + 100p} {vdd * bit(frac_after, 17)})
Vdin27 din_a27 0 pwl(0 {vdd * bit(frac_before, 18)} {t_step} {vdd * bit(frac_before, 18)} {t_step + 100p} {vdd * bit(frac_after, 18)})
Vdin28 din_a28 0 pwl(0 {vdd * bit(frac_before, 19)} {t_step} {vdd * bit(frac_before, 19)} {t_step + 100p} {vdd * bit(frac_after, 19)})
Vdin29 din_a29 0 {vdd * bit(gain, 0)}
Vdin30 din_a30 0 {vdd * bit(gain, 1)}
Vdin31 din_a31 0 {vdd * bit(gain, 2)}
Vdin32 din_a32 0 {vdd * bit(gain, 3)}
Vdin33 din_a33 0 {vdd * bit(gain, 4)}
Vdin34 din_a34 0 {vdd * bit(gain, 5)}
Vdin35 din_a35 0 {vdd * bit(gain, 6)}
Vdin36 din_a36 0 {vdd * bit(gain, 7)}
Vdin37 din_a37 0 0
Vdin38 din_a38 0 0
Vdin39 din_a39 0 0
Vdin40 din_a40 0 0
Vdin41 din_a41 0 0
Vdin42 din_a42 0 0
Vdin43 din_a43 0 0
Vdin44 din_a44 0 0
Vdin45 din_a45 0 0
Vdin46 din_a46 0 0
Vdin47 din_a47 0 0

* outputs through kit buffers
Xlb_p0 lg0 0 0 vdd vdd p0 sky130_fd_sc_hd__buf_2
Xlb_p1 lg1 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_2
Xlb_p2 lg2 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_2
Xlb_p3 lg3 0 0 vdd vdd p3 sky130_fd_sc_hd__buf_2
Xlb_p4 lg4 0 0 vdd vdd p4 sky130_fd_sc_hd__buf_2
Xlb_en0 lg5 0 0 vdd vdd en0 sky130_fd_sc_hd__buf_2
Xlb_en1 lg6 0 0 vdd vdd en1 sky130_fd_sc_hd__buf_2
Xlb_en2 lg7 0 0 vdd vdd en2 sky130_fd_sc_hd__buf_2
Xlb_en3 lg8 0 0 vdd vdd en3 sky130_fd_sc_hd__buf_2
Xlb_en4 lg9 0 0 vdd vdd en4 sky130_fd_sc_hd__buf_2
Xlb_en5 lg10 0 0 vdd vdd en5 sky130_fd_sc_hd__buf_2
Xlb_en6 lg11 0 0 vdd vdd en6 sky130_fd_sc_hd__buf_2
Xlb_en7 lg12 0 0 vdd vdd en7 sky130_fd_sc_hd__buf_2
Xlb_en8 lg13 0 0 vdd vdd en8 sky130_fd_sc_hd__buf_2
Xlb_en9 lg14 0 0 vdd vdd en9 sky130_fd_sc_hd__buf_2
Xlb_en10 lg15 0 0 vdd vdd en10 sky130_fd_sc_hd__buf_2
Xlb_en11 lg16 0 0 vdd vdd en11 sky130_fd_sc_hd__buf_2
Xlb_en12 lg17 0 0 vdd vdd en12 sky130_fd_sc_hd__buf_2
Xlb_en13 lg18 0 0 vdd vdd en13 sky130_fd_sc_hd__buf_2
Xlb_en14 lg19 0 0 vdd vdd en14 sky130_fd_sc_hd__buf_2
Xlb_en15 lg20 0 0 vdd vdd en15 sky130_fd_sc_hd__buf_2
Xlb_en16 lg21 0 0 vdd vdd en16 sky130_fd_sc_hd__buf_2
Xlb_en17 lg22 0 0 vdd vdd en17 sky130_fd_sc_hd__buf_2
Xlb_en18 lg23 0 0 vdd vdd en18 sky130_fd_sc_hd__buf_2
Xlb_en19 lg24 0 0 vdd vdd en19 sky130_fd_sc_hd__buf_2
Xlb_en20 lg25 0 0 vdd vdd en20 sky130_fd_sc_hd__buf_2
Xlb_en21 lg26 0 0 vdd vdd en21 sky130_fd_sc_hd__buf_2
Xlb_en22 lg27 0 0 vdd vdd en22 sky130_fd_sc_hd__buf_2
Xlb_en23 lg28 0 0 vdd vdd en23 sky130_fd_sc_hd__buf_2
Xlb_en24 lg29 0 0 vdd vdd en24 sky130_fd_sc_hd__buf_2
Xlb_en25 lg30 0 0 vdd vdd en25 sky130_fd_sc_hd__buf_2
Xlb_en26 lg31 0 0 vdd vdd en26 sky130_fd_sc_hd__buf_2
Xlb_en27 lg32 0 0 vdd vdd en27 sky130_fd_sc_hd__buf_2
Xlb_en28 lg33 0 0 vdd vdd en28 sky130_fd_sc_hd__buf_2
Xlb_en29 lg34 0 0 vdd vdd en29 sky130_fd_sc_hd__buf_2
Xlb_en30 lg35 0 0 vdd vdd en30 sky130_fd_sc_hd__buf_2
Xlb_en31 lg36 0 0 vdd vdd en31 sky130_fd_sc_hd__buf_2
Xlb_code0 lg37 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
Xlb_code1 lg38 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
Xlb_code2 lg39 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
Xlb_code3 lg40 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
