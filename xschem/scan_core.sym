v {xschem version=3.4.7 file_version=1.2
* ==============================================
* scan_core.sym
* Symbol of the scan core
* ==============================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}

L 4 -120 -20 120 -20 {}
L 4 -120 420 120 420 {}
L 4 -120 -20 -120 420 {}
L 4 120 -20 120 420 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=VDD dir=inout}
B 5 -142.5 17.5 -137.5 22.5 {name=VSS dir=inout}
B 5 -142.5 37.5 -137.5 42.5 {name=VREF dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=REFLINE dir=inout}
B 5 -142.5 77.5 -137.5 82.5 {name=PIX0 dir=inout}
B 5 -142.5 97.5 -137.5 102.5 {name=PIX1 dir=inout}
B 5 -142.5 117.5 -137.5 122.5 {name=PIX2 dir=inout}
B 5 -142.5 137.5 -137.5 142.5 {name=PIX3 dir=inout}
B 5 -142.5 157.5 -137.5 162.5 {name=PIX4 dir=inout}
B 5 -142.5 177.5 -137.5 182.5 {name=PIX5 dir=inout}
B 5 -142.5 197.5 -137.5 202.5 {name=PIX6 dir=inout}
B 5 -142.5 217.5 -137.5 222.5 {name=PIX7 dir=inout}
B 5 -142.5 237.5 -137.5 242.5 {name=PIX8 dir=inout}
B 5 -142.5 257.5 -137.5 262.5 {name=PIX9 dir=inout}
B 5 -142.5 277.5 -137.5 282.5 {name=PIX10 dir=inout}
B 5 -142.5 297.5 -137.5 302.5 {name=PIX11 dir=inout}
B 5 -142.5 317.5 -137.5 322.5 {name=PIX12 dir=inout}
B 5 -142.5 337.5 -137.5 342.5 {name=PIX13 dir=inout}
B 5 -142.5 357.5 -137.5 362.5 {name=PIX14 dir=inout}
B 5 -142.5 377.5 -137.5 382.5 {name=PIX15 dir=inout}
B 5 -142.5 397.5 -137.5 402.5 {name=ITRIM dir=inout}
B 5 137.5 -2.5 142.5 2.5 {name=SEL0 dir=in}
B 5 137.5 17.5 142.5 22.5 {name=SEL1 dir=in}
B 5 137.5 37.5 142.5 42.5 {name=SEL2 dir=in}
B 5 137.5 57.5 142.5 62.5 {name=SEL3 dir=in}
B 5 137.5 77.5 142.5 82.5 {name=SEL4 dir=in}
B 5 137.5 97.5 142.5 102.5 {name=SEL5 dir=in}
B 5 137.5 117.5 142.5 122.5 {name=SEL6 dir=in}
B 5 137.5 137.5 142.5 142.5 {name=SEL7 dir=in}
B 5 137.5 157.5 142.5 162.5 {name=SEL8 dir=in}
B 5 137.5 177.5 142.5 182.5 {name=SEL9 dir=in}
B 5 137.5 197.5 142.5 202.5 {name=SEL10 dir=in}
B 5 137.5 217.5 142.5 222.5 {name=SEL11 dir=in}
B 5 137.5 237.5 142.5 242.5 {name=SEL12 dir=in}
B 5 137.5 257.5 142.5 262.5 {name=SEL13 dir=in}
B 5 137.5 277.5 142.5 282.5 {name=SEL14 dir=in}
B 5 137.5 297.5 142.5 302.5 {name=SEL15 dir=in}
B 5 137.5 317.5 142.5 322.5 {name=SEL16 dir=in}
B 5 137.5 337.5 142.5 342.5 {name=IAMP dir=inout}
B 5 137.5 357.5 142.5 362.5 {name=VLOG dir=inout}
B 5 137.5 377.5 142.5 382.5 {name=OTAOUT dir=out}
L 4 -140 0 -120 0 {}
T {VDD} -115 -6 0 0 0.2 0.2 {}
L 4 -140 20 -120 20 {}
T {VSS} -115 14 0 0 0.2 0.2 {}
L 4 -140 40 -120 40 {}
T {VREF} -115 34 0 0 0.2 0.2 {}
L 4 -140 60 -120 60 {}
T {REFLINE} -115 54 0 0 0.2 0.2 {}
L 4 -140 80 -120 80 {}
T {PIX0} -115 74 0 0 0.2 0.2 {}
L 4 -140 100 -120 100 {}
T {PIX1} -115 94 0 0 0.2 0.2 {}
L 4 -140 120 -120 120 {}
T {PIX2} -115 114 0 0 0.2 0.2 {}
L 4 -140 140 -120 140 {}
T {PIX3} -115 134 0 0 0.2 0.2 {}
L 4 -140 160 -120 160 {}
T {PIX4} -115 154 0 0 0.2 0.2 {}
L 4 -140 180 -120 180 {}
T {PIX5} -115 174 0 0 0.2 0.2 {}
L 4 -140 200 -120 200 {}
T {PIX6} -115 194 0 0 0.2 0.2 {}
L 4 -140 220 -120 220 {}
T {PIX7} -115 214 0 0 0.2 0.2 {}
L 4 -140 240 -120 240 {}
T {PIX8} -115 234 0 0 0.2 0.2 {}
L 4 -140 260 -120 260 {}
T {PIX9} -115 254 0 0 0.2 0.2 {}
L 4 -140 280 -120 280 {}
T {PIX10} -115 274 0 0 0.2 0.2 {}
L 4 -140 300 -120 300 {}
T {PIX11} -115 294 0 0 0.2 0.2 {}
L 4 -140 320 -120 320 {}
T {PIX12} -115 314 0 0 0.2 0.2 {}
L 4 -140 340 -120 340 {}
T {PIX13} -115 334 0 0 0.2 0.2 {}
L 4 -140 360 -120 360 {}
T {PIX14} -115 354 0 0 0.2 0.2 {}
L 4 -140 380 -120 380 {}
T {PIX15} -115 374 0 0 0.2 0.2 {}
L 4 -140 400 -120 400 {}
T {ITRIM} -115 394 0 0 0.2 0.2 {}
L 4 120 0 140 0 {}
T {SEL0} 115 -6 0 1 0.2 0.2 {}
L 4 120 20 140 20 {}
T {SEL1} 115 14 0 1 0.2 0.2 {}
L 4 120 40 140 40 {}
T {SEL2} 115 34 0 1 0.2 0.2 {}
L 4 120 60 140 60 {}
T {SEL3} 115 54 0 1 0.2 0.2 {}
L 4 120 80 140 80 {}
T {SEL4} 115 74 0 1 0.2 0.2 {}
L 4 120 100 140 100 {}
T {SEL5} 115 94 0 1 0.2 0.2 {}
L 4 120 120 140 120 {}
T {SEL6} 115 114 0 1 0.2 0.2 {}
L 4 120 140 140 140 {}
T {SEL7} 115 134 0 1 0.2 0.2 {}
L 4 120 160 140 160 {}
T {SEL8} 115 154 0 1 0.2 0.2 {}
L 4 120 180 140 180 {}
T {SEL9} 115 174 0 1 0.2 0.2 {}
L 4 120 200 140 200 {}
T {SEL10} 115 194 0 1 0.2 0.2 {}
L 4 120 220 140 220 {}
T {SEL11} 115 214 0 1 0.2 0.2 {}
L 4 120 240 140 240 {}
T {SEL12} 115 234 0 1 0.2 0.2 {}
L 4 120 260 140 260 {}
T {SEL13} 115 254 0 1 0.2 0.2 {}
L 4 120 280 140 280 {}
T {SEL14} 115 274 0 1 0.2 0.2 {}
L 4 120 300 140 300 {}
T {SEL15} 115 294 0 1 0.2 0.2 {}
L 4 120 320 140 320 {}
T {SEL16} 115 314 0 1 0.2 0.2 {}
L 4 120 340 140 340 {}
T {IAMP} 115 334 0 1 0.2 0.2 {}
L 4 120 360 140 360 {}
T {VLOG} 115 354 0 1 0.2 0.2 {}
L 4 120 380 140 380 {}
T {OTAOUT} 115 374 0 1 0.2 0.2 {}
T {@symname} -60 -45 0 0 0.3 0.3 {}
T {@name} -60 425 0 0 0.25 0.25 {}
