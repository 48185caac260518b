#!/usr/bin/env python3
# ==============================================================================
# out_buffer.py
# Draws the output buffer schematic and symbol
# ==============================================================================

import os
import sys

OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# sizes (um)
P = dict(
    bias_w=8, bias_l=1,          # IBUF diode, tail and load units
    pair_w=40, pair_l=0.5,
    mirror_w=7.5, mirror_l=1,
    second_w=40, second_l=1, second_nf=8,
    sink_w=40, sink_l=4,
    cc_w=29, cc_l=29,
    rz_units=12,
    unit_w=1.41, unit_l=8.5,
    head_units=25,
    force_wn=1, force_wp=1,
    sense_wn=0.42, sense_wp=0.42,
    inv_wn=0.42, inv_wp=0.84,
)

lines = []
texts = []


def emit(s):
    lines.append(s)


def label(x, y, net, right):
    flip = 1 if right else 0
    emit(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{len(lines)} lab={net}}}")


def note(x, y, text, size=0.2):
    emit(f"T {{{text}}} {x} {y} 0 0 {size} {size} {{}}")


MOS_EXTRA = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
             "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
             "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
             "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
             "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
             "sa=0 sb=0 sd=0")


def mos(kind, name, x, y, w, l, d, g, s, b, reason=None, nf=1):
    emit(f"C {{sky130_fd_pr/{kind}_01v8.sym}} {x} {y} 0 0 {{name={name}\n"
         f"W={w}\nL={l}\nnf={nf}\nmult=1\n{MOS_EXTRA}\nmodel={kind}_01v8\nspiceprefix=X\n}}")
    if kind == "nfet":
        label(x + 20, y - 30, d, True)
        label(x + 20, y + 30, s, True)
    else:
        label(x + 20, y - 30, s, True)
        label(x + 20, y + 30, d, True)
    label(x - 20, y, g, False)
    label(x + 20, y, b, True)
    if reason:
        note(x + 110, y - 20, reason, 0.15)


def res(name, x, y, plus, minus, reason=None):
    emit(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name}\n"
         f"W={P['unit_w']}\nL={P['unit_l']}\nmodel=res_high_po\nspiceprefix=X\nmult=1}}")
    label(x, y - 30, plus, True)
    label(x, y + 30, minus, True)
    label(x - 20, y, "VSS", False)
    if reason:
        note(x + 90, y - 20, reason, 0.15)


def cap(name, x, y, top, bottom, reason=None):
    emit(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name}\n"
         f"model=cap_mim_m3_1\nW={P['cc_w']}\nL={P['cc_l']}\nMF=1\nspiceprefix=X}}")
    label(x, y - 30, top, True)
    label(x, y + 30, bottom, True)
    if reason:
        note(x + 90, y - 20, reason, 0.15)


def vec(name, n):
    return f"{name}[{n - 1}:0]" if n > 1 else name


# header and header-like notes
emit("v {xschem version=3.4.5 file_version=1.2}")
emit("G {}")
emit("K {}")
emit("V {}")
emit("S {}")
emit("E {}")
note(-1400, -1060,
     "==================================================\n"
     "out_buffer.sch\n"
     "Output buffer with trimmed level shift\n"
     "==================================================", 0.3)
note(-1400, -900, "Drawn by xschem/draw/out_buffer.py, edit there", 0.2)

# ports
ports = ["VDD", "VSS", "VIN", "VOUT", "TAP", "VFB", "TRIM0", "TRIM1", "TRIM2",
         "TRIM3", "TRIM4", "IBUF", "ISHIFT"]
for i, p in enumerate(ports):
    emit(f"C {{devices/iopin.sym}} -1380 {-820 + 40 * i} 0 1 {{name=p{i} lab={p}}}")

b = P
# ------------------------------------------------------------------ bias
note(-1000, -880, "Bias mirrors", 0.3)
mos("pfet", "MBIAS", -1000, -760, b["bias_w"], b["bias_l"], "IBUF", "IBUF", "VDD", "VDD",
    "IBUF diode, one unit at 1 uA.\nW/L 8 keeps the tail saturated\nnear 0.2 V at ss -20 C and 1.62 V.")
mos("pfet", vec("MTAIL", 3), -1000, -560, b["bias_w"], b["bias_l"], "tail", "IBUF", "VDD", "VDD",
    "Three units, 3 uA tail.")
mos("pfet", vec("MLOAD", 12), -1000, -400, b["bias_w"], b["bias_l"], "VOUT", "IBUF", "VDD", "VDD",
    "Twelve units, 12 uA second stage.\n4 uA of it leaves through the string.")
mos("nfet", "MSHIFT", -1000, -200, b["sink_w"], b["sink_l"], "ISHIFT", "ISHIFT", "VSS", "VSS",
    "ISHIFT diode, W/L 10 keeps\nthe unit in weak inversion.")
mos("nfet", vec("MSINK", 4), -1000, -40, b["sink_w"], b["sink_l"], "sink", "ISHIFT", "VSS", "VSS",
    "Four units, 4 uA shift sink.\nWeak inversion, so it saturates\nnear 0.1 V with VLOG at 0.19 V.\nL 4 um for output resistance,\nbecause the drain follows VLOG.")

# ------------------------------------------------------------------ OTA
note(-500, -880, "First stage", 0.3)
mos("pfet", "MINP", -500, -760, b["pair_w"], b["pair_l"], "stage1", "VIN", "tail", "tail",
    "W/L 80 for a low Vsg (0.87 V at tt),\nwhich sets the tail headroom.\nWell on the tail for the same reason.")
mos("pfet", "MINM", -500, -600, b["pair_w"], b["pair_l"], "mirror", "VFB", "tail", "tail",
    "Matched to MINP.")
mos("nfet", "MMIRD", -500, -440, b["mirror_w"], b["mirror_l"], "mirror", "mirror", "VSS", "VSS",
    "Mirror diode.")
mos("nfet", "MMIRO", -500, -300, b["mirror_w"], b["mirror_l"], "stage1", "mirror", "VSS", "VSS",
    "Mirror output. Same current density\nas MSECOND, so no systematic offset.")

note(-500, -180, "Second stage and compensation", 0.3)
mos("nfet", "MSECOND", -500, -60, b["second_w"], b["second_l"], "VOUT", "stage1", "VSS", "VSS",
    "8 uA at the mirror current density.\nWeak inversion for gm2 near\nsix times gm1.", nf=b["second_nf"])
rz = b["rz_units"]
zero_nodes = ",".join(f"zero{i}" for i in range(rz - 1))
res(vec("RZERO", rz), -500, 100,
    "stage1" + ("," + zero_nodes if rz > 1 else ""),
    (zero_nodes + "," if rz > 1 else "") + "compensation",
    f"Nulling resistor, {rz} string units, 27 kOhm.\nAbove 1/gm2, so the zero sits in the\nleft half plane near the output pole.")
cap("CMILLER", -500, 240, "compensation", "VOUT",
    "Miller capacitor, 1.7 pF,\nfor a GBW near 2 MHz into 3 pF.")

# ------------------------------------------------------------------ string
hu = b["head_units"]
note(0, -880, "Level-shift string", 0.3)
head_nodes = ",".join(f"head{i}" for i in range(hu - 1))
res(vec("RHEAD", hu), 0, -760, "VOUT," + head_nodes, head_nodes + ",tap[0]",
    f"R0, {hu} units from VOUT to tap 0.\nTo re-centre, change the count\nand extend the head list on both pins.")
res("RSTEP[30:0]", 0, -600, "tap[0:30]", "tap[1:31]",
    "31 step units, 2.24 kOhm each,\n8.9 mV at 4 uA. Every string\nresistor is the same unit so ratios track.")

# ------------------------------------------------------------------ trim inverters
note(0, -440, "Trim complements", 0.3)
bits = "TRIM4,TRIM3,TRIM2,TRIM1,TRIM0"
bits_n = "TRIM4_N,TRIM3_N,TRIM2_N,TRIM1_N,TRIM0_N"
mos("pfet", "MINVP[4:0]", 0, -320, b["inv_wp"], 0.15, bits_n, bits, "VDD", "VDD")
mos("nfet", "MINVN[4:0]", 0, -180, b["inv_wn"], 0.15, bits_n, bits, "VSS", "VSS",
    "Static inputs, minimum size.")


# ------------------------------------------------------------------ tap trees
def tree(prefix, root, x0, wn, wp, reason):
    # level k selects with TRIM(k-1); even branch passes when the bit is low
    src = "tap"
    width = 32
    for level in range(1, 6):
        half = width // 2
        dst = root if half == 1 else f"{prefix}{level}"
        dst_bus = root if half == 1 else f"{dst}[0:{half - 1}]"
        even = f"{src}[0:{width - 2}:2]" if width > 2 else f"{src}[0]"
        odd = f"{src}[1:{width - 1}:2]" if width > 2 else f"{src}[1]"
        bit = f"TRIM{level - 1}"
        y = -760 + (level - 1) * 340
        tag = prefix.upper()
        for i, (side, mask_n, mask_p) in enumerate((("EVEN", bit + "_N", bit), ("ODD", bit, bit + "_N"))):
            names = even if side == "EVEN" else odd
            xx = x0 + i * 260
            mos("nfet", vec(f"M{tag}{level}{side}N", half), xx, y, wn, 0.15, names, mask_n, dst_bus, "VSS")
            mos("pfet", vec(f"M{tag}{level}{side}P", half), xx, y + 140, wp, 0.15, names, mask_p, dst_bus, "VDD")
        src = dst
        width = half
    note(x0, -880, reason, 0.3)


tree("force", "sink", 500, b["force_wn"], b["force_wp"], "Force tree")
note(500, 960,
     f"Force tree switches: nfet {b['force_wn']} um, pfet {b['force_wp']} um. The tree carries the 4 uA shift current,\n"
     "so five switches in series must drop under 40 mV with the tap at 0.19 V (ss, -20 C, 1.62 V).", 0.2)
tree("sense", "TAP", 1200, b["sense_wn"], b["sense_wp"], "Sense tree")
note(1200, 960,
     f"Sense tree switches: minimum size. No current flows, and the\n"
     "junctions load every string tap, so the small size keeps the string fast.", 0.2)

with open(f"{OUT}/out_buffer.sch", "w") as f:
    f.write("\n".join(lines) + "\n")

# ------------------------------------------------------------------ symbol
sym = ["v {xschem version=3.4.5 file_version=1.2\n* ==============================================================================\n* out_buffer.sym\n* Output buffer with trimmed level shift\n* ==============================================================================\n}",
       "G {}",
       "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}",
       "V {}", "S {}", "E {}"]
left = ["VDD", "VSS", "VIN", "VFB", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "IBUF", "ISHIFT"]
right = ["VOUT", "TAP"]
height = 20 * (len(left) + 1)
sym.append(f"L 4 -80 -20 80 -20 {{}}")
sym.append(f"L 4 -80 {height} 80 {height} {{}}")
sym.append(f"L 4 -80 -20 -80 {height} {{}}")
sym.append(f"L 4 80 -20 80 {height} {{}}")
direction = {"VOUT": "out", "TAP": "out", "VDD": "inout", "VSS": "inout"}
for p in ports:
    d = direction.get(p, "in")
    if p in left:
        y = 20 * left.index(p)
        sym.append(f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={p} dir={d}}}")
        sym.append(f"L 4 -100 {y} -80 {y} {{}}")
        sym.append(f"T {{{p}}} -75 {y - 5} 0 0 0.15 0.15 {{}}")
    else:
        y = 20 * right.index(p)
        sym.append(f"B 5 97.5 {y - 2.5} 102.5 {y + 2.5} {{name={p} dir={d}}}")
        sym.append(f"L 4 80 {y} 100 {y} {{}}")
        sym.append(f"T {{{p}}} 75 {y - 5} 0 1 0.15 0.15 {{}}")
sym.append("T {@symname} -40 -45 0 0 0.25 0.25 {}")
sym.append(f"T {{@name}} -80 {height + 5} 0 0 0.2 0.2 {{}}")
with open(f"{OUT}/out_buffer.sym", "w") as f:
    f.write("\n".join(sym) + "\n")
