POISE offset bench
* ==============================================================================
* offset.sp
* Input offsets of the sense OTA and the buffer
* ==============================================================================

.include ../spice/poise.spice
.include pixel.spice
.include fixture.spice
.param vdd=1.8

* supplies and pins
VDD   VDD  0 {vdd}
VPIX  VPIX 0 {vdd}
Xpins 0 VREF REFLINE reference_pins
Xsel  0 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16
+ select_hold position=8
Xtrim 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 trim_code code=16
CPAD  ITRIM 0 1p
CLOAD VOUT  0 3p

* pixels at 100 nA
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

* blocks as in the top level, with zero-volt sources reading the bias lines
Xcore VDD 0 VREF REFLINE
+ PIX0 PIX1 PIX2 PIX3 PIX4 PIX5 PIX6 PIX7 PIX8 PIX9 PIX10 PIX11 PIX12 PIX13 PIX14 PIX15 ITRIM
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16
+ IAMP VLOG VLOG scan_core
Xbuffer VDD 0 VLOG VOUT VFB VFB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IBUF ISHIFT out_buffer
Xbias VDD 0 IAMP IBIAS IMIRROR ITRIM bias
VCORE IBUF   IBIAS   0
VSHIFT IMIRROR ISHIFT 0

.control
op
let sense_offset_mv = 1e3 * (v(xcore.scan) - v(vref))
let buffer_offset_mv = 1e3 * (v(vfb) - v(vlog))
let shift_mv = 1e3 * (v(vout) - v(vfb))
let mirror_ratio = i(vshift) / i(vcore)
let transfer_kohm = 1e-3 * (v(vout) - v(vfb)) / i(vshift)
print sense_offset_mv buffer_offset_mv shift_mv mirror_ratio transfer_kohm
.endc
.end
