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
Xtrim 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 trim_code code=16
CPAD  ITRIM 0 1p
CLOAD VOUT  0 3p

* ------------------------------------------------------------------------------
* Select lines
* ------------------------------------------------------------------------------

* Slot 7 runs from 0 to 20 us and slot 8 from 20 us, with 5 ns edges through
* 1 kohm. The dc values are those of the operating points and are altered
* there. The transient runs see only the pwl.
VSEL0  DSEL0  0 dc 0
VSEL1  DSEL1  0 dc 0
VSEL2  DSEL2  0 dc 0
VSEL3  DSEL3  0 dc 0
VSEL4  DSEL4  0 dc 0
VSEL5  DSEL5  0 dc 0
VSEL6  DSEL6  0 dc 0
VSEL7  DSEL7  0 dc 0 pwl(0 {vdd} 20u {vdd} 20.005u 0)
VSEL8  DSEL8  0 dc 0 pwl(0 0     20u 0     20.005u {vdd})
VSEL9  DSEL9  0 dc 0
VSEL10 DSEL10 0 dc 0
VSEL11 DSEL11 0 dc 0
VSEL12 DSEL12 0 dc 0
VSEL13 DSEL13 0 dc 0
VSEL14 DSEL14 0 dc 0
VSEL15 DSEL15 0 dc 0
VSEL16 DSEL16 0 dc 0
RSEL0  DSEL0  SEL0  1k
RSEL1  DSEL1  SEL1  1k
RSEL2  DSEL2  SEL2  1k
RSEL3  DSEL3  SEL3  1k
RSEL4  DSEL4  SEL4  1k
RSEL5  DSEL5  SEL5  1k
RSEL6  DSEL6  SEL6  1k
RSEL7  DSEL7  SEL7  1k
RSEL8  DSEL8  SEL8  1k
RSEL9  DSEL9  SEL9  1k
RSEL10 DSEL10 SEL10 1k
RSEL11 DSEL11 SEL11 1k
RSEL12 DSEL12 SEL12 1k
RSEL13 DSEL13 SEL13 1k
RSEL14 DSEL14 SEL14 1k
RSEL15 DSEL15 SEL15 1k
RSEL16 DSEL16 SEL16 1k

* ------------------------------------------------------------------------------
* Pixels and circuit
* ------------------------------------------------------------------------------

* all at 20 nA to start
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
save v(vout) v(sel8)
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* Scanned slots 7 and 8
* ------------------------------------------------------------------------------

* all sixteen at 20 nA
tran 50n 34u
wrdata crosstalk_quiet.txt v(vout) v(sel8)

* slot 8 at 20 nA, the other fifteen at 5 uA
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
tran 50n 34u
wrdata crosstalk_loud.txt v(vout) v(sel8)

* ------------------------------------------------------------------------------
* Operating points on positions 0, 8 and 15
* ------------------------------------------------------------------------------

setplot const
let quiet = vector(3)
let loud = vector(3)

* position 0
alter @vsel0[dc] = $&supply
alter @vsel8[dc] = 0
alter @vsel15[dc] = 0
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
alter @vsel0[dc] = 0
alter @vsel8[dc] = $&supply
alter @vsel15[dc] = 0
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
alter @vsel0[dc] = 0
alter @vsel8[dc] = 0
alter @vsel15[dc] = $&supply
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
