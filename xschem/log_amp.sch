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
==============================================} -40 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/lab_pin.sym} -300 0 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p3 lab=VSS}
C {devices/lab_pin.sym} -300 40 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -300 80 0 0 {name=p5 lab=VREF}
C {devices/lab_pin.sym} -300 80 0 1 {name=l6 sig_type=std_logic lab=VREF}
C {devices/iopin.sym} -300 120 0 0 {name=p7 lab=SCAN}
C {devices/lab_pin.sym} -300 120 0 1 {name=l8 sig_type=std_logic lab=SCAN}
C {devices/iopin.sym} -300 160 0 0 {name=p9 lab=VLOG}
C {devices/lab_pin.sym} -300 160 0 1 {name=l10 sig_type=std_logic lab=VLOG}
C {devices/iopin.sym} -300 200 0 0 {name=p11 lab=OTAOUT}
C {devices/lab_pin.sym} -300 200 0 1 {name=l12 sig_type=std_logic lab=OTAOUT}
C {devices/iopin.sym} -300 240 0 0 {name=p13 lab=IAMP}
C {devices/lab_pin.sym} -300 240 0 1 {name=l14 sig_type=std_logic lab=IAMP}
T {bias and tail} 100 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MB
W=4
L=1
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
C {devices/lab_pin.sym} 80 0 0 0 {name=l15 sig_type=std_logic lab=IAMP}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 30 0 1 {name=l17 sig_type=std_logic lab=IAMP}
C {devices/lab_pin.sym} 120 0 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {diode for the bias sink,
W/L 4 for a short Vsd} 190 -20 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 100 120 0 0 {name=MT
W=4
L=1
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
C {devices/lab_pin.sym} 80 120 0 0 {name=l19 sig_type=std_logic lab=IAMP}
C {devices/lab_pin.sym} 120 90 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 150 0 1 {name=l21 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 120 120 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {1:1 tail copy} 190 100 0 0 0.2 0.2 {layer=4}
T {input pair} 100 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 320 0 0 {name=MIN
W=40
L=0.35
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
C {devices/lab_pin.sym} 80 320 0 0 {name=l23 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 120 290 0 1 {name=l24 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 120 350 0 1 {name=l25 sig_type=std_logic lab=DIODE}
C {devices/lab_pin.sym} 120 320 0 1 {name=l26 sig_type=std_logic lab=TAIL}
T {W/L 114 keeps the tail
0.12 V below VDD at ss_cold} 190 300 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 500 320 0 0 {name=MIP
W=40
L=0.35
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
C {devices/lab_pin.sym} 480 320 0 0 {name=l27 sig_type=std_logic lab=SCAN}
C {devices/lab_pin.sym} 520 290 0 1 {name=l28 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 520 350 0 1 {name=l29 sig_type=std_logic lab=OTAOUT}
C {devices/lab_pin.sym} 520 320 0 1 {name=l30 sig_type=std_logic lab=TAIL}
T {matches the VREF side} 590 300 0 0 0.2 0.2 {layer=4}
T {mirror load} 100 430 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 520 0 0 {name=MLD
W=1
L=0.5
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
C {devices/lab_pin.sym} 80 520 0 0 {name=l31 sig_type=std_logic lab=DIODE}
C {devices/lab_pin.sym} 120 490 0 1 {name=l32 sig_type=std_logic lab=DIODE}
C {devices/lab_pin.sym} 120 550 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 520 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {weak inversion, so OTAOUT
reaches 0.1 V. Short L for
a high mirror pole} 190 500 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 500 520 0 0 {name=MLO
W=1
L=0.5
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
C {devices/lab_pin.sym} 480 520 0 0 {name=l35 sig_type=std_logic lab=DIODE}
C {devices/lab_pin.sym} 520 490 0 1 {name=l36 sig_type=std_logic lab=OTAOUT}
C {devices/lab_pin.sym} 520 550 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 520 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {matches the diode} 590 500 0 0 0.2 0.2 {layer=4}
T {feedback} 900 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MFB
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
C {devices/lab_pin.sym} 880 0 0 0 {name=l39 sig_type=std_logic lab=VLOG}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l40 sig_type=std_logic lab=SCAN}
C {devices/lab_pin.sym} 920 30 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l42 sig_type=std_logic lab=SCAN}
T {own n-well on SCAN. W/L 1000
keeps 5 uA in weak inversion
(log conformity). LVT keeps VLOG
above the OTA output floor} 990 -20 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 200 0 0 {name=CFF model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 170 0 1 {name=l43 sig_type=std_logic lab=SCAN}
C {devices/lab_pin.sym} 900 230 0 1 {name=l44 sig_type=std_logic lab=VLOG}
T {top plate on SCAN. The feedback
gate carries most of C_FF; this
plate sets the rest} 960 190 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 700 0 0 {name=CC model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 670 0 1 {name=l45 sig_type=std_logic lab=OTAOUT}
C {devices/lab_pin.sym} 500 730 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {slows the OTA for margin at
5 uA, where SCAN is stiff and
C_FF loads OTAOUT} 560 690 0 0 0.2 0.2 {layer=4}
