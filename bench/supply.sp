POISE supply bench
* ==============================================================================
* supply.sp
* Supply current while scanning at 50 kHz
* ==============================================================================

.include ../spice/poise.spice
.include pixel.spice
.include fixture.spice
.include sequencer.spice
.include scan_clock.spice
.param vdd=1.8

* supplies and pins
VDD   VDD  0 {vdd}
VPIX  VPIX 0 {vdd}
Xpins 0 VREF REFLINE reference_pins
Xtrim 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 trim_code code=16
CPAD  ITRIM 0 1p
CLOAD VOUT  0 3p
VHOLD DHOLD 0 0

* pixels on VPIX, so their currents stay out of VDD
XP0  PIX0  VPIX pixel iph=2e-08
XP1  PIX1  VPIX pixel iph=5e-06
XP2  PIX2  VPIX pixel iph=2.89e-08
XP3  PIX3  VPIX pixel iph=3.46e-06
XP4  PIX4  VPIX pixel iph=6.034e-08
XP5  PIX5  VPIX pixel iph=1.657e-06
XP6  PIX6  VPIX pixel iph=1.26e-07
XP7  PIX7  VPIX pixel iph=7.937e-07
XP8  PIX8  VPIX pixel iph=2.631e-07
XP9  PIX9  VPIX pixel iph=3.801e-07
XP10 PIX10 VPIX pixel iph=4.176e-08
XP11 PIX11 VPIX pixel iph=2.395e-06
XP12 PIX12 VPIX pixel iph=8.719e-08
XP13 PIX13 VPIX pixel iph=1.147e-06
XP14 PIX14 VPIX pixel iph=1.821e-07
XP15 PIX15 VPIX pixel iph=5.493e-07

Xdut VDD 0 VREF REFLINE
+ PIX0 PIX1 PIX2 PIX3 PIX4 PIX5 PIX6 PIX7 PIX8 PIX9 PIX10 PIX11 PIX12 PIX13 PIX14 PIX15 ITRIM
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VOUT poise

.control
* the frame from 370 us to 710 us
save v(frame) i(vdd)
tran 200n 715u
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata supply.txt idd v(frame)
.endc
.end
