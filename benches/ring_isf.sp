* Ring impulse sensitivity
* The jitter bench puts the kit header, the cells and ring_cell.sp ahead of this text, and
* writes ring_isf_params.sp into the run folder: operating point, run length, kicks, the
* supply current step and, for the linearity check, a third copy.
.option method=trap klu

* supply, control voltage, band bits and enable
Vdd vdd 0 {vdd}
Vctrl vctrl 0 {vctrl_op}
Vband0 band_src0 0 {band_bit0 * vdd}
Vband1 band_src1 0 {band_bit1 * vdd}
Vband2 band_src2 0 {band_bit2 * vdd}
Vband3 band_src3 0 {band_bit3 * vdd}
Ven en_src 0 pwl(0 0 1n 0 1.1n {vdd})

* Identical copies share one time grid, so the kicked copy is read against a free-running
* one without the simulator's own phase error. xkick takes the kicks on a2 and then a step
* of current into its ring supply.
Xref vdd vctrl band_src0 band_src1 band_src2 band_src3 en_src ring_cell
Xkick vdd vctrl band_src0 band_src1 band_src2 band_src3 en_src ring_cell

.include ring_isf_params.sp

.control
set num_threads=1
tran $&tmax $&tstop 0 $&tmax
set wr_singlescale
set wr_vecnames
option numdgt=12
if linearity > 0
  wrdata ring_isf.txt v(xref.outp) v(xkick.outp) v(xkick2.outp) v(xref.xvco.a1) v(xref.xvco.a2) v(xref.xvco.a3) v(xref.xvco.a4) v(xref.xvco.b1) v(xref.xvco.b2) v(xref.xvco.b3) v(xref.xvco.b4) v(xref.xvco.vtop)
else
  wrdata ring_isf.txt v(xref.outp) v(xkick.outp) v(xref.xvco.a1) v(xref.xvco.a2) v(xref.xvco.a3) v(xref.xvco.a4) v(xref.xvco.b1) v(xref.xvco.b2) v(xref.xvco.b3) v(xref.xvco.b4) v(xref.xvco.vtop)
end
.endc
.end
