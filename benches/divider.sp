* Divider ratio sequence
.include spice/divider.sp

.param tper=2n

* supplies, the divider on its own source for its current
Vdd vdd 0 {vdd}
Vdut vddiv 0 {vdd}

* differential input clock, 100 ps edges through kit inverters
Vsrcn srcn 0 pulse({vdd} 0 0 100p 100p {tper/2-100p} {tper})
Vsrcp srcp 0 pulse(0 {vdd} 0 100p 100p {tper/2-100p} {tper})
Xinp srcn vss vss vdd vdd clkp sky130_fd_sc_hd__inv_1
Xinn srcp vss vss vdd vdd clkn sky130_fd_sc_hd__inv_1
Vss vss 0 0

* reset released half a period before a clkp rising edge
Vrst rsrc 0 pwl(0 0 {2.5*tper} 0 {2.5*tper+100p} {vdd})
Xbrst rsrc vss vss vdd vdd rstb sky130_fd_sc_hd__buf_2

* divider, loaded by the PFD input and the logic clock buffer
Xdut vddiv vss clkp clkn p0 p1 p2 p3 p4 rstb out divider
Cpfd out vss 15f $ PFD input and wire
Xbclk out vss vss vdd vdd clkdiv sky130_fd_sc_hd__buf_2

* ratio words, changed 2.5 periods after each expected output edge
Vd0 dsrc0 0 pwl(0 {vdd} {5.5*tper} {vdd} {5.5*tper+100p} 0 {12.5*tper} 0 {12.5*tper+100p} {vdd} {19.5*tper} {vdd} {19.5*tper+100p} 0 {31.5*tper} 0 {31.5*tper+100p} {vdd} {65.5*tper} {vdd} {65.5*tper+100p} 0 {78.5*tper} 0 {78.5*tper+100p} {vdd} {85.5*tper} {vdd} {85.5*tper+100p} 0 {97.5*tper} 0 {97.5*tper+100p} {vdd})
Vd1 dsrc1 0 pwl(0 {vdd} {5.5*tper} {vdd} {5.5*tper+100p} 0 {12.5*tper} 0 {12.5*tper+100p} {vdd} {19.5*tper} {vdd} {19.5*tper+100p} 0 {31.5*tper} 0 {31.5*tper+100p} {vdd} {38.5*tper} {vdd} {38.5*tper+100p} 0 {46.5*tper} 0 {46.5*tper+100p} {vdd} {65.5*tper} {vdd} {65.5*tper+100p} 0 {78.5*tper} 0 {78.5*tper+100p} {vdd} {85.5*tper} {vdd} {85.5*tper+100p} 0 {97.5*tper} 0 {97.5*tper+100p} {vdd} {104.5*tper} {vdd} {104.5*tper+100p} 0)
Vd2 dsrc2 0 pwl(0 {vdd} {19.5*tper} {vdd} {19.5*tper+100p} 0 {38.5*tper} 0 {38.5*tper+100p} {vdd} {85.5*tper} {vdd} {85.5*tper+100p} 0 {104.5*tper} 0 {104.5*tper+100p} {vdd})
Vd3 dsrc3 0 pwl(0 0 {5.5*tper} 0 {5.5*tper+100p} {vdd} {12.5*tper} {vdd} {12.5*tper+100p} 0 {19.5*tper} 0 {19.5*tper+100p} {vdd} {31.5*tper} {vdd} {31.5*tper+100p} 0 {38.5*tper} 0 {38.5*tper+100p} {vdd} {46.5*tper} {vdd} {46.5*tper+100p} 0 {65.5*tper} 0 {65.5*tper+100p} {vdd} {78.5*tper} {vdd} {78.5*tper+100p} 0 {85.5*tper} 0 {85.5*tper+100p} {vdd} {97.5*tper} {vdd} {97.5*tper+100p} 0 {104.5*tper} 0 {104.5*tper+100p} {vdd})
Vd4 dsrc4 0 pwl(0 0 {31.5*tper} 0 {31.5*tper+100p} {vdd} {38.5*tper} {vdd} {38.5*tper+100p} 0 {97.5*tper} 0 {97.5*tper+100p} {vdd} {104.5*tper} {vdd} {104.5*tper+100p} 0)
Xbd0 dsrc0 vss vss vdd vdd d0 sky130_fd_sc_hd__buf_2
Xbd1 dsrc1 vss vss vdd vdd d1 sky130_fd_sc_hd__buf_2
Xbd2 dsrc2 vss vss vdd vdd d2 sky130_fd_sc_hd__buf_2
Xbd3 dsrc3 vss vss vdd vdd d3 sky130_fd_sc_hd__buf_2
Xbd4 dsrc4 vss vss vdd vdd d4 sky130_fd_sc_hd__buf_2

* logic flip-flops clocked by the divider output
Xflop0 clkdiv d0 vss vss vdd vdd p0 sky130_fd_sc_hd__dfxtp_1
Xflop1 clkdiv d1 vss vss vdd vdd p1 sky130_fd_sc_hd__dfxtp_1
Xflop2 clkdiv d2 vss vss vdd vdd p2 sky130_fd_sc_hd__dfxtp_1
Xflop3 clkdiv d3 vss vss vdd vdd p3 sky130_fd_sc_hd__dfxtp_1
Xflop4 clkdiv d4 vss vss vdd vdd p4 sky130_fd_sc_hd__dfxtp_1

* flip-flops start at the word 7, the kit cell has no reset
.ic v(xflop0.a_891_413#)={vdd} v(xflop0.a_1059_315#)=0
.ic v(xflop1.a_891_413#)={vdd} v(xflop1.a_1059_315#)=0
.ic v(xflop2.a_891_413#)={vdd} v(xflop2.a_1059_315#)=0
.ic v(xflop3.a_891_413#)=0 v(xflop3.a_1059_315#)={vdd}
.ic v(xflop4.a_891_413#)=0 v(xflop4.a_1059_315#)={vdd}

.option method=trap klu bypass=1 trtol=10

.control
set num_threads=1

* release count, then cycle 0 from the initial word, then the sequence twice
compose expect values 1 7 7 12 7 8 19 13 7 12 7 8 19 13
let nexp = length(expect)
let miss = 0
let checked = 0
let idd800 = 0

foreach period 2e-9 1.25e-09
  if $period < 1.9e-9
    alter @vsrcn[pulse] = [ $&vhi 0 0 100p 100p 5.25e-10 1.25e-09 ]
    alter @vsrcp[pulse] = [ 0 $&vhi 0 100p 100p 5.25e-10 1.25e-09 ]
    alter @vrst[pwl] = [ 0 0 3.125e-09 0 3.225e-09 $&vhi ]
    alter @vd0[pwl] = [ 0 $&vhi 6.875e-09 $&vhi 6.975e-09 0 1.5625e-08 0 1.5725e-08 $&vhi 2.4375e-08 $&vhi 2.4475e-08 0 3.9375e-08 0 3.9475e-08 $&vhi 8.1875e-08 $&vhi 8.1975e-08 0 9.8125e-08 0 9.8225e-08 $&vhi 1.06875e-07 $&vhi 1.06975e-07 0 1.21875e-07 0 1.21975e-07 $&vhi ]
    alter @vd1[pwl] = [ 0 $&vhi 6.875e-09 $&vhi 6.975e-09 0 1.5625e-08 0 1.5725e-08 $&vhi 2.4375e-08 $&vhi 2.4475e-08 0 3.9375e-08 0 3.9475e-08 $&vhi 4.8125e-08 $&vhi 4.8225e-08 0 5.8125e-08 0 5.8225e-08 $&vhi 8.1875e-08 $&vhi 8.1975e-08 0 9.8125e-08 0 9.8225e-08 $&vhi 1.06875e-07 $&vhi 1.06975e-07 0 1.21875e-07 0 1.21975e-07 $&vhi 1.30625e-07 $&vhi 1.30725e-07 0 ]
    alter @vd2[pwl] = [ 0 $&vhi 2.4375e-08 $&vhi 2.4475e-08 0 4.8125e-08 0 4.8225e-08 $&vhi 1.06875e-07 $&vhi 1.06975e-07 0 1.30625e-07 0 1.30725e-07 $&vhi ]
    alter @vd3[pwl] = [ 0 0 6.875e-09 0 6.975e-09 $&vhi 1.5625e-08 $&vhi 1.5725e-08 0 2.4375e-08 0 2.4475e-08 $&vhi 3.9375e-08 $&vhi 3.9475e-08 0 4.8125e-08 0 4.8225e-08 $&vhi 5.8125e-08 $&vhi 5.8225e-08 0 8.1875e-08 0 8.1975e-08 $&vhi 9.8125e-08 $&vhi 9.8225e-08 0 1.06875e-07 0 1.06975e-07 $&vhi 1.21875e-07 $&vhi 1.21975e-07 0 1.30625e-07 0 1.30725e-07 $&vhi ]
    alter @vd4[pwl] = [ 0 0 3.9375e-08 0 3.9475e-08 $&vhi 4.8125e-08 $&vhi 4.8225e-08 0 1.21875e-07 0 1.21975e-07 $&vhi 1.30625e-07 $&vhi 1.30725e-07 0 ]
  end
  * 25 steps a period, the bench counts edges and reads no frequency
  let tp = $period
  let tstep = tp/25
  let tstop = 143*tp
  echo running at period $period
  tran $&tstep $&tstop 0 $&tstep

  * copy the waveforms into a small plot, the loop below is slow in a plot with every node
  let qdut = integ(i(vdut))
  let halfvdd = v(vdd)[0]/2
  let supply = v(vdd)[0]
  set simplot = $curplot
  setplot const
  let vc = {$simplot}.v(clkp)
  let vo = {$simplot}.v(out)
  let vr = {$simplot}.v(rstb)
  let qc = {$simplot}.qdut
  let tt = {$simplot}.time
  let vth = {$simplot}.halfvdd
  let vhi = {$simplot}.supply

  * count clkp rising edges in every output cycle
  let np = length(tt)
  let armed = 0
  let count = 0
  let k = 0
  let first = 0
  let last = 0
  let i = 1
  while i < np
    if vr[i] > vth
      if vr[i-1] <= vth
        let armed = 1
        let count = 0
      end
    end
    if vc[i] > vth
      if vc[i-1] <= vth
        let count = count + 1
      end
    end
    if vo[i] > vth
      if vo[i-1] <= vth
        if armed > 0
          if k < nexp
            if count ne expect[k]
              let miss = miss + 1
              let wanted = expect[k]
              echo miscount in cycle $&k length $&count expected $&wanted
            end
            let checked = checked + 1
          end
          let k = k + 1
          let count = 0
          if k eq 1
            let first = i
          end
          if k eq nexp
            let last = i
          end
        end
      end
    end
    let i = i + 1
  end

  * a cycle that never closed counts as a miscount
  if k < nexp
    let lost = nexp - k
    echo output stopped after $&k edges
    let miss = miss + lost
    let checked = checked + lost
  end
  if tp < 1.9e-9
    if k >= nexp
      let idd800 = -(qc[last] - qc[first])/(tt[last] - tt[first])
    end
  end
  destroy $simplot
  echo done at period $period
end

echo cycles_checked = $&checked
echo miscounts = $&miss
let idd800ua = idd800*1e6
echo idd_800_ua = $&idd800ua
.endc

.end
