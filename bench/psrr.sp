POISE psrr bench
* ==============================================================================
* psrr.sp
* Supply rejection at VOUT, position 8 at 20 nA
* ==============================================================================

.include ../spice/poise.spice
.include pixel.spice
.include fixture.spice
.param vdd=1.8

* supplies and pins, the pixel wells on their own quiet source
VDD   VDD  0 {vdd} ac 1
VPIX  VPIX 0 {vdd}
Xpins 0 VREF REFLINE reference_pins
Xsel  0 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16
+ select_hold position=8
Xtrim 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 trim_code code=16
CPAD  ITRIM 0 1p
CLOAD VOUT  0 3p

* pixels at 100 nA, position 8 at 20 nA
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

Xdut VDD 0 VREF REFLINE
+ PIX0 PIX1 PIX2 PIX3 PIX4 PIX5 PIX6 PIX7 PIX8 PIX9 PIX10 PIX11 PIX12 PIX13 PIX14 PIX15 ITRIM
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VOUT poise

.control
save v(vout) v(xdut.vlog)
op
ac dec 20 1 10meg

* rejection at VOUT, and VLOG's share of it
let rejection = -db(v(vout))
let rejection_vlog = -db(v(xdut.vlog))
meas ac psrr_10_db     find rejection at=10
meas ac psrr_1k_db     find rejection at=1k
meas ac psrr_10k_db    find rejection at=10k
meas ac psrr_100k_db   find rejection at=100k
meas ac psrr_1meg_db   find rejection at=1meg
meas ac psrr_db        min  rejection from=10 to=10k
meas ac vlog_psrr_db   min  rejection_vlog from=10 to=10k
.endc
.end
