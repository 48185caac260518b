POISE startup bench
* ==============================================================================
* startup.sp
* Bias start-up after a supply ramp
* ==============================================================================

.include ../spice/poise.spice
.include pixel.spice
.include fixture.spice
.param vdd=1.8
.param ramp=10u
.param kick=0
.param kick_cascode=0
.option method=gear

* supplies and pins
VDD   VDD  0 pwl(0 0 {ramp} {vdd})
VPIX  VPIX 0 {vdd}
Xpins 0 VREF REFLINE reference_pins
Xsel  0 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16
+ select_hold position=8
Xtrim 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 trim_code code=16
CPAD  ITRIM 0 1p
CLOAD VOUT  0 3p

* pixels at 100 nA, position 8 at 100n
XP0  PIX0  VPIX pixel iph=100n
XP1  PIX1  VPIX pixel iph=100n
XP2  PIX2  VPIX pixel iph=100n
XP3  PIX3  VPIX pixel iph=100n
XP4  PIX4  VPIX pixel iph=100n
XP5  PIX5  VPIX pixel iph=100n
XP6  PIX6  VPIX pixel iph=100n
XP7  PIX7  VPIX pixel iph=100n
XP8  PIX8  VPIX pixel iph=100n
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
+ IAMP VLOG VLOG scan_core
Xbuffer VDD 0 VLOG VOUT VFB VFB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IBUF ISHIFT out_buffer
Xbias VDD 0 IAMP IBIAS ISHIFT ITRIM bias

* buffer bias line, a 1:1 copy of the bias core current
VCORE IBUF IBIAS 0

* core nodes, 0 V for the ramps and set for the kicked reference
.ic v(xbias.n1)={kick} v(xbias.vcn)={kick_cascode}

.control
set wr_singlescale
set wr_vecnames

* 10 us ramp, every node from 0 V
tran 20n 40u uic
let icore = i(vcore)
let ramp_end = icore * 0 + 10e-6
wrdata startup_fast.txt icore ramp_end

* 1 ms ramp
alterparam ramp=1m
reset
tran 1u 1.03m uic
let icore = i(vcore)
let ramp_end = icore * 0 + 1e-3
wrdata startup_slow.txt icore ramp_end

* reference, supply up at once with the core nodes started near their levels
alterparam ramp=1n
alterparam kick=0.5
alterparam kick_cascode=1.1
reset
tran 20n 40u uic
let icore = i(vcore)
wrdata startup_reference.txt icore
.endc
.end
