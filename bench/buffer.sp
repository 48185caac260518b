POISE buffer bench
* ==============================================================================
* buffer.sp
* Buffer loop gain by a Tian probe between TAP and VFB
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
Xbuffer VDD 0 VLOG VOUT TAP VFB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IBUF ISHIFT out_buffer
Xbias VDD 0 IAMP IBUF ISHIFT ITRIM bias

* probe, positive node on the OTA input side
VPROBE VFB TAP dc 0 ac 0
IPROBE 0 VFB dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 20 10 1g
let v1 = v(vfb)
let i1 = i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 10 1g
let v2 = v(vfb)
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
wrdata buffer.txt v1_re v1_im i1_re i1_im v2_re v2_im i2_re i2_im

* first-stage tail headroom at 20 nA and in the keep-alive slot
alter @i.xp8.i1[dc] = 20n
op
let tail_vsd_v = v(vdd) - v(xbuffer.tail)
print tail_vsd_v
let supply = v(vdd)
alter @v.xsel.v8[dc] = 0
alter @v.xsel.v16[dc] = $&supply
op
let tail_vsd_keep_v = v(vdd) - v(xbuffer.tail)
print tail_vsd_keep_v
.endc
.end
