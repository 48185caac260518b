v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {==============================================
log_amp.sch
Logarithmic sense amplifier at virtual ground
==============================================} 40 -620 0 0 0.4 0.4 {}
N 40 -400 1160 -400 {lab=VDD}
N 40 420 1560 420 {lab=VSS}
N 60 -270 160 -270 {lab=IAMP}
N 120 -330 120 -270 {lab=IAMP}
N 160 -300 160 -270 {lab=IAMP}
N 160 -270 340 -270 {lab=IAMP}
N 340 -270 340 -330 {lab=IAMP}
N 340 -330 360 -330 {lab=IAMP}
N 160 -400 160 -360 {lab=VDD}
N 160 -330 280 -330 {lab=VDD}
N 280 -330 280 -400 {lab=VDD}
N 400 -400 400 -360 {lab=VDD}
N 400 -330 520 -330 {lab=VDD}
N 520 -330 520 -400 {lab=VDD}
N 400 -300 400 -220 {lab=TAIL}
N 160 -220 640 -220 {lab=TAIL}
N 160 -220 160 -170 {lab=TAIL}
N 640 -220 640 -170 {lab=TAIL}
N 60 -140 120 -140 {lab=VREF}
N 680 -140 720 -140 {lab=SCAN}
N 160 -140 280 -140 {lab=VDD}
N 640 -140 520 -140 {lab=VDD}
N 160 -110 160 130 {lab=X}
N 640 -110 640 130 {lab=Y}
N 160 -20 280 -20 {lab=X}
N 280 -20 280 10 {lab=X}
N 640 -20 520 -20 {lab=Y}
N 520 -20 520 10 {lab=Y}
N 280 70 280 100 {lab=CM}
N 520 70 520 100 {lab=CM}
N 280 100 520 100 {lab=CM}
N 400 100 400 160 {lab=CM}
N 200 160 600 160 {lab=CM}
N 160 190 160 420 {lab=VSS}
N 640 190 640 420 {lab=VSS}
N 160 160 60 160 {lab=VSS}
N 60 160 60 420 {lab=VSS}
N 640 160 760 160 {lab=VSS}
N 760 160 760 420 {lab=VSS}
N 640 60 800 60 {lab=Y}
N 800 60 800 240 {lab=Y}
N 800 240 820 240 {lab=Y}
N 860 270 860 420 {lab=VSS}
N 860 240 920 240 {lab=VSS}
N 860 -400 860 -360 {lab=VDD}
N 860 -330 760 -330 {lab=VDD}
N 760 -330 760 -400 {lab=VDD}
N 860 -300 860 210 {lab=P}
N 900 -330 900 -270 {lab=P}
N 900 -270 860 -270 {lab=P}
N 900 -330 1020 -330 {lab=P}
N 1060 -400 1060 -360 {lab=VDD}
N 1060 -330 1160 -330 {lab=VDD}
N 1160 -330 1160 -400 {lab=VDD}
N 1060 -300 1060 210 {lab=OTAOUT}
N 160 -60 1000 -60 {lab=X}
N 1000 -60 1000 240 {lab=X}
N 1000 240 1020 240 {lab=X}
N 1060 270 1060 420 {lab=VSS}
N 1060 240 1160 240 {lab=VSS}
N 1060 -20 1240 -20 {lab=OTAOUT}
N 1200 -20 1200 70 {lab=OTAOUT}
N 1200 130 1200 420 {lab=VSS}
N 1280 -200 1660 -200 {lab=SCAN}
N 1560 -200 1560 -130 {lab=SCAN}
N 1560 -100 1660 -100 {lab=SCAN}
N 1660 -100 1660 -200 {lab=SCAN}
N 1340 -200 1340 -180 {lab=SCAN}
N 1340 -120 1340 -100 {lab=VLOG}
N 1280 -100 1520 -100 {lab=VLOG}
N 1560 -70 1560 420 {lab=VSS}
C {devices/iopin.sym} 40 -400 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 420 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 60 -270 0 1 {name=p3 lab=IAMP}
C {devices/iopin.sym} 60 -140 0 1 {name=p4 lab=VREF}
C {devices/lab_pin.sym} 720 -140 0 1 {name=l5 sig_type=std_logic lab=SCAN}
C {devices/lab_pin.sym} 280 -140 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -140 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} 1240 -20 0 0 {name=p8 lab=OTAOUT}
C {devices/iopin.sym} 1280 -200 0 1 {name=p9 lab=SCAN}
C {devices/iopin.sym} 1280 -100 0 1 {name=p10 lab=VLOG}
T {bias and tail} 100 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 140 -330 0 0 {name=MB
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {diode for the bias sink,
long for low noise} 180 -470 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 380 -330 0 0 {name=MT
W=14
L=4
nf=7
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {1:7 tail copy,
3.1 uA at tt} 420 -470 0 0 0.2 0.2 {layer=4}
T {input pair} 420 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 -140 0 0 {name=MIN
W=28
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -140 0 1 {name=MIP
W=28
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {42 um2 each, weak inversion.
Well on VDD lifts TAIL above
CM at ff_hot} 300 -200 0 0 0.2 0.2 {layer=4}
T {loads and common-mode resistors} 180 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 280 40 0 0 {name=RX
W=0.35
L=180
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 520 40 0 1 {name=RY
W=0.35
L=180
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 260 40 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 40 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 240 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 240 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {164 kohm, X and Y swing
0.25 V at full switching} 300 -10 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 180 160 0 1 {name=MLX
W=0.84
L=6.86
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 620 160 0 0 {name=MLY
W=0.84
L=6.86
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {strong inversion, gm 0.31 of
the pair's, 5.8 um2} 300 200 0 0 0.2 0.2 {layer=4}
T {output} 820 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -330 0 1 {name=MPD
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -330 0 0 {name=MPO
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {1:1 mirror, short for a
pole at P far above crossover} 900 -470 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 840 240 0 0 {name=MOY
W=0.84
L=2.29
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1040 240 0 0 {name=MOX
W=0.84
L=2.29
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {3:1 copy of MLY, short
for a high Y pole} 870 300 0 0 0.2 0.2 {layer=4}
T {3:1 copy of MLX, sinks
when SCAN rises} 1070 300 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 100 0 0 {name=CC model=cap_mim_m3_1 W=21.5 L=21.5 MF=4 spiceprefix=X}
T {3.7 pF holds the 5 uA crossover
near 4.3 MHz and keeps VLOG from
following SCAN on an edge. Four
21.5 um units, as the kit's MIM
cell stops at 30 um} 1220 150 0 0 0.2 0.2 {layer=4}
T {feedback} 1300 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 -150 0 0 {name=CFF model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
T {top plate on SCAN, the feedback
gate carries most of C_FF} 1360 -290 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 -100 0 0 {name=MFB
W=350
L=0.35
nf=50
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {own n-well on SCAN, W/L 1000
keeps 5 uA in weak inversion} 1380 40 0 0 0.2 0.2 {layer=4}
