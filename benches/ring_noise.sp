* Ring noise at frozen points of its cycle
* The jitter bench puts the kit header, the cells and ring_cell.sp ahead of this text, and
* writes ring_noise_params.sp into the run folder: operating point and, for each point of
* the cycle, the voltages of the eight ring nodes and the ring supply.
* KLU is left out because it breaks .noise.
.option method=trap

* supply, control voltage, band bits and enable
Vdd vdd 0 {vdd}
Vctrl vctrl 0 {vctrl_op}
Vband0 band_src0 0 {band_bit0 * vdd}
Vband1 band_src1 0 {band_bit1 * vdd}
Vband2 band_src2 0 {band_bit2 * vdd}
Vband3 band_src3 0 {band_bit3 * vdd}
Ven en_src 0 {vdd}
Xring vdd vctrl band_src0 band_src1 band_src2 band_src3 en_src ring_cell

* hold the ring nodes and the ring supply
Vh_a1 xring.xvco.a1 0 0
Vh_a2 xring.xvco.a2 0 0
Vh_a3 xring.xvco.a3 0 0
Vh_a4 xring.xvco.a4 0 0
Vh_b1 xring.xvco.b1 0 0
Vh_b2 xring.xvco.b2 0 0
Vh_b3 xring.xvco.b3 0 0
Vh_b4 xring.xvco.b4 0 0
Vh_top xring.xvco.vtop 0 0

* sense the short-circuit currents into a2 and into the ring supply
Hnode sense_node 0 Vh_a2 1
Hsupply sense_supply 0 Vh_top 1

* noise input of no effect, for the analysis syntax
Vnin nin 0 dc 0 ac 1
Rnin nin 0 1k

.include ring_noise_params.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* node a2 at each frozen point, white and flicker at one frequency
let k = 0
while k < points
  alter vh_a1 dc = hold_a1_$&k
  alter vh_a2 dc = hold_a2_$&k
  alter vh_a3 dc = hold_a3_$&k
  alter vh_a4 dc = hold_a4_$&k
  alter vh_b1 dc = hold_b1_$&k
  alter vh_b2 dc = hold_b2_$&k
  alter vh_b3 dc = hold_b3_$&k
  alter vh_b4 dc = hold_b4_$&k
  alter vh_top dc = hold_top_$&k
  noise v(sense_node) vnin lin 1 $&f_node $&f_node 1
  setplot noise1
  set point = "$&k"
  wrdata ring_noise_node_{$point}.txt all
  destroy all
  let k = k + 1
end

* ring supply current over frequency at the first point
alter vh_a1 dc = hold_a1_0
alter vh_a2 dc = hold_a2_0
alter vh_a3 dc = hold_a3_0
alter vh_a4 dc = hold_a4_0
alter vh_b1 dc = hold_b1_0
alter vh_b2 dc = hold_b2_0
alter vh_b3 dc = hold_b3_0
alter vh_b4 dc = hold_b4_0
alter vh_top dc = hold_top_0
noise v(sense_supply) vnin dec 5 $&f_low $&f_high 1
setplot noise1
wrdata ring_noise_supply.txt all
.endc
.end
