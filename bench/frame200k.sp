POISE frame bench at 200 kHz
* ==============================================================================
* frame200k.sp
* Scanned frame at a 200 kHz pixel rate
* ==============================================================================

.include ../spice/poise.spice
.include pixel.spice
.include fixture.spice
.include sequencer.spice
.param vdd=1.8

* supplies and pins
VDD   VDD  0 {vdd}
VPIX  VPIX 0 {vdd}
Xpins 0 VREF REFLINE reference_pins
Xtrim 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 trim_code code=16
CPAD  ITRIM 0 1p
CLOAD VOUT  0 3p

* 200 kHz through 1 kohm with 5 ns edges, rising at 2.5 us + n 5 us
VCLK   DCLK 0 pulse(0 {vdd} 2.4975u 5n 5n 2.495u 5u)
RCLK   DCLK CLK 1k

* RST_N asserted at 10 ns and released at 1 us
VRESET DRESET 0 pwl(0 {vdd} 10n {vdd} 10.005n 0 1u 0 1.005u {vdd})
RRESET DRESET RST_N 1k
RHOLD  DHOLD HOLD 1k

Xsequencer VDD 0 CLK RST_N HOLD FRAME
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 sequencer

* HOLD keeps position 2 from 17.5 us to 557.5 us, and frames start at
* 627.5 us and 712.5 us, the second of them read
VHOLD DHOLD 0 pwl(0 {vdd} 545u {vdd} 545.005u 0)

* frame currents, 20 nA to 5 uA in scrambled order
XP0  PIX0  VPIX pixel iph=2e-08
XP1  PIX1  VPIX pixel iph=5e-06
XP2  PIX2  VPIX pixel iph=0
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

* static sweep on position 2, 30 us a current, then its frame current
ISWEEP VPIX PIX2 pwl(
+ 0 2e-08 70.000u 2e-08 99.995u 2e-08 100.000u 2.89e-08
+ 129.995u 2.89e-08 130.000u 4.176e-08 159.995u 4.176e-08 160.000u 6.034e-08
+ 189.995u 6.034e-08 190.000u 8.719e-08 219.995u 8.719e-08 220.000u 1.26e-07
+ 249.995u 1.26e-07 250.000u 1.821e-07 279.995u 1.821e-07 280.000u 2.631e-07
+ 309.995u 2.631e-07 310.000u 3.801e-07 339.995u 3.801e-07 340.000u 5.493e-07
+ 369.995u 5.493e-07 370.000u 7.937e-07 399.995u 7.937e-07 400.000u 1.147e-06
+ 429.995u 1.147e-06 430.000u 1.657e-06 459.995u 1.657e-06 460.000u 2.395e-06
+ 489.995u 2.395e-06 490.000u 3.46e-06 519.995u 3.46e-06 520.000u 5e-06
+ 549.995u 5e-06 550u 2.89e-08)

Xdut VDD 0 VREF REFLINE
+ PIX0 PIX1 PIX2 PIX3 PIX4 PIX5 PIX6 PIX7 PIX8 PIX9 PIX10 PIX11 PIX12 PIX13 PIX14 PIX15 ITRIM
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VOUT poise

.control
save v(vout) v(frame)
tran 50n 795u
set wr_singlescale
set wr_vecnames
wrdata frame.txt v(vout) v(frame)

* sweep currents and their reading times, 28 us into each step
setplot const
let current = vector(16)
let time = vector(16)
let current[0] = 2e-08
let time[0] = 9.8e-05
let current[1] = 2.89e-08
let time[1] = 0.000128
let current[2] = 4.176e-08
let time[2] = 0.000158
let current[3] = 6.034e-08
let time[3] = 0.000188
let current[4] = 8.719e-08
let time[4] = 0.000218
let current[5] = 1.26e-07
let time[5] = 0.000248
let current[6] = 1.821e-07
let time[6] = 0.000278
let current[7] = 2.631e-07
let time[7] = 0.000308
let current[8] = 3.801e-07
let time[8] = 0.000338
let current[9] = 5.493e-07
let time[9] = 0.000368
let current[10] = 7.937e-07
let time[10] = 0.000398
let current[11] = 1.147e-06
let time[11] = 0.000428
let current[12] = 1.657e-06
let time[12] = 0.000458
let current[13] = 2.395e-06
let time[13] = 0.000488
let current[14] = 3.46e-06
let time[14] = 0.000518
let current[15] = 5e-06
let time[15] = 0.000548
print current time > frame_sweep.txt

* frame currents in slot order, slot length and sampling time
let current = vector(16)
let current[0] = 2e-08
let current[1] = 5e-06
let current[2] = 2.89e-08
let current[3] = 3.46e-06
let current[4] = 6.034e-08
let current[5] = 1.657e-06
let current[6] = 1.26e-07
let current[7] = 7.937e-07
let current[8] = 2.631e-07
let current[9] = 3.801e-07
let current[10] = 4.176e-08
let current[11] = 2.395e-06
let current[12] = 8.719e-08
let current[13] = 1.147e-06
let current[14] = 1.821e-07
let current[15] = 5.493e-07
let slot = current * 0 + 5e-6
let sample = current * 0 + 4.5e-6
print current slot sample > frame_plan.txt
.endc
.end
