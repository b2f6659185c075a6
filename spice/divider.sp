* Programmable divider

.subckt divider vdd vss clkp clkn p0 p1 p2 p3 p4 rstb out

* input clock buffers, clkn loaded the same way
Xclk1 clkp clkb vdd vss divider_invlvt wn=0.84 wp=1.68 $ small load on the oscillator
Xclk2 clkb clk vdd vss divider_invlvt wn=1.68 wp=3.36 $ drives both prescaler flops
Xdum1 clkn dumb vdd vss divider_invlvt wn=0.84 wp=1.68 $ copy of the clkp input
Xdum2 dumb dum vdd vss divider_invlvt wn=1.68 wp=3.36 $ copy of the clkp buffer
XMd1 vss dum vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ gate load like the flop clock pins
XMd2 vdd dum vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ gate load like the flop clock pins
Cclk clk vss 3f $ wire
Cdum dum vss 3f $ wire

* reset
Xrst rstb rst vdd vss divider_inv wn=0.65 wp=1.3 $ eight reset gates
Crst rst vss 4f $ wire

* prescaler: divides by 2, or by 3 once a cycle when tc and r0 are high
Xq1 clk q1b q2b rst q1 q1b vdd vss divider_pre_and2
Xq2 clk q1 tc r0 rst q2 q2b vdd vss divider_pre_and3

* counter clocks, fo rises and fob rises when q1 falls
Xfo1 q1 fob vdd vss divider_inv wn=0.65 wp=1.3 $ drives the tc flop and fo buffer
Xfo2 fob fo vdd vss divider_inv wn=1.3 wp=2.6 $ five counter flops
Cfo fo vss 4f $ wire

* down counter, c0 and c1 kept inverted so reset gives c = 3
Xk0 fo ld r1b ldb c0 rst c0b c0 vdd vss divider_cnt_mux
Xk1 fo ld p1load ldb dec1b rst c1b c1 vdd vss divider_cnt_mux
Xc2 fo ld r3 ldb dec2 rst c2 c2b vdd vss divider_cnt_mux
Xc3 fo ld r4 ldb dec3 rst c3 c3b vdd vss divider_cnt_mux

* words 0 to 3 load 2 or 3, a loaded 1 would reload itself and stop the output
Xn34 r3 r4 n34 vdd vss divider_nor2
Xp1g r2 n34 p1load vdd vss divider_nor2

* decrement
Xdec1 c1 c0 c1b c0b dec1b vdd vss divider_aoi22
Xb10 c1 c0 n10 vdd vss divider_nor2
Xb10b n10 n10b vdd vss divider_inv $ minimum, one gate pair
Xdec2 c2 n10 c2b n10b dec2 vdd vss divider_aoi22
Xb210 c2 c1 c0 n210 vdd vss divider_nor3
Xb210b n210 n210b vdd vss divider_inv $ minimum, one gate pair
Xdec3 c3 n210 c3b n210b dec3 vdd vss divider_aoi22

* load at c = 1
Xld c0b c1 c2 c3 ld vdd vss divider_nor4
Xldb ld ldb vdd vss divider_inv wn=0.65 wp=1.3 $ four mux gates
Cld ld vss 2f $ wire
Cldb ldb vss 2f $ wire

* swallow request at c = 2, taken on the falling edge of q1
Xtc fob c1 c0b c2b c3b rst tc tcb vdd vss divider_cnt_and4

* output high while c is 2 and 1
Xo fo c1 c2b c3b rst outq outqb vdd vss divider_cnt_and3
Xob1 outq outb vdd vss divider_inv wn=0.65 wp=1.3 $ first of two stages
Xob2 outb out vdd vss divider_inv wn=1.68 wp=3.36 $ PFD, logic buffer, register clocks
Cout out vss 5f $ wire

* ratio register, loaded on the output rising edge
Xr0 out p0 r0 r0b vdd vss divider_reg
Xr1 out p1 r1 r1b vdd vss divider_reg
Xr2 out p2 r2 r2b vdd vss divider_reg
Xr3 out p3 r3 r3b vdd vss divider_reg
Xr4 out p4 r4 r4b vdd vss divider_reg
Cr0 r0 vss 2f $ wire
Cr1 r1b vss 2f $ wire
Cr2 r2 vss 2f $ wire
Cr3 r3 vss 2f $ wire
Cr4 r4 vss 2f $ wire
.ends divider

* static gates, inverter sizes set per instance

.subckt divider_inv a y vdd vss wn=0.42 wp=0.84
XM1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.58)} ps={2*(wp+0.58)}
XM2 y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)}
.ends

.subckt divider_invlvt a y vdd vss wn=0.42 wp=0.84
XM1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.58)} ps={2*(wp+0.58)}
XM2 y a vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)}
.ends

.subckt divider_nor2 a b y vdd vss
XM1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ two in series
XM2 y b n1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ two in series
XM3 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ parallel pull-down
XM4 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ parallel pull-down
.ends

.subckt divider_nor3 a b c y vdd vss
XM1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ three in series
XM2 n2 b n1 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ three in series
XM3 y c n2 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ three in series
XM4 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ parallel pull-down
XM5 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ parallel pull-down
XM6 y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ parallel pull-down
.ends

.subckt divider_nor4 a b c d y vdd vss
XM1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.68 ps=3.68 $ four in series
XM2 n2 b n1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.68 ps=3.68 $ four in series
XM3 n3 c n2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.68 ps=3.68 $ four in series
XM4 y d n3 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.68 ps=3.68 $ four in series
XM5 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ parallel pull-down
XM6 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ parallel pull-down
XM7 y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ parallel pull-down
XM8 y d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ parallel pull-down
.ends

.subckt divider_aoi22 a1 a2 b1 b2 y vdd vss
XM1 n1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ two in series
XM2 n1 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ two in series
XM3 y b1 n1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ two in series
XM4 y b2 n1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ two in series
XM5 y a1 n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ light load
XM6 n2 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ light load
XM7 y b1 n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ light load
XM8 n3 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ light load
.ends

* prescaler flip-flops, LVT pull-downs at the full input rate

.subckt divider_pre_and2 clk a b rst q z vdd vss
* input stage, x = not (a and b) while clk is low
XM1 x1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ full-rate loop
XM2 x1 b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ full-rate loop
XM3 x clk x1 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ full-rate loop, in series
XM4 x a x2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ full-rate loop, two in series
XM5 x2 b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ full-rate loop, two in series
* precharge stage, held low in reset
XM6 y1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.68 ps=3.68 $ full-rate loop, two in series
XM7 y clk y1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.68 ps=3.68 $ full-rate loop, two in series
XM8 y x y2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ full-rate loop, two in series
XM9 y2 clk vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ full-rate loop, two in series
XM10 y rst vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ reset only
* output stage
XM11 z y vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ full-rate loop
XM12 z clk z1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ full-rate loop, two in series
XM13 z1 y vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ full-rate loop, two in series
* static output
XM14 q z vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.68 ps=3.68 $ drives next logic
XM15 q z vss vss sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=2.46 ps=2.46 $ drives next logic
.ends

.subckt divider_pre_and3 clk a b c rst q z vdd vss
* input stage, x = not (a and b and c) while clk is low
XM1 x1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ full-rate loop
XM2 x1 b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ slow input
XM3 x1 c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ slow input
XM4 x clk x1 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ full-rate loop, in series
XM5 x a x2 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ full-rate loop, three in series
XM6 x2 b x3 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ three in series
XM7 x3 c vss vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ three in series
* precharge stage, held low in reset
XM8 y1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.68 ps=3.68 $ full-rate loop, two in series
XM9 y clk y1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.68 ps=3.68 $ full-rate loop, two in series
XM10 y x y2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ full-rate loop, two in series
XM11 y2 clk vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ full-rate loop, two in series
XM12 y rst vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ reset only
* output stage
XM13 z y vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ full-rate loop
XM14 z clk z1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ full-rate loop, two in series
XM15 z1 y vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ full-rate loop, two in series
* static output
XM16 q z vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ drives next logic
XM17 q z vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ drives next logic
.ends

* counter flip-flops, half the input rate or slower

.subckt divider_cnt_mux clk s a sb b rst q z vdd vss
* input stage, x = not (s and a or sb and b) while clk is low
XM1 x1 s vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ three in series
XM2 x1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ three in series
XM3 x2 sb x1 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ three in series
XM4 x2 b x1 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ three in series
XM5 x clk x2 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ three in series
XM6 x s x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ light load
XM7 x3 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ light load
XM8 x sb x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ light load
XM9 x4 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ light load
* precharge stage, held low in reset
XM10 y1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ half-rate clock, two in series
XM11 y clk y1 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ half-rate clock, two in series
XM12 y x y2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=2.46 ps=2.46 $ half-rate clock, two in series
XM13 y2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=2.46 ps=2.46 $ half-rate clock, two in series
XM14 y rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ reset only
* output stage
XM15 z y vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=2.46 ps=2.46 $ half-rate clock
XM16 z clk z1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=2.46 ps=2.46 $ half-rate clock, two in series
XM17 z1 y vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=2.46 ps=2.46 $ half-rate clock, two in series
* static output
XM18 q z vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ drives next logic
XM19 q z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ drives next logic
.ends

.subckt divider_cnt_and3 clk a b c rst q z vdd vss
* input stage, x = not (a and b and c) while clk is low
XM1 x1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ parallel pull-up
XM2 x1 b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ parallel pull-up
XM3 x1 c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ parallel pull-up
XM4 x clk x1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ in series
XM5 x a x2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=2.46 ps=2.46 $ three in series
XM6 x2 b x3 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=2.46 ps=2.46 $ three in series
XM7 x3 c vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=2.46 ps=2.46 $ three in series
* precharge stage, held low in reset
XM8 y1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ half-rate clock, two in series
XM9 y clk y1 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ half-rate clock, two in series
XM10 y x y2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=2.46 ps=2.46 $ half-rate clock, two in series
XM11 y2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=2.46 ps=2.46 $ half-rate clock, two in series
XM12 y rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ reset only
* output stage
XM13 z y vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=2.46 ps=2.46 $ half-rate clock
XM14 z clk z1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=2.46 ps=2.46 $ half-rate clock, two in series
XM15 z1 y vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=2.46 ps=2.46 $ half-rate clock, two in series
* static output
XM16 q z vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ drives next logic
XM17 q z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ drives next logic
.ends

.subckt divider_cnt_and4 clk a b c d rst q z vdd vss
* input stage, x = not (a and b and c and d) while clk is low
XM1 x1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ parallel pull-up
XM2 x1 b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ parallel pull-up
XM3 x1 c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ parallel pull-up
XM4 x1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ parallel pull-up
XM5 x clk x1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ in series
XM6 x a x2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ four in series
XM7 x2 b x3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ four in series
XM8 x3 c x4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ four in series
XM9 x4 d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ four in series
* precharge stage, held low in reset
XM10 y1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ half-rate clock, two in series
XM11 y clk y1 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ half-rate clock, two in series
XM12 y x y2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=2.46 ps=2.46 $ half-rate clock, two in series
XM13 y2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=2.46 ps=2.46 $ half-rate clock, two in series
XM14 y rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ reset only
* output stage
XM15 z y vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=2.46 ps=2.46 $ half-rate clock
XM16 z clk z1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=2.46 ps=2.46 $ half-rate clock, two in series
XM17 z1 y vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=2.46 ps=2.46 $ half-rate clock, two in series
* static output
XM18 q z vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ drives next logic
XM19 q z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ drives next logic
.ends

* ratio register flip-flop, once a cycle

.subckt divider_reg clk d q z vdd vss
* input stage, x = not d while clk is low
XM1 x1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ slow input
XM2 x clk x1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ slow input
XM3 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ slow input
* precharge stage
XM4 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ once a cycle
XM5 y x y2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ once a cycle
XM6 y2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ once a cycle
* output stage
XM7 z y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ once a cycle
XM8 z clk z1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ once a cycle
XM9 z1 y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ once a cycle
* static output
XM10 q z vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ drives the counter inputs
XM11 q z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 $ drives the counter inputs
.ends
