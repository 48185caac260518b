* ==============================================================================
* fixture.spice
* Static select and trim drivers for the benches
* ==============================================================================

* select lines held from sources through 1 kohm
.subckt select_hold VSS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16
+ position=0
V0  D0  VSS {position==0  ? vdd : 0}
V1  D1  VSS {position==1  ? vdd : 0}
V2  D2  VSS {position==2  ? vdd : 0}
V3  D3  VSS {position==3  ? vdd : 0}
V4  D4  VSS {position==4  ? vdd : 0}
V5  D5  VSS {position==5  ? vdd : 0}
V6  D6  VSS {position==6  ? vdd : 0}
V7  D7  VSS {position==7  ? vdd : 0}
V8  D8  VSS {position==8  ? vdd : 0}
V9  D9  VSS {position==9  ? vdd : 0}
V10 D10 VSS {position==10 ? vdd : 0}
V11 D11 VSS {position==11 ? vdd : 0}
V12 D12 VSS {position==12 ? vdd : 0}
V13 D13 VSS {position==13 ? vdd : 0}
V14 D14 VSS {position==14 ? vdd : 0}
V15 D15 VSS {position==15 ? vdd : 0}
V16 D16 VSS {position==16 ? vdd : 0}
R0  D0  SEL0  1k
R1  D1  SEL1  1k
R2  D2  SEL2  1k
R3  D3  SEL3  1k
R4  D4  SEL4  1k
R5  D5  SEL5  1k
R6  D6  SEL6  1k
R7  D7  SEL7  1k
R8  D8  SEL8  1k
R9  D9  SEL9  1k
R10 D10 SEL10 1k
R11 D11 SEL11 1k
R12 D12 SEL12 1k
R13 D13 SEL13 1k
R14 D14 SEL14 1k
R15 D15 SEL15 1k
R16 D16 SEL16 1k
.ends select_hold

* trim code from sources through 1 kohm
.subckt trim_code VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 code=16
V0 D0 VSS {(floor(code/1)  - 2*floor(code/2))  * vdd}
V1 D1 VSS {(floor(code/2)  - 2*floor(code/4))  * vdd}
V2 D2 VSS {(floor(code/4)  - 2*floor(code/8))  * vdd}
V3 D3 VSS {(floor(code/8)  - 2*floor(code/16)) * vdd}
V4 D4 VSS {(floor(code/16) - 2*floor(code/32)) * vdd}
R0 D0 TRIM0 1k
R1 D1 TRIM1 1k
R2 D2 TRIM2 1k
R3 D3 TRIM3 1k
R4 D4 TRIM4 1k
.ends trim_code

* reference pins, 0.60 V through 10 ohm pads
.subckt reference_pins VSS VREF REFLINE
VREF   DREF  VSS 0.6
VLINE  DLINE VSS 0.6
RREF   DREF  VREF    10
RLINE  DLINE REFLINE 10
.ends reference_pins
