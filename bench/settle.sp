POISE settle bench
* ==============================================================================
* settle.sp
* Down and up steps while scanning at 50 kHz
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

* HOLD keeps position 2 from 90 us to 310 us and position 3 from 330 us
VHOLD DHOLD 0 pwl(0 0 40u 0 40.005u {vdd} 260u {vdd} 260.005u 0 280u 0 280.005u {vdd})

* pixels, odd positions at 5 uA and even ones at 20 nA
XP0  PIX0  VPIX pixel iph=20n
XP1  PIX1  VPIX pixel iph=5u
XP2  PIX2  VPIX pixel iph=20n
XP3  PIX3  VPIX pixel iph=5u
XP4  PIX4  VPIX pixel iph=20n
XP5  PIX5  VPIX pixel iph=5u
XP6  PIX6  VPIX pixel iph=20n
XP7  PIX7  VPIX pixel iph=5u
XP8  PIX8  VPIX pixel iph=20n
XP9  PIX9  VPIX pixel iph=5u
XP10 PIX10 VPIX pixel iph=20n
XP11 PIX11 VPIX pixel iph=5u
XP12 PIX12 VPIX pixel iph=20n
XP13 PIX13 VPIX pixel iph=5u
XP14 PIX14 VPIX pixel iph=20n
XP15 PIX15 VPIX pixel iph=5u

Xdut VDD 0 VREF REFLINE
+ PIX0 PIX1 PIX2 PIX3 PIX4 PIX5 PIX6 PIX7 PIX8 PIX9 PIX10 PIX11 PIX12 PIX13 PIX14 PIX15 ITRIM
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VOUT poise

.control
* down step onto position 2 at 70 us, up step onto position 3 at 310 us
save v(vout) v(vdd) v(sel2) v(sel3) v(pix2) v(pix3) v(xdut.xcore.scan)
tran 100n 550u
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(vout) v(vdd) v(sel2) v(sel3) v(pix2) v(pix3) v(xdut.xcore.scan)
* final values read after 235 us of hold, down step then up step
setplot const
let final = vector(2)
let final[0] = 305e-6
let final[1] = 545e-6
print final > settle_marks.txt
.endc
.end
