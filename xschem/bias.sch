v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
bias.sch
Weak-inversion beta multiplier with start-up
==============================================================================} -400 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -350 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -350 -360 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -350 -320 0 0 {name=p3 lab=IAMP}
C {devices/iopin.sym} -350 -280 0 0 {name=p4 lab=IBUF}
C {devices/iopin.sym} -350 -240 0 0 {name=p5 lab=ISHIFT}
C {devices/iopin.sym} -350 -200 0 0 {name=p6 lab=KEEP}
T {core} -200 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=4 W=40 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l7 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {W/L 10 at 1 uA keeps weak inversion, long L against DIBL} 50 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=4 W=320 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l11 sig_type=std_logic lab=Y2}
C {devices/lab_pin.sym} 320 30 0 0 {name=l12 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 280 0 0 0 {name=l13 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 320 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {K = 8, so I = n UT ln 8 / R} 350 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=M2C L=1 W=40 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l15 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l16 sig_type=std_logic lab=Y2}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l17 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {cascode, holds the drain of M2 near N1 over VDD} 350 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 150 0 0 {name=R1 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 120 0 0 {name=l19 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 320 180 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 150 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {72 kohm sets 0.9 uA at tt} 360 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=M3 L=4 W=32 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l23 sig_type=std_logic lab=X3}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l24 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l25 sig_type=std_logic lab=VDD}
T {mirror diode through its cascode. L 4 um, so M10 matches it to 1.4% (sigma)} 350 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M3C L=1 W=16 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l26 sig_type=std_logic lab=X3}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l27 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l28 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l29 sig_type=std_logic lab=VDD}
T {cascode, so the mirror ratio holds over VDD} 350 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M4 L=4 W=32 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l31 sig_type=std_logic lab=X4}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l32 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l33 sig_type=std_logic lab=VDD}
T {matched to M3} 50 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M4C L=1 W=16 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l34 sig_type=std_logic lab=X4}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l35 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l36 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l37 sig_type=std_logic lab=VDD}
T {matched to M3C} 50 -310 0 0 0.2 0.2 {}
T {cascode bias} -200 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -650 0 0 {name=MCB L=4 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -680 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -620 0 0 {name=l39 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} -20 -650 0 0 {name=l40 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 20 -650 0 0 {name=l41 sig_type=std_logic lab=VDD}
T {W/L 1/16 of M3, leaves M3 about 0.25 V of drain} 50 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=MCN L=4 W=40 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -30 0 0 {name=l42 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} -180 30 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 0 0 0 {name=l44 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} -180 0 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {copy of M1} -150 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -650 0 0 {name=MNP L=4 W=32 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -680 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -480 -620 0 0 {name=l47 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} -520 -650 0 0 {name=l48 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} -480 -650 0 0 {name=l49 sig_type=std_logic lab=VDD}
T {copy of M3 for the nfet cascode bias} -450 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -300 0 0 {name=MNB1 L=1 W=480 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -330 0 0 {name=l50 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} -480 -270 0 0 {name=l51 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} -520 -300 0 0 {name=l52 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} -480 -300 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {W/L 480, twelve times M2C, so Y2 sits below VCN less its own Vgs} -450 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 0 0 0 {name=MNB2 L=1 W=480 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -30 0 0 {name=l54 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} -480 30 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -520 0 0 0 {name=l56 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} -480 0 0 0 {name=l57 sig_type=std_logic lab=VSS}
T {W/L 480, so YB sits about 0.1 V below N1 and M2C keeps 0.12 V at ss_cold, 1.62 V} -450 -10 0 0 0.2 0.2 {}
T {start-up} 600 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -450 0 0 {name=M5A L=20 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -480 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -420 0 0 {name=l59 sig_type=std_logic lab=NS1}
C {devices/lab_pin.sym} 680 -450 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -450 0 0 {name=l61 sig_type=std_logic lab=VDD}
T {four long devices, about 0.2 uA of pull-up} 750 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -380 0 0 {name=M5B L=20 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -410 0 0 {name=l62 sig_type=std_logic lab=NS1}
C {devices/lab_pin.sym} 720 -350 0 0 {name=l63 sig_type=std_logic lab=NS2}
C {devices/lab_pin.sym} 680 -380 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -380 0 0 {name=l65 sig_type=std_logic lab=VDD}
T {} 750 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -310 0 0 {name=M5C L=20 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -340 0 0 {name=l66 sig_type=std_logic lab=NS2}
C {devices/lab_pin.sym} 720 -280 0 0 {name=l67 sig_type=std_logic lab=NS3}
C {devices/lab_pin.sym} 680 -310 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -310 0 0 {name=l69 sig_type=std_logic lab=VDD}
T {} 750 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -240 0 0 {name=M5D L=20 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -270 0 0 {name=l70 sig_type=std_logic lab=NS3}
C {devices/lab_pin.sym} 720 -210 0 0 {name=l71 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 680 -240 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -240 0 0 {name=l73 sig_type=std_logic lab=VDD}
T {} 750 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=M6 L=1 W=40 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l74 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l76 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l77 sig_type=std_logic lab=VSS}
T {wide, so NS falls once N1 is up at ff and cold} 750 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=M7 L=1 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l78 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l80 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l81 sig_type=std_logic lab=VSS}
T {pulls the mirror gate down until the core runs} 1050 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 50 0 0 {name=M7B L=1 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 20 0 0 {name=l82 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1020 80 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 50 0 0 {name=l84 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 1020 50 0 0 {name=l85 sig_type=std_logic lab=VSS}
T {opens the pfet cascodes until the core runs} 1050 40 0 0 0.2 0.2 {}
T {outputs} 1300 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M8 L=4 W=20 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l86 sig_type=std_logic lab=IAMP}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l89 sig_type=std_logic lab=VSS}
T {half of M1, 0.5 uA for the
sense OTA, gate filtered} 1450 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M9 L=4 W=40 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l90 sig_type=std_logic lab=IBUF}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l93 sig_type=std_logic lab=VSS}
T {equal to M1, 1 uA for the buffer, gate filtered} 1750 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=M10C L=1 W=16 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l99 sig_type=std_logic lab=ISHIFT}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l100 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l101 sig_type=std_logic lab=VDD}
T {cascode, keeps the shift within 4% a volt} 1450 -310 0 0 0.2 0.2 {}
T {keep-alive into position 16, KEEPN long devices for 1 to 2 nA} 2000 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -450 0 0 {name=M11 L=20 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -480 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 -420 0 0 {name=l103 sig_type=std_logic lab=K9}
C {devices/lab_pin.sym} 2080 -450 0 0 {name=l104 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 2120 -450 0 0 {name=l105 sig_type=std_logic lab=VDD}
T {} 2150 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -380 0 0 {name=M12 L=20 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -410 0 0 {name=l106 sig_type=std_logic lab=K9}
C {devices/lab_pin.sym} 2120 -350 0 0 {name=l107 sig_type=std_logic lab=K8}
C {devices/lab_pin.sym} 2080 -380 0 0 {name=l108 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 2120 -380 0 0 {name=l109 sig_type=std_logic lab=VDD}
T {} 2150 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -310 0 0 {name=M13 L=20 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -340 0 0 {name=l110 sig_type=std_logic lab=K8}
C {devices/lab_pin.sym} 2120 -280 0 0 {name=l111 sig_type=std_logic lab=K7}
C {devices/lab_pin.sym} 2080 -310 0 0 {name=l112 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 2120 -310 0 0 {name=l113 sig_type=std_logic lab=VDD}
T {} 2150 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -240 0 0 {name=M14 L=20 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -270 0 0 {name=l114 sig_type=std_logic lab=K7}
C {devices/lab_pin.sym} 2120 -210 0 0 {name=l115 sig_type=std_logic lab=K6}
C {devices/lab_pin.sym} 2080 -240 0 0 {name=l116 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 2120 -240 0 0 {name=l117 sig_type=std_logic lab=VDD}
T {} 2150 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -170 0 0 {name=M15 L=20 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -200 0 0 {name=l118 sig_type=std_logic lab=K6}
C {devices/lab_pin.sym} 2120 -140 0 0 {name=l119 sig_type=std_logic lab=K5}
C {devices/lab_pin.sym} 2080 -170 0 0 {name=l120 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 2120 -170 0 0 {name=l121 sig_type=std_logic lab=VDD}
T {} 2150 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -100 0 0 {name=M16 L=20 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -130 0 0 {name=l122 sig_type=std_logic lab=K5}
C {devices/lab_pin.sym} 2120 -70 0 0 {name=l123 sig_type=std_logic lab=K4}
C {devices/lab_pin.sym} 2080 -100 0 0 {name=l124 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 2120 -100 0 0 {name=l125 sig_type=std_logic lab=VDD}
T {} 2150 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -30 0 0 {name=M17 L=20 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -60 0 0 {name=l126 sig_type=std_logic lab=K4}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l127 sig_type=std_logic lab=K3}
C {devices/lab_pin.sym} 2080 -30 0 0 {name=l128 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l129 sig_type=std_logic lab=VDD}
T {} 2150 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 40 0 0 {name=M18 L=20 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 10 0 0 {name=l130 sig_type=std_logic lab=K3}
C {devices/lab_pin.sym} 2120 70 0 0 {name=l131 sig_type=std_logic lab=K2}
C {devices/lab_pin.sym} 2080 40 0 0 {name=l132 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 2120 40 0 0 {name=l133 sig_type=std_logic lab=VDD}
T {} 2150 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 110 0 0 {name=M19 L=20 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 80 0 0 {name=l134 sig_type=std_logic lab=K2}
C {devices/lab_pin.sym} 2120 140 0 0 {name=l135 sig_type=std_logic lab=K1}
C {devices/lab_pin.sym} 2080 110 0 0 {name=l136 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 2120 110 0 0 {name=l137 sig_type=std_logic lab=VDD}
T {} 2150 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 180 0 0 {name=M20 L=20 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 150 0 0 {name=l138 sig_type=std_logic lab=K1}
C {devices/lab_pin.sym} 2120 210 0 0 {name=l139 sig_type=std_logic lab=KEEP}
C {devices/lab_pin.sym} 2080 180 0 0 {name=l140 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 2120 180 0 0 {name=l141 sig_type=std_logic lab=VDD}
T {} 2150 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -460 0 0 {name=M10A[1:0] L=4 W=32 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -490 0 0 {name=l300 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -460 0 0 {name=l301 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -370 0 0 {name=M10B[1:0] L=4 W=32 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -370 0 0 {name=l302 sig_type=std_logic lab=VDD}
T {four units of M3, two in series and two in parallel:
M3's ratio at four times its area, against flicker.
Gates on N2 itself: a filter here would draw its charge
from the core and hold start-up past 19 us at ss_cold.
The line is filtered at the sink's gate in out_buffer.} 1560 -480 0 0 0.2 0.2 {}
N 1420 -430 1420 -400 {lab=#net1}
N 1420 -340 1420 -330 {lab=#net2}
N 1380 -460 1360 -460 {lab=#net3}
N 1360 -460 1360 -370 {lab=#net3}
N 1360 -370 1380 -370 {lab=#net3}
C {devices/lab_pin.sym} 1360 -460 0 0 {name=l303 sig_type=std_logic lab=N2}
C {sky130_fd_pr/res_high_po.sym} 1250 150 0 0 {name=RN1 W=0.35 L=420 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1250 120 0 0 {name=l308 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1230 150 0 0 {name=l309 sig_type=std_logic lab=VSS}
T {0.42 Mohm, 2.5 pF and the M8, M9
gates, outside the core's loop. Corner
near 100 kHz: M9's current is exponential
in its gate, so 2 % takes 6.5 time
constants of the start-up row's 20 us} 1000 170 0 0 0.2 0.2 {}
N 1250 180 1250 220 {lab=#net4}
N 1250 220 1660 220 {lab=#net4}
N 1380 0 1360 0 {lab=#net4}
N 1360 0 1360 220 {lab=#net4}
N 1680 0 1660 0 {lab=#net4}
N 1660 0 1660 220 {lab=#net4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 300 0 0 {name=CN1 L=20 W=20 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l310 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l311 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l312 sig_type=std_logic lab=VSS}
N 1480 300 1480 220 {lab=#net4}
T {MOS capacitor to VSS, low threshold,
inverted at N1's 0.47 V} 1550 345 0 0 0.2 0.2 {}
