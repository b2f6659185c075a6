* Tri-state phase detector

.subckt pfd vdd vss ref div clear up upb dn dnb

* Capture ref edge
* precharge stack, minimum size because it only restores the node
Xurp1 ua ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
Xurp2 un1 rst ua vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
Xurn1 un1 rst vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
* evaluate stack in lvt for a fast edge
Xurp3 un2 un1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
Xurn2 un2 ref uy vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
Xurn3 uy un1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
* weak keeper on the dynamic node, long to stay weak
Xukp un2 ux vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=2 ps=2

* Capture div edge
Xdrp1 da div vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
Xdrp2 dn1 rst da vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
Xdrn1 dn1 rst vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
Xdrp3 dn2 dn1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
Xdrn2 dn2 div dy vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
Xdrn3 dy dn1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
Xdkp dn2 dx vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=2 ps=2

* Invert state nodes
* double-width PMOS for equal edges, lvt NMOS for a fast rising up
Xuin ux un2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
Xuip ux un2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=4.52 ps=4.52
Xdin dx dn2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
Xdip dx dn2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=4.52 ps=4.52

* Combine up and dn, or clear
* AOI21 of minimum size, its delay is part of the reset pulse
* clear holds both outputs low in standby, band search and start-up, so no edge of ref alone can leave up set.
Xrna1 rn ux rs vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
Xrna2 rs dx vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
Xrnc rn clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2 $ slow path only
Xrpc rp clear vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=4.52 ps=4.52 $ series with the pair, doubled
Xrpa1 rn ux rp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
Xrpa2 rn dx rp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84

* Delay reset about 300 ps
* The reset pulse must outlast the switches' turn-on so that a small phase error still
* gives a full pulse. The delay comes from three standard-vt inverters.
Xrd1n r1 rn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
Xrd1p r1 rn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
Xrd2n r2 r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
Xrd2p r2 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
Xrd3n rst r2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
Xrd3p rst r2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=4.52 ps=4.52

* Buffer up pair
* last stage sized for the switch gates and about 15 fF of wire
* up takes two inverters and upb a pass gate plus one, so the pair crosses together
Xub1n ub1 ux vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
Xub1p ub1 ux vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=4.52 ps=4.52
Xub2n up ub1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=4.52 ps=4.52
Xub2p up ub1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.88 ps=7.88
Xutgn ut vdd ux vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
Xutgp ut vss ux vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=4.52 ps=4.52
Xubbn upb ut vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=4.52 ps=4.52
Xubbp upb ut vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.88 ps=7.88

* Buffer dn pair
Xdb1n db1 dx vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
Xdb1p db1 dx vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=4.52 ps=4.52
Xdb2n dn db1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=4.52 ps=4.52
Xdb2p dn db1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.88 ps=7.88
Xdtgn dt vdd dx vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
Xdtgp dt vss dx vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=4.52 ps=4.52
Xdbbn dnb dt vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=4.52 ps=4.52
Xdbbp dnb dt vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.88 ps=7.88

* Load reset wire
Cwrst rst vss 5f
.ends
