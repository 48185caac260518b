v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* out_buffer.sym
* Output buffer with trimmed level shift
* ==============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 240 80 240 {}
L 4 -80 -20 -80 240 {}
L 4 80 -20 80 240 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
L 4 -100 0 -80 0 {}
T {VDD} -75 -5 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 4 -100 20 -80 20 {}
T {VSS} -75 15 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VIN dir=in}
L 4 -100 40 -80 40 {}
T {VIN} -75 35 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=VOUT dir=out}
L 4 80 0 100 0 {}
T {VOUT} 75 -5 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=TAP dir=out}
L 4 80 20 100 20 {}
T {TAP} 75 15 0 1 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VFB dir=in}
L 4 -100 60 -80 60 {}
T {VFB} -75 55 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=TRIM0 dir=in}
L 4 -100 80 -80 80 {}
T {TRIM0} -75 75 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=TRIM1 dir=in}
L 4 -100 100 -80 100 {}
T {TRIM1} -75 95 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=TRIM2 dir=in}
L 4 -100 120 -80 120 {}
T {TRIM2} -75 115 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=TRIM3 dir=in}
L 4 -100 140 -80 140 {}
T {TRIM3} -75 135 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=TRIM4 dir=in}
L 4 -100 160 -80 160 {}
T {TRIM4} -75 155 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=IBUF dir=in}
L 4 -100 180 -80 180 {}
T {IBUF} -75 175 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=ISHIFT dir=in}
L 4 -100 200 -80 200 {}
T {ISHIFT} -75 195 0 0 0.15 0.15 {}
T {@symname} -40 -45 0 0 0.25 0.25 {}
T {@name} -80 245 0 0 0.2 0.2 {}
