v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================
bias.sch
Weak-inversion beta multiplier with start-up
==============================================} -1100 -1000 0 0 0.4 0.4 {}
N 2160 -590 2160 -570 {lab=#net1}
N 2160 -510 2160 -490 {lab=#net2}
N 2200 -270 2200 -240 {lab=#net3}
N 2200 -240 2790 -240 {lab=#net3}
N 2260 -240 2260 -120 {lab=#net3}
N 2260 -120 2280 -120 {lab=#net3}
N 2790 -240 2790 -120 {lab=#net3}
N 2780 -120 2800 -120 {lab=#net3}
N -1100 -700 3370 -700 {lab=VDD}
N -1100 160 2950 160 {lab=VSS}
C {devices/iopin.sym} -1100 -700 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -1100 160 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 2700 -170 0 1 {name=p3 lab=IAMP}
C {devices/iopin.sym} 2880 -170 0 0 {name=p4 lab=IBUF}
C {devices/iopin.sym} 2320 -400 0 0 {name=p5 lab=ISHIFT}
C {devices/iopin.sym} 3320 150 0 0 {name=p6 lab=KEEP}
T {cascode bias} -1040 -790 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -1020 -620 0 0 {name=MCB L=4 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -1000 -700 -1000 -650 {lab=VDD}
N -1000 -620 -890 -620 {lab=VDD}
N -890 -620 -890 -700 {lab=VDD}
N -1040 -620 -1060 -620 {lab=VCP}
N -1060 -620 -1060 -560 {lab=VCP}
N -1060 -560 -1000 -560 {lab=VCP}
N -1000 -590 -1000 -150 {lab=VCP}
N -1000 -400 -920 -400 {lab=VCP}
C {devices/lab_pin.sym} -920 -400 0 1 {name=l1 sig_type=std_logic lab=VCP}
T {W/L 1/16 of M3, leaves M3
about 0.25 V of drain} -870 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1020 -120 0 0 {name=MCN L=4 W=40 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -1000 -90 -1000 160 {lab=VSS}
N -1000 -120 -890 -120 {lab=VSS}
N -890 -120 -890 160 {lab=VSS}
N -1040 -120 -1080 -120 {lab=N1}
C {devices/lab_pin.sym} -1080 -120 0 0 {name=l2 sig_type=std_logic lab=N1}
T {copy of M1} -870 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -620 -620 0 0 {name=MNP L=4 W=32 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -600 -700 -600 -650 {lab=VDD}
N -600 -620 -490 -620 {lab=VDD}
N -490 -620 -490 -700 {lab=VDD}
N -640 -620 -680 -620 {lab=N2}
C {devices/lab_pin.sym} -680 -620 0 0 {name=l3 sig_type=std_logic lab=N2}
N -600 -590 -600 -290 {lab=VCN}
N -600 -420 -520 -420 {lab=VCN}
C {devices/lab_pin.sym} -520 -420 0 1 {name=l4 sig_type=std_logic lab=VCN}
T {copy of M3 for the
nfet cascode bias} -470 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -620 -260 0 0 {name=MNB1 L=1 W=480 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -640 -260 -660 -260 {lab=VCN}
N -660 -260 -660 -320 {lab=VCN}
N -660 -320 -600 -320 {lab=VCN}
N -600 -260 -490 -260 {lab=VSS}
N -490 -260 -490 160 {lab=VSS}
N -600 -230 -600 -150 {lab=YB}
C {devices/lab_pin.sym} -600 -230 0 0 {name=l5 sig_type=std_logic lab=YB}
T {W/L 480, twelve times M2C,
so Y2 sits below VCN
less its own Vgs} -470 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -620 -120 0 0 {name=MNB2 L=1 W=480 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -640 -120 -660 -120 {lab=YB}
N -660 -120 -660 -180 {lab=YB}
N -660 -180 -600 -180 {lab=YB}
N -600 -90 -600 160 {lab=VSS}
N -600 -120 -490 -120 {lab=VSS}
T {W/L 480, so YB sits about
0.1 V below N1 and M2C
keeps 0.12 V at ss_cold,
1.62 V} -470 -150 0 0 0.2 0.2 {}
T {core} 140 -790 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -620 0 1 {name=M4 L=4 W=32 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 180 -700 180 -650 {lab=VDD}
N 180 -620 90 -620 {lab=VDD}
N 90 -520 90 -700 {lab=VDD}
N 220 -620 380 -620 {lab=N2}
T {matched to M3} 70 -630 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -520 0 1 {name=M4C L=1 W=16 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 180 -590 180 -550 {lab=X4}
C {devices/lab_pin.sym} 180 -590 0 1 {name=l6 sig_type=std_logic lab=X4}
N 180 -520 90 -520 {lab=VDD}
N 220 -520 380 -520 {lab=VCP}
N 280 -520 280 -470 {lab=VCP}
C {devices/lab_pin.sym} 280 -470 0 0 {name=l7 sig_type=std_logic lab=VCP}
N 180 -490 180 -270 {lab=N1}
C {devices/lab_pin.sym} 180 -490 0 1 {name=l8 sig_type=std_logic lab=N1}
T {matched to M3C} 70 -530 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -240 0 1 {name=M1 L=4 W=40 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 180 -300 260 -300 {lab=N1}
N 260 -300 260 -240 {lab=N1}
N 220 -240 380 -240 {lab=N1}
N 180 -210 180 160 {lab=VSS}
N 180 -240 90 -240 {lab=VSS}
N 90 -240 90 160 {lab=VSS}
T {W/L 10 at 1 uA keeps weak
inversion, long L against DIBL} 70 -260 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -620 0 0 {name=M3 L=4 W=32 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 420 -700 420 -650 {lab=VDD}
N 420 -620 510 -620 {lab=VDD}
N 510 -520 510 -700 {lab=VDD}
T {mirror diode through its cascode.
L 4 um, so M10 matches it
to 1.4% (sigma)} 540 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -520 0 0 {name=M3C L=1 W=16 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 420 -590 420 -550 {lab=X3}
C {devices/lab_pin.sym} 420 -590 0 0 {name=l9 sig_type=std_logic lab=X3}
N 420 -520 510 -520 {lab=VDD}
N 420 -490 420 -410 {lab=N2}
C {devices/lab_pin.sym} 420 -490 0 0 {name=l10 sig_type=std_logic lab=N2}
N 420 -450 340 -450 {lab=N2}
N 340 -450 340 -620 {lab=N2}
T {cascode, so the mirror
ratio holds over VDD} 540 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -380 0 0 {name=M2C L=1 W=40 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 380 -380 340 -380 {lab=VCN}
C {devices/lab_pin.sym} 340 -380 0 0 {name=l11 sig_type=std_logic lab=VCN}
N 420 -380 510 -380 {lab=VSS}
N 510 -380 510 160 {lab=VSS}
N 420 -350 420 -270 {lab=Y2}
C {devices/lab_pin.sym} 420 -350 0 0 {name=l12 sig_type=std_logic lab=Y2}
T {cascode, holds the drain
of M2 near N1 over VDD} 540 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -240 0 0 {name=M2 L=4 W=320 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 -240 510 -240 {lab=VSS}
N 420 -210 420 -140 {lab=NR}
T {K = 8, so I = n UT ln 8 / R} 540 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 -110 0 0 {name=R1 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -140 0 0 {name=l13 sig_type=std_logic lab=NR}
N 420 -80 420 160 {lab=VSS}
N 400 -110 340 -110 {lab=VSS}
N 340 -110 340 160 {lab=VSS}
T {72 kohm sets 0.9 uA at tt} 540 -120 0 0 0.2 0.2 {}
T {start-up} 840 -790 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -620 0 0 {name=M5A L=20 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 880 -540 0 0 {name=M5B L=20 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 880 -460 0 0 {name=M5C L=20 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 880 -380 0 0 {name=M5D L=20 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 900 -700 900 -650 {lab=VDD}
N 900 -590 900 -570 {lab=NS1}
C {devices/lab_pin.sym} 900 -590 0 0 {name=l14 sig_type=std_logic lab=NS1}
N 900 -510 900 -490 {lab=NS2}
C {devices/lab_pin.sym} 900 -510 0 0 {name=l15 sig_type=std_logic lab=NS2}
N 900 -430 900 -410 {lab=NS3}
C {devices/lab_pin.sym} 900 -430 0 0 {name=l16 sig_type=std_logic lab=NS3}
N 900 -350 900 -300 {lab=NS}
C {devices/lab_pin.sym} 900 -350 0 0 {name=l17 sig_type=std_logic lab=NS}
N 860 -620 840 -620 {lab=VSS}
N 860 -540 840 -540 {lab=VSS}
N 860 -460 840 -460 {lab=VSS}
N 860 -380 840 -380 {lab=VSS}
N 840 -620 840 160 {lab=VSS}
N 900 -620 1010 -620 {lab=VDD}
N 900 -540 1010 -540 {lab=VDD}
N 900 -460 1010 -460 {lab=VDD}
N 900 -380 1010 -380 {lab=VDD}
N 1010 -380 1010 -700 {lab=VDD}
N 900 -300 1700 -300 {lab=NS}
T {four long devices,
about 0.2 uA of pull-up} 1030 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -200 0 0 {name=M6 L=1 W=40 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1100 -300 1100 -230 {lab=NS}
N 1060 -200 1020 -200 {lab=N1}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l18 sig_type=std_logic lab=N1}
N 1100 -170 1100 160 {lab=VSS}
N 1100 -200 1210 -200 {lab=VSS}
N 1210 -200 1210 160 {lab=VSS}
T {wide, so NS falls
once N1 is up
at ff and cold} 1230 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=M7 L=1 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1360 -300 1360 -200 {lab=NS}
N 1360 -200 1380 -200 {lab=NS}
N 1420 -230 1420 -260 {lab=N2}
C {devices/lab_pin.sym} 1420 -260 0 1 {name=l19 sig_type=std_logic lab=N2}
N 1420 -170 1420 160 {lab=VSS}
N 1420 -200 1530 -200 {lab=VSS}
N 1530 -200 1530 160 {lab=VSS}
T {pulls the mirror gate
down until the
core runs} 1550 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -200 0 0 {name=M7B L=1 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1700 -300 1700 -200 {lab=NS}
N 1700 -200 1720 -200 {lab=NS}
N 1760 -230 1760 -260 {lab=VCP}
C {devices/lab_pin.sym} 1760 -260 0 1 {name=l20 sig_type=std_logic lab=VCP}
N 1760 -170 1760 160 {lab=VSS}
N 1760 -200 1870 -200 {lab=VSS}
N 1870 -200 1870 160 {lab=VSS}
T {opens the pfet cascodes
until the core runs} 1890 -230 0 0 0.2 0.2 {}
T {outputs} 2040 -790 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2140 -620 0 0 {name=M10A[1:0] L=4 W=32 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2140 -540 0 0 {name=M10B[1:0] L=4 W=32 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2140 -460 0 0 {name=M10C L=1 W=16 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2160 -700 2160 -650 {lab=VDD}
N 2120 -620 2080 -620 {lab=N2}
N 2080 -620 2080 -540 {lab=N2}
N 2080 -540 2120 -540 {lab=N2}
C {devices/lab_pin.sym} 2080 -620 0 0 {name=l21 sig_type=std_logic lab=N2}
N 2120 -460 2060 -460 {lab=VCP}
C {devices/lab_pin.sym} 2060 -460 0 0 {name=l22 sig_type=std_logic lab=VCP}
N 2160 -430 2160 -400 {lab=ISHIFT}
N 2160 -400 2320 -400 {lab=ISHIFT}
N 2160 -620 2270 -620 {lab=VDD}
N 2160 -540 2270 -540 {lab=VDD}
N 2160 -460 2270 -460 {lab=VDD}
N 2270 -460 2270 -700 {lab=VDD}
T {four units of M3, two in series and two in parallel:
M3's ratio at four times its area, against flicker.
Gates on N2 itself: a filter here would draw its charge
from the core and hold start-up past 19 us at ss_cold.
The line is filtered at the sink's gate in out_buffer.} 2290 -660 0 0 0.2 0.2 {}
T {cascode, keeps the shift
within 4% a volt} 2290 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 -300 0 0 {name=RN1 W=0.35 L=420 model=res_high_po spiceprefix=X mult=1}
N 2200 -330 2200 -350 {lab=N1}
C {devices/lab_pin.sym} 2200 -350 0 0 {name=l23 sig_type=std_logic lab=N1}
N 2180 -300 2140 -300 {lab=VSS}
N 2140 -300 2140 160 {lab=VSS}
T {0.42 Mohm, 2.5 pF and the M8, M9
gates, outside the core's loop. Corner
near 100 kHz: M9's current is exponential
in its gate, so 2 % takes 6.5 time
constants of the start-up row's 20 us} 2310 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -120 0 0 {name=CN1 L=20 W=20 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 2320 -150 2410 -150 {lab=VSS}
N 2320 -120 2410 -120 {lab=VSS}
N 2410 -150 2410 160 {lab=VSS}
N 2320 -90 2320 160 {lab=VSS}
T {MOS capacitor to VSS,
low threshold, inverted
at N1's 0.47 V} 2430 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 -120 0 1 {name=M8 L=4 W=20 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2740 -150 2740 -170 {lab=IAMP}
N 2740 -170 2700 -170 {lab=IAMP}
N 2740 -90 2740 160 {lab=VSS}
N 2740 -120 2650 -120 {lab=VSS}
N 2650 -120 2650 160 {lab=VSS}
T {half of M1, 0.5 uA for the
sense OTA, gate filtered} 2630 -80 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2820 -120 0 0 {name=M9 L=4 W=40 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2840 -150 2840 -170 {lab=IBUF}
N 2840 -170 2880 -170 {lab=IBUF}
N 2840 -90 2840 160 {lab=VSS}
N 2840 -120 2950 -120 {lab=VSS}
N 2950 -120 2950 160 {lab=VSS}
T {equal to M1, 1 uA for the
buffer, gate filtered} 2970 -130 0 0 0.2 0.2 {}
T {keep-alive} 3180 -790 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3240 -620 0 0 {name=M11 L=20 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3240 -540 0 0 {name=M12 L=20 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3240 -460 0 0 {name=M13 L=20 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3240 -380 0 0 {name=M14 L=20 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3240 -300 0 0 {name=M15 L=20 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3240 -220 0 0 {name=M16 L=20 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3240 -140 0 0 {name=M17 L=20 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3240 -60 0 0 {name=M18 L=20 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3240 20 0 0 {name=M19 L=20 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3240 100 0 0 {name=M20 L=20 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3260 -700 3260 -650 {lab=VDD}
N 3260 -590 3260 -570 {lab=K9}
C {devices/lab_pin.sym} 3260 -590 0 0 {name=l24 sig_type=std_logic lab=K9}
N 3260 -510 3260 -490 {lab=K8}
C {devices/lab_pin.sym} 3260 -510 0 0 {name=l25 sig_type=std_logic lab=K8}
N 3260 -430 3260 -410 {lab=K7}
C {devices/lab_pin.sym} 3260 -430 0 0 {name=l26 sig_type=std_logic lab=K7}
N 3260 -350 3260 -330 {lab=K6}
C {devices/lab_pin.sym} 3260 -350 0 0 {name=l27 sig_type=std_logic lab=K6}
N 3260 -270 3260 -250 {lab=K5}
C {devices/lab_pin.sym} 3260 -270 0 0 {name=l28 sig_type=std_logic lab=K5}
N 3260 -190 3260 -170 {lab=K4}
C {devices/lab_pin.sym} 3260 -190 0 0 {name=l29 sig_type=std_logic lab=K4}
N 3260 -110 3260 -90 {lab=K3}
C {devices/lab_pin.sym} 3260 -110 0 0 {name=l30 sig_type=std_logic lab=K3}
N 3260 -30 3260 -10 {lab=K2}
C {devices/lab_pin.sym} 3260 -30 0 0 {name=l31 sig_type=std_logic lab=K2}
N 3260 50 3260 70 {lab=K1}
C {devices/lab_pin.sym} 3260 50 0 0 {name=l32 sig_type=std_logic lab=K1}
N 3260 130 3260 150 {lab=KEEP}
N 3260 150 3320 150 {lab=KEEP}
N 3220 -620 3200 -620 {lab=N2}
N 3220 -540 3200 -540 {lab=N2}
N 3220 -460 3200 -460 {lab=N2}
N 3220 -380 3200 -380 {lab=N2}
N 3220 -300 3200 -300 {lab=N2}
N 3220 -220 3200 -220 {lab=N2}
N 3220 -140 3200 -140 {lab=N2}
N 3220 -60 3200 -60 {lab=N2}
N 3220 20 3200 20 {lab=N2}
N 3220 100 3200 100 {lab=N2}
N 3200 -620 3200 100 {lab=N2}
C {devices/lab_pin.sym} 3200 -620 0 0 {name=l33 sig_type=std_logic lab=N2}
N 3260 -620 3370 -620 {lab=VDD}
N 3260 -540 3370 -540 {lab=VDD}
N 3260 -460 3370 -460 {lab=VDD}
N 3260 -380 3370 -380 {lab=VDD}
N 3260 -300 3370 -300 {lab=VDD}
N 3260 -220 3370 -220 {lab=VDD}
N 3260 -140 3370 -140 {lab=VDD}
N 3260 -60 3370 -60 {lab=VDD}
N 3260 20 3370 20 {lab=VDD}
N 3260 100 3370 100 {lab=VDD}
N 3370 100 3370 -700 {lab=VDD}
T {keep-alive into position 16,
ten long devices for 1 to 2 nA} 3180 -570 0 1 0.2 0.2 {}
