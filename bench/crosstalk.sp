POISE crosstalk bench
* ==============================================================================
* crosstalk.sp
* Selected pixel against fifteen bright neighbours
* ==============================================================================

.include ../spice/poise.spice
.include pixel.spice
.include fixture.spice
.param vdd=1.8
.csparam supply={vdd}

* supplies and pins
VDD   VDD  0 {vdd}
VPIX  VPIX 0 {vdd}
Xpins 0 VREF REFLINE reference_pins
Xsel  0 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16
+ select_hold position=0
Xtrim 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 trim_code code=16
CPAD  ITRIM 0 1p
CLOAD VOUT  0 3p

* pixels, all at 20 nA to start
XP0  PIX0  VPIX pixel iph=20n
XP1  PIX1  VPIX pixel iph=20n
XP2  PIX2  VPIX pixel iph=20n
XP3  PIX3  VPIX pixel iph=20n
XP4  PIX4  VPIX pixel iph=20n
XP5  PIX5  VPIX pixel iph=20n
XP6  PIX6  VPIX pixel iph=20n
XP7  PIX7  VPIX pixel iph=20n
XP8  PIX8  VPIX pixel iph=20n
XP9  PIX9  VPIX pixel iph=20n
XP10 PIX10 VPIX pixel iph=20n
XP11 PIX11 VPIX pixel iph=20n
XP12 PIX12 VPIX pixel iph=20n
XP13 PIX13 VPIX pixel iph=20n
XP14 PIX14 VPIX pixel iph=20n
XP15 PIX15 VPIX pixel iph=20n

Xdut VDD 0 VREF REFLINE
+ PIX0 PIX1 PIX2 PIX3 PIX4 PIX5 PIX6 PIX7 PIX8 PIX9 PIX10 PIX11 PIX12 PIX13 PIX14 PIX15 ITRIM
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VOUT poise

.control
* positions 0, 8 and 15 at 20 nA, the other fifteen at 20 nA and then at 5 uA
let quiet = vector(3)
let loud = vector(3)

* position 0
alter @v.xsel.v0[dc] = $&supply
alter @v.xsel.v8[dc] = 0
alter @v.xsel.v15[dc] = 0
alter @i.xp0.i1[dc] = 20e-9
alter @i.xp1.i1[dc] = 20e-9
alter @i.xp2.i1[dc] = 20e-9
alter @i.xp3.i1[dc] = 20e-9
alter @i.xp4.i1[dc] = 20e-9
alter @i.xp5.i1[dc] = 20e-9
alter @i.xp6.i1[dc] = 20e-9
alter @i.xp7.i1[dc] = 20e-9
alter @i.xp8.i1[dc] = 20e-9
alter @i.xp9.i1[dc] = 20e-9
alter @i.xp10.i1[dc] = 20e-9
alter @i.xp11.i1[dc] = 20e-9
alter @i.xp12.i1[dc] = 20e-9
alter @i.xp13.i1[dc] = 20e-9
alter @i.xp14.i1[dc] = 20e-9
alter @i.xp15.i1[dc] = 20e-9
op
let const.quiet[0] = v(vout)
alter @i.xp1.i1[dc] = 5e-6
alter @i.xp2.i1[dc] = 5e-6
alter @i.xp3.i1[dc] = 5e-6
alter @i.xp4.i1[dc] = 5e-6
alter @i.xp5.i1[dc] = 5e-6
alter @i.xp6.i1[dc] = 5e-6
alter @i.xp7.i1[dc] = 5e-6
alter @i.xp8.i1[dc] = 5e-6
alter @i.xp9.i1[dc] = 5e-6
alter @i.xp10.i1[dc] = 5e-6
alter @i.xp11.i1[dc] = 5e-6
alter @i.xp12.i1[dc] = 5e-6
alter @i.xp13.i1[dc] = 5e-6
alter @i.xp14.i1[dc] = 5e-6
alter @i.xp15.i1[dc] = 5e-6
op
let const.loud[0] = v(vout)

* position 8
alter @v.xsel.v0[dc] = 0
alter @v.xsel.v8[dc] = $&supply
alter @v.xsel.v15[dc] = 0
alter @i.xp0.i1[dc] = 20e-9
alter @i.xp1.i1[dc] = 20e-9
alter @i.xp2.i1[dc] = 20e-9
alter @i.xp3.i1[dc] = 20e-9
alter @i.xp4.i1[dc] = 20e-9
alter @i.xp5.i1[dc] = 20e-9
alter @i.xp6.i1[dc] = 20e-9
alter @i.xp7.i1[dc] = 20e-9
alter @i.xp8.i1[dc] = 20e-9
alter @i.xp9.i1[dc] = 20e-9
alter @i.xp10.i1[dc] = 20e-9
alter @i.xp11.i1[dc] = 20e-9
alter @i.xp12.i1[dc] = 20e-9
alter @i.xp13.i1[dc] = 20e-9
alter @i.xp14.i1[dc] = 20e-9
alter @i.xp15.i1[dc] = 20e-9
op
let const.quiet[1] = v(vout)
alter @i.xp0.i1[dc] = 5e-6
alter @i.xp1.i1[dc] = 5e-6
alter @i.xp2.i1[dc] = 5e-6
alter @i.xp3.i1[dc] = 5e-6
alter @i.xp4.i1[dc] = 5e-6
alter @i.xp5.i1[dc] = 5e-6
alter @i.xp6.i1[dc] = 5e-6
alter @i.xp7.i1[dc] = 5e-6
alter @i.xp9.i1[dc] = 5e-6
alter @i.xp10.i1[dc] = 5e-6
alter @i.xp11.i1[dc] = 5e-6
alter @i.xp12.i1[dc] = 5e-6
alter @i.xp13.i1[dc] = 5e-6
alter @i.xp14.i1[dc] = 5e-6
alter @i.xp15.i1[dc] = 5e-6
op
let const.loud[1] = v(vout)

* position 15
alter @v.xsel.v0[dc] = 0
alter @v.xsel.v8[dc] = 0
alter @v.xsel.v15[dc] = $&supply
alter @i.xp0.i1[dc] = 20e-9
alter @i.xp1.i1[dc] = 20e-9
alter @i.xp2.i1[dc] = 20e-9
alter @i.xp3.i1[dc] = 20e-9
alter @i.xp4.i1[dc] = 20e-9
alter @i.xp5.i1[dc] = 20e-9
alter @i.xp6.i1[dc] = 20e-9
alter @i.xp7.i1[dc] = 20e-9
alter @i.xp8.i1[dc] = 20e-9
alter @i.xp9.i1[dc] = 20e-9
alter @i.xp10.i1[dc] = 20e-9
alter @i.xp11.i1[dc] = 20e-9
alter @i.xp12.i1[dc] = 20e-9
alter @i.xp13.i1[dc] = 20e-9
alter @i.xp14.i1[dc] = 20e-9
alter @i.xp15.i1[dc] = 20e-9
op
let const.quiet[2] = v(vout)
alter @i.xp0.i1[dc] = 5e-6
alter @i.xp1.i1[dc] = 5e-6
alter @i.xp2.i1[dc] = 5e-6
alter @i.xp3.i1[dc] = 5e-6
alter @i.xp4.i1[dc] = 5e-6
alter @i.xp5.i1[dc] = 5e-6
alter @i.xp6.i1[dc] = 5e-6
alter @i.xp7.i1[dc] = 5e-6
alter @i.xp8.i1[dc] = 5e-6
alter @i.xp9.i1[dc] = 5e-6
alter @i.xp10.i1[dc] = 5e-6
alter @i.xp11.i1[dc] = 5e-6
alter @i.xp12.i1[dc] = 5e-6
alter @i.xp13.i1[dc] = 5e-6
alter @i.xp14.i1[dc] = 5e-6
op
let const.loud[2] = v(vout)

setplot const
print quiet loud > crosstalk.txt
.endc
.end
