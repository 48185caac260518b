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

.include scan_reset.spice

* HOLD keeps position 2 from 17.5 us to 267.5 us, and frames start at
* 337.5 us and 422.5 us, the second of them read
VHOLD DHOLD 0 pwl(0 {vdd} 255u {vdd} 255.005u 0)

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

* static sweep on position 2, 15 us a current, then its frame current
ISWEEP VPIX PIX2 pwl(
+ 0 2e-08 20.000u 2e-08 34.995u 2e-08 35.000u 2.89e-08 49.995u 2.89e-08
+ 50.000u 4.176e-08 64.995u 4.176e-08 65.000u 6.034e-08 79.995u 6.034e-08
+ 80.000u 8.719e-08 94.995u 8.719e-08 95.000u 1.26e-07 109.995u 1.26e-07
+ 110.000u 1.821e-07 124.995u 1.821e-07 125.000u 2.631e-07 139.995u 2.631e-07
+ 140.000u 3.801e-07 154.995u 3.801e-07 155.000u 5.493e-07 169.995u 5.493e-07
+ 170.000u 7.937e-07 184.995u 7.937e-07 185.000u 1.147e-06 199.995u 1.147e-06
+ 200.000u 1.657e-06 214.995u 1.657e-06 215.000u 2.395e-06 229.995u 2.395e-06
+ 230.000u 3.46e-06 244.995u 3.46e-06 245.000u 5e-06 259.995u 5e-06
+ 260.000u 2.89e-08)

Xdut VDD 0 VREF REFLINE
+ PIX0 PIX1 PIX2 PIX3 PIX4 PIX5 PIX6 PIX7 PIX8 PIX9 PIX10 PIX11 PIX12 PIX13 PIX14 PIX15 ITRIM
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VOUT poise

.control
save v(vout) v(frame)
tran 100n 505u
set wr_singlescale
set wr_vecnames
wrdata frame.txt v(vout) v(frame)

* sweep currents and their reading times, 13 us into each step
setplot const
let current = vector(16)
let time = vector(16)
let current[0] = 2e-08
let time[0] = 3.3e-05
let current[1] = 2.89e-08
let time[1] = 4.8e-05
let current[2] = 4.176e-08
let time[2] = 6.3e-05
let current[3] = 6.034e-08
let time[3] = 7.8e-05
let current[4] = 8.719e-08
let time[4] = 9.3e-05
let current[5] = 1.26e-07
let time[5] = 0.000108
let current[6] = 1.821e-07
let time[6] = 0.000123
let current[7] = 2.631e-07
let time[7] = 0.000138
let current[8] = 3.801e-07
let time[8] = 0.000153
let current[9] = 5.493e-07
let time[9] = 0.000168
let current[10] = 7.937e-07
let time[10] = 0.000183
let current[11] = 1.147e-06
let time[11] = 0.000198
let current[12] = 1.657e-06
let time[12] = 0.000213
let current[13] = 2.395e-06
let time[13] = 0.000228
let current[14] = 3.46e-06
let time[14] = 0.000243
let current[15] = 5e-06
let time[15] = 0.000258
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
