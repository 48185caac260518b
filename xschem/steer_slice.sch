v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {==============================================
steer_slice.sch
Make-before-break switch pair of one position
==============================================} -40 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/lab_pin.sym} -300 0 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p3 lab=VSS}
C {devices/lab_pin.sym} -300 40 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -300 80 0 0 {name=p5 lab=SCAN}
C {devices/lab_pin.sym} -300 80 0 1 {name=l6 sig_type=std_logic lab=SCAN}
C {devices/iopin.sym} -300 120 0 0 {name=p7 lab=REFLINE}
C {devices/lab_pin.sym} -300 120 0 1 {name=l8 sig_type=std_logic lab=REFLINE}
C {devices/iopin.sym} -300 160 0 0 {name=p9 lab=PIX}
C {devices/lab_pin.sym} -300 160 0 1 {name=l10 sig_type=std_logic lab=PIX}
C {devices/ipin.sym} -300 200 0 0 {name=p11 lab=SEL}
C {devices/lab_pin.sym} -300 200 0 1 {name=l12 sig_type=std_logic lab=SEL}
T {delay pair} 160 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MDP1
W=0.42
L=2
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
C {devices/lab_pin.sym} 180 0 0 0 {name=l13 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 30 0 1 {name=l15 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 220 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {L 2 um sets the
overlap, 2 to 5 ns} 290 -20 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MDN1
W=0.42
L=2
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
C {devices/lab_pin.sym} 180 100 0 0 {name=l17 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 220 70 0 1 {name=l18 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 220 130 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 100 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {L 2 um sets the
overlap, 2 to 5 ns} 290 80 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 200 220 0 0 {name=MDP2
W=0.42
L=2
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
C {devices/lab_pin.sym} 180 220 0 0 {name=l21 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 220 190 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 250 0 1 {name=l23 sig_type=std_logic lab=SELD}
C {devices/lab_pin.sym} 220 220 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {L 2 um sets the
overlap, 2 to 5 ns} 290 200 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=MDN2
W=0.42
L=2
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
C {devices/lab_pin.sym} 180 320 0 0 {name=l25 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 220 290 0 1 {name=l26 sig_type=std_logic lab=SELD}
C {devices/lab_pin.sym} 220 350 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 320 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {L 2 um sets the
overlap, 2 to 5 ns} 290 300 0 0 0.2 0.2 {layer=4}
T {scan gate, SEL or SELD} 160 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 460 0 0 {name=MOP1
W=1
L=0.15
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
C {devices/lab_pin.sym} 180 460 0 0 {name=l29 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 220 430 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 490 0 1 {name=l31 sig_type=std_logic lab=NORP}
C {devices/lab_pin.sym} 220 460 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {series pair, W 1 um to
offset the series pull-up} 290 440 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 200 560 0 0 {name=MOP2
W=1
L=0.15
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
C {devices/lab_pin.sym} 180 560 0 0 {name=l33 sig_type=std_logic lab=SELD}
C {devices/lab_pin.sym} 220 530 0 1 {name=l34 sig_type=std_logic lab=NORP}
C {devices/lab_pin.sym} 220 590 0 1 {name=l35 sig_type=std_logic lab=NOR}
C {devices/lab_pin.sym} 220 560 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {series pair, W 1 um to
offset the series pull-up} 290 540 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 660 0 0 {name=MON1
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 180 660 0 0 {name=l37 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 220 630 0 1 {name=l38 sig_type=std_logic lab=NOR}
C {devices/lab_pin.sym} 220 690 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 660 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {minimum, drives
one inverter} 290 640 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 760 0 0 {name=MON2
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 180 760 0 0 {name=l41 sig_type=std_logic lab=SELD}
C {devices/lab_pin.sym} 220 730 0 1 {name=l42 sig_type=std_logic lab=NOR}
C {devices/lab_pin.sym} 220 790 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 760 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {minimum, drives
one inverter} 290 740 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 200 880 0 0 {name=MSP
W=1
L=0.15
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
C {devices/lab_pin.sym} 180 880 0 0 {name=l45 sig_type=std_logic lab=NOR}
C {devices/lab_pin.sym} 220 850 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 910 0 1 {name=l47 sig_type=std_logic lab=GS}
C {devices/lab_pin.sym} 220 880 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {W 1 um, drives the
scan switch gate} 290 860 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 980 0 0 {name=MSN
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 180 980 0 0 {name=l49 sig_type=std_logic lab=NOR}
C {devices/lab_pin.sym} 220 950 0 1 {name=l50 sig_type=std_logic lab=GS}
C {devices/lab_pin.sym} 220 1010 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 980 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {minimum, the scan switch
may open late} 290 960 0 0 0.2 0.2 {layer=4}
T {reference gate, not (SEL and SELD)} 160 1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1100 0 0 {name=MAP1
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 180 1100 0 0 {name=l53 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1130 0 1 {name=l55 sig_type=std_logic lab=GR}
C {devices/lab_pin.sym} 220 1100 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {W 0.84 um, drives the
reference switch gate} 290 1080 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=MAP2
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 180 1200 0 0 {name=l57 sig_type=std_logic lab=SELD}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l59 sig_type=std_logic lab=GR}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {W 0.84 um, drives the
reference switch gate} 290 1180 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=MAN1
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 180 1300 0 0 {name=l61 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 220 1270 0 1 {name=l62 sig_type=std_logic lab=GR}
C {devices/lab_pin.sym} 220 1330 0 1 {name=l63 sig_type=std_logic lab=NANDN}
C {devices/lab_pin.sym} 220 1300 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {series pair, twice
minimum W} 290 1280 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=MAN2
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 180 1400 0 0 {name=l65 sig_type=std_logic lab=SELD}
C {devices/lab_pin.sym} 220 1370 0 1 {name=l66 sig_type=std_logic lab=NANDN}
C {devices/lab_pin.sym} 220 1430 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1400 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {series pair, twice
minimum W} 290 1380 0 0 0.2 0.2 {layer=4}
T {switches} 160 1480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1540 0 0 {name=MSW
W=4
L=0.15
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
C {devices/lab_pin.sym} 180 1540 0 0 {name=l69 sig_type=std_logic lab=GS}
C {devices/lab_pin.sym} 220 1510 0 1 {name=l70 sig_type=std_logic lab=SCAN}
C {devices/lab_pin.sym} 220 1570 0 1 {name=l71 sig_type=std_logic lab=PIX}
C {devices/lab_pin.sym} 220 1540 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {W 4 um, 5 uA with a few mV
of drop, small charge on SCAN} 290 1520 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 1660 0 0 {name=MRW
W=4
L=0.15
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
C {devices/lab_pin.sym} 180 1660 0 0 {name=l73 sig_type=std_logic lab=GR}
C {devices/lab_pin.sym} 220 1630 0 1 {name=l74 sig_type=std_logic lab=REFLINE}
C {devices/lab_pin.sym} 220 1690 0 1 {name=l75 sig_type=std_logic lab=PIX}
C {devices/lab_pin.sym} 220 1660 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {as the scan switch, so the
pixel sees the same drop on both lines} 290 1640 0 0 0.2 0.2 {layer=4}
T {The scan gate is SEL or SELD and the reference gate is not (SEL and SELD).
The scan switch closes before the reference switch opens on a rising select,
and the other way round on a falling one, so the pixel never floats.} -300 1820 0 0 0.3 0.3 {}
