v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================
out_buffer.sch
Output buffer with trimmed level shift
==================================================} -2000 -1320 0 0 0.3 0.3 {}
C {devices/iopin.sym} -1900 -1000 0 1 {name=p0 lab=VDD}
C {devices/iopin.sym} -2000 -440 0 1 {name=p1 lab=VSS}
C {devices/iopin.sym} -1540 -700 0 0 {name=p2 lab=VIN}
C {devices/iopin.sym} -540 -760 0 0 {name=p3 lab=VOUT}
C {devices/iopin.sym} 1560 670 0 0 {name=p4 lab=TAP}
C {devices/iopin.sym} -1960 -700 0 1 {name=p5 lab=VFB}
C {devices/iopin.sym} -860 -180 0 1 {name=p6 lab=TRIM0}
C {devices/iopin.sym} -860 -150 0 1 {name=p7 lab=TRIM1}
C {devices/iopin.sym} -860 -120 0 1 {name=p8 lab=TRIM2}
C {devices/iopin.sym} -860 -90 0 1 {name=p9 lab=TRIM3}
C {devices/iopin.sym} -860 -60 0 1 {name=p10 lab=TRIM4}
C {devices/iopin.sym} -1540 -880 0 1 {name=p11 lab=IBUF}
C {devices/iopin.sym} -1880 -260 0 1 {name=p12 lab=ISHIFT}
T {First stage} -2000 -1160 0 0 0.3 0.3 {}
T {Bias mirror and filter} -1500 -1160 0 0 0.3 0.3 {}
T {Second stage and compensation} -900 -1160 0 0 0.3 0.3 {}
N -1900 -1000 -720 -1000 {lab=VDD}
N -2000 -440 -720 -440 {lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -1440 -820 0 0 {name=RBUF
W=0.35
L=850
model=res_high_po
spiceprefix=X
mult=1}
N -1460 -820 -1500 -820 {lab=VSS}
C {devices/lab_pin.sym} -1500 -820 0 0 {name=l400 lab=VSS}
T {0.85 Mohm with CBUF and
the gates: corner 63 to 76 kHz} -1340 -840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1160 -870 0 0 {name=CBUF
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
N -1140 -1000 -1140 -900 {lab=VDD}
N -1140 -900 -1140 -870 {lab=VDD}
N -1140 -870 -1140 -840 {lab=VDD}
T {MOS capacitor to VDD, 2 pF,
so the pfet gates follow VDD} -1120 -940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -1460 -940 0 0 {name=MBIAS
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
N -1440 -1000 -1440 -970 {lab=VDD}
N -1440 -940 -1340 -940 {lab=VDD}
N -1340 -940 -1340 -1000 {lab=VDD}
N -1540 -880 -1480 -880 {lab=IBUF}
N -1480 -940 -1480 -880 {lab=IBUF}
N -1480 -880 -1440 -880 {lab=IBUF}
N -1440 -910 -1440 -880 {lab=IBUF}
N -1440 -880 -1440 -850 {lab=IBUF}
T {IBUF diode, one unit at 1 uA.
W/L 8 keeps the tail saturated
near 0.2 V at ss -20 C and 1.62 V.} -1500 -1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -1730 -940 0 1 {name=MTAIL[2:0]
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
N -1750 -1000 -1750 -970 {lab=VDD}
N -1750 -940 -1850 -940 {lab=VDD}
N -1850 -940 -1850 -1000 {lab=VDD}
N -1710 -940 -1710 -790 {}
N -1710 -790 -1440 -790 {}
N -1440 -790 -1180 -790 {}
N -1180 -790 -860 -790 {}
N -1180 -870 -1180 -790 {}
T {Three units, 3 uA tail, gate on the filtered line.} -1850 -1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -840 -940 0 0 {name=MLOAD[11:0]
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
N -820 -1000 -820 -970 {lab=VDD}
N -820 -940 -720 -940 {lab=VDD}
N -720 -940 -720 -1000 {lab=VDD}
N -860 -940 -860 -790 {}
T {Twelve units, 12 uA second stage.
4 uA of it leaves through the string.
Gate on the filtered line.} -900 -1080 0 0 0.15 0.15 {}
T {Shift sink and filter} -2000 -370 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -1800 -200 0 0 {name=MSHIFT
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
N -1880 -260 -1850 -260 {lab=ISHIFT}
N -1820 -200 -1850 -200 {lab=ISHIFT}
N -1850 -200 -1850 -260 {lab=ISHIFT}
N -1850 -260 -1780 -260 {lab=ISHIFT}
N -1780 -230 -1780 -260 {lab=ISHIFT}
N -1780 -260 -1600 -260 {lab=ISHIFT}
N -1600 -260 -1600 -230 {lab=ISHIFT}
N -1780 -170 -1780 -20 {lab=VSS}
N -1780 -200 -1680 -200 {lab=VSS}
N -1680 -200 -1620 -200 {lab=VSS}
N -1680 -200 -1680 -20 {lab=VSS}
N -1880 -20 -1200 -20 {lab=VSS}
C {devices/lab_pin.sym} -1880 -20 0 0 {name=l44 lab=VSS}
T {ISHIFT diode, W/L 2.5 as
each sink unit.} -2000 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -1600 -200 0 0 {name=RSHIFT
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
T {0.2 Mohm with CSHIFT and
the gates: corner 54 to 67 kHz} -1640 -330 0 0 0.15 0.15 {}
N -1600 -170 -1600 -140 {}
N -1600 -140 -1500 -140 {}
N -1500 -140 -1340 -140 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1440 -80 0 0 {name=CSHIFT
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
N -1460 -80 -1500 -80 {}
N -1500 -80 -1500 -140 {}
N -1420 -110 -1420 -80 {lab=VSS}
N -1420 -80 -1420 -50 {lab=VSS}
N -1420 -50 -1420 -20 {lab=VSS}
T {MOS capacitor to VSS, 10 pF:
its kT/C sets the shift noise,
low threshold, so it is inverted
at the 0.47 V of the sink's gate} -1670 -125 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1320 -200 0 0 {name=MSINK[3:0]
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
N -1340 -140 -1340 -200 {}
N -1300 -170 -1300 -20 {lab=VSS}
N -1300 -200 -1200 -200 {lab=VSS}
N -1200 -200 -1200 -20 {lab=VSS}
N -1300 -230 -1300 -280 {lab=sink}
C {devices/lab_pin.sym} -1300 -280 0 1 {name=l47 lab=sink}
T {Four units, 4 uA shift sink, gate filtered.
The drain swings with VOUT and kicks the
filtered gate through its overlap, which
recovers with the filter's 3 us, so W is
kept at 10 um. Saturates near 0.1 V.} -1180 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1580 -700 0 1 {name=MINP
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
N -1560 -700 -1540 -700 {lab=VIN}
T {Low threshold, W/L 20: 0.26 V on the tail
with VLOG at 1.03 V (ff, 1.62 V, 85 C).
Well on VDD, so body effect lifts Vsg at low
VLOG and the drain stays 0.2 V above the
strong-inversion mirror (ss, -20 C, 5 uA).} -1470 -745 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1920 -700 0 0 {name=MINM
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
N -1960 -700 -1940 -700 {lab=VFB}
T {Matched to MINP, same well.} -1890 -655 0 0 0.15 0.15 {}
N -1750 -910 -1750 -760 {lab=tail}
N -1900 -760 -1750 -760 {lab=tail}
N -1750 -760 -1600 -760 {lab=tail}
N -1900 -760 -1900 -730 {lab=tail}
N -1600 -760 -1600 -730 {lab=tail}
C {devices/lab_pin.sym} -1900 -760 0 0 {name=l30 lab=tail}
N -1900 -700 -1750 -700 {lab=VDD}
N -1750 -700 -1600 -700 {lab=VDD}
N -1750 -700 -1750 -680 {lab=VDD}
C {devices/lab_pin.sym} -1750 -680 0 0 {name=l63 lab=VDD}
N -1900 -670 -1900 -620 {lab=mirror}
N -1900 -620 -1900 -570 {lab=mirror}
N -1600 -670 -1600 -620 {lab=stage1}
N -1600 -620 -1600 -570 {lab=stage1}
N -1600 -620 -1400 -620 {lab=stage1}
N -1400 -620 -860 -620 {lab=stage1}
N -1400 -620 -1400 -600 {lab=stage1}
C {devices/lab_pin.sym} -1400 -600 0 1 {name=l55 lab=stage1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1880 -540 0 1 {name=MMIRD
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
N -1860 -540 -1800 -540 {lab=mirror}
N -1800 -540 -1640 -540 {lab=mirror}
N -1800 -540 -1800 -620 {lab=mirror}
N -1800 -620 -1900 -620 {lab=mirror}
C {devices/lab_pin.sym} -1800 -620 0 1 {name=l66 lab=mirror}
N -1900 -510 -1900 -440 {lab=VSS}
N -1900 -540 -2000 -540 {lab=VSS}
N -2000 -540 -2000 -440 {lab=VSS}
T {Mirror diode, 14 um2, strong inversion:
gm a third of the pair's at tt, pole near
3x the buffer's crossover. Low threshold
keeps it under the pair's drain.} -1990 -432 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1620 -540 0 0 {name=MMIRO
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
N -1600 -510 -1600 -440 {lab=VSS}
N -1600 -540 -1500 -540 {lab=VSS}
N -1500 -540 -1500 -440 {lab=VSS}
T {Mirror output,
matched to MMIRD.} -1480 -540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -840 -620 0 0 {name=MSECOND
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
N -820 -910 -820 -760 {lab=VOUT}
N -820 -760 -820 -650 {lab=VOUT}
N -820 -760 -700 -760 {lab=VOUT}
N -700 -760 -540 -760 {lab=VOUT}
N -820 -590 -820 -440 {lab=VSS}
N -820 -620 -720 -620 {lab=VSS}
N -720 -620 -720 -440 {lab=VSS}
T {8 uA. Weak inversion for
gm2 near seven times gm1.} -1000 -600 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -600 -540 0 0 {name=RZERO[13:0]
W=1.41
L=10.35
model=res_high_po
spiceprefix=X
mult=1}
N -600 -570 -600 -600 {}
N -600 -510 -600 -480 {}
N -620 -540 -640 -540 {lab=VSS}
C {devices/lab_pin.sym} -600 -600 0 1 {name=l85 lab=stage1,zero0,zero1,zero2,zero3,zero4,zero5,zero6,zero7,zero8,zero9,zero10,zero11,zero12}
C {devices/lab_pin.sym} -600 -480 0 1 {name=l86 lab=zero0,zero1,zero2,zero3,zero4,zero5,zero6,zero7,zero8,zero9,zero10,zero11,zero12,compensation}
C {devices/lab_pin.sym} -640 -540 0 0 {name=l87 lab=VSS}
T {Nulling resistor, 14 string units, 38 kOhm.
Well above 1/gm2, so the zero sits in the
left half plane below the output pole.} -500 -570 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 -700 2 0 {name=CMILLER
model=cap_mim_m3_1
W=34
L=34
MF=1
spiceprefix=X}
N -700 -730 -700 -760 {lab=VOUT}
N -700 -670 -700 -650 {lab=compensation}
C {devices/lab_pin.sym} -700 -650 0 1 {name=l90 lab=compensation}
T {Miller capacitor, 2.3 pF, for a GBW
near 1.6 MHz into 3 pF. Sized with the
nulling resistor for 69 degrees at ff_hot.} -560 -730 0 0 0.15 0.15 {}
T {Level-shift string} -380 -1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 200 -920 0 0 {name=RHEAD[13:0]
W=1.41
L=10.35
model=res_high_po
spiceprefix=X
mult=1}
N 200 -950 200 -970 {}
N 200 -890 200 -870 {}
C {devices/lab_pin.sym} 200 -970 0 0 {name=l95 lab=VOUT,head0,head1,head2,head3,head4,head5,head6,head7,head8,head9,head10,head11,head12}
C {devices/lab_pin.sym} 200 -870 0 0 {name=l96 lab=head0,head1,head2,head3,head4,head5,head6,head7,head8,head9,head10,head11,head12,tap[0]}
C {devices/lab_pin.sym} 180 -920 0 0 {name=l97 lab=VSS}
T {R0, 14 units from VOUT to tap 0.
This centres the trim range on the
untrimmed spread over corners.
To re-centre, change the count
and extend the head list on both pins.} -380 -850 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 -760 0 0 {name=RSTEP[30:0]
W=1.41
L=10.35
model=res_high_po
spiceprefix=X
mult=1}
N 200 -790 200 -810 {}
N 200 -730 200 -710 {}
C {devices/lab_pin.sym} 200 -810 0 0 {name=l100 lab=tap[0:30]}
C {devices/lab_pin.sym} 200 -710 0 0 {name=l101 lab=tap[1:31]}
C {devices/lab_pin.sym} 180 -760 0 0 {name=l102 lab=VSS}
T {31 step units, 2.7 kOhm each, 9.3 mV
at the 3.5 uA string current. Every string
resistor is the same unit so ratios track.} -160 -790 0 0 0.15 0.15 {}
T {Trim complements} -900 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -640 -300 0 0 {name=MINVP[4:0]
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
N -620 -330 -620 -360 {lab=VDD}
N -620 -300 -520 -300 {lab=VDD}
N -520 -300 -520 -360 {lab=VDD}
N -620 -360 -520 -360 {lab=VDD}
C {devices/lab_pin.sym} -620 -360 0 0 {name=l106 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -640 -160 0 0 {name=MINVN[4:0]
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
N -620 -130 -620 -100 {lab=VSS}
N -620 -160 -520 -160 {lab=VSS}
N -520 -160 -520 -100 {lab=VSS}
N -620 -100 -520 -100 {lab=VSS}
C {devices/lab_pin.sym} -620 -100 0 0 {name=l112 lab=VSS}
N -660 -300 -680 -300 {lab=TRIM4,TRIM3,TRIM2,TRIM1,TRIM0}
N -680 -300 -680 -230 {lab=TRIM4,TRIM3,TRIM2,TRIM1,TRIM0}
N -680 -230 -680 -160 {lab=TRIM4,TRIM3,TRIM2,TRIM1,TRIM0}
N -680 -160 -660 -160 {lab=TRIM4,TRIM3,TRIM2,TRIM1,TRIM0}
N -680 -230 -720 -230 {lab=TRIM4,TRIM3,TRIM2,TRIM1,TRIM0}
C {devices/lab_pin.sym} -720 -230 0 0 {name=l108 lab=TRIM4,TRIM3,TRIM2,TRIM1,TRIM0}
N -620 -270 -620 -230 {lab=TRIM4_N,TRIM3_N,TRIM2_N,TRIM1_N,TRIM0_N}
N -620 -230 -620 -190 {lab=TRIM4_N,TRIM3_N,TRIM2_N,TRIM1_N,TRIM0_N}
N -620 -230 -480 -230 {lab=TRIM4_N,TRIM3_N,TRIM2_N,TRIM1_N,TRIM0_N}
C {devices/lab_pin.sym} -480 -230 0 1 {name=l107 lab=TRIM4_N,TRIM3_N,TRIM2_N,TRIM1_N,TRIM0_N}
T {Static inputs, minimum size.} -600 -80 0 0 0.15 0.15 {}
T {Force tree} 500 -880 0 0 0.3 0.3 {}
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
N 520 -790 520 -810 {lab=tap[0:30:2]}
N 520 -730 520 -690 {lab=force1[0:15]}
N 520 -690 520 -650 {lab=force1[0:15]}
N 520 -690 560 -690 {lab=force1[0:15]}
N 520 -590 520 -570 {lab=tap[0:30:2]}
N 520 -760 620 -760 {lab=VSS}
N 520 -620 620 -620 {lab=VDD}
C {devices/lab_pin.sym} 520 -810 0 1 {name=l501 lab=tap[0:30:2]}
C {devices/lab_pin.sym} 520 -570 0 1 {name=l502 lab=tap[0:30:2]}
C {devices/lab_pin.sym} 560 -690 0 1 {name=l503 lab=force1[0:15]}
C {devices/lab_pin.sym} 620 -760 0 1 {name=l504 lab=VSS}
C {devices/lab_pin.sym} 620 -620 0 1 {name=l505 lab=VDD}
C {devices/lab_pin.sym} 480 -760 0 0 {name=l506 lab=TRIM0_N}
C {devices/lab_pin.sym} 480 -620 0 0 {name=l507 lab=TRIM0}
C {sky130_fd_pr/nfet_01v8.sym} 800 -760 0 0 {name=MFORCE1ODDN[15:0]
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
C {sky130_fd_pr/pfet_01v8.sym} 800 -620 0 0 {name=MFORCE1ODDP[15:0]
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
N 820 -790 820 -810 {lab=tap[1:31:2]}
N 820 -730 820 -690 {lab=force1[0:15]}
N 820 -690 820 -650 {lab=force1[0:15]}
N 820 -690 860 -690 {lab=force1[0:15]}
N 820 -590 820 -570 {lab=tap[1:31:2]}
N 820 -760 920 -760 {lab=VSS}
N 820 -620 920 -620 {lab=VDD}
C {devices/lab_pin.sym} 820 -810 0 1 {name=l511 lab=tap[1:31:2]}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l512 lab=tap[1:31:2]}
C {devices/lab_pin.sym} 860 -690 0 1 {name=l513 lab=force1[0:15]}
C {devices/lab_pin.sym} 920 -760 0 1 {name=l514 lab=VSS}
C {devices/lab_pin.sym} 920 -620 0 1 {name=l515 lab=VDD}
C {devices/lab_pin.sym} 780 -760 0 0 {name=l516 lab=TRIM0}
C {devices/lab_pin.sym} 780 -620 0 0 {name=l517 lab=TRIM0_N}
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
N 520 -450 520 -470 {lab=force1[0:14:2]}
N 520 -390 520 -350 {lab=force2[0:7]}
N 520 -350 520 -310 {lab=force2[0:7]}
N 520 -350 560 -350 {lab=force2[0:7]}
N 520 -250 520 -230 {lab=force1[0:14:2]}
N 520 -420 620 -420 {lab=VSS}
N 520 -280 620 -280 {lab=VDD}
C {devices/lab_pin.sym} 520 -470 0 1 {name=l521 lab=force1[0:14:2]}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l522 lab=force1[0:14:2]}
C {devices/lab_pin.sym} 560 -350 0 1 {name=l523 lab=force2[0:7]}
C {devices/lab_pin.sym} 620 -420 0 1 {name=l524 lab=VSS}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l525 lab=VDD}
C {devices/lab_pin.sym} 480 -420 0 0 {name=l526 lab=TRIM1_N}
C {devices/lab_pin.sym} 480 -280 0 0 {name=l527 lab=TRIM1}
C {sky130_fd_pr/nfet_01v8.sym} 800 -420 0 0 {name=MFORCE2ODDN[7:0]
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
C {sky130_fd_pr/pfet_01v8.sym} 800 -280 0 0 {name=MFORCE2ODDP[7:0]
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
N 820 -450 820 -470 {lab=force1[1:15:2]}
N 820 -390 820 -350 {lab=force2[0:7]}
N 820 -350 820 -310 {lab=force2[0:7]}
N 820 -350 860 -350 {lab=force2[0:7]}
N 820 -250 820 -230 {lab=force1[1:15:2]}
N 820 -420 920 -420 {lab=VSS}
N 820 -280 920 -280 {lab=VDD}
C {devices/lab_pin.sym} 820 -470 0 1 {name=l531 lab=force1[1:15:2]}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l532 lab=force1[1:15:2]}
C {devices/lab_pin.sym} 860 -350 0 1 {name=l533 lab=force2[0:7]}
C {devices/lab_pin.sym} 920 -420 0 1 {name=l534 lab=VSS}
C {devices/lab_pin.sym} 920 -280 0 1 {name=l535 lab=VDD}
C {devices/lab_pin.sym} 780 -420 0 0 {name=l536 lab=TRIM1}
C {devices/lab_pin.sym} 780 -280 0 0 {name=l537 lab=TRIM1_N}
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
N 520 -110 520 -130 {lab=force2[0:6:2]}
N 520 -50 520 -10 {lab=force3[0:3]}
N 520 -10 520 30 {lab=force3[0:3]}
N 520 -10 560 -10 {lab=force3[0:3]}
N 520 90 520 110 {lab=force2[0:6:2]}
N 520 -80 620 -80 {lab=VSS}
N 520 60 620 60 {lab=VDD}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l541 lab=force2[0:6:2]}
C {devices/lab_pin.sym} 520 110 0 1 {name=l542 lab=force2[0:6:2]}
C {devices/lab_pin.sym} 560 -10 0 1 {name=l543 lab=force3[0:3]}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l544 lab=VSS}
C {devices/lab_pin.sym} 620 60 0 1 {name=l545 lab=VDD}
C {devices/lab_pin.sym} 480 -80 0 0 {name=l546 lab=TRIM2_N}
C {devices/lab_pin.sym} 480 60 0 0 {name=l547 lab=TRIM2}
C {sky130_fd_pr/nfet_01v8.sym} 800 -80 0 0 {name=MFORCE3ODDN[3:0]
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
C {sky130_fd_pr/pfet_01v8.sym} 800 60 0 0 {name=MFORCE3ODDP[3:0]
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
N 820 -110 820 -130 {lab=force2[1:7:2]}
N 820 -50 820 -10 {lab=force3[0:3]}
N 820 -10 820 30 {lab=force3[0:3]}
N 820 -10 860 -10 {lab=force3[0:3]}
N 820 90 820 110 {lab=force2[1:7:2]}
N 820 -80 920 -80 {lab=VSS}
N 820 60 920 60 {lab=VDD}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l551 lab=force2[1:7:2]}
C {devices/lab_pin.sym} 820 110 0 1 {name=l552 lab=force2[1:7:2]}
C {devices/lab_pin.sym} 860 -10 0 1 {name=l553 lab=force3[0:3]}
C {devices/lab_pin.sym} 920 -80 0 1 {name=l554 lab=VSS}
C {devices/lab_pin.sym} 920 60 0 1 {name=l555 lab=VDD}
C {devices/lab_pin.sym} 780 -80 0 0 {name=l556 lab=TRIM2}
C {devices/lab_pin.sym} 780 60 0 0 {name=l557 lab=TRIM2_N}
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
N 520 230 520 210 {lab=force3[0:2:2]}
N 520 290 520 330 {lab=force4[0:1]}
N 520 330 520 370 {lab=force4[0:1]}
N 520 330 560 330 {lab=force4[0:1]}
N 520 430 520 450 {lab=force3[0:2:2]}
N 520 260 620 260 {lab=VSS}
N 520 400 620 400 {lab=VDD}
C {devices/lab_pin.sym} 520 210 0 1 {name=l561 lab=force3[0:2:2]}
C {devices/lab_pin.sym} 520 450 0 1 {name=l562 lab=force3[0:2:2]}
C {devices/lab_pin.sym} 560 330 0 1 {name=l563 lab=force4[0:1]}
C {devices/lab_pin.sym} 620 260 0 1 {name=l564 lab=VSS}
C {devices/lab_pin.sym} 620 400 0 1 {name=l565 lab=VDD}
C {devices/lab_pin.sym} 480 260 0 0 {name=l566 lab=TRIM3_N}
C {devices/lab_pin.sym} 480 400 0 0 {name=l567 lab=TRIM3}
C {sky130_fd_pr/nfet_01v8.sym} 800 260 0 0 {name=MFORCE4ODDN[1:0]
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
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MFORCE4ODDP[1:0]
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
N 820 230 820 210 {lab=force3[1:3:2]}
N 820 290 820 330 {lab=force4[0:1]}
N 820 330 820 370 {lab=force4[0:1]}
N 820 330 860 330 {lab=force4[0:1]}
N 820 430 820 450 {lab=force3[1:3:2]}
N 820 260 920 260 {lab=VSS}
N 820 400 920 400 {lab=VDD}
C {devices/lab_pin.sym} 820 210 0 1 {name=l571 lab=force3[1:3:2]}
C {devices/lab_pin.sym} 820 450 0 1 {name=l572 lab=force3[1:3:2]}
C {devices/lab_pin.sym} 860 330 0 1 {name=l573 lab=force4[0:1]}
C {devices/lab_pin.sym} 920 260 0 1 {name=l574 lab=VSS}
C {devices/lab_pin.sym} 920 400 0 1 {name=l575 lab=VDD}
C {devices/lab_pin.sym} 780 260 0 0 {name=l576 lab=TRIM3}
C {devices/lab_pin.sym} 780 400 0 0 {name=l577 lab=TRIM3_N}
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
N 520 570 520 550 {lab=force4[0]}
N 520 630 520 670 {lab=sink}
N 520 670 520 710 {lab=sink}
N 520 670 560 670 {lab=sink}
N 520 770 520 790 {lab=force4[0]}
N 520 600 620 600 {lab=VSS}
N 520 740 620 740 {lab=VDD}
C {devices/lab_pin.sym} 520 550 0 1 {name=l581 lab=force4[0]}
C {devices/lab_pin.sym} 520 790 0 1 {name=l582 lab=force4[0]}
C {devices/lab_pin.sym} 560 670 0 1 {name=l583 lab=sink}
C {devices/lab_pin.sym} 620 600 0 1 {name=l584 lab=VSS}
C {devices/lab_pin.sym} 620 740 0 1 {name=l585 lab=VDD}
C {devices/lab_pin.sym} 480 600 0 0 {name=l586 lab=TRIM4_N}
C {devices/lab_pin.sym} 480 740 0 0 {name=l587 lab=TRIM4}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MFORCE5ODDN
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
C {sky130_fd_pr/pfet_01v8.sym} 800 740 0 0 {name=MFORCE5ODDP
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
N 820 570 820 550 {lab=force4[1]}
N 820 630 820 670 {lab=sink}
N 820 670 820 710 {lab=sink}
N 820 670 860 670 {lab=sink}
N 820 770 820 790 {lab=force4[1]}
N 820 600 920 600 {lab=VSS}
N 820 740 920 740 {lab=VDD}
C {devices/lab_pin.sym} 820 550 0 1 {name=l591 lab=force4[1]}
C {devices/lab_pin.sym} 820 790 0 1 {name=l592 lab=force4[1]}
C {devices/lab_pin.sym} 860 670 0 1 {name=l593 lab=sink}
C {devices/lab_pin.sym} 920 600 0 1 {name=l594 lab=VSS}
C {devices/lab_pin.sym} 920 740 0 1 {name=l595 lab=VDD}
C {devices/lab_pin.sym} 780 600 0 0 {name=l596 lab=TRIM4}
C {devices/lab_pin.sym} 780 740 0 0 {name=l597 lab=TRIM4_N}
T {Force tree switches: nfet 1 um, pfet 1 um. The tree carries the 4 uA shift current,
so five switches in series must drop under 40 mV with the tap at 0.19 V (ss, -20 C, 1.62 V).} 500 960 0 0 0.2 0.2 {}
T {Sense tree} 1200 -880 0 0 0.3 0.3 {}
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
N 1220 -790 1220 -810 {lab=tap[0:30:2]}
N 1220 -730 1220 -690 {lab=sense1[0:15]}
N 1220 -690 1220 -650 {lab=sense1[0:15]}
N 1220 -690 1260 -690 {lab=sense1[0:15]}
N 1220 -590 1220 -570 {lab=tap[0:30:2]}
N 1220 -760 1320 -760 {lab=VSS}
N 1220 -620 1320 -620 {lab=VDD}
C {devices/lab_pin.sym} 1220 -810 0 1 {name=l601 lab=tap[0:30:2]}
C {devices/lab_pin.sym} 1220 -570 0 1 {name=l602 lab=tap[0:30:2]}
C {devices/lab_pin.sym} 1260 -690 0 1 {name=l603 lab=sense1[0:15]}
C {devices/lab_pin.sym} 1320 -760 0 1 {name=l604 lab=VSS}
C {devices/lab_pin.sym} 1320 -620 0 1 {name=l605 lab=VDD}
C {devices/lab_pin.sym} 1180 -760 0 0 {name=l606 lab=TRIM0_N}
C {devices/lab_pin.sym} 1180 -620 0 0 {name=l607 lab=TRIM0}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -760 0 0 {name=MSENSE1ODDN[15:0]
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
C {sky130_fd_pr/pfet_01v8.sym} 1500 -620 0 0 {name=MSENSE1ODDP[15:0]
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
N 1520 -790 1520 -810 {lab=tap[1:31:2]}
N 1520 -730 1520 -690 {lab=sense1[0:15]}
N 1520 -690 1520 -650 {lab=sense1[0:15]}
N 1520 -690 1560 -690 {lab=sense1[0:15]}
N 1520 -590 1520 -570 {lab=tap[1:31:2]}
N 1520 -760 1620 -760 {lab=VSS}
N 1520 -620 1620 -620 {lab=VDD}
C {devices/lab_pin.sym} 1520 -810 0 1 {name=l611 lab=tap[1:31:2]}
C {devices/lab_pin.sym} 1520 -570 0 1 {name=l612 lab=tap[1:31:2]}
C {devices/lab_pin.sym} 1560 -690 0 1 {name=l613 lab=sense1[0:15]}
C {devices/lab_pin.sym} 1620 -760 0 1 {name=l614 lab=VSS}
C {devices/lab_pin.sym} 1620 -620 0 1 {name=l615 lab=VDD}
C {devices/lab_pin.sym} 1480 -760 0 0 {name=l616 lab=TRIM0}
C {devices/lab_pin.sym} 1480 -620 0 0 {name=l617 lab=TRIM0_N}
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
N 1220 -450 1220 -470 {lab=sense1[0:14:2]}
N 1220 -390 1220 -350 {lab=sense2[0:7]}
N 1220 -350 1220 -310 {lab=sense2[0:7]}
N 1220 -350 1260 -350 {lab=sense2[0:7]}
N 1220 -250 1220 -230 {lab=sense1[0:14:2]}
N 1220 -420 1320 -420 {lab=VSS}
N 1220 -280 1320 -280 {lab=VDD}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l621 lab=sense1[0:14:2]}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l622 lab=sense1[0:14:2]}
C {devices/lab_pin.sym} 1260 -350 0 1 {name=l623 lab=sense2[0:7]}
C {devices/lab_pin.sym} 1320 -420 0 1 {name=l624 lab=VSS}
C {devices/lab_pin.sym} 1320 -280 0 1 {name=l625 lab=VDD}
C {devices/lab_pin.sym} 1180 -420 0 0 {name=l626 lab=TRIM1_N}
C {devices/lab_pin.sym} 1180 -280 0 0 {name=l627 lab=TRIM1}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -420 0 0 {name=MSENSE2ODDN[7:0]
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
C {sky130_fd_pr/pfet_01v8.sym} 1500 -280 0 0 {name=MSENSE2ODDP[7:0]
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
N 1520 -450 1520 -470 {lab=sense1[1:15:2]}
N 1520 -390 1520 -350 {lab=sense2[0:7]}
N 1520 -350 1520 -310 {lab=sense2[0:7]}
N 1520 -350 1560 -350 {lab=sense2[0:7]}
N 1520 -250 1520 -230 {lab=sense1[1:15:2]}
N 1520 -420 1620 -420 {lab=VSS}
N 1520 -280 1620 -280 {lab=VDD}
C {devices/lab_pin.sym} 1520 -470 0 1 {name=l631 lab=sense1[1:15:2]}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l632 lab=sense1[1:15:2]}
C {devices/lab_pin.sym} 1560 -350 0 1 {name=l633 lab=sense2[0:7]}
C {devices/lab_pin.sym} 1620 -420 0 1 {name=l634 lab=VSS}
C {devices/lab_pin.sym} 1620 -280 0 1 {name=l635 lab=VDD}
C {devices/lab_pin.sym} 1480 -420 0 0 {name=l636 lab=TRIM1}
C {devices/lab_pin.sym} 1480 -280 0 0 {name=l637 lab=TRIM1_N}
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
N 1220 -110 1220 -130 {lab=sense2[0:6:2]}
N 1220 -50 1220 -10 {lab=sense3[0:3]}
N 1220 -10 1220 30 {lab=sense3[0:3]}
N 1220 -10 1260 -10 {lab=sense3[0:3]}
N 1220 90 1220 110 {lab=sense2[0:6:2]}
N 1220 -80 1320 -80 {lab=VSS}
N 1220 60 1320 60 {lab=VDD}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l641 lab=sense2[0:6:2]}
C {devices/lab_pin.sym} 1220 110 0 1 {name=l642 lab=sense2[0:6:2]}
C {devices/lab_pin.sym} 1260 -10 0 1 {name=l643 lab=sense3[0:3]}
C {devices/lab_pin.sym} 1320 -80 0 1 {name=l644 lab=VSS}
C {devices/lab_pin.sym} 1320 60 0 1 {name=l645 lab=VDD}
C {devices/lab_pin.sym} 1180 -80 0 0 {name=l646 lab=TRIM2_N}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l647 lab=TRIM2}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -80 0 0 {name=MSENSE3ODDN[3:0]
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
C {sky130_fd_pr/pfet_01v8.sym} 1500 60 0 0 {name=MSENSE3ODDP[3:0]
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
N 1520 -110 1520 -130 {lab=sense2[1:7:2]}
N 1520 -50 1520 -10 {lab=sense3[0:3]}
N 1520 -10 1520 30 {lab=sense3[0:3]}
N 1520 -10 1560 -10 {lab=sense3[0:3]}
N 1520 90 1520 110 {lab=sense2[1:7:2]}
N 1520 -80 1620 -80 {lab=VSS}
N 1520 60 1620 60 {lab=VDD}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l651 lab=sense2[1:7:2]}
C {devices/lab_pin.sym} 1520 110 0 1 {name=l652 lab=sense2[1:7:2]}
C {devices/lab_pin.sym} 1560 -10 0 1 {name=l653 lab=sense3[0:3]}
C {devices/lab_pin.sym} 1620 -80 0 1 {name=l654 lab=VSS}
C {devices/lab_pin.sym} 1620 60 0 1 {name=l655 lab=VDD}
C {devices/lab_pin.sym} 1480 -80 0 0 {name=l656 lab=TRIM2}
C {devices/lab_pin.sym} 1480 60 0 0 {name=l657 lab=TRIM2_N}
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
N 1220 230 1220 210 {lab=sense3[0:2:2]}
N 1220 290 1220 330 {lab=sense4[0:1]}
N 1220 330 1220 370 {lab=sense4[0:1]}
N 1220 330 1260 330 {lab=sense4[0:1]}
N 1220 430 1220 450 {lab=sense3[0:2:2]}
N 1220 260 1320 260 {lab=VSS}
N 1220 400 1320 400 {lab=VDD}
C {devices/lab_pin.sym} 1220 210 0 1 {name=l661 lab=sense3[0:2:2]}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l662 lab=sense3[0:2:2]}
C {devices/lab_pin.sym} 1260 330 0 1 {name=l663 lab=sense4[0:1]}
C {devices/lab_pin.sym} 1320 260 0 1 {name=l664 lab=VSS}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l665 lab=VDD}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l666 lab=TRIM3_N}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l667 lab=TRIM3}
C {sky130_fd_pr/nfet_01v8.sym} 1500 260 0 0 {name=MSENSE4ODDN[1:0]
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
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=MSENSE4ODDP[1:0]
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
N 1520 230 1520 210 {lab=sense3[1:3:2]}
N 1520 290 1520 330 {lab=sense4[0:1]}
N 1520 330 1520 370 {lab=sense4[0:1]}
N 1520 330 1560 330 {lab=sense4[0:1]}
N 1520 430 1520 450 {lab=sense3[1:3:2]}
N 1520 260 1620 260 {lab=VSS}
N 1520 400 1620 400 {lab=VDD}
C {devices/lab_pin.sym} 1520 210 0 1 {name=l671 lab=sense3[1:3:2]}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l672 lab=sense3[1:3:2]}
C {devices/lab_pin.sym} 1560 330 0 1 {name=l673 lab=sense4[0:1]}
C {devices/lab_pin.sym} 1620 260 0 1 {name=l674 lab=VSS}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l675 lab=VDD}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l676 lab=TRIM3}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l677 lab=TRIM3_N}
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
N 1220 570 1220 550 {lab=sense4[0]}
N 1220 630 1220 670 {lab=TAP}
N 1220 670 1220 710 {lab=TAP}
N 1220 670 1260 670 {lab=TAP}
N 1220 770 1220 790 {lab=sense4[0]}
N 1220 600 1320 600 {lab=VSS}
N 1220 740 1320 740 {lab=VDD}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l681 lab=sense4[0]}
C {devices/lab_pin.sym} 1220 790 0 1 {name=l682 lab=sense4[0]}
C {devices/lab_pin.sym} 1260 670 0 1 {name=l683 lab=TAP}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l684 lab=VSS}
C {devices/lab_pin.sym} 1320 740 0 1 {name=l685 lab=VDD}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l686 lab=TRIM4_N}
C {devices/lab_pin.sym} 1180 740 0 0 {name=l687 lab=TRIM4}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MSENSE5ODDN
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
C {sky130_fd_pr/pfet_01v8.sym} 1500 740 0 0 {name=MSENSE5ODDP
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
N 1520 570 1520 550 {lab=sense4[1]}
N 1520 630 1520 670 {lab=TAP}
N 1520 670 1520 710 {lab=TAP}
N 1520 670 1560 670 {lab=TAP}
N 1520 770 1520 790 {lab=sense4[1]}
N 1520 600 1620 600 {lab=VSS}
N 1520 740 1620 740 {lab=VDD}
C {devices/lab_pin.sym} 1520 550 0 1 {name=l691 lab=sense4[1]}
C {devices/lab_pin.sym} 1520 790 0 1 {name=l692 lab=sense4[1]}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l694 lab=VSS}
C {devices/lab_pin.sym} 1620 740 0 1 {name=l695 lab=VDD}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l696 lab=TRIM4}
C {devices/lab_pin.sym} 1480 740 0 0 {name=l697 lab=TRIM4_N}
T {Sense tree switches: minimum size. No current flows, and the
junctions load every string tap, so the small size keeps the string fast.} 1200 960 0 0 0.2 0.2 {}
