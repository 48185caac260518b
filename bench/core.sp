POISE scan core bench
* ==============================================================================
* core.sp
* Sense loop margin and make-before-break of the scan core
* ==============================================================================

.include ../build/xschem/bias.spice
.include pixel.spice
.include fixture.spice
.param vdd=1.8
.csparam drive={vdd}

* supplies and pins
VDD   VDD  0 {vdd}
VPIX  VPIX 0 {vdd}
Xpins 0 VREF REFLINE reference_pins
Xsel  0 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16
+ select_hold position=8
CPAD  ITRIM 0 1p

* bias at the run's corner, keep-alive into position 16, buffer and shift
* outputs on their loads in the buffer
Xbias  VDD 0 IAMP IBIAS ISHIFT ITRIM bias
XMBIAS IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSHIFT ISHIFT ISHIFT 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* pixels at 100 nA, position 8 at 20n
XP0  PIX0  VPIX pixel iph=100n
XP1  PIX1  VPIX pixel iph=100n
XP2  PIX2  VPIX pixel iph=100n
XP3  PIX3  VPIX pixel iph=100n
XP4  PIX4  VPIX pixel iph=100n
XP5  PIX5  VPIX pixel iph=100n
XP6  PIX6  VPIX pixel iph=100n
XP7  PIX7  VPIX pixel iph=100n
XP8  PIX8  VPIX pixel iph=20n
XP9  PIX9  VPIX pixel iph=100n
XP10 PIX10 VPIX pixel iph=100n
XP11 PIX11 VPIX pixel iph=100n
XP12 PIX12 VPIX pixel iph=100n
XP13 PIX13 VPIX pixel iph=100n
XP14 PIX14 VPIX pixel iph=100n
XP15 PIX15 VPIX pixel iph=100n

Xcore VDD 0 VREF REFLINE
+ PIX0 PIX1 PIX2 PIX3 PIX4 PIX5 PIX6 PIX7 PIX8 PIX9 PIX10 PIX11 PIX12 PIX13 PIX14 PIX15 ITRIM
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16
+ IAMP VLOG OTAOUT scan_core

* buffer input device on VLOG, half the buffer's 3 uA first stage
XMIN  0 VLOG BUFTAIL BUFTAIL sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=1
+ ad=11.6 as=11.6 pd=80.58 ps=80.58
IBUF  VDD BUFTAIL 1.5u

* probe, positive node on the feedback gate side
VPROBE VLOG OTAOUT dc 0 ac 0
IPROBE 0 VLOG dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save v(vlog) vprobe#branch v(sel8) v(xcore.xsteer.xslice[8].gs) v(xcore.xsteer.xslice[8].gr)
op
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 20 10 1g
let v1 = v(vlog)
let i1 = i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 10 1g
let v2 = v(vlog)
let i2 = i(vprobe)
let v1 = ac1.v1
let i1 = ac1.i1
let v1_re = real(v1)
let v1_im = imag(v1)
let i1_re = real(i1)
let i1_im = imag(i1)
let v2_re = real(v2)
let v2_im = imag(v2)
let i2_re = real(i2)
let i2_im = imag(i2)
wrdata core_loop.txt v1_re v1_im i1_re i1_im v2_re v2_im i2_re i2_im

* SEL8 falls at 50 ns, rises at 250 ns and falls at 450 ns, 2 ns edges
alter @v.xsel.v8[pwl] = [ 0 $&drive 50n $&drive 52n 0 250n 0 252n $&drive 450n $&drive 452n 0 ]
tran 0.1n 700n
let sel = v(sel8)
let scan_gate = v("xcore.xsteer.xslice[8].gs")
let line_gate = v("xcore.xsteer.xslice[8].gr")
wrdata core_gates.txt sel scan_gate line_gate
.endc
.end
