#!/usr/bin/env python3
# ==============================================================================
# model.py
# POISE model fit and comparison with the transistors
# ==============================================================================

import math
import os
import re
import subprocess
import sys

from measure import MeasureError, column, read_table, rising_edges, value_at

LN10 = math.log(10)
REFERENCE = 100e-9
IFLOOR = 0.5e-9
MIDSCALE = 16

# logfit points, 8 a decade from 20 nA and 5 uA; every other one is fitted
LOGFIT = [20e-9 * 10 ** (k / 8) for k in range(20)] + [5e-6]
FITTED = [current for k, current in enumerate(LOGFIT) if k % 2 == 0]
BETWEEN = [current for k, current in enumerate(LOGFIT) if k % 2 == 1]

# trim codes read at 100 nA; the outer ones are fitted, the inner ones checked
TRIM_FITTED = [0, 16, 31]
TRIM_CHECKED = [8, 24]

# Held-position current steps (A, us). Each small step rises by a quarter to
# its current; both large steps end the sequence.
STEPS = [(16e-9, 3), (20e-9, 10), (64e-9, 5), (80e-9, 8), (256e-9, 4), (320e-9, 6),
         (1e-6, 4), (1.25e-6, 5), (4e-6, 4), (5e-6, 5), (20e-9, 15), (5e-6, 8)]
SMALL_STEPS = {1: "20n", 3: "80n", 5: "320n", 7: "1250n", 9: "5000n"}
LARGE_STEPS = {10: "down", 11: "up"}
FIT_OFFSETS = [0.1e-6, 0.2e-6, 0.3e-6, 0.5e-6, 0.7e-6, 1e-6, 1.5e-6, 2e-6, 3e-6, 4e-6, 6e-6, 8e-6, 12e-6]

# slot readings of the dynamic comparison
READINGS = [1e-6, 2e-6, 4e-6, 12e-6]

# settle bench pixels, odd positions at 5 uA, and the frame bench's scrambled frame
SETTLE_CURRENTS = [5e-6 if position % 2 else 20e-9 for position in range(16)]
FRAME_CURRENTS = [2e-08, 5e-06, 2.89e-08, 3.46e-06, 6.034e-08, 1.657e-06, 1.26e-07, 7.937e-07,
                  2.631e-07, 3.801e-07, 4.176e-08, 2.395e-06, 8.719e-08, 1.147e-06, 1.821e-07, 5.493e-07]
SETTLE_END = 124e-6
FRAME_END = 384e-6

# sense-loop parameters: start and range of the fit, a tenth of the model's declared ranges
LOOP_START = {"cscan": 0.35e-12, "cfeedback": 0.3e-12, "clog": 0.2e-12, "itail": 2e-6, "vota": 0.1,
              "vexpand": 0.1}
LOOP_RANGE = {"cscan": (1e-14, 1e-11), "cfeedback": (1e-14, 1e-11), "clog": (1e-14, 1e-11),
              "itail": (1e-9, 1e-4), "vota": (1e-3, 2.0), "vexpand": (1e-3, 10.0)}
EXPAND_LIMIT = 40
SLOPE_RANGE = (0.02, 0.2)
ISPEC_RANGE = (1e-9, 1.0)


# ------------------------------------------------------------------------------
# Static transfer
# ------------------------------------------------------------------------------

def _rise(inversion):
    return math.expm1(inversion) if inversion > 1e-4 else inversion * (1 + inversion / 2)


def bend(current, slope, ispec):
    """B(I), the moderate-inversion term of the EKV law, zero at 100 nA."""
    nut = slope / LN10
    inversion, reference = math.sqrt(current / ispec), math.sqrt(REFERENCE / ispec)
    return -2 * nut * (math.log(_rise(inversion) / inversion) - math.log(_rise(reference) / reference))


def static_output(current, v0, slope, ispec):
    """V0 - S log10(I / 100 nA) + B(I)."""
    if current <= 0:
        raise MeasureError("a static current is not positive")
    return v0 - slope * math.log10(current / REFERENCE) + bend(current, slope, ispec)


def static_current(volts, v0, slope, ispec):
    """The current whose static output is volts, by the EKV law."""
    nut = slope / LN10
    reference = math.sqrt(REFERENCE / ispec)
    level = v0 + slope * math.log10(REFERENCE / ispec) + 2 * nut * math.log(_rise(reference) / reference)
    return ispec * _softplus((level - volts) / (2 * nut)) ** 2


def _softplus(argument):
    if argument > 30:
        return argument
    if argument < -30:
        return math.exp(argument)
    return math.log1p(math.exp(argument))


def floor(current, width=IFLOOR):
    """Smooth positive floor of the model, (I + sqrt(I^2 + If^2)) / 2."""
    return (current + math.sqrt(current * current + width * width)) / 2


def unfloor(floored, width=IFLOOR):
    """The current whose floor is the given positive value."""
    if floored <= 0:
        raise MeasureError("a floored current is not positive")
    return floored - width * width / (4 * floored)


def _line(shapes, volts):
    count = len(shapes)
    mean_x, mean_y = sum(shapes) / count, sum(volts) / count
    spread = sum((x - mean_x) ** 2 for x in shapes)
    slope = -sum((x - mean_x) * (y - mean_y) for x, y in zip(shapes, volts)) / spread
    slope = min(max(slope, SLOPE_RANGE[0]), SLOPE_RANGE[1])
    v0 = mean_y + slope * mean_x
    residual = sum((y - v0 + slope * x) ** 2 for x, y in zip(shapes, volts))
    return residual, v0, slope


def _shape(current, ispec):
    return math.log10(current / REFERENCE) - bend(current, 1.0, ispec)


def fit_static(currents, volts):
    """V0, S and the specific current of B by least squares.

    For a given specific current the output is linear in V0 and S, so the
    specific current is searched on a grid of 0.05 decades and refined by
    golden section. S is held within the model's range, so a flat or rising
    response leaves a large residual and never a small one.
    """
    if len(currents) != len(volts) or len(currents) < 4:
        raise MeasureError("a static fit needs four or more points")
    if min(currents) <= 0:
        raise MeasureError("a static current is not positive")
    if len(set(currents)) < 4:
        raise MeasureError("a static fit needs four distinct currents")

    def trial(exponent):
        return _line([_shape(current, 10 ** exponent) for current in currents], volts)

    low, high = math.log10(ISPEC_RANGE[0]), math.log10(ISPEC_RANGE[1])
    grid = [low + 0.05 * k for k in range(int(round((high - low) / 0.05)) + 1)]
    values = [trial(exponent)[0] for exponent in grid]
    best = min(range(len(grid)), key=values.__getitem__)
    left, right = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        inner_left, inner_right = right - ratio * (right - left), left + ratio * (right - left)
        if trial(inner_left)[0] <= trial(inner_right)[0]:
            right = inner_right
        else:
            left = inner_left
    exponent = (left + right) / 2
    if values[best] < trial(exponent)[0]:
        exponent = grid[best]
    _, v0, slope = trial(exponent)
    return {"v0": v0, "slope": slope, "ispec": 10 ** exponent}


def fit_trim(codes, volts):
    """VOUT step per trim code, least squares through the codes given."""
    if len(codes) != len(volts) or len(set(codes)) < 2:
        raise MeasureError("a trim fit needs two or more codes")
    count = len(codes)
    mean_x, mean_y = sum(codes) / count, sum(volts) / count
    return sum((x - mean_x) * (y - mean_y) for x, y in zip(codes, volts)) / sum((x - mean_x) ** 2 for x in codes)


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def mean_delay(times, values, start, end, least=1e-3):
    """Time constant of a step as its mean delay, the area between the record
    and its final value over the step's size. An exponential reads its tau.
    """
    if start < times[0] or end <= start or end > times[-1]:
        raise MeasureError("the step window lies outside the record")
    origin, final = value_at(times, values, start), value_at(times, values, end)
    if abs(final - origin) < least:
        raise MeasureError(f"the step at {start * 1e6:g} us moves the record by less than {least * 1e3:g} mV")
    points = [(start, origin)] + [(t, v) for t, v in zip(times, values) if start < t < end] + [(end, final)]
    area = 0.0
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        area += 0.5 * ((final - v0) + (final - v1)) * (t1 - t0)
    return area / (final - origin)


def step_edges(steps=STEPS):
    """(time, current) at the start of each segment of a step sequence."""
    edges, time = [], 0.0
    for current, length in steps:
        edges.append((time, current))
        time += length * 1e-6
    return edges, time


def fit_readings(times, values, steps=STEPS, offsets=FIT_OFFSETS):
    """Reading times after each edge of a step record, their values and weights.

    Each step's residuals are weighed by its size, floored at 30 mV, so the
    small steps count as much as the large ones.
    """
    edges, end = step_edges(steps)
    bounds = [edge for edge, _ in edges[1:]] + [end]
    reads, truth, weights = [], [], []
    for (edge, _), stop in zip(edges[1:], bounds[1:]):
        size = abs(value_at(times, values, stop) - value_at(times, values, edge))
        for offset in offsets:
            if edge + offset < stop:
                reads.append(edge + offset)
                truth.append(value_at(times, values, edge + offset))
                weights.append(1 / max(size, 0.03))
    return reads, truth, weights


# ------------------------------------------------------------------------------
# Sense loop
# ------------------------------------------------------------------------------

def amplifier_current(drop, itail, vota, vexpand):
    """Current of the sense amplifier into VLOG, and its slope, for SCAN's fall.

    A limited sinh: itail tanh(vexpand / vota sinh(drop / vexpand)). Its small
    signal transconductance is itail / vota, it grows exponentially with a
    scale of vexpand as a class-AB output does, and it stops at itail. With
    vexpand large it falls back to itail tanh(drop / vota).
    """
    ratio = max(-EXPAND_LIMIT, min(EXPAND_LIMIT, drop / vexpand))
    drive = vexpand / vota * math.sinh(ratio)
    slant = math.tanh(drive)
    slope = itail * (1 - slant * slant) * math.cosh(ratio) / vota if abs(ratio) < EXPAND_LIMIT else 0.0
    return itail * slant, slope


def simulate_loop(edges, reads, static, loop, floor_width=IFLOOR):
    """Model VOUT at code 16 at the reading times, for a selected current that
    steps at the given edges, from rest at the first current.

    The two states are the model's internal nodes, SCAN's fall below VREF and
    VLOG referred to VOUT. The first step after each edge is backward Euler and
    the rest trapezoidal, from 1 ns growing to 20 ns.
    """
    v0, slope, ispec = static["v0"], static["slope"], static["ispec"]
    nut = slope / LN10
    a11, a12 = loop["cscan"] + loop["cfeedback"], loop["cfeedback"]
    a21, a22 = loop["cfeedback"], loop["clog"] + loop["cfeedback"]
    tail, swing, expand = loop["itail"], loop["vota"], loop["vexpand"]
    if sorted(reads) != list(reads):
        raise MeasureError("reading times are not in order")

    def forces(current, target, offset, drop, vlog):
        argument = offset + (target - vlog - drop) / (2 * nut)
        plus = _softplus(argument)
        sigmoid = 1 / (1 + math.exp(-argument)) if argument > -30 else math.exp(argument)
        amplifier, slope = amplifier_current(drop, tail, swing, expand)
        return ispec * plus * plus - current, amplifier, -ispec * plus * sigmoid / nut, slope

    def operating(current):
        current = floor(current, floor_width)
        target = static_output(current, v0, slope, ispec)
        return current, target, math.log(_rise(math.sqrt(current / ispec)))

    current, target, offset = operating(edges[0][1])
    drop, vlog, time = 0.0, target, edges[0][0]
    results, read, edge = [], 0, 1
    step, first = 1e-9, True
    force = forces(current, target, offset, drop, vlog)
    while True:
        while read < len(reads) and reads[read] <= time + 1e-15:
            results.append(vlog)
            read += 1
        if read == len(reads):
            return results
        if edge < len(edges) and edges[edge][0] <= time + 1e-15:
            current, target, offset = operating(edges[edge][1])
            force = forces(current, target, offset, drop, vlog)
            edge, step, first = edge + 1, 1e-9, True
        horizon = min(reads[read], edges[edge][0] if edge < len(edges) else math.inf)
        size = min(step, horizon - time)
        theta = 1.0 if first else 0.5
        old_drop, old_vlog, old_force = drop, vlog, force
        for _ in range(50):
            force = forces(current, target, offset, drop, vlog)
            f1 = (a11 * (drop - old_drop) + a12 * (vlog - old_vlog)) / size - theta * force[0] - (1 - theta) * old_force[0]
            f2 = (a21 * (drop - old_drop) + a22 * (vlog - old_vlog)) / size - theta * force[1] - (1 - theta) * old_force[1]
            j11, j12 = a11 / size - theta * force[2], a12 / size - theta * force[2]
            j21, j22 = a21 / size - theta * force[3], a22 / size
            determinant = j11 * j22 - j12 * j21
            change_drop = (f1 * j22 - f2 * j12) / determinant
            change_vlog = (j11 * f2 - j21 * f1) / determinant
            drop, vlog = drop - change_drop, vlog - change_vlog
            if abs(change_drop) < 1e-10 and abs(change_vlog) < 1e-10:
                break
        else:
            raise MeasureError("the loop simulation did not converge")
        force = forces(current, target, offset, drop, vlog)
        time += size
        first = False
        step = min(step * 1.1, 20e-9)


def nelder_mead(cost, start, size=0.4, iterations=300, tolerance=1e-9):
    """Minimum of cost by the Nelder-Mead simplex, from a fixed start."""
    count = len(start)
    points = [list(start)] + [[value + (size if j == k else 0) for j, value in enumerate(start)] for k in range(count)]
    values = [cost(point) for point in points]
    for _ in range(iterations):
        order = sorted(range(count + 1), key=values.__getitem__)
        points, values = [points[k] for k in order], [values[k] for k in order]
        if values[-1] - values[0] <= tolerance * (abs(values[0]) + 1e-30):
            break
        centre = [sum(point[j] for point in points[:-1]) / count for j in range(count)]

        def toward(share):
            return [c + share * (c - w) for c, w in zip(centre, points[-1])]

        reflected = toward(1.0)
        value = cost(reflected)
        if value < values[0]:
            expanded = toward(2.0)
            expanded_value = cost(expanded)
            points[-1], values[-1] = (expanded, expanded_value) if expanded_value < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = toward(-0.5)
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                points = [points[0]] + [[b + 0.5 * (p - b) for b, p in zip(points[0], point)] for point in points[1:]]
                values = [values[0]] + [cost(point) for point in points[1:]]
    best = min(range(count + 1), key=values.__getitem__)
    return points[best], values[best]


def fit_loop(times, values, static, steps=STEPS):
    """Sense-loop capacitances, tail and input swing from a held step record."""
    edges, _ = step_edges(steps)
    reads, truth, weights = fit_readings(times, values, steps)
    names = list(LOOP_START)

    def loop_of(point):
        loop = {}
        for name, value in zip(names, point):
            low, high = LOOP_RANGE[name]
            loop[name] = min(max(LOOP_START[name] * math.exp(value), low), high)
        return loop

    def cost(point):
        model = simulate_loop(edges, reads, static, loop_of(point))
        return sum((weight * (a - b)) ** 2 for a, b, weight in zip(model, truth, weights))

    point, _ = nelder_mead(cost, [0.0] * len(names))
    point, _ = nelder_mead(cost, point, size=0.1)
    return loop_of(point)


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def worst(differences):
    """Index and size of the largest absolute difference."""
    if not differences:
        raise MeasureError("nothing to compare")
    index = max(range(len(differences)), key=lambda k: abs(differences[k]))
    return index, abs(differences[index])


def reading(table, current):
    """The value of a (current, volts) map at one current, within 1 ppm."""
    found = [value for key, value in table.items() if abs(key - current) <= 1e-6 * current]
    if len(found) != 1:
        raise MeasureError(f"no single reading at {current:g} A")
    return found[0]


def static_error(transistor, model, currents=BETWEEN):
    """Worst model less transistor difference at the given currents, from two
    (current, volts) maps."""
    index, size = worst([reading(model, current) - reading(transistor, current) for current in currents])
    return currents[index], size


def slot_starts(table, positions=17):
    """(position, start) of every slot, from the rising edges of each select
    line through half the highest select level of the record."""
    times = column(table, "time")
    selects = [column(table, f"v(sel{position})") for position in range(positions)]
    threshold = 0.5 * max(max(select) for select in selects)
    starts = [(position, edge) for position, select in enumerate(selects)
              for edge in rising_edges(times, select, threshold)]
    if not starts:
        raise MeasureError("no select line rises")
    return sorted(starts, key=lambda item: item[1])


def slot_readings(table, offsets=READINGS):
    """(position, start, offset, VOUT) for every offset that lies inside the record."""
    times, vout = column(table, "time"), column(table, "v(vout)")
    return [(position, start, offset, value_at(times, vout, start + offset))
            for position, start in slot_starts(table) for offset in offsets if start + offset <= times[-1]]


def dynamic_error(transistor, model, offsets=READINGS, skew=20e-9):
    """Worst difference of VOUT, model less transistors, at each offset into
    every slot. Both records must hold the same slots."""
    ours, theirs = slot_readings(model, offsets), slot_readings(transistor, offsets)
    if len(ours) != len(theirs):
        raise MeasureError(f"the model has {len(ours)} slot readings and the transistors {len(theirs)}")
    for a, b in zip(ours, theirs):
        if a[0] != b[0] or a[2] != b[2] or abs(a[1] - b[1]) > skew:
            raise MeasureError(f"slot of position {b[0]} at {b[1] * 1e6:.3f} us differs between the records")
    index, size = worst([a[3] - b[3] for a, b in zip(ours, theirs)])
    return size, theirs[index][0], theirs[index][2]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

PINS = """Xpins 0 VREF REFLINE reference_pins
CPAD  ITRIM 0 1p
CLOAD VOUT  0 3p
VDD   VDD  0 {vdd}
VPIX  VPIX 0 {vdd}
"""

TRANSISTORS = """.include "{netlist}"
.include "{root}/spice/poise.spice"
"""

DUT = {"transistors": """Xdut VDD 0 VREF REFLINE
+ PIX0 PIX1 PIX2 PIX3 PIX4 PIX5 PIX6 PIX7 PIX8 PIX9 PIX10 PIX11 PIX12 PIX13 PIX14 PIX15 ITRIM
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VOUT poise
""", "model": """Ndut VDD 0 VREF REFLINE
+ PIX0 PIX1 PIX2 PIX3 PIX4 PIX5 PIX6 PIX7 PIX8 PIX9 PIX10 PIX11 PIX12 PIX13 PIX14 PIX15 ITRIM
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VOUT poise_fit
.include "{card}"
"""}

CONTROL = {"transistors": "set num_threads=1\n", "model": "set num_threads=1\npre_osdi {osdi}\n"}

SELECTS = " ".join(f"v(sel{position})" for position in range(17))


def _sources(name, node, levels):
    lines = [f"V{name}{k} D{name}{k} 0 dc {level}" for k, level in enumerate(levels)]
    lines += [f"R{name}{k} D{name}{k} {node}{k} 1k" for k in range(len(levels))]
    return "\n".join(lines)


def _trim_levels(code, vdd):
    return [vdd if code >> bit & 1 else 0 for bit in range(5)]


def held_deck(kind, paths, vdd, steps=STEPS):
    """Position 8 held at code 16: a current step sequence, the static sweep,
    the trim codes at 100 nA and the keep-alive with position 16 held."""
    edges, end = step_edges(steps)
    points = [f"0 {math.log10(edges[0][1] / 20e-9):.6f}"]
    for (time, current), (_, previous) in zip(edges[1:], edges):
        points.append(f"{time * 1e6:.4f}u {math.log10(previous / 20e-9):.6f}")
        points.append(f"{time * 1e6 + 0.005:.4f}u {math.log10(current / 20e-9):.6f}")
    pwl = "\n".join("+ " + " ".join(points[k:k + 4]) for k in range(0, len(points), 4))
    pixels = "\n".join(f"XP{k} PIX{k} VPIX pixel iph={0 if k == 8 else '100n'}" for k in range(16))
    codes = TRIM_FITTED + TRIM_CHECKED
    trims = []
    for index, code in enumerate(codes):
        trims += [f"alter vtrim{bit} dc = {level}" for bit, level in enumerate(_trim_levels(code, vdd))]
        trims += ["op", f"let const.code[{index}] = {code}", f"let const.trim_vout[{index}] = v(vout)"]
    return f"""POISE model bench, held position, {kind}
.include "{paths['header']}"
{TRANSISTORS.format(**paths) if kind == 'transistors' else ''}.include "{paths['root']}/bench/pixel.spice"
.include "{paths['root']}/bench/fixture.spice"

{PINS.format(vdd=vdd)}{_sources('sel', 'SEL', [vdd if k == 8 else 0 for k in range(17)])}
{_sources('trim', 'TRIM', _trim_levels(MIDSCALE, vdd))}

* position 8 at 20 nA x 10^v(ctl)
{pixels}
VCTL CTL 0 dc 0 pwl(
{pwl})
BPIX VPIX PIX8 I = 20e-9 * pow(10, v(ctl))

{DUT[kind].format(**paths)}
.control
{CONTROL[kind].format(**paths)}set wr_singlescale
set wr_vecnames
let code = vector({len(codes)})
let trim_vout = vector({len(codes)})
let position = vector(2)
let point_vout = vector(2)
save v(vout)

* The static sweep goes first, because a dc sweep after a transient leaves
* about 17 uA of false current in every pixel diode.
dc vctl 0 2.375 0.125
wrdata {kind}_sweep.txt v(vout)

* steps
tran 50n {end * 1e6:.4f}u
wrdata {kind}_steps.txt v(vout)

* 5 uA, then the trim codes at 100 nA
alter vctl dc = {math.log10(5e-6 / 20e-9):.6f}
op
let const.position[0] = 8
let const.point_vout[0] = v(vout)
alter vctl dc = {math.log10(100e-9 / 20e-9):.6f}
{chr(10).join(trims)}

* position 16 with ITRIM open
alter vsel8 dc = 0
alter vsel16 dc = {vdd}
{chr(10).join(f"alter vtrim{bit} dc = {level}" for bit, level in enumerate(_trim_levels(MIDSCALE, vdd)))}
op
let const.position[1] = 16
let const.point_vout[1] = v(vout)

setplot const
print code trim_vout > {kind}_trim.txt
print position point_vout > {kind}_points.txt
.endc
.end
"""


def scanned_deck(kind, paths, vdd):
    """The settle bench's pixels and then the frame bench's frame, scanned
    at 50 kHz from reset with HOLD low and ITRIM open."""
    pixels = "\n".join(f"XP{k} PIX{k} VPIX pixel iph={current:g}" for k, current in enumerate(SETTLE_CURRENTS))
    frame = "\n".join(f"alter @i.xp{k}.i1[dc] = {current:g}" for k, current in enumerate(FRAME_CURRENTS))
    return f"""POISE model bench, scanned, {kind}
.include "{paths['header']}"
.include "{paths['cells']}"
{TRANSISTORS.format(**paths) if kind == 'transistors' else ''}.include "{paths['root']}/bench/pixel.spice"
.include "{paths['root']}/bench/fixture.spice"
.include "{paths['sequencer']}"
.include "{paths['root']}/bench/scan_clock.spice"

{PINS.format(vdd=vdd)}VHOLD DHOLD 0 0
{_sources('trim', 'TRIM', _trim_levels(MIDSCALE, vdd))}

* settle bench pixels, odd positions at 5 uA
{pixels}

{DUT[kind].format(**paths)}
.control
{CONTROL[kind].format(**paths)}set wr_singlescale
set wr_vecnames
save v(vout) {SELECTS}
tran 100n {SETTLE_END * 1e6:g}u
wrdata {kind}_settle.txt v(vout) {SELECTS}

* frame bench currents in scrambled order
{frame}
tran 100n {FRAME_END * 1e6:g}u
wrdata {kind}_frame.txt v(vout) {SELECTS}
.endc
.end
"""


def model_card(static, trim_step, keepalive, loop):
    """The .model card of the fitted model."""
    values = [("v0", static["v0"]), ("slope", static["slope"]), ("ispec", static["ispec"]),
              ("trim_step", trim_step), ("keepalive", keepalive), ("ifloor", IFLOOR),
              ("cscan", loop["cscan"]), ("cfeedback", loop["cfeedback"]), ("clog", loop["clog"]),
              ("itail", loop["itail"]), ("vota", loop["vota"]), ("vexpand", loop["vexpand"])]
    lines = [".model poise_fit poise"] + [f"+ {name:<9} = {value:.6e}" for name, value in values]
    return "\n".join(lines) + "\n"


def read_card(path):
    """Parameters of a .model card written by model_card."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read()
    if not text.startswith(".model poise_fit poise"):
        raise MeasureError(f"{path}: not a model card of poise")
    values = {}
    for line in text.splitlines()[1:]:
        found = re.fullmatch(r"\+\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not found:
            raise MeasureError(f"{path}: unreadable line: {line[:60]}")
        values[found.group(1)] = float(found.group(2))
    return values


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

FAILURES = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|Timestep too small|simulation\(s\) aborted|no such vector"
                      r"|Cannot open|failed to load|singular matrix|doAnalyses", re.MULTILINE)


def run_deck(folder, name, text):
    """Writes and runs one deck in batch mode; any ngspice error fails it."""
    deck = os.path.abspath(os.path.join(folder, name + ".sp"))
    with open(deck, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, name + ".log"), "w") as log:
        finished = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, name + ".log")) as log:
        found = FAILURES.search(log.read())
    if finished.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {finished.returncode}"
        raise MeasureError(f"{name}.sp: ngspice: {reason}")


def held_tables(folder, kind):
    """Step record, static map (current to VOUT), trim map and keep-alive VOUT."""
    steps = read_table(os.path.join(folder, f"{kind}_steps.txt"))
    sweep = read_table(os.path.join(folder, f"{kind}_sweep.txt"))
    levels, vout = column(sweep, "v-sweep"), column(sweep, "v(vout)")
    if len(levels) != 20:
        raise MeasureError(f"{kind}_sweep.txt holds {len(levels)} points, not 20")
    points = read_table(os.path.join(folder, f"{kind}_points.txt"))
    static = {20e-9 * 10 ** level: value for level, value in zip(levels, vout)}
    if column(points, "position") != [8.0, 16.0]:
        raise MeasureError(f"{kind}_points.txt does not hold positions 8 and 16")
    static[5e-6] = column(points, "point_vout")[0]
    trim = read_table(os.path.join(folder, f"{kind}_trim.txt"))
    codes = {int(round(code)): value for code, value in zip(column(trim, "code"), column(trim, "trim_vout"))}
    return steps, static, codes, column(points, "point_vout")[1]


def step_taus(table, steps=STEPS):
    """Mean delay of each small and large step, in seconds, by name; a step
    too small to read is left out and named on stderr."""
    times, vout = column(table, "time"), column(table, "v(vout)")
    edges, end = step_edges(steps)
    bounds = [edge for edge, _ in edges[1:]] + [end]
    taus = {}
    for index, name in {**SMALL_STEPS, **LARGE_STEPS}.items():
        try:
            taus[name] = mean_delay(times, vout, edges[index][0], bounds[index])
        except MeasureError as error:
            print(f"model.py: {error}", file=sys.stderr)
    return taus


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def bench(folder, root, header, netlist, vdd):
    osdi = os.path.join(root, "build", "model", "poise.osdi")
    if not os.path.exists(osdi):
        raise MeasureError(f"{osdi}: no such file, make all builds it")
    with open(os.path.join(root, "bench", "sequencer.spice")) as handle:
        sequencer = handle.read().replace("$ROOT", root)
    with open(os.path.join(folder, "sequencer.spice"), "w") as handle:
        handle.write(sequencer)
    paths = {"root": root, "osdi": osdi, "header": header, "netlist": netlist,
             "card": os.path.join(folder, "poise_fit.spice"),
             "sequencer": os.path.join(folder, "sequencer.spice"),
             "cells": os.path.join(environment("PDK_ROOT"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")}
    figures = {}

    # transistors held, then the fit
    run_deck(folder, "held_transistors", held_deck("transistors", paths, vdd))
    steps, static, codes, keep = held_tables(folder, "transistors")
    fitted = fit_static(FITTED, [reading(static, current) for current in FITTED])
    trim_step = fit_trim(TRIM_FITTED, [codes[code] for code in TRIM_FITTED])
    keepalive = max(unfloor(static_current(keep, **fitted)), 0.0)
    loop = fit_loop(column(steps, "time"), column(steps, "v(vout)"), fitted)
    with open(paths["card"], "w") as handle:
        handle.write(model_card(fitted, trim_step, keepalive, loop))

    # model held
    run_deck(folder, "held_model", held_deck("model", paths, vdd))
    model_steps, model_static, model_codes, model_keep = held_tables(folder, "model")
    current, error = static_error(static, model_static)
    figures["error_mv"] = error * 1e3
    figures["error_at_na"] = current * 1e9
    figures["trim_error_mv"] = worst([model_codes[code] - codes[code] for code in TRIM_CHECKED])[1] * 1e3
    figures["keepalive_error_mv"] = abs(model_keep - keep) * 1e3

    # fitted parameters
    figures["v0_v"] = fitted["v0"]
    figures["slope_mv_decade"] = fitted["slope"] * 1e3
    figures["ispec_ua"] = fitted["ispec"] * 1e6
    figures["bend_5u_mv"] = bend(5e-6, fitted["slope"], fitted["ispec"]) * 1e3
    figures["trim_step_mv"] = trim_step * 1e3
    figures["keepalive_na"] = keepalive * 1e9
    figures["cscan_ff"] = loop["cscan"] * 1e15
    figures["cfeedback_ff"] = loop["cfeedback"] * 1e15
    figures["clog_ff"] = loop["clog"] * 1e15
    figures["itail_na"] = loop["itail"] * 1e9
    figures["vota_mv"] = loop["vota"] * 1e3
    figures["vexpand_mv"] = loop["vexpand"] * 1e3
    for name, tau in step_taus(model_steps).items():
        figures[f"tau_{name}_us"] = tau * 1e6
    for name, tau in step_taus(steps).items():
        figures[f"transistor_tau_{name}_us"] = tau * 1e6

    # scanned, transistors and model
    run_deck(folder, "scanned_transistors", scanned_deck("transistors", paths, vdd))
    run_deck(folder, "scanned_model", scanned_deck("model", paths, vdd))
    worst_size, worst_position, worst_offset = 0.0, None, None
    for run in ("settle", "frame"):
        size, position, offset = dynamic_error(read_table(os.path.join(folder, f"transistors_{run}.txt")),
                                               read_table(os.path.join(folder, f"model_{run}.txt")))
        figures[f"{run}_dynamic_mv"] = size * 1e3
        if worst_position is None or size > worst_size:
            worst_size, worst_position, worst_offset = size, position, offset
    figures["dynamic_mv"] = worst_size * 1e3
    figures["dynamic_position"] = worst_position
    figures["dynamic_us"] = worst_offset * 1e6
    return figures


def main():
    try:
        folder = environment("SIGNOFF_DIR")
        figures = bench(folder, os.getcwd(), environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                        float(environment("SIGNOFF_VDD")))
    except (MeasureError, OSError, subprocess.SubprocessError, ValueError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
