* VCO tuning curves
.include spice/bias.sp
.include spice/vco.sp
.include spice/outbuf.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=trap klu
.csparam vsup = {vdd}

* sense the ring supply apart
Vdd vdd 0 {vdd}
Vring vdd vdd_ring 0

* start the bias block and terminate its other outputs
Vbias_on bias_on_src 0 {vdd}
Xbuf_bias bias_on_src 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
Xbias vdd 0 bias_en ib_cp ib_dac ib_dly ib_vco ib_buf vmid bias
XPcp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ same diode as in the oscillator
XPdac ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XPdly ib_dly ib_dly vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XPbuf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
Cvmid vmid 0 1p

* drive vctrl, band bits and enable
Vctrl vctrl 0 pwl(0 0.5 1 0.5)
Vband0 band0_src 0 0
Vband1 band1_src 0 0
Vband2 band2_src 0 0
Vband3 band3_src 0 0
Ven en_src 0 pwl(0 0 1n 0 1.1n {vdd})
Xbuf_b0 band0_src 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
Xbuf_b1 band1_src 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
Xbuf_b2 band2_src 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
Xbuf_b3 band3_src 0 0 vdd vdd band3 sky130_fd_sc_hd__buf_2
Xbuf_en en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* place the oscillator
Xvco vdd_ring 0 vctrl band0 band1 band2 band3 en ib_vco outp outn vco

* load with the output buffer, divider input and wire
Xoutbuf vdd 0 outp outn en clk_out outbuf
Ctree clk_out 0 0.5p
* The divider itself in place of these moved the 800 MHz point by 1 mV at tt and doubled the run time.
Cdivp outp 0 10f
Cdivn outn 0 10f
Cwirep outp 0 5f
Cwiren outn 0 5f

.control
set num_threads=1
echo "band,vctrl,f_hz,power_w" > tuning.csv
set best_band = -1
set best_vctrl = 0
set best_dist = 1
set prev0 = 0
set prev1 = 0
set prev2 = 0

foreach band 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
  * set the band bits
  let bit0 = $band % 2
  let bit1 = floor($band / 2) % 2
  let bit2 = floor($band / 4) % 2
  let bit3 = floor($band / 8) % 2
  alter vband0 dc = bit0 * $&vsup
  alter vband1 dc = bit1 * $&vsup
  alter vband2 dc = bit2 * $&vsup
  alter vband3 dc = bit3 * $&vsup

  * Size the run from the band above, which is about 10 % faster: 40 points a cycle
  * at its top and windows of three cycles of a ring 20 % slower than expected. Band 15,
  * and a band after a failed window, is sized from the fastest corner instead, with
  * windows that hold three cycles of a ring 2.6 and 2.3 times slower.
  let expect = vector(3)
  let expect[0] = $prev0 / 1.10
  let expect[1] = $prev1 / 1.10
  let expect[2] = $prev2 / 1.10
  let known = (expect[0] gt 0) * (expect[1] gt 0) * (expect[2] gt 0)
  let fast = 1.8e9 / 1.10^(15 - $band)
  let span = vector(3)
  let span[0] = 3 * 2.6 / fast
  let span[1] = 3 * 2.3 / fast
  let span[2] = 3 * 2.3 / fast
  if known
    let fast = 1.04 * expect[2]
    let span = 3 / (0.8 * expect)
  end
  let tmax = 1 / (40 * fast)

  * Step vctrl through the window in one run. The ring needs 9 ns after en rises,
  * while vtop falls from vdd, and 6 ns after each step for the tail mirror gate,
  * to come within 0.3 % of its final frequency.
  let tsettle = 10n
  let tstep = 6n
  let stop1 = tsettle + span[0]
  let rise1 = stop1 + 0.1n
  let stop2 = stop1 + tstep + span[1]
  let rise2 = stop2 + 0.1n
  let tstop = stop2 + tstep + span[2]
  alter @vctrl[pwl] = [ 0 0.5 $&stop1 0.5 $&rise1 0.9 $&stop2 0.9 $&rise2 1.3 ]
  tran $&tmax $&tstop 0 $&tmax

  * find the rising crossings of outp
  let vout = v(outp)
  let tpoint = time
  let npoint = length(tpoint)
  let thresh = 0.5 * $&vsup
  let above = vout gt thresh
  let rising = above[1,npoint-1] * (1 - above[0,npoint-2])
  let t0 = tpoint[0,npoint-2]
  let t1 = tpoint[1,npoint-1]
  let v0 = vout[0,npoint-2]
  let v1 = vout[1,npoint-1]
  let iring = i(vring)
  let i0 = iring[0,npoint-2]
  let i1 = iring[1,npoint-1]

  let window = 0
  let fwin = vector(3)
  foreach vc 0.5 0.9 1.3
    let tlow = tsettle + window * tstep + (window gt 0) * span[0] + (window gt 1) * span[1]
    let thigh = tlow + span[window]
    let mark = rising * (t0 gt tlow) * (t1 lt thigh)
    let tcross = t0 + (thresh - v0) * (t1 - t0) / (mark * (v1 - v0) + 1 - mark)
    let ncross = mean(mark) * (npoint - 1)
    let tfirst = vecmin(mark * tcross + (1 - mark) * 1)
    let tlast = vecmax(mark * tcross)

    * frequency and ring supply power over whole cycles
    let freq = 0
    let power = 0
    if ncross > 2
      let freq = (ncross - 1) / (tlast - tfirst)
      let inside = (t0 ge tfirst) * (t1 le tlast)
      let charge = mean(inside * 0.5 * (i0 + i1) * (t1 - t0)) * (npoint - 1)
      let power = $&vsup * charge / (tlast - tfirst)
    end
    echo "$band,$vc,$&freq,$&power" >> tuning.csv
    let fwin[window] = freq
    let window = window + 1
  end

  * keep this band's frequencies for sizing the next
  let low = fwin[0]
  let middle = fwin[1]
  let high = fwin[2]
  set prev0 = "$&low"
  set prev1 = "$&middle"
  set prev2 = "$&high"

  * keep the band whose 800 MHz point lies nearest vctrl 0.9 V
  let reach = (fwin[0] le 800e6) * (fwin[2] ge 800e6) * (fwin[0] gt 0)
  if reach
    let lower = fwin[1] ge 800e6
    let vlow = 0.5 + 0.4 * (800e6 - fwin[0]) / (fwin[1] - fwin[0] + 1 - lower)
    let vhigh = 0.9 + 0.4 * (800e6 - fwin[1]) / (fwin[2] - fwin[1] + lower)
    let v800 = lower * vlow + (1 - lower) * vhigh
    let dist = abs(v800 - 0.9)
    if dist < $best_dist
      set best_band = $band
      set best_vctrl = "$&v800"
      set best_dist = "$&dist"
    end
  end
  destroy all
  echo "band $band swept"
end

* Measure supply pushing at the 800 MHz point, 50 mV either side of the corner's supply.
echo "band,vctrl,vdd,f_hz" > pushing.csv
if $best_band ge 0
  let bit0 = $best_band % 2
  let bit1 = floor($best_band / 2) % 2
  let bit2 = floor($best_band / 4) % 2
  let bit3 = floor($best_band / 8) % 2
  alter vband0 dc = bit0 * $&vsup
  alter vband1 dc = bit1 * $&vsup
  alter vband2 dc = bit2 * $&vsup
  alter vband3 dc = bit3 * $&vsup
  alter @vctrl[pwl] = [ 0 $best_vctrl 1 $best_vctrl ]
  foreach shift -0.05 0.05
    let supply = $&vsup + $shift
    alter vdd dc = supply
    tran 30p 23n 0 30p

    * count rising crossings from 10 ns on
    let vout = v(outp)
    let tpoint = time
    let npoint = length(tpoint)
    let thresh = 0.5 * supply
    let above = vout gt thresh
    let rising = above[1,npoint-1] * (1 - above[0,npoint-2])
    let t0 = tpoint[0,npoint-2]
    let t1 = tpoint[1,npoint-1]
    let v0 = vout[0,npoint-2]
    let v1 = vout[1,npoint-1]
    let mark = rising * (t0 gt 10n)
    let tcross = t0 + (thresh - v0) * (t1 - t0) / (mark * (v1 - v0) + 1 - mark)
    let ncross = mean(mark) * (npoint - 1)
    let tfirst = vecmin(mark * tcross + (1 - mark) * 1)
    let tlast = vecmax(mark * tcross)
    let freq = 0
    if ncross > 2
      let freq = (ncross - 1) / (tlast - tfirst)
    end
    echo "$best_band,$best_vctrl,$&supply,$&freq" >> pushing.csv
    destroy all
  end
  alter vdd dc = $&vsup
  echo "pushing measured in band $best_band"
end
.endc
.end
