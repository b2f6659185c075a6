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

foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  * set the band bits
  let bit0 = $band % 2
  let bit1 = floor($band / 2) % 2
  let bit2 = floor($band / 4) % 2
  let bit3 = floor($band / 8) % 2
  alter vband0 dc = bit0 * $&vsup
  alter vband1 dc = bit1 * $&vsup
  alter vband2 dc = bit2 * $&vsup
  alter vband3 dc = bit3 * $&vsup

  * Size the run from the fastest frequency expected for this band. Each bit adds about
  * 14 % of the fixed node capacitance. The first window holds three cycles of a ring 3
  * times slower than that, the other two of one 2.5 times slower, so the corner
  * crossings fit as well.
  let fast = 1.45e9 / (1 + 0.141 * (15 - $band))
  let tmax = 1 / (50 * fast)
  let span1 = 3 * 3.0 / fast
  let span = 3 * 2.5 / fast

  * Step vctrl through the window in one run. The ring needs 8 ns after en rises
  * and 4 ns after each step, mostly for the tail mirror gate to recover.
  let tsettle = 8n
  let tstep = 4n
  let stop1 = tsettle + span1
  let rise1 = stop1 + 0.1n
  let stop2 = stop1 + tstep + span
  let rise2 = stop2 + 0.1n
  let tstop = stop2 + tstep + span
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
  foreach vc 0.5 0.9 1.3
    let tlow = tsettle + window * tstep + (window gt 0) * span1 + (window gt 1) * span
    let thigh = tlow + span + (window eq 0) * (span1 - span)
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
    let window = window + 1
  end
  destroy all
  echo "band $band swept"
end
.endc
.end
