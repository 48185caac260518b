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
==============================================} 0 -890 0 0 0.4 0.4 {}
N 0 -700 1400 -700 {lab=VDD}
N 220 -240 1400 -240 {lab=VSS}
N 780 -120 1120 -120 {lab=VDD}
N 0 320 880 320 {lab=VSS}
N 0 -470 140 -470 {lab=SEL}
N 100 -470 100 -180 {lab=SEL}
N 100 -180 700 -180 {lab=SEL}
N 140 -600 140 -340 {lab=SEL}
N 140 -600 180 -600 {lab=SEL}
N 140 -340 180 -340 {lab=SEL}
N 220 -700 220 -630 {lab=VDD}
N 220 -600 320 -600 {lab=VDD}
N 320 -600 320 -700 {lab=VDD}
N 220 -570 220 -370 {lab=SELB}
N 220 -310 220 -240 {lab=VSS}
N 220 -340 320 -340 {lab=VSS}
N 320 -340 320 -240 {lab=VSS}
N 220 -420 380 -420 {lab=SELB}
N 380 -600 380 -340 {lab=SELB}
N 380 -600 420 -600 {lab=SELB}
N 380 -340 420 -340 {lab=SELB}
N 460 -700 460 -630 {lab=VDD}
N 460 -600 560 -600 {lab=VDD}
N 560 -600 560 -700 {lab=VDD}
N 460 -570 460 -370 {lab=SELD}
N 460 -310 460 -240 {lab=VSS}
N 460 -340 560 -340 {lab=VSS}
N 560 -340 560 -240 {lab=VSS}
N 460 -420 660 -420 {lab=SELD}
N 660 -500 660 240 {lab=SELD}
N 660 -500 740 -500 {lab=SELD}
N 660 -150 940 -150 {lab=SELD}
N 940 -340 940 -20 {lab=SELD}
N 940 -340 980 -340 {lab=SELD}
N 940 -20 980 -20 {lab=SELD}
N 660 240 740 240 {lab=SELD}
N 700 -600 700 140 {lab=SEL}
N 700 -600 740 -600 {lab=SEL}
N 700 -340 740 -340 {lab=SEL}
N 700 -20 740 -20 {lab=SEL}
N 700 140 740 140 {lab=SEL}
N 780 -700 780 -630 {lab=VDD}
N 780 -600 880 -600 {lab=VDD}
N 780 -500 880 -500 {lab=VDD}
N 880 -500 880 -700 {lab=VDD}
N 780 -570 780 -530 {lab=NORP}
N 780 -470 780 -370 {lab=NOR}
N 780 -420 1220 -420 {lab=NOR}
N 1020 -370 1020 -420 {lab=NOR}
N 780 -310 780 -240 {lab=VSS}
N 780 -340 880 -340 {lab=VSS}
N 880 -340 880 -240 {lab=VSS}
N 1020 -310 1020 -240 {lab=VSS}
N 1020 -340 1120 -340 {lab=VSS}
N 1120 -340 1120 -240 {lab=VSS}
N 1300 -700 1300 -630 {lab=VDD}
N 1300 -600 1400 -600 {lab=VDD}
N 1400 -600 1400 -700 {lab=VDD}
N 1220 -600 1220 -340 {lab=NOR}
N 1220 -600 1260 -600 {lab=NOR}
N 1220 -340 1260 -340 {lab=NOR}
N 1300 -570 1300 -370 {lab=GS}
N 1300 -310 1300 -240 {lab=VSS}
N 1300 -340 1400 -340 {lab=VSS}
N 1400 -340 1400 -240 {lab=VSS}
N 1300 -420 1500 -420 {lab=GS}
N 1500 -420 1540 -420 {lab=GS}
N 780 -120 780 -50 {lab=VDD}
N 780 -20 880 -20 {lab=VDD}
N 880 -20 880 -120 {lab=VDD}
N 1020 -120 1020 -50 {lab=VDD}
N 1020 -20 1120 -20 {lab=VDD}
N 1120 -20 1120 -120 {lab=VDD}
N 780 10 780 110 {lab=GR}
N 1020 10 1020 60 {lab=GR}
N 780 60 1500 60 {lab=GR}
N 1500 60 1540 60 {lab=GR}
N 780 170 780 210 {lab=NANDN}
N 780 270 780 320 {lab=VSS}
N 780 140 880 140 {lab=VSS}
N 780 240 880 240 {lab=VSS}
N 880 140 880 320 {lab=VSS}
N 1580 -450 1580 -520 {lab=SCAN}
N 1580 -520 1800 -520 {lab=SCAN}
N 1580 -420 1660 -420 {lab=VSS}
N 1580 -390 1580 30 {lab=PIX}
N 1580 -180 1800 -180 {lab=PIX}
N 1580 60 1660 60 {lab=VSS}
N 1580 90 1580 160 {lab=REFLINE}
N 1580 160 1800 160 {lab=REFLINE}
C {devices/iopin.sym} 0 -700 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 320 0 1 {name=p3 lab=VSS}
C {devices/iopin.sym} 1800 -520 0 0 {name=p5 lab=SCAN}
C {devices/iopin.sym} 1800 160 0 0 {name=p7 lab=REFLINE}
C {devices/iopin.sym} 1800 -180 0 0 {name=p9 lab=PIX}
C {devices/ipin.sym} 0 -470 0 0 {name=p11 lab=SEL}
C {devices/lab_pin.sym} 1400 -240 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 -120 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 -420 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 60 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 360 -420 0 0 {name=l10 sig_type=std_logic lab=SELB}
C {devices/lab_wire.sym} 640 -420 0 0 {name=l12 sig_type=std_logic lab=SELD}
C {devices/lab_pin.sym} 780 -550 0 1 {name=l14 sig_type=std_logic lab=NORP}
C {devices/lab_wire.sym} 1180 -420 0 0 {name=l16 sig_type=std_logic lab=NOR}
C {devices/lab_wire.sym} 1480 -420 0 0 {name=l18 sig_type=std_logic lab=GS}
C {devices/lab_wire.sym} 1480 60 0 0 {name=l20 sig_type=std_logic lab=GR}
C {devices/lab_pin.sym} 780 190 0 1 {name=l22 sig_type=std_logic lab=NANDN}
T {delay pair} 160 -790 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=MDP1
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
T {L 2 um sets the
overlap, 2 to 5 ns} 180 -760 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 -340 0 0 {name=MDN1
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
T {L 2 um sets the
overlap, 2 to 5 ns} 180 -230 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 440 -600 0 0 {name=MDP2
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
T {L 2 um sets the
overlap, 2 to 5 ns} 420 -760 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 440 -340 0 0 {name=MDN2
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
T {L 2 um sets the
overlap, 2 to 5 ns} 420 -230 0 0 0.2 0.2 {layer=4}
T {scan gate, SEL or SELD} 740 -790 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 -600 0 0 {name=MOP1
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
C {sky130_fd_pr/pfet_01v8.sym} 760 -500 0 0 {name=MOP2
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
T {series pair, W 1 um to
offset the series pull-up} 900 -580 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 760 -340 0 0 {name=MON1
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
T {minimum, drives
one inverter} 730 -230 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -340 0 0 {name=MON2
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
T {minimum, drives
one inverter} 1000 -230 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -600 0 0 {name=MSP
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
T {W 1 um, drives the
scan switch gate} 1240 -760 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -340 0 0 {name=MSN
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
T {minimum, the scan switch
may open late} 1240 -230 0 0 0.2 0.2 {layer=4}
T {reference gate,
not (SEL and SELD)} 300 -70 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 -20 0 0 {name=MAP1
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
C {sky130_fd_pr/pfet_01v8.sym} 1000 -20 0 0 {name=MAP2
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
T {W 0.84 um each, drives
the reference switch gate} 1160 -40 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 760 140 0 0 {name=MAN1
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
C {sky130_fd_pr/nfet_01v8.sym} 760 240 0 0 {name=MAN2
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
T {series pair, twice
minimum W} 900 175 0 0 0.2 0.2 {layer=4}
T {switches} 1540 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -420 0 0 {name=MSW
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
T {W 4 um, 5 uA with a few mV
of drop, small charge on SCAN} 1600 -500 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1560 60 2 1 {name=MRW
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
T {as the scan switch, so the
pixel sees the same drop on both lines} 1600 190 0 0 0.2 0.2 {layer=4}
T {The scan gate is SEL or SELD and the reference gate is not (SEL and SELD).
The scan switch closes before the reference switch opens on a rising select,
and the other way round on a falling one, so the pixel never floats.} 0 160 0 0 0.3 0.3 {}
