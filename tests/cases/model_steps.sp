POISE model steps on a held position
* ==============================================================================
* model_steps.sp
* Model current steps on position 0
* ==============================================================================

.param vdd=1.8

* supplies and pins
VDD   VDD   0 {vdd}
VPIX  VPIX  0 {vdd}
VREF  DREF  0 0.6
VLINE DLINE 0 0.6
RREF  DREF  VREF    10
RLINE DLINE REFLINE 10
CPAD  ITRIM 0 1p
CLOAD VOUT  0 3p

* pixel 0 from 5 uA to 20 nA at 2 us, 100 nA at 14 us and 5 uA at 20 us
I0  VPIX PIX0  pwl(0 5u 2u 5u 2.001u 20n 14u 20n 14.001u 100n 20u 100n 20.001u 5u)
I1  VPIX PIX1  100n
I2  VPIX PIX2  100n
I3  VPIX PIX3  100n
I4  VPIX PIX4  100n
I5  VPIX PIX5  100n
I6  VPIX PIX6  100n
I7  VPIX PIX7  100n
I8  VPIX PIX8  100n
I9  VPIX PIX9  100n
I10 VPIX PIX10 100n
I11 VPIX PIX11 100n
I12 VPIX PIX12 100n
I13 VPIX PIX13 100n
I14 VPIX PIX14 100n
I15 VPIX PIX15 100n

* position 0 held
VSEL0  SEL0  0 {vdd}
VSEL1  SEL1  0 0
VSEL2  SEL2  0 0
VSEL3  SEL3  0 0
VSEL4  SEL4  0 0
VSEL5  SEL5  0 0
VSEL6  SEL6  0 0
VSEL7  SEL7  0 0
VSEL8  SEL8  0 0
VSEL9  SEL9  0 0
VSEL10 SEL10 0 0
VSEL11 SEL11 0 0
VSEL12 SEL12 0 0
VSEL13 SEL13 0 0
VSEL14 SEL14 0 0
VSEL15 SEL15 0 0
VSEL16 SEL16 0 0

* code 16
VTRIM0 TRIM0 0 0
VTRIM1 TRIM1 0 0
VTRIM2 TRIM2 0 0
VTRIM3 TRIM3 0 0
VTRIM4 TRIM4 0 {vdd}

Ndut VDD 0 VREF REFLINE
+ PIX0 PIX1 PIX2 PIX3 PIX4 PIX5 PIX6 PIX7 PIX8 PIX9 PIX10 PIX11 PIX12 PIX13 PIX14 PIX15 ITRIM
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VOUT poise_fit

* parameters of the model bench's fit at tt
.model poise_fit poise
+ v0        = 0.8911
+ slope     = 0.0840
+ ispec     = 29.9e-6
+ trim_step = 9.32e-3
+ keepalive = 1.68e-9
+ ifloor    = 0.5e-9
+ cscan     = 0.362e-12
+ cfeedback = 0.295e-12
+ clog      = 0.254e-12
+ itail     = 0.358e-6
+ vota      = 0.134
+ vexpand   = 0.05

.control
pre_osdi build/model/poise.osdi
set wr_singlescale
set wr_vecnames
tran 10n 24u
wrdata model_steps.txt v(vout)
.endc
.end
