#!/usr/bin/env python3
# ==============================================================================
# scan_core.py
# Draws the scan core schematics and symbols
# ==============================================================================
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(HERE)
P = {}
exec(open(os.path.join(HERE, "scan_core_sizes.py")).read(), P)

RULE = "=" * 46
HEAD = "v {xschem version=3.4.7 file_version=1.2\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
FET_TAIL = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
            "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
            "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
            "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
            "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
            "sa=0 sb=0 sd=0\n")


class Sch:
    def __init__(self, name, desc):
        self.lines = []
        self.n = 0
        self.text(f"{RULE}\n{name}.sch\n{desc}\n{RULE}", -40, -260, 0.4)
        self.text("Drawn by xschem/draw/scan_core.py, edit there", -40, -140, 0.2)

    def lab(self, x, y, net, right):
        self.n += 1
        flip = 1 if right else 0
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} "
                          f"{{name=l{self.n} sig_type=std_logic lab={net}}}")

    def text(self, s, x, y, size=0.25, layer=None):
        extra = f"layer={layer}" if layer is not None else ""
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{{extra}}}")

    def fet(self, kind, name, x, y, d, g, s, b, w, l, nf=1, note=None):
        model = {"n": "nfet_01v8", "p": "pfet_01v8", "plvt": "pfet_01v8_lvt"}[kind]
        self.lines.append(
            f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\n"
            f"W={w:g}\nL={l:g}\nnf={nf}\nmult=1\n{FET_TAIL}"
            f"model={model}\nspiceprefix=X\n}}")
        top, bot = (d, s) if kind == "n" else (s, d)
        self.lab(x - 20, y, g, False)
        self.lab(x + 20, y - 30, top, True)
        self.lab(x + 20, y + 30, bot, True)
        self.lab(x + 20, y, b, True)
        if note:
            self.text(note, x + 90, y - 20, 0.2, 4)

    def two(self, sym, attrs, x, y, top, bot, note=None):
        self.lines.append(f"C {{{sym}}} {x} {y} 0 0 {{{attrs}}}")
        self.lab(x, y - 30, top, True)
        self.lab(x, y + 30, bot, True)
        if note:
            self.text(note, x + 60, y - 10, 0.2, 4)

    def port(self, x, y, net):
        self.n += 1
        self.lines.append(f"C {{devices/iopin.sym}} {x} {y} 0 0 {{name=p{self.n} lab={net}}}")

    def inst(self, sym, name, x, y, pins):
        self.lines.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name}}}")
        for px, py, net in pins:
            self.lab(x + px, y + py, net, px > 0)

    def write(self, path):
        open(path, "w").write(HEAD + "\n".join(self.lines) + "\n")


def symbol(path, left, right, title):
    """Box symbol; pin order is left list then right list."""
    rows = max(len(left), len(right))
    h = 20 * rows + 20
    name = path.rsplit("/", 1)[1]
    head = HEAD.replace("file_version=1.2\n}", f"file_version=1.2\n* {RULE}\n* {name}\n* {title}\n* {RULE}\n}}")
    out = [head.replace("K {}", 'K {type=subcircuit\nformat="@name @pinlist @symname"\n'
                                 'template="name=x1"\n}')]
    out.append(f"L 4 -120 -20 120 -20 {{}}\nL 4 -120 {h - 20} 120 {h - 20} {{}}\n"
               f"L 4 -120 -20 -120 {h - 20} {{}}\nL 4 120 -20 120 {h - 20} {{}}")
    geometry = []
    for i, (pin, d) in enumerate(left):
        geometry.append((-140, 20 * i, pin, d))
    for i, (pin, d) in enumerate(right):
        geometry.append((140, 20 * i, pin, d))
    for x, y, pin, d in geometry:
        out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={pin} dir={d}}}")
    for x, y, pin, d in geometry:
        if x < 0:
            out.append(f"L 4 -140 {y} -120 {y} {{}}")
            out.append(f"T {{{pin}}} -115 {y - 6} 0 0 0.2 0.2 {{}}")
        else:
            out.append(f"L 4 120 {y} 140 {y} {{}}")
            out.append(f"T {{{pin}}} 115 {y - 6} 0 1 0.2 0.2 {{}}")
    out.append(f"T {{@symname}} -60 -45 0 0 0.3 0.3 {{}}\nT {{@name}} -60 {h - 15} 0 0 0.25 0.25 {{}}")
    open(path, "w").write("\n".join(out) + "\n")
    return geometry


POS = [f"PIX{k}" for k in range(16)] + ["ITRIM"]
SEL = [f"SEL{k}" for k in range(17)]

# ---------------------------------------------------------------- steer_array
sa_left = [("VDD", "inout"), ("VSS", "inout"), ("SCAN", "inout"), ("REFLINE", "inout")] + \
          [(p, "inout") for p in POS]
sa_right = [(s, "in") for s in SEL]
sa_geo = symbol(f"{OUT}/steer_array.sym", sa_left, sa_right, "Symbol of the pixel steering array")

s = Sch("steer_array", "Make-before-break steering of 17 positions")
y0 = 0
for i, (pin, d) in enumerate(sa_left + sa_right):
    s.port(-300, 40 * i, pin)
    s.lab(-300, 40 * i, pin, True)

W = P["sw_w"]
for k in range(17):
    x = 200 + 520 * k
    pos, sel = POS[k], SEL[k]
    a, dl, nr, gs, gr = f"SELB{k}", f"SELD{k}", f"NOR{k}", f"GS{k}", f"GR{k}"
    n1, n2 = f"NORP{k}", f"NANDN{k}"
    first = k == 0
    s.text(f"position {k}", x - 40, -110, 0.3)
    note = (lambda t: t if first else None)
    # delay chain
    s.fet("p", f"MDP1_{k}", x, 0, a, sel, "VDD", "VDD", P["dly_wp"], P["dly_l"],
          note=note("long L sets the\noverlap, 2 to 5 ns"))
    s.fet("n", f"MDN1_{k}", x, 100, a, sel, "VSS", "VSS", P["dly_wn"], P["dly_l"],
          note=note("long L sets the\noverlap, 2 to 5 ns"))
    s.fet("p", f"MDP2_{k}", x, 220, dl, a, "VDD", "VDD", P["dly_wp"], P["dly_l"],
          note=note("long L sets the\noverlap, 2 to 5 ns"))
    s.fet("n", f"MDN2_{k}", x, 320, dl, a, "VSS", "VSS", P["dly_wn"], P["dly_l"],
          note=note("long L sets the\noverlap, 2 to 5 ns"))
    # NOR of SEL and SELD, then inverter: scan gate
    s.fet("p", f"MOP1_{k}", x, 460, n1, sel, "VDD", "VDD", P["nor_wp"], 0.15,
          note=note("series pair"))
    s.fet("p", f"MOP2_{k}", x, 560, nr, dl, n1, "VDD", P["nor_wp"], 0.15,
          note=note("series pair"))
    s.fet("n", f"MON1_{k}", x, 660, nr, sel, "VSS", "VSS", P["lg_wn"], 0.15,
          note=note("minimum"))
    s.fet("n", f"MON2_{k}", x, 760, nr, dl, "VSS", "VSS", P["lg_wn"], 0.15,
          note=note("minimum"))
    s.fet("p", f"MSP_{k}", x, 880, gs, nr, "VDD", "VDD", P["drv_wp"], 0.15,
          note=note("drives a switch gate"))
    s.fet("n", f"MSN_{k}", x, 980, gs, nr, "VSS", "VSS", P["lg_wn"], 0.15,
          note=note("minimum"))
    # NAND of SEL and SELD: refline gate
    s.fet("p", f"MAP1_{k}", x, 1100, gr, sel, "VDD", "VDD", P["nand_wp"], 0.15,
          note=note("drives a switch gate"))
    s.fet("p", f"MAP2_{k}", x, 1200, gr, dl, "VDD", "VDD", P["nand_wp"], 0.15,
          note=note("drives a switch gate"))
    s.fet("n", f"MAN1_{k}", x, 1300, gr, sel, n2, "VSS", P["nand_wn"], 0.15,
          note=note("series pair"))
    s.fet("n", f"MAN2_{k}", x, 1400, n2, dl, "VSS", "VSS", P["nand_wn"], 0.15,
          note=note("series pair"))
    # switches
    s.fet("n", f"MSW_{k}", x, 1540, "SCAN", gs, pos, "VSS", W, 0.15,
          note=note("5 uA with a few mV of drop,\nsmall charge on SCAN"))
    s.fet("n", f"MRW_{k}", x, 1660, "REFLINE", gr, pos, "VSS", W, 0.15,
          note=note("same as scan switch"))
    if not first:
        s.text("sizes as position 0", x + 90, 1740, 0.2, 4)
s.text("SCAN gate = SEL or SELD and REFLINE gate = not (SEL and SELD).\n"
       "The scan switch closes before the refline switch opens on a rising\n"
       "select and the other way round on a falling one, so a pixel never floats.",
       -300, 1820, 0.3)
s.write(f"{OUT}/steer_array.sch")

# ---------------------------------------------------------------- log_amp
la_left = [("VDD", "inout"), ("VSS", "inout"), ("VREF", "in"), ("SCAN", "inout")]
la_right = [("VLOG", "inout"), ("OTAOUT", "out"), ("IAMP", "inout")]
la_geo = symbol(f"{OUT}/log_amp.sym", la_left, la_right, "Symbol of the logarithmic sense amplifier")

s = Sch("log_amp", "Logarithmic sense amplifier at virtual ground")
for i, (pin, d) in enumerate(la_left + la_right):
    s.port(-300, 40 * i, pin)
    s.lab(-300, 40 * i, pin, True)
s.text("bias and tail", 100, -110, 0.3)
s.fet("p", "MB", 100, 0, "IAMP", "IAMP", "VDD", "VDD", P["bias_w"], P["bias_l"],
      note="diode for the bias sink,\nW/L 4 for a short Vsd")
s.fet("p", "MT", 100, 120, "TAIL", "IAMP", "VDD", "VDD", P["bias_w"], P["bias_l"],
      note="1:1 tail copy")
s.text("input pair", 100, 220, 0.3)
s.fet("p", "MIN", 100, 320, "DIODE", "VREF", "TAIL", "TAIL", P["pair_w"], P["pair_l"],
      note="W/L 114 keeps the tail\n0.12 V below VDD at ss_cold")
s.fet("p", "MIP", 500, 320, "OTAOUT", "SCAN", "TAIL", "TAIL", P["pair_w"], P["pair_l"],
      note="matches the VREF side")
s.text("mirror load", 100, 430, 0.3)
s.fet("n", "MLD", 100, 520, "DIODE", "DIODE", "VSS", "VSS", P["load_w"], P["load_l"],
      note="weak inversion, so OTAOUT\nreaches 0.1 V. Short L for\na high mirror pole")
s.fet("n", "MLO", 500, 520, "OTAOUT", "DIODE", "VSS", "VSS", P["load_w"], P["load_l"],
      note="matches the diode")
s.text("feedback", 900, -110, 0.3)
s.fet("plvt", "MFB", 900, 0, "VSS", "VLOG", "SCAN", "SCAN", P["fb_w"], P["fb_l"],
      nf=P["fb_nf"],
      note="own n-well on SCAN. W/L 200.\nLVT keeps VLOG above the\nOTA output floor")
s.two("sky130_fd_pr/cap_mim_m3_1.sym",
      f"name=CFF model=cap_mim_m3_1 W={P['cff_w']:g} L={P['cff_l']:g} MF=1 spiceprefix=X",
      900, 200, "SCAN", "VLOG",
      note="top plate on SCAN. With about\n70 fF of feedback gate it makes\nC_FF of 0.2 pF")
s.two("sky130_fd_pr/cap_mim_m3_1.sym",
      f"name=CC model=cap_mim_m3_1 W={P['cc_w']:g} L={P['cc_l']:g} MF=1 spiceprefix=X",
      500, 700, "OTAOUT", "VSS",
      note="slows the OTA for margin at\n5 uA, where SCAN is stiff and\nC_FF loads OTAOUT")
s.write(f"{OUT}/log_amp.sch")

# ---------------------------------------------------------------- scan_core
sc_left = [("VDD", "inout"), ("VSS", "inout"), ("VREF", "in"), ("REFLINE", "inout")] + \
          [(p, "inout") for p in POS]
sc_right = [(x, "in") for x in SEL] + [("IAMP", "inout"), ("VLOG", "inout"), ("OTAOUT", "out")]
symbol(f"{OUT}/scan_core.sym", sc_left, sc_right, "Symbol of the scan core")

s = Sch("scan_core", "Steering array and log amplifier")
for i, (pin, d) in enumerate(sc_left + sc_right):
    s.port(-300, 40 * i, pin)
    s.lab(-300, 40 * i, pin, True)
s.inst("steer_array.sym", "xsteer", 300, 0,
       [(gx, gy, pin) for gx, gy, pin, d in sa_geo])
s.inst("log_amp.sym", "xamp", 800, 0, [(gx, gy, pin) for gx, gy, pin, d in la_geo])
s.text("wire estimates", 300, 560, 0.3)
for i, (net, val) in enumerate([("SCAN", "20f"), ("REFLINE", "50f"), ("VLOG", "20f")]):
    s.two("devices/capa.sym", f"name=CW{net} m=1 value={val}", 300 + 200 * i, 680, net, "VSS",
          note=f"{net} wire estimate")
s.write(f"{OUT}/scan_core.sch")
