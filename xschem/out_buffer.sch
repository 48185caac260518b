v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================
out_buffer.sch
Output buffer with trimmed level shift
==================================================} -1400 -1060 0 0 0.3 0.3 {}
C {devices/iopin.sym} -1380 -820 0 1 {name=p0 lab=VDD}
C {devices/iopin.sym} -1380 -780 0 1 {name=p1 lab=VSS}
C {devices/iopin.sym} -1380 -740 0 1 {name=p2 lab=VIN}
C {devices/iopin.sym} -1380 -700 0 1 {name=p3 lab=VOUT}
C {devices/iopin.sym} -1380 -660 0 1 {name=p4 lab=TAP}
C {devices/iopin.sym} -1380 -620 0 1 {name=p5 lab=VFB}
C {devices/iopin.sym} -1380 -580 0 1 {name=p6 lab=TRIM0}
C {devices/iopin.sym} -1380 -540 0 1 {name=p7 lab=TRIM1}
C {devices/iopin.sym} -1380 -500 0 1 {name=p8 lab=TRIM2}
C {devices/iopin.sym} -1380 -460 0 1 {name=p9 lab=TRIM3}
C {devices/iopin.sym} -1380 -420 0 1 {name=p10 lab=TRIM4}
C {devices/iopin.sym} -1380 -380 0 1 {name=p11 lab=IBUF}
C {devices/iopin.sym} -1380 -340 0 1 {name=p12 lab=ISHIFT}
T {Bias mirrors} -1000 -880 0 0 0.3 0.3 {}
T {Bias filters} -1300 -880 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -1150 -700 0 0 {name=RBUF
W=0.35
L=850
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -1170 -700 0 0 {name=l400 lab=VSS}
T {0.85 Mohm with CBUF and
the gates: corner 63 to 76 kHz} -1300 -820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1260 -620 0 1 {name=CBUF
W=15
L=20
nf=1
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
C {devices/lab_pin.sym} -1280 -650 0 0 {name=l401 lab=VDD}
C {devices/lab_pin.sym} -1280 -620 0 0 {name=l402 lab=VDD}
C {devices/lab_pin.sym} -1280 -590 0 0 {name=l403 lab=VDD}
T {MOS capacitor to VDD, 2 pF,
so the pfet gates follow VDD} -1300 -575 0 0 0.15 0.15 {}
N -1020 -760 -1150 -760 {lab=IBUF}
N -1150 -760 -1150 -730 {lab=IBUF}
N -1150 -670 -1150 -400 {lab=ibuf_filtered}
N -1240 -620 -1150 -620 {lab=ibuf_filtered}
N -1150 -560 -1020 -560 {lab=ibuf_filtered}
N -1150 -400 -1020 -400 {lab=ibuf_filtered}
C {sky130_fd_pr/res_high_po.sym} -1150 -140 0 0 {name=RSHIFT
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -1170 -140 0 0 {name=l404 lab=VSS}
T {0.2 Mohm with CSHIFT and
the gates: corner 54 to 67 kHz} -1300 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1260 -70 0 1 {name=CSHIFT
W=80
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -1280 -100 0 0 {name=l405 lab=VSS}
C {devices/lab_pin.sym} -1280 -70 0 0 {name=l406 lab=VSS}
C {devices/lab_pin.sym} -1280 -40 0 0 {name=l407 lab=VSS}
T {MOS capacitor to VSS, 10 pF:
its kT/C sets the shift noise,
low threshold, so it is inverted
at the 0.47 V of the sink's gate} -1300 -25 0 0 0.15 0.15 {}
N -1020 -200 -1150 -200 {lab=ISHIFT}
N -1150 -200 -1150 -170 {lab=ISHIFT}
N -1150 -110 -1150 -40 {lab=shift_filtered}
N -1240 -70 -1150 -70 {lab=shift_filtered}
N -1150 -40 -1020 -40 {lab=shift_filtered}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -760 0 0 {name=MBIAS
W=8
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
C {devices/lab_pin.sym} -980 -790 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} -980 -730 0 1 {name=l24 lab=IBUF}
C {devices/lab_pin.sym} -1020 -760 0 0 {name=l25 lab=IBUF}
C {devices/lab_pin.sym} -980 -760 0 1 {name=l26 lab=VDD}
T {IBUF diode, one unit at 1 uA.
W/L 8 keeps the tail saturated
near 0.2 V at ss -20 C and 1.62 V.} -890 -780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -560 0 0 {name=MTAIL[2:0]
W=8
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
C {devices/lab_pin.sym} -980 -590 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} -980 -530 0 1 {name=l30 lab=tail}
C {devices/lab_pin.sym} -980 -560 0 1 {name=l32 lab=VDD}
T {Three units, 3 uA tail, gate on the filtered line.} -890 -580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -400 0 0 {name=MLOAD[11:0]
W=8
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
C {devices/lab_pin.sym} -980 -430 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} -980 -370 0 1 {name=l36 lab=VOUT}
C {devices/lab_pin.sym} -980 -400 0 1 {name=l38 lab=VDD}
T {Twelve units, 12 uA second stage.
4 uA of it leaves through the string.
Gate on the filtered line.} -890 -420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -200 0 0 {name=MSHIFT
W=10
L=4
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
C {devices/lab_pin.sym} -980 -230 0 1 {name=l41 lab=ISHIFT}
C {devices/lab_pin.sym} -980 -170 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} -1020 -200 0 0 {name=l43 lab=ISHIFT}
C {devices/lab_pin.sym} -980 -200 0 1 {name=l44 lab=VSS}
T {ISHIFT diode, W/L 2.5 as
each sink unit.} -890 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -40 0 0 {name=MSINK[3:0]
W=10
L=4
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
C {devices/lab_pin.sym} -980 -70 0 1 {name=l47 lab=sink}
C {devices/lab_pin.sym} -980 -10 0 1 {name=l48 lab=VSS}
C {devices/lab_pin.sym} -980 -40 0 1 {name=l50 lab=VSS}
T {Four units, 4 uA shift sink, gate filtered.
The drain swings with VOUT and kicks the
filtered gate through its overlap, which
recovers with the filter's 3 us, so W is
kept at 10 um. Saturates near 0.1 V.} -890 -60 0 0 0.15 0.15 {}
T {First stage} -500 -880 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -760 0 0 {name=MINP
W=20
L=1
nf=1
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
C {devices/lab_pin.sym} -480 -790 0 1 {name=l54 lab=tail}
C {devices/lab_pin.sym} -480 -730 0 1 {name=l55 lab=stage1}
C {devices/lab_pin.sym} -520 -760 0 0 {name=l56 lab=VIN}
C {devices/lab_pin.sym} -480 -760 0 1 {name=l57 lab=VDD}
T {Low threshold, W/L 20: 0.26 V on the tail
with VLOG at 1.03 V (ff, 1.62 V, 85 C).
Well on VDD, so body effect lifts Vsg at low
VLOG and the drain stays 0.2 V above the
strong-inversion mirror (ss, -20 C, 5 uA).} -390 -780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -600 0 0 {name=MINM
W=20
L=1
nf=1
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
C {devices/lab_pin.sym} -480 -630 0 1 {name=l60 lab=tail}
C {devices/lab_pin.sym} -480 -570 0 1 {name=l61 lab=mirror}
C {devices/lab_pin.sym} -520 -600 0 0 {name=l62 lab=VFB}
C {devices/lab_pin.sym} -480 -600 0 1 {name=l63 lab=VDD}
T {Matched to MINP, same well.} -390 -620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 -440 0 0 {name=MMIRD
W=1.2
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -480 -470 0 1 {name=l66 lab=mirror}
C {devices/lab_pin.sym} -480 -410 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} -520 -440 0 0 {name=l68 lab=mirror}
C {devices/lab_pin.sym} -480 -440 0 1 {name=l69 lab=VSS}
T {Mirror diode, 14 um2, strong inversion:
gm a third of the pair's at tt, pole near
3x the buffer's crossover. Low threshold
keeps it under the pair's drain.} -390 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 -300 0 0 {name=MMIRO
W=1.2
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -480 -330 0 1 {name=l72 lab=stage1}
C {devices/lab_pin.sym} -480 -270 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} -520 -300 0 0 {name=l74 lab=mirror}
C {devices/lab_pin.sym} -480 -300 0 1 {name=l75 lab=VSS}
T {Mirror output,
matched to MMIRD.} -390 -320 0 0 0.15 0.15 {}
T {Second stage and compensation} -500 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -60 0 0 {name=MSECOND
W=40
L=1
nf=8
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
C {devices/lab_pin.sym} -480 -90 0 1 {name=l79 lab=VOUT}
C {devices/lab_pin.sym} -480 -30 0 1 {name=l80 lab=VSS}
C {devices/lab_pin.sym} -520 -60 0 0 {name=l81 lab=stage1}
C {devices/lab_pin.sym} -480 -60 0 1 {name=l82 lab=VSS}
T {8 uA. Weak inversion for
gm2 near seven times gm1.} -390 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -500 100 0 0 {name=RZERO[13:0]
W=1.41
L=10.35
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -500 70 0 1 {name=l85 lab=stage1,zero0,zero1,zero2,zero3,zero4,zero5,zero6,zero7,zero8,zero9,zero10,zero11,zero12}
C {devices/lab_pin.sym} -500 130 0 1 {name=l86 lab=zero0,zero1,zero2,zero3,zero4,zero5,zero6,zero7,zero8,zero9,zero10,zero11,zero12,compensation}
C {devices/lab_pin.sym} -520 100 0 0 {name=l87 lab=VSS}
T {Nulling resistor, 14 string units, 38 kOhm.
Well above 1/gm2, so the zero sits in the
left half plane below the output pole.} -410 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 240 0 0 {name=CMILLER
model=cap_mim_m3_1
W=34
L=34
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} -500 210 0 1 {name=l90 lab=compensation}
C {devices/lab_pin.sym} -500 270 0 1 {name=l91 lab=VOUT}
T {Miller capacitor, 2.3 pF, for a GBW
near 1.6 MHz into 3 pF. Sized with the
nulling resistor for 69 degrees at ff_hot.} -410 220 0 0 0.15 0.15 {}
T {Level-shift string} 0 -880 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 -760 0 0 {name=RHEAD[13:0]
W=1.41
L=10.35
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -790 0 1 {name=l95 lab=VOUT,head0,head1,head2,head3,head4,head5,head6,head7,head8,head9,head10,head11,head12}
C {devices/lab_pin.sym} 0 -730 0 1 {name=l96 lab=head0,head1,head2,head3,head4,head5,head6,head7,head8,head9,head10,head11,head12,tap[0]}
C {devices/lab_pin.sym} -20 -760 0 0 {name=l97 lab=VSS}
T {R0, 14 units from VOUT to tap 0.
This centres the trim range on the
untrimmed spread over corners.
To re-centre, change the count
and extend the head list on both pins.} 90 -780 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 -600 0 0 {name=RSTEP[30:0]
W=1.41
L=10.35
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -630 0 1 {name=l100 lab=tap[0:30]}
C {devices/lab_pin.sym} 0 -570 0 1 {name=l101 lab=tap[1:31]}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l102 lab=VSS}
T {31 step units, 2.7 kOhm each, 9.3 mV
at the 3.5 uA string current. Every string
resistor is the same unit so ratios track.} 90 -620 0 0 0.15 0.15 {}
T {Trim complements} 0 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -320 0 0 {name=MINVP[4:0]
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
C {devices/lab_pin.sym} 20 -350 0 1 {name=l106 lab=VDD}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l107 lab=TRIM4_N,TRIM3_N,TRIM2_N,TRIM1_N,TRIM0_N}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l108 lab=TRIM4,TRIM3,TRIM2,TRIM1,TRIM0}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l109 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -180 0 0 {name=MINVN[4:0]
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
C {devices/lab_pin.sym} 20 -210 0 1 {name=l111 lab=TRIM4_N,TRIM3_N,TRIM2_N,TRIM1_N,TRIM0_N}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l112 lab=VSS}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l113 lab=TRIM4,TRIM3,TRIM2,TRIM1,TRIM0}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l114 lab=VSS}
T {Static inputs, minimum size.} 110 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -760 0 0 {name=MFORCE1EVENN[15:0]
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -790 0 1 {name=l117 lab=tap[0:30:2]}
C {devices/lab_pin.sym} 520 -730 0 1 {name=l118 lab=force1[0:15]}
C {devices/lab_pin.sym} 480 -760 0 0 {name=l119 lab=TRIM0_N}
C {devices/lab_pin.sym} 520 -760 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -620 0 0 {name=MFORCE1EVENP[15:0]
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
C {devices/lab_pin.sym} 520 -650 0 1 {name=l122 lab=force1[0:15]}
C {devices/lab_pin.sym} 520 -590 0 1 {name=l123 lab=tap[0:30:2]}
C {devices/lab_pin.sym} 480 -620 0 0 {name=l124 lab=TRIM0}
C {devices/lab_pin.sym} 520 -620 0 1 {name=l125 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 760 -760 0 0 {name=MFORCE1ODDN[15:0]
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -790 0 1 {name=l127 lab=tap[1:31:2]}
C {devices/lab_pin.sym} 780 -730 0 1 {name=l128 lab=force1[0:15]}
C {devices/lab_pin.sym} 740 -760 0 0 {name=l129 lab=TRIM0}
C {devices/lab_pin.sym} 780 -760 0 1 {name=l130 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 760 -620 0 0 {name=MFORCE1ODDP[15:0]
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
C {devices/lab_pin.sym} 780 -650 0 1 {name=l132 lab=force1[0:15]}
C {devices/lab_pin.sym} 780 -590 0 1 {name=l133 lab=tap[1:31:2]}
C {devices/lab_pin.sym} 740 -620 0 0 {name=l134 lab=TRIM0_N}
C {devices/lab_pin.sym} 780 -620 0 1 {name=l135 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -420 0 0 {name=MFORCE2EVENN[7:0]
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -450 0 1 {name=l137 lab=force1[0:14:2]}
C {devices/lab_pin.sym} 520 -390 0 1 {name=l138 lab=force2[0:7]}
C {devices/lab_pin.sym} 480 -420 0 0 {name=l139 lab=TRIM1_N}
C {devices/lab_pin.sym} 520 -420 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -280 0 0 {name=MFORCE2EVENP[7:0]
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
C {devices/lab_pin.sym} 520 -310 0 1 {name=l142 lab=force2[0:7]}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l143 lab=force1[0:14:2]}
C {devices/lab_pin.sym} 480 -280 0 0 {name=l144 lab=TRIM1}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l145 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 760 -420 0 0 {name=MFORCE2ODDN[7:0]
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -450 0 1 {name=l147 lab=force1[1:15:2]}
C {devices/lab_pin.sym} 780 -390 0 1 {name=l148 lab=force2[0:7]}
C {devices/lab_pin.sym} 740 -420 0 0 {name=l149 lab=TRIM1}
C {devices/lab_pin.sym} 780 -420 0 1 {name=l150 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 760 -280 0 0 {name=MFORCE2ODDP[7:0]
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
C {devices/lab_pin.sym} 780 -310 0 1 {name=l152 lab=force2[0:7]}
C {devices/lab_pin.sym} 780 -250 0 1 {name=l153 lab=force1[1:15:2]}
C {devices/lab_pin.sym} 740 -280 0 0 {name=l154 lab=TRIM1_N}
C {devices/lab_pin.sym} 780 -280 0 1 {name=l155 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -80 0 0 {name=MFORCE3EVENN[3:0]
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -110 0 1 {name=l157 lab=force2[0:6:2]}
C {devices/lab_pin.sym} 520 -50 0 1 {name=l158 lab=force3[0:3]}
C {devices/lab_pin.sym} 480 -80 0 0 {name=l159 lab=TRIM2_N}
C {devices/lab_pin.sym} 520 -80 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 60 0 0 {name=MFORCE3EVENP[3:0]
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
C {devices/lab_pin.sym} 520 30 0 1 {name=l162 lab=force3[0:3]}
C {devices/lab_pin.sym} 520 90 0 1 {name=l163 lab=force2[0:6:2]}
C {devices/lab_pin.sym} 480 60 0 0 {name=l164 lab=TRIM2}
C {devices/lab_pin.sym} 520 60 0 1 {name=l165 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 760 -80 0 0 {name=MFORCE3ODDN[3:0]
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -110 0 1 {name=l167 lab=force2[1:7:2]}
C {devices/lab_pin.sym} 780 -50 0 1 {name=l168 lab=force3[0:3]}
C {devices/lab_pin.sym} 740 -80 0 0 {name=l169 lab=TRIM2}
C {devices/lab_pin.sym} 780 -80 0 1 {name=l170 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 760 60 0 0 {name=MFORCE3ODDP[3:0]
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
C {devices/lab_pin.sym} 780 30 0 1 {name=l172 lab=force3[0:3]}
C {devices/lab_pin.sym} 780 90 0 1 {name=l173 lab=force2[1:7:2]}
C {devices/lab_pin.sym} 740 60 0 0 {name=l174 lab=TRIM2_N}
C {devices/lab_pin.sym} 780 60 0 1 {name=l175 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 260 0 0 {name=MFORCE4EVENN[1:0]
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 230 0 1 {name=l177 lab=force3[0:2:2]}
C {devices/lab_pin.sym} 520 290 0 1 {name=l178 lab=force4[0:1]}
C {devices/lab_pin.sym} 480 260 0 0 {name=l179 lab=TRIM3_N}
C {devices/lab_pin.sym} 520 260 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=MFORCE4EVENP[1:0]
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
C {devices/lab_pin.sym} 520 370 0 1 {name=l182 lab=force4[0:1]}
C {devices/lab_pin.sym} 520 430 0 1 {name=l183 lab=force3[0:2:2]}
C {devices/lab_pin.sym} 480 400 0 0 {name=l184 lab=TRIM3}
C {devices/lab_pin.sym} 520 400 0 1 {name=l185 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 760 260 0 0 {name=MFORCE4ODDN[1:0]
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 230 0 1 {name=l187 lab=force3[1:3:2]}
C {devices/lab_pin.sym} 780 290 0 1 {name=l188 lab=force4[0:1]}
C {devices/lab_pin.sym} 740 260 0 0 {name=l189 lab=TRIM3}
C {devices/lab_pin.sym} 780 260 0 1 {name=l190 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 760 400 0 0 {name=MFORCE4ODDP[1:0]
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
C {devices/lab_pin.sym} 780 370 0 1 {name=l192 lab=force4[0:1]}
C {devices/lab_pin.sym} 780 430 0 1 {name=l193 lab=force3[1:3:2]}
C {devices/lab_pin.sym} 740 400 0 0 {name=l194 lab=TRIM3_N}
C {devices/lab_pin.sym} 780 400 0 1 {name=l195 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=MFORCE5EVENN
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 570 0 1 {name=l197 lab=force4[0]}
C {devices/lab_pin.sym} 520 630 0 1 {name=l198 lab=sink}
C {devices/lab_pin.sym} 480 600 0 0 {name=l199 lab=TRIM4_N}
C {devices/lab_pin.sym} 520 600 0 1 {name=l200 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 740 0 0 {name=MFORCE5EVENP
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
C {devices/lab_pin.sym} 520 710 0 1 {name=l202 lab=sink}
C {devices/lab_pin.sym} 520 770 0 1 {name=l203 lab=force4[0]}
C {devices/lab_pin.sym} 480 740 0 0 {name=l204 lab=TRIM4}
C {devices/lab_pin.sym} 520 740 0 1 {name=l205 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 760 600 0 0 {name=MFORCE5ODDN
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 570 0 1 {name=l207 lab=force4[1]}
C {devices/lab_pin.sym} 780 630 0 1 {name=l208 lab=sink}
C {devices/lab_pin.sym} 740 600 0 0 {name=l209 lab=TRIM4}
C {devices/lab_pin.sym} 780 600 0 1 {name=l210 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 760 740 0 0 {name=MFORCE5ODDP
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
C {devices/lab_pin.sym} 780 710 0 1 {name=l212 lab=sink}
C {devices/lab_pin.sym} 780 770 0 1 {name=l213 lab=force4[1]}
C {devices/lab_pin.sym} 740 740 0 0 {name=l214 lab=TRIM4_N}
C {devices/lab_pin.sym} 780 740 0 1 {name=l215 lab=VDD}
T {Force tree} 500 -880 0 0 0.3 0.3 {}
T {Force tree switches: nfet 1 um, pfet 1 um. The tree carries the 4 uA shift current,
so five switches in series must drop under 40 mV with the tap at 0.19 V (ss, -20 C, 1.62 V).} 500 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -760 0 0 {name=MSENSE1EVENN[15:0]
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
C {devices/lab_pin.sym} 1220 -790 0 1 {name=l219 lab=tap[0:30:2]}
C {devices/lab_pin.sym} 1220 -730 0 1 {name=l220 lab=sense1[0:15]}
C {devices/lab_pin.sym} 1180 -760 0 0 {name=l221 lab=TRIM0_N}
C {devices/lab_pin.sym} 1220 -760 0 1 {name=l222 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -620 0 0 {name=MSENSE1EVENP[15:0]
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -650 0 1 {name=l224 lab=sense1[0:15]}
C {devices/lab_pin.sym} 1220 -590 0 1 {name=l225 lab=tap[0:30:2]}
C {devices/lab_pin.sym} 1180 -620 0 0 {name=l226 lab=TRIM0}
C {devices/lab_pin.sym} 1220 -620 0 1 {name=l227 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -760 0 0 {name=MSENSE1ODDN[15:0]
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
C {devices/lab_pin.sym} 1480 -790 0 1 {name=l229 lab=tap[1:31:2]}
C {devices/lab_pin.sym} 1480 -730 0 1 {name=l230 lab=sense1[0:15]}
C {devices/lab_pin.sym} 1440 -760 0 0 {name=l231 lab=TRIM0}
C {devices/lab_pin.sym} 1480 -760 0 1 {name=l232 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -620 0 0 {name=MSENSE1ODDP[15:0]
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 -650 0 1 {name=l234 lab=sense1[0:15]}
C {devices/lab_pin.sym} 1480 -590 0 1 {name=l235 lab=tap[1:31:2]}
C {devices/lab_pin.sym} 1440 -620 0 0 {name=l236 lab=TRIM0_N}
C {devices/lab_pin.sym} 1480 -620 0 1 {name=l237 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -420 0 0 {name=MSENSE2EVENN[7:0]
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
C {devices/lab_pin.sym} 1220 -450 0 1 {name=l239 lab=sense1[0:14:2]}
C {devices/lab_pin.sym} 1220 -390 0 1 {name=l240 lab=sense2[0:7]}
C {devices/lab_pin.sym} 1180 -420 0 0 {name=l241 lab=TRIM1_N}
C {devices/lab_pin.sym} 1220 -420 0 1 {name=l242 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -280 0 0 {name=MSENSE2EVENP[7:0]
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -310 0 1 {name=l244 lab=sense2[0:7]}
C {devices/lab_pin.sym} 1220 -250 0 1 {name=l245 lab=sense1[0:14:2]}
C {devices/lab_pin.sym} 1180 -280 0 0 {name=l246 lab=TRIM1}
C {devices/lab_pin.sym} 1220 -280 0 1 {name=l247 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -420 0 0 {name=MSENSE2ODDN[7:0]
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
C {devices/lab_pin.sym} 1480 -450 0 1 {name=l249 lab=sense1[1:15:2]}
C {devices/lab_pin.sym} 1480 -390 0 1 {name=l250 lab=sense2[0:7]}
C {devices/lab_pin.sym} 1440 -420 0 0 {name=l251 lab=TRIM1}
C {devices/lab_pin.sym} 1480 -420 0 1 {name=l252 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -280 0 0 {name=MSENSE2ODDP[7:0]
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 -310 0 1 {name=l254 lab=sense2[0:7]}
C {devices/lab_pin.sym} 1480 -250 0 1 {name=l255 lab=sense1[1:15:2]}
C {devices/lab_pin.sym} 1440 -280 0 0 {name=l256 lab=TRIM1_N}
C {devices/lab_pin.sym} 1480 -280 0 1 {name=l257 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -80 0 0 {name=MSENSE3EVENN[3:0]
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
C {devices/lab_pin.sym} 1220 -110 0 1 {name=l259 lab=sense2[0:6:2]}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l260 lab=sense3[0:3]}
C {devices/lab_pin.sym} 1180 -80 0 0 {name=l261 lab=TRIM2_N}
C {devices/lab_pin.sym} 1220 -80 0 1 {name=l262 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 60 0 0 {name=MSENSE3EVENP[3:0]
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l264 lab=sense3[0:3]}
C {devices/lab_pin.sym} 1220 90 0 1 {name=l265 lab=sense2[0:6:2]}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l266 lab=TRIM2}
C {devices/lab_pin.sym} 1220 60 0 1 {name=l267 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -80 0 0 {name=MSENSE3ODDN[3:0]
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
C {devices/lab_pin.sym} 1480 -110 0 1 {name=l269 lab=sense2[1:7:2]}
C {devices/lab_pin.sym} 1480 -50 0 1 {name=l270 lab=sense3[0:3]}
C {devices/lab_pin.sym} 1440 -80 0 0 {name=l271 lab=TRIM2}
C {devices/lab_pin.sym} 1480 -80 0 1 {name=l272 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1460 60 0 0 {name=MSENSE3ODDP[3:0]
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 30 0 1 {name=l274 lab=sense3[0:3]}
C {devices/lab_pin.sym} 1480 90 0 1 {name=l275 lab=sense2[1:7:2]}
C {devices/lab_pin.sym} 1440 60 0 0 {name=l276 lab=TRIM2_N}
C {devices/lab_pin.sym} 1480 60 0 1 {name=l277 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=MSENSE4EVENN[1:0]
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
C {devices/lab_pin.sym} 1220 230 0 1 {name=l279 lab=sense3[0:2:2]}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l280 lab=sense4[0:1]}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l281 lab=TRIM3_N}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l282 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MSENSE4EVENP[1:0]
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l284 lab=sense4[0:1]}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l285 lab=sense3[0:2:2]}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l286 lab=TRIM3}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l287 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1460 260 0 0 {name=MSENSE4ODDN[1:0]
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
C {devices/lab_pin.sym} 1480 230 0 1 {name=l289 lab=sense3[1:3:2]}
C {devices/lab_pin.sym} 1480 290 0 1 {name=l290 lab=sense4[0:1]}
C {devices/lab_pin.sym} 1440 260 0 0 {name=l291 lab=TRIM3}
C {devices/lab_pin.sym} 1480 260 0 1 {name=l292 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1460 400 0 0 {name=MSENSE4ODDP[1:0]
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 370 0 1 {name=l294 lab=sense4[0:1]}
C {devices/lab_pin.sym} 1480 430 0 1 {name=l295 lab=sense3[1:3:2]}
C {devices/lab_pin.sym} 1440 400 0 0 {name=l296 lab=TRIM3_N}
C {devices/lab_pin.sym} 1480 400 0 1 {name=l297 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MSENSE5EVENN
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
C {devices/lab_pin.sym} 1220 570 0 1 {name=l299 lab=sense4[0]}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l300 lab=TAP}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l301 lab=TRIM4_N}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l302 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 740 0 0 {name=MSENSE5EVENP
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 710 0 1 {name=l304 lab=TAP}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l305 lab=sense4[0]}
C {devices/lab_pin.sym} 1180 740 0 0 {name=l306 lab=TRIM4}
C {devices/lab_pin.sym} 1220 740 0 1 {name=l307 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1460 600 0 0 {name=MSENSE5ODDN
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
C {devices/lab_pin.sym} 1480 570 0 1 {name=l309 lab=sense4[1]}
C {devices/lab_pin.sym} 1480 630 0 1 {name=l310 lab=TAP}
C {devices/lab_pin.sym} 1440 600 0 0 {name=l311 lab=TRIM4}
C {devices/lab_pin.sym} 1480 600 0 1 {name=l312 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1460 740 0 0 {name=MSENSE5ODDP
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 710 0 1 {name=l314 lab=TAP}
C {devices/lab_pin.sym} 1480 770 0 1 {name=l315 lab=sense4[1]}
C {devices/lab_pin.sym} 1440 740 0 0 {name=l316 lab=TRIM4_N}
C {devices/lab_pin.sym} 1480 740 0 1 {name=l317 lab=VDD}
T {Sense tree} 1200 -880 0 0 0.3 0.3 {}
T {Sense tree switches: minimum size. No current flows, and the
junctions load every string tap, so the small size keeps the string fast.} 1200 960 0 0 0.2 0.2 {}
