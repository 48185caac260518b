#!/usr/bin/env python3
# ==============================================================================
# bias.py
# Draws the bias schematic
# ==============================================================================

import os
import sys

KEEPN = 10
OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

AD = ('ad="expr(\'int((@nf + 1)/2) * @W / @nf * 0.29\')" as="expr(\'int((@nf + 2)/2) * @W / @nf * 0.29\')" '
      'pd="expr(\'2*int((@nf + 1)/2) * (@W / @nf + 0.29)\')" ps="expr(\'2*int((@nf + 2)/2) * (@W / @nf + 0.29)\')" '
      'nrd="expr(\'0.29 / @W \')" nrs="expr(\'0.29 / @W \')" sa=0 sb=0 sd=0')
out = []
lab = [0]

def label(x, y, net):
    lab[0] += 1
    out.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=l{lab[0]} sig_type=std_logic lab={net}}}")
def mos(kind, name, x, y, d, g, s, b, W, L, why, model=None):
    model = model or f"{kind}fet_01v8"
    out.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={L} W={W} nf=1 mult=1 {AD} model={model} spiceprefix=X}}")
    if kind == "n":
        label(x+20, y-30, d); label(x+20, y+30, s)
    else:
        label(x+20, y-30, s); label(x+20, y+30, d)
    label(x-20, y, g); label(x+20, y, b)
    out.append(f"T {{{why}}} {x+50} {y-10} 0 0 0.2 0.2 {{}}")
def res(name, x, y, p, m, b, W, L, why):
    out.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name} W={W} L={L} model=res_high_po spiceprefix=X mult=1}}")
    label(x, y-30, p); label(x, y+30, m); label(x-20, y, b)
    out.append(f"T {{{why}}} {x+40} {y+20} 0 0 0.2 0.2 {{}}")
def cap(name, x, y, top, bot, W, L, why):
    out.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={W} L={L} MF=1 spiceprefix=X}}")
    label(x, y-30, top); label(x, y+30, bot)
    out.append(f"T {{{why}}} {x+40} {y+20} 0 0 0.2 0.2 {{}}")
def port(name, x, y, kind="iopin"):
    lab[0] += 1
    out.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p{lab[0]} lab={name}}}")
def text(t, x, y, size=0.3):
    out.append(f"T {{{t}}} {x} {y} 0 0 {size} {size} {{}}")

head = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
text("==============================================================================\nbias.sch\nWeak-inversion beta multiplier with start-up\n==============================================================================", -400, -700, 0.3)
text("Drawn by xschem/draw/bias.py, edit there", -400, -560, 0.2)
for i, p in enumerate("VDD VSS IAMP IBUF ISHIFT KEEP".split()):
    port(p, -350, -400 + 40*i)
text("core", -200, -520)
mos("n", "M1", 0, 0, "N1", "N1", "VSS", "VSS", 40, 4, "W/L 10 at 1 uA keeps weak inversion, long L against DIBL")
mos("n", "M2", 300, 0, "Y2", "N1", "NR", "VSS", 320, 4, "K = 8, so I = n UT ln 8 / R")
mos("n", "M2C", 300, -150, "N2", "VCN", "Y2", "VSS", 40, 1, "cascode, holds the drain of M2 near N1 over VDD")
res("R1", 320, 150, "NR", "VSS", "VSS", 0.35, 78, "72 kohm sets 0.9 uA at tt")
mos("p", "M3", 300, -400, "X3", "N2", "VDD", "VDD", 16, 2, "mirror diode through its cascode")
mos("p", "M3C", 300, -300, "N2", "VCP", "X3", "VDD", 16, 1, "cascode, so the mirror ratio holds over VDD")
mos("p", "M4", 0, -400, "X4", "N2", "VDD", "VDD", 16, 2, "matched to M3")
mos("p", "M4C", 0, -300, "N1", "VCP", "X4", "VDD", 16, 1, "matched to M3C")
text("cascode bias", -200, -760)
mos("p", "MCB", 0, -650, "VCP", "VCP", "VDD", "VDD", 2, 4, "W/L 1/16 of M3, leaves M3 about 0.25 V of drain")
mos("n", "MCN", -200, 0, "VCP", "N1", "VSS", "VSS", 40, 4, "copy of M1")
mos("p", "MNP", -500, -650, "VCN", "N2", "VDD", "VDD", 16, 2, "copy of M3 for the nfet cascode bias")
mos("n", "MNB1", -500, -300, "VCN", "VCN", "YB", "VSS", 40, 1, "matched to M2C")
mos("n", "MNB2", -500, 0, "YB", "YB", "VSS", "VSS", 40, 4, "matched to M1, so YB sits at N1")
text("start-up", 600, -520)
mos("p", "M5A", 700, -450, "NS1", "VSS", "VDD", "VDD", 0.5, 20, "four long devices, about 0.2 uA of pull-up")
mos("p", "M5B", 700, -380, "NS2", "VSS", "NS1", "VDD", 0.5, 20, "")
mos("p", "M5C", 700, -310, "NS3", "VSS", "NS2", "VDD", 0.5, 20, "")
mos("p", "M5D", 700, -240, "NS", "VSS", "NS3", "VDD", 0.5, 20, "")
mos("n", "M6", 700, -100, "NS", "N1", "VSS", "VSS", 40, 1, "wide, so NS falls once N1 is up at ff and cold")
mos("n", "M7", 1000, -100, "N2", "NS", "VSS", "VSS", 1, 1, "pulls the mirror gate down until the core runs")
mos("n", "M7B", 1000, 50, "VCP", "NS", "VSS", "VSS", 1, 1, "opens the pfet cascodes until the core runs")
text("outputs", 1300, -520)
mos("n", "M8", 1400, 0, "IAMP", "N1", "VSS", "VSS", 20, 4, "half of M1, 0.5 uA for the sense OTA")
mos("n", "M9", 1700, 0, "IBUF", "N1", "VSS", "VSS", 40, 4, "equal to M1, 1 uA for the buffer")
mos("p", "M10", 1400, -400, "X10", "N2", "VDD", "VDD", 16, 2, "equal to M3, 1 uA PTAT for the level shift")
mos("p", "M10C", 1400, -300, "ISHIFT", "VCP", "X10", "VDD", 16, 1, "cascode, keeps the shift within 4% a volt")
text("keep-alive into position 16, KEEPN long devices for 1 to 2 nA", 2000, -520, 0.2)
chain = ["VDD"] + [f"K{i}" for i in range(KEEPN - 1, 0, -1)] + ["KEEP"]
for i in range(KEEPN):
    mos("p", f"M{11+i}", 2100, -450 + 70*i, chain[i+1], "N2", chain[i], "VDD", 0.5, 20, "")
with open(os.path.join(OUT, "bias.sch"), "w") as handle:
    handle.write("\n".join(head + out) + "\n")
