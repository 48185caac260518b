POISE noise bench
* ==============================================================================
* noise.sp
* Output noise of a held pixel at four currents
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

* pixels at 100 nA, position 8 from the input source IPIX
XP0  PIX0  VPIX pixel iph=100n
XP1  PIX1  VPIX pixel iph=100n
XP2  PIX2  VPIX pixel iph=100n
XP3  PIX3  VPIX pixel iph=100n
XP4  PIX4  VPIX pixel iph=100n
XP5  PIX5  VPIX pixel iph=100n
XP6  PIX6  VPIX pixel iph=100n
XP7  PIX7  VPIX pixel iph=100n
XP8  PIX8  VPIX pixel iph=0
XP9  PIX9  VPIX pixel iph=100n
XP10 PIX10 VPIX pixel iph=100n
XP11 PIX11 VPIX pixel iph=100n
XP12 PIX12 VPIX pixel iph=100n
XP13 PIX13 VPIX pixel iph=100n
XP14 PIX14 VPIX pixel iph=100n
XP15 PIX15 VPIX pixel iph=100n
IPIX  VPIX PIX8 dc 20n ac 1

Xdut VDD 0 VREF REFLINE
+ PIX0 PIX1 PIX2 PIX3 PIX4 PIX5 PIX6 PIX7 PIX8 PIX9 PIX10 PIX11 PIX12 PIX13 PIX14 PIX15 ITRIM
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VOUT poise

* KLU returns wrong noise densities, so the sparse solver is named here
.options sparse

.control
set wr_singlescale
set wr_vecnames

* 0.1 Hz to 1 GHz at each current, spectra and each device's integrated noise
foreach label 20n 100n 1u 5u
  alter ipix dc = $label
  op
  noise v(vout) ipix dec 20 0.1 1g 1
  print all > noise_devices_{$label}.txt
  setplot previous
  wrdata noise_{$label}.txt onoise_spectrum inoise_spectrum
end

.endc
.end
