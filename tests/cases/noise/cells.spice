* ==============================================================================
* cells.spice
* Amplifier with a mirror in two fingers
* ==============================================================================

.subckt amp VDD VSS REF OUT
X1 VSS GATE OUT VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58
+ w=0.5 l=0.5
X2 OUT GATE VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.5
X3 GATE GATE VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.5
XM4 OUT REF VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
XR1 OUT MID VSS sky130_fd_pr__res_high_po W=1.41 L=10.35 mult=1 m=1
.ends
