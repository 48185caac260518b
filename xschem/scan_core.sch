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
==============================================} 140 -520 0 0 0.4 0.4 {}
N 200 -300 1160 -300 {lab=VDD}
N 200 -280 1160 -280 {lab=VSS}
N 200 -260 1160 -260 {lab=VREF}
N 460 40 360 40 {lab=SCAN}
N 360 40 360 -160 {lab=SCAN}
N 360 -160 1100 -160 {lab=SCAN}
N 1100 -160 1100 -240 {lab=SCAN}
N 1100 -240 1160 -240 {lab=SCAN}
N 460 0 420 0 {lab=VDD}
N 460 20 420 20 {lab=VSS}
N 200 60 460 60 {lab=REFLINE}
N 200 80 460 80 {lab=PIX0}
N 200 100 460 100 {lab=PIX1}
N 200 120 460 120 {lab=PIX2}
N 200 140 460 140 {lab=PIX3}
N 200 160 460 160 {lab=PIX4}
N 200 180 460 180 {lab=PIX5}
N 200 200 460 200 {lab=PIX6}
N 200 220 460 220 {lab=PIX7}
N 200 240 460 240 {lab=PIX8}
N 200 260 460 260 {lab=PIX9}
N 200 280 460 280 {lab=PIX10}
N 200 300 460 300 {lab=PIX11}
N 200 320 460 320 {lab=PIX12}
N 200 340 460 340 {lab=PIX13}
N 200 360 460 360 {lab=PIX14}
N 200 380 460 380 {lab=PIX15}
N 200 400 460 400 {lab=ITRIM}
N 740 0 900 0 {lab=SEL0}
N 740 20 900 20 {lab=SEL1}
N 740 40 900 40 {lab=SEL2}
N 740 60 900 60 {lab=SEL3}
N 740 80 900 80 {lab=SEL4}
N 740 100 900 100 {lab=SEL5}
N 740 120 900 120 {lab=SEL6}
N 740 140 900 140 {lab=SEL7}
N 740 160 900 160 {lab=SEL8}
N 740 180 900 180 {lab=SEL9}
N 740 200 900 200 {lab=SEL10}
N 740 220 900 220 {lab=SEL11}
N 740 240 900 240 {lab=SEL12}
N 740 260 900 260 {lab=SEL13}
N 740 280 900 280 {lab=SEL14}
N 740 300 900 300 {lab=SEL15}
N 740 320 900 320 {lab=SEL16}
N 1440 -260 1600 -260 {lab=IAMP}
N 1440 -300 1600 -300 {lab=VLOG}
N 1440 -280 1600 -280 {lab=OTAOUT}
C {devices/iopin.sym} 200 -300 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 200 -280 0 1 {name=p3 lab=VSS}
C {devices/iopin.sym} 200 -260 0 1 {name=p5 lab=VREF}
C {devices/iopin.sym} 200 60 0 1 {name=p7 lab=REFLINE}
C {devices/iopin.sym} 200 80 0 1 {name=p9 lab=PIX0}
C {devices/iopin.sym} 200 100 0 1 {name=p11 lab=PIX1}
C {devices/iopin.sym} 200 120 0 1 {name=p13 lab=PIX2}
C {devices/iopin.sym} 200 140 0 1 {name=p15 lab=PIX3}
C {devices/iopin.sym} 200 160 0 1 {name=p17 lab=PIX4}
C {devices/iopin.sym} 200 180 0 1 {name=p19 lab=PIX5}
C {devices/iopin.sym} 200 200 0 1 {name=p21 lab=PIX6}
C {devices/iopin.sym} 200 220 0 1 {name=p23 lab=PIX7}
C {devices/iopin.sym} 200 240 0 1 {name=p25 lab=PIX8}
C {devices/iopin.sym} 200 260 0 1 {name=p27 lab=PIX9}
C {devices/iopin.sym} 200 280 0 1 {name=p29 lab=PIX10}
C {devices/iopin.sym} 200 300 0 1 {name=p31 lab=PIX11}
C {devices/iopin.sym} 200 320 0 1 {name=p33 lab=PIX12}
C {devices/iopin.sym} 200 340 0 1 {name=p35 lab=PIX13}
C {devices/iopin.sym} 200 360 0 1 {name=p37 lab=PIX14}
C {devices/iopin.sym} 200 380 0 1 {name=p39 lab=PIX15}
C {devices/iopin.sym} 200 400 0 1 {name=p41 lab=ITRIM}
C {devices/iopin.sym} 900 0 0 0 {name=p43 lab=SEL0}
C {devices/iopin.sym} 900 20 0 0 {name=p45 lab=SEL1}
C {devices/iopin.sym} 900 40 0 0 {name=p47 lab=SEL2}
C {devices/iopin.sym} 900 60 0 0 {name=p49 lab=SEL3}
C {devices/iopin.sym} 900 80 0 0 {name=p51 lab=SEL4}
C {devices/iopin.sym} 900 100 0 0 {name=p53 lab=SEL5}
C {devices/iopin.sym} 900 120 0 0 {name=p55 lab=SEL6}
C {devices/iopin.sym} 900 140 0 0 {name=p57 lab=SEL7}
C {devices/iopin.sym} 900 160 0 0 {name=p59 lab=SEL8}
C {devices/iopin.sym} 900 180 0 0 {name=p61 lab=SEL9}
C {devices/iopin.sym} 900 200 0 0 {name=p63 lab=SEL10}
C {devices/iopin.sym} 900 220 0 0 {name=p65 lab=SEL11}
C {devices/iopin.sym} 900 240 0 0 {name=p67 lab=SEL12}
C {devices/iopin.sym} 900 260 0 0 {name=p69 lab=SEL13}
C {devices/iopin.sym} 900 280 0 0 {name=p71 lab=SEL14}
C {devices/iopin.sym} 900 300 0 0 {name=p73 lab=SEL15}
C {devices/iopin.sym} 900 320 0 0 {name=p75 lab=SEL16}
C {devices/iopin.sym} 1600 -260 0 0 {name=p77 lab=IAMP}
C {devices/iopin.sym} 1600 -300 0 0 {name=p79 lab=VLOG}
C {devices/iopin.sym} 1600 -280 0 0 {name=p81 lab=OTAOUT}
T {pixel steering} 500 -110 0 0 0.3 0.3 {}
C {steer_array.sym} 600 0 0 0 {name=xsteer}
C {devices/lab_pin.sym} 420 0 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 20 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1000 -160 0 0 {name=l3 sig_type=std_logic lab=SCAN}
T {log amplifier} 1200 -400 0 0 0.3 0.3 {}
C {log_amp.sym} 1300 -300 0 0 {name=xamp}
