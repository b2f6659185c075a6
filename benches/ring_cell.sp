* Ring cell for the jitter bench
* ring with its own bias block, drivers and loads, as in the oscillator bench
.subckt ring_cell vdd vctrl band_src0 band_src1 band_src2 band_src3 en_src
Xbuf_bias vdd 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
Xbias vdd 0 bias_en ib_cp ib_dac ib_dly ib_vco ib_buf vmid bias
XPcp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XPdac ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XPdly ib_dly ib_dly vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XPbuf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
Cvmid vmid 0 1p
Xbuf_b0 band_src0 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
Xbuf_b1 band_src1 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
Xbuf_b2 band_src2 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
Xbuf_b3 band_src3 0 0 vdd vdd band3 sky130_fd_sc_hd__buf_2
Xbuf_en en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Xvco vdd 0 vctrl band0 band1 band2 band3 en ib_vco outp outn vco
Xoutbuf vdd 0 outp outn en clk_out outbuf
Ctree clk_out 0 0.5p
Cdivp outp 0 10f
Cdivn outn 0 10f
Cwirep outp 0 5f
Cwiren outn 0 5f
.ends ring_cell
