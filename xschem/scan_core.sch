v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {==============================================
scan_core.sch
Steering array and log amplifier
==============================================} -40 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/lab_pin.sym} -300 0 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p3 lab=VSS}
C {devices/lab_pin.sym} -300 40 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -300 80 0 0 {name=p5 lab=VREF}
C {devices/lab_pin.sym} -300 80 0 1 {name=l6 sig_type=std_logic lab=VREF}
C {devices/iopin.sym} -300 120 0 0 {name=p7 lab=REFLINE}
C {devices/lab_pin.sym} -300 120 0 1 {name=l8 sig_type=std_logic lab=REFLINE}
C {devices/iopin.sym} -300 160 0 0 {name=p9 lab=PIX0}
C {devices/lab_pin.sym} -300 160 0 1 {name=l10 sig_type=std_logic lab=PIX0}
C {devices/iopin.sym} -300 200 0 0 {name=p11 lab=PIX1}
C {devices/lab_pin.sym} -300 200 0 1 {name=l12 sig_type=std_logic lab=PIX1}
C {devices/iopin.sym} -300 240 0 0 {name=p13 lab=PIX2}
C {devices/lab_pin.sym} -300 240 0 1 {name=l14 sig_type=std_logic lab=PIX2}
C {devices/iopin.sym} -300 280 0 0 {name=p15 lab=PIX3}
C {devices/lab_pin.sym} -300 280 0 1 {name=l16 sig_type=std_logic lab=PIX3}
C {devices/iopin.sym} -300 320 0 0 {name=p17 lab=PIX4}
C {devices/lab_pin.sym} -300 320 0 1 {name=l18 sig_type=std_logic lab=PIX4}
C {devices/iopin.sym} -300 360 0 0 {name=p19 lab=PIX5}
C {devices/lab_pin.sym} -300 360 0 1 {name=l20 sig_type=std_logic lab=PIX5}
C {devices/iopin.sym} -300 400 0 0 {name=p21 lab=PIX6}
C {devices/lab_pin.sym} -300 400 0 1 {name=l22 sig_type=std_logic lab=PIX6}
C {devices/iopin.sym} -300 440 0 0 {name=p23 lab=PIX7}
C {devices/lab_pin.sym} -300 440 0 1 {name=l24 sig_type=std_logic lab=PIX7}
C {devices/iopin.sym} -300 480 0 0 {name=p25 lab=PIX8}
C {devices/lab_pin.sym} -300 480 0 1 {name=l26 sig_type=std_logic lab=PIX8}
C {devices/iopin.sym} -300 520 0 0 {name=p27 lab=PIX9}
C {devices/lab_pin.sym} -300 520 0 1 {name=l28 sig_type=std_logic lab=PIX9}
C {devices/iopin.sym} -300 560 0 0 {name=p29 lab=PIX10}
C {devices/lab_pin.sym} -300 560 0 1 {name=l30 sig_type=std_logic lab=PIX10}
C {devices/iopin.sym} -300 600 0 0 {name=p31 lab=PIX11}
C {devices/lab_pin.sym} -300 600 0 1 {name=l32 sig_type=std_logic lab=PIX11}
C {devices/iopin.sym} -300 640 0 0 {name=p33 lab=PIX12}
C {devices/lab_pin.sym} -300 640 0 1 {name=l34 sig_type=std_logic lab=PIX12}
C {devices/iopin.sym} -300 680 0 0 {name=p35 lab=PIX13}
C {devices/lab_pin.sym} -300 680 0 1 {name=l36 sig_type=std_logic lab=PIX13}
C {devices/iopin.sym} -300 720 0 0 {name=p37 lab=PIX14}
C {devices/lab_pin.sym} -300 720 0 1 {name=l38 sig_type=std_logic lab=PIX14}
C {devices/iopin.sym} -300 760 0 0 {name=p39 lab=PIX15}
C {devices/lab_pin.sym} -300 760 0 1 {name=l40 sig_type=std_logic lab=PIX15}
C {devices/iopin.sym} -300 800 0 0 {name=p41 lab=ITRIM}
C {devices/lab_pin.sym} -300 800 0 1 {name=l42 sig_type=std_logic lab=ITRIM}
C {devices/iopin.sym} -300 840 0 0 {name=p43 lab=SEL0}
C {devices/lab_pin.sym} -300 840 0 1 {name=l44 sig_type=std_logic lab=SEL0}
C {devices/iopin.sym} -300 880 0 0 {name=p45 lab=SEL1}
C {devices/lab_pin.sym} -300 880 0 1 {name=l46 sig_type=std_logic lab=SEL1}
C {devices/iopin.sym} -300 920 0 0 {name=p47 lab=SEL2}
C {devices/lab_pin.sym} -300 920 0 1 {name=l48 sig_type=std_logic lab=SEL2}
C {devices/iopin.sym} -300 960 0 0 {name=p49 lab=SEL3}
C {devices/lab_pin.sym} -300 960 0 1 {name=l50 sig_type=std_logic lab=SEL3}
C {devices/iopin.sym} -300 1000 0 0 {name=p51 lab=SEL4}
C {devices/lab_pin.sym} -300 1000 0 1 {name=l52 sig_type=std_logic lab=SEL4}
C {devices/iopin.sym} -300 1040 0 0 {name=p53 lab=SEL5}
C {devices/lab_pin.sym} -300 1040 0 1 {name=l54 sig_type=std_logic lab=SEL5}
C {devices/iopin.sym} -300 1080 0 0 {name=p55 lab=SEL6}
C {devices/lab_pin.sym} -300 1080 0 1 {name=l56 sig_type=std_logic lab=SEL6}
C {devices/iopin.sym} -300 1120 0 0 {name=p57 lab=SEL7}
C {devices/lab_pin.sym} -300 1120 0 1 {name=l58 sig_type=std_logic lab=SEL7}
C {devices/iopin.sym} -300 1160 0 0 {name=p59 lab=SEL8}
C {devices/lab_pin.sym} -300 1160 0 1 {name=l60 sig_type=std_logic lab=SEL8}
C {devices/iopin.sym} -300 1200 0 0 {name=p61 lab=SEL9}
C {devices/lab_pin.sym} -300 1200 0 1 {name=l62 sig_type=std_logic lab=SEL9}
C {devices/iopin.sym} -300 1240 0 0 {name=p63 lab=SEL10}
C {devices/lab_pin.sym} -300 1240 0 1 {name=l64 sig_type=std_logic lab=SEL10}
C {devices/iopin.sym} -300 1280 0 0 {name=p65 lab=SEL11}
C {devices/lab_pin.sym} -300 1280 0 1 {name=l66 sig_type=std_logic lab=SEL11}
C {devices/iopin.sym} -300 1320 0 0 {name=p67 lab=SEL12}
C {devices/lab_pin.sym} -300 1320 0 1 {name=l68 sig_type=std_logic lab=SEL12}
C {devices/iopin.sym} -300 1360 0 0 {name=p69 lab=SEL13}
C {devices/lab_pin.sym} -300 1360 0 1 {name=l70 sig_type=std_logic lab=SEL13}
C {devices/iopin.sym} -300 1400 0 0 {name=p71 lab=SEL14}
C {devices/lab_pin.sym} -300 1400 0 1 {name=l72 sig_type=std_logic lab=SEL14}
C {devices/iopin.sym} -300 1440 0 0 {name=p73 lab=SEL15}
C {devices/lab_pin.sym} -300 1440 0 1 {name=l74 sig_type=std_logic lab=SEL15}
C {devices/iopin.sym} -300 1480 0 0 {name=p75 lab=SEL16}
C {devices/lab_pin.sym} -300 1480 0 1 {name=l76 sig_type=std_logic lab=SEL16}
C {devices/iopin.sym} -300 1520 0 0 {name=p77 lab=IAMP}
C {devices/lab_pin.sym} -300 1520 0 1 {name=l78 sig_type=std_logic lab=IAMP}
C {devices/iopin.sym} -300 1560 0 0 {name=p79 lab=VLOG}
C {devices/lab_pin.sym} -300 1560 0 1 {name=l80 sig_type=std_logic lab=VLOG}
C {devices/iopin.sym} -300 1600 0 0 {name=p81 lab=OTAOUT}
C {devices/lab_pin.sym} -300 1600 0 1 {name=l82 sig_type=std_logic lab=OTAOUT}
C {steer_array.sym} 300 0 0 0 {name=xsteer}
C {devices/lab_pin.sym} 160 0 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 160 20 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 40 0 0 {name=l85 sig_type=std_logic lab=SCAN}
C {devices/lab_pin.sym} 160 60 0 0 {name=l86 sig_type=std_logic lab=REFLINE}
C {devices/lab_pin.sym} 160 80 0 0 {name=l87 sig_type=std_logic lab=PIX0}
C {devices/lab_pin.sym} 160 100 0 0 {name=l88 sig_type=std_logic lab=PIX1}
C {devices/lab_pin.sym} 160 120 0 0 {name=l89 sig_type=std_logic lab=PIX2}
C {devices/lab_pin.sym} 160 140 0 0 {name=l90 sig_type=std_logic lab=PIX3}
C {devices/lab_pin.sym} 160 160 0 0 {name=l91 sig_type=std_logic lab=PIX4}
C {devices/lab_pin.sym} 160 180 0 0 {name=l92 sig_type=std_logic lab=PIX5}
C {devices/lab_pin.sym} 160 200 0 0 {name=l93 sig_type=std_logic lab=PIX6}
C {devices/lab_pin.sym} 160 220 0 0 {name=l94 sig_type=std_logic lab=PIX7}
C {devices/lab_pin.sym} 160 240 0 0 {name=l95 sig_type=std_logic lab=PIX8}
C {devices/lab_pin.sym} 160 260 0 0 {name=l96 sig_type=std_logic lab=PIX9}
C {devices/lab_pin.sym} 160 280 0 0 {name=l97 sig_type=std_logic lab=PIX10}
C {devices/lab_pin.sym} 160 300 0 0 {name=l98 sig_type=std_logic lab=PIX11}
C {devices/lab_pin.sym} 160 320 0 0 {name=l99 sig_type=std_logic lab=PIX12}
C {devices/lab_pin.sym} 160 340 0 0 {name=l100 sig_type=std_logic lab=PIX13}
C {devices/lab_pin.sym} 160 360 0 0 {name=l101 sig_type=std_logic lab=PIX14}
C {devices/lab_pin.sym} 160 380 0 0 {name=l102 sig_type=std_logic lab=PIX15}
C {devices/lab_pin.sym} 160 400 0 0 {name=l103 sig_type=std_logic lab=ITRIM}
C {devices/lab_pin.sym} 440 0 0 1 {name=l104 sig_type=std_logic lab=SEL0}
C {devices/lab_pin.sym} 440 20 0 1 {name=l105 sig_type=std_logic lab=SEL1}
C {devices/lab_pin.sym} 440 40 0 1 {name=l106 sig_type=std_logic lab=SEL2}
C {devices/lab_pin.sym} 440 60 0 1 {name=l107 sig_type=std_logic lab=SEL3}
C {devices/lab_pin.sym} 440 80 0 1 {name=l108 sig_type=std_logic lab=SEL4}
C {devices/lab_pin.sym} 440 100 0 1 {name=l109 sig_type=std_logic lab=SEL5}
C {devices/lab_pin.sym} 440 120 0 1 {name=l110 sig_type=std_logic lab=SEL6}
C {devices/lab_pin.sym} 440 140 0 1 {name=l111 sig_type=std_logic lab=SEL7}
C {devices/lab_pin.sym} 440 160 0 1 {name=l112 sig_type=std_logic lab=SEL8}
C {devices/lab_pin.sym} 440 180 0 1 {name=l113 sig_type=std_logic lab=SEL9}
C {devices/lab_pin.sym} 440 200 0 1 {name=l114 sig_type=std_logic lab=SEL10}
C {devices/lab_pin.sym} 440 220 0 1 {name=l115 sig_type=std_logic lab=SEL11}
C {devices/lab_pin.sym} 440 240 0 1 {name=l116 sig_type=std_logic lab=SEL12}
C {devices/lab_pin.sym} 440 260 0 1 {name=l117 sig_type=std_logic lab=SEL13}
C {devices/lab_pin.sym} 440 280 0 1 {name=l118 sig_type=std_logic lab=SEL14}
C {devices/lab_pin.sym} 440 300 0 1 {name=l119 sig_type=std_logic lab=SEL15}
C {devices/lab_pin.sym} 440 320 0 1 {name=l120 sig_type=std_logic lab=SEL16}
C {log_amp.sym} 800 0 0 0 {name=xamp}
C {devices/lab_pin.sym} 660 0 0 0 {name=l121 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 20 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 40 0 0 {name=l123 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 660 60 0 0 {name=l124 sig_type=std_logic lab=SCAN}
C {devices/lab_pin.sym} 940 0 0 1 {name=l125 sig_type=std_logic lab=VLOG}
C {devices/lab_pin.sym} 940 20 0 1 {name=l126 sig_type=std_logic lab=OTAOUT}
C {devices/lab_pin.sym} 940 40 0 1 {name=l127 sig_type=std_logic lab=IAMP}
