v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {==============================================
steer_array.sch
Make-before-break steering of 17 positions
==============================================} -60 -330 0 0 0.4 0.4 {}
N 560 0 860 0 {lab=VDD}
N 560 20 860 20 {lab=VSS}
N 560 40 860 40 {lab=SCAN}
N 560 60 860 60 {lab=REFLINE}
N 860 80 820 80 {lab=ITRIM,PIX15,PIX14,PIX13,PIX12,PIX11,PIX10,PIX9,PIX8,PIX7,PIX6,PIX5,PIX4,PIX3,PIX2,PIX1,PIX0 bus=true}
N 820 80 820 200 {lab=ITRIM,PIX15,PIX14,PIX13,PIX12,PIX11,PIX10,PIX9,PIX8,PIX7,PIX6,PIX5,PIX4,PIX3,PIX2,PIX1,PIX0 bus=true}
N 820 200 100 200 {lab=ITRIM,PIX15,PIX14,PIX13,PIX12,PIX11,PIX10,PIX9,PIX8,PIX7,PIX6,PIX5,PIX4,PIX3,PIX2,PIX1,PIX0 bus=true}
N 100 200 100 890 {lab=ITRIM,PIX15,PIX14,PIX13,PIX12,PIX11,PIX10,PIX9,PIX8,PIX7,PIX6,PIX5,PIX4,PIX3,PIX2,PIX1,PIX0 bus=true}
N 1140 0 1960 0 {lab=SEL16,SEL15,SEL14,SEL13,SEL12,SEL11,SEL10,SEL9,SEL8,SEL7,SEL6,SEL5,SEL4,SEL3,SEL2,SEL1,SEL0 bus=true}
N 1960 0 1960 890 {lab=SEL16,SEL15,SEL14,SEL13,SEL12,SEL11,SEL10,SEL9,SEL8,SEL7,SEL6,SEL5,SEL4,SEL3,SEL2,SEL1,SEL0 bus=true}
N -60 240 90 240 {lab=PIX0}
N -60 280 90 280 {lab=PIX1}
N -60 320 90 320 {lab=PIX2}
N -60 360 90 360 {lab=PIX3}
N -60 400 90 400 {lab=PIX4}
N -60 440 90 440 {lab=PIX5}
N -60 480 90 480 {lab=PIX6}
N -60 520 90 520 {lab=PIX7}
N -60 560 90 560 {lab=PIX8}
N -60 600 90 600 {lab=PIX9}
N -60 640 90 640 {lab=PIX10}
N -60 680 90 680 {lab=PIX11}
N -60 720 90 720 {lab=PIX12}
N -60 760 90 760 {lab=PIX13}
N -60 800 90 800 {lab=PIX14}
N -60 840 90 840 {lab=PIX15}
N -60 880 90 880 {lab=ITRIM}
N 1970 240 2120 240 {lab=SEL0}
N 1970 280 2120 280 {lab=SEL1}
N 1970 320 2120 320 {lab=SEL2}
N 1970 360 2120 360 {lab=SEL3}
N 1970 400 2120 400 {lab=SEL4}
N 1970 440 2120 440 {lab=SEL5}
N 1970 480 2120 480 {lab=SEL6}
N 1970 520 2120 520 {lab=SEL7}
N 1970 560 2120 560 {lab=SEL8}
N 1970 600 2120 600 {lab=SEL9}
N 1970 640 2120 640 {lab=SEL10}
N 1970 680 2120 680 {lab=SEL11}
N 1970 720 2120 720 {lab=SEL12}
N 1970 760 2120 760 {lab=SEL13}
N 1970 800 2120 800 {lab=SEL14}
N 1970 840 2120 840 {lab=SEL15}
N 1970 880 2120 880 {lab=SEL16}
C {devices/iopin.sym} 560 0 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 560 20 0 1 {name=p3 lab=VSS}
C {devices/iopin.sym} 560 40 0 1 {name=p5 lab=SCAN}
C {devices/iopin.sym} 560 60 0 1 {name=p7 lab=REFLINE}
C {devices/iopin.sym} -60 240 0 1 {name=p9 lab=PIX0}
C {devices/iopin.sym} -60 280 0 1 {name=p11 lab=PIX1}
C {devices/iopin.sym} -60 320 0 1 {name=p13 lab=PIX2}
C {devices/iopin.sym} -60 360 0 1 {name=p15 lab=PIX3}
C {devices/iopin.sym} -60 400 0 1 {name=p17 lab=PIX4}
C {devices/iopin.sym} -60 440 0 1 {name=p19 lab=PIX5}
C {devices/iopin.sym} -60 480 0 1 {name=p21 lab=PIX6}
C {devices/iopin.sym} -60 520 0 1 {name=p23 lab=PIX7}
C {devices/iopin.sym} -60 560 0 1 {name=p25 lab=PIX8}
C {devices/iopin.sym} -60 600 0 1 {name=p27 lab=PIX9}
C {devices/iopin.sym} -60 640 0 1 {name=p29 lab=PIX10}
C {devices/iopin.sym} -60 680 0 1 {name=p31 lab=PIX11}
C {devices/iopin.sym} -60 720 0 1 {name=p33 lab=PIX12}
C {devices/iopin.sym} -60 760 0 1 {name=p35 lab=PIX13}
C {devices/iopin.sym} -60 800 0 1 {name=p37 lab=PIX14}
C {devices/iopin.sym} -60 840 0 1 {name=p39 lab=PIX15}
C {devices/iopin.sym} -60 880 0 1 {name=p41 lab=ITRIM}
C {devices/iopin.sym} 2120 240 0 0 {name=p43 lab=SEL0}
C {devices/iopin.sym} 2120 280 0 0 {name=p45 lab=SEL1}
C {devices/iopin.sym} 2120 320 0 0 {name=p47 lab=SEL2}
C {devices/iopin.sym} 2120 360 0 0 {name=p49 lab=SEL3}
C {devices/iopin.sym} 2120 400 0 0 {name=p51 lab=SEL4}
C {devices/iopin.sym} 2120 440 0 0 {name=p53 lab=SEL5}
C {devices/iopin.sym} 2120 480 0 0 {name=p55 lab=SEL6}
C {devices/iopin.sym} 2120 520 0 0 {name=p57 lab=SEL7}
C {devices/iopin.sym} 2120 560 0 0 {name=p59 lab=SEL8}
C {devices/iopin.sym} 2120 600 0 0 {name=p61 lab=SEL9}
C {devices/iopin.sym} 2120 640 0 0 {name=p63 lab=SEL10}
C {devices/iopin.sym} 2120 680 0 0 {name=p65 lab=SEL11}
C {devices/iopin.sym} 2120 720 0 0 {name=p67 lab=SEL12}
C {devices/iopin.sym} 2120 760 0 0 {name=p69 lab=SEL13}
C {devices/iopin.sym} 2120 800 0 0 {name=p71 lab=SEL14}
C {devices/iopin.sym} 2120 840 0 0 {name=p73 lab=SEL15}
C {devices/iopin.sym} 2120 880 0 0 {name=p75 lab=SEL16}
C {devices/bus_connect_nolab.sym} 100 250 0 1 {name=r1}
C {devices/bus_connect_nolab.sym} 100 290 0 1 {name=r2}
C {devices/bus_connect_nolab.sym} 100 330 0 1 {name=r3}
C {devices/bus_connect_nolab.sym} 100 370 0 1 {name=r4}
C {devices/bus_connect_nolab.sym} 100 410 0 1 {name=r5}
C {devices/bus_connect_nolab.sym} 100 450 0 1 {name=r6}
C {devices/bus_connect_nolab.sym} 100 490 0 1 {name=r7}
C {devices/bus_connect_nolab.sym} 100 530 0 1 {name=r8}
C {devices/bus_connect_nolab.sym} 100 570 0 1 {name=r9}
C {devices/bus_connect_nolab.sym} 100 610 0 1 {name=r10}
C {devices/bus_connect_nolab.sym} 100 650 0 1 {name=r11}
C {devices/bus_connect_nolab.sym} 100 690 0 1 {name=r12}
C {devices/bus_connect_nolab.sym} 100 730 0 1 {name=r13}
C {devices/bus_connect_nolab.sym} 100 770 0 1 {name=r14}
C {devices/bus_connect_nolab.sym} 100 810 0 1 {name=r15}
C {devices/bus_connect_nolab.sym} 100 850 0 1 {name=r16}
C {devices/bus_connect_nolab.sym} 100 890 0 1 {name=r17}
C {devices/bus_connect_nolab.sym} 1960 250 0 0 {name=r18}
C {devices/bus_connect_nolab.sym} 1960 290 0 0 {name=r19}
C {devices/bus_connect_nolab.sym} 1960 330 0 0 {name=r20}
C {devices/bus_connect_nolab.sym} 1960 370 0 0 {name=r21}
C {devices/bus_connect_nolab.sym} 1960 410 0 0 {name=r22}
C {devices/bus_connect_nolab.sym} 1960 450 0 0 {name=r23}
C {devices/bus_connect_nolab.sym} 1960 490 0 0 {name=r24}
C {devices/bus_connect_nolab.sym} 1960 530 0 0 {name=r25}
C {devices/bus_connect_nolab.sym} 1960 570 0 0 {name=r26}
C {devices/bus_connect_nolab.sym} 1960 610 0 0 {name=r27}
C {devices/bus_connect_nolab.sym} 1960 650 0 0 {name=r28}
C {devices/bus_connect_nolab.sym} 1960 690 0 0 {name=r29}
C {devices/bus_connect_nolab.sym} 1960 730 0 0 {name=r30}
C {devices/bus_connect_nolab.sym} 1960 770 0 0 {name=r31}
C {devices/bus_connect_nolab.sym} 1960 810 0 0 {name=r32}
C {devices/bus_connect_nolab.sym} 1960 850 0 0 {name=r33}
C {devices/bus_connect_nolab.sym} 1960 890 0 0 {name=r34}
T {17 positions, position 16 on ITRIM} 820 -130 0 0 0.3 0.3 {}
C {steer_slice.sym} 1000 0 0 0 {name=xslice[16:0]}
C {devices/lab_wire.sym} 800 200 0 0 {name=l1 sig_type=std_logic lab=ITRIM,PIX15,PIX14,PIX13,PIX12,PIX11,PIX10,PIX9,PIX8,PIX7,PIX6,PIX5,PIX4,PIX3,PIX2,PIX1,PIX0}
C {devices/lab_wire.sym} 1940 0 0 0 {name=l2 sig_type=std_logic lab=SEL16,SEL15,SEL14,SEL13,SEL12,SEL11,SEL10,SEL9,SEL8,SEL7,SEL6,SEL5,SEL4,SEL3,SEL2,SEL1,SEL0}
T {Every position is one slice, and slice k takes PIXk and SELk.
SCAN, REFLINE and the supplies are shared.} 500 440 0 0 0.3 0.3 {}
