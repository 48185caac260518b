#!/usr/bin/env python3
# ==============================================================================
# measure.py
# Figures from the POISE bench data files
# ==============================================================================

import cmath
import math
import os
import sys


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------------------

def read_table(path):
    """Columns of an ngspice print table or a wrdata file written with wr_vecnames."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle]
    printed = any(words and words[0] == "Index" for words in lines)
    names, columns = None, {}
    for number, words in enumerate(lines, 1):
        if not words or set("".join(words)) <= {"-"}:
            continue
        if names is None:
            # a print table starts with its plot title, a wrdata file with the names
            if printed and words[0] != "Index":
                continue
            names = words[1:] if printed else words
            if len(set(names)) != len(names):
                raise MeasureError(f"{path}:{number}: a column name appears twice")
            columns = {name: [] for name in names}
            continue
        if printed and not _numeric(words[0]):
            continue
        values = words[1:] if printed else words
        if len(values) != len(names) or not all(_numeric(word) for word in values):
            raise MeasureError(f"{path}:{number}: unreadable line: {' '.join(words)[:60]}")
        for name, word in zip(names, values):
            columns[name].append(float(word))
    if not columns or not all(columns.values()):
        raise MeasureError(f"{path}: no data")
    return columns


def _numeric(word):
    try:
        float(word)
        return True
    except ValueError:
        return False


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name} in the data")
    return table[name]


# ------------------------------------------------------------------------------
# Line fit
# ------------------------------------------------------------------------------

def line_fit(currents, volts, slope_min=0.040, slope_max=0.160):
    """Largest residual (V) from the least-squares line of V against log10 I.

    The response falls with current, so the slope is held between -slope_max
    and -slope_min V a decade; a flat or rising response then reads large.
    """
    if len(currents) != len(volts) or len(currents) < 3:
        raise MeasureError("a line fit needs three or more points")
    if min(currents) <= 0:
        raise MeasureError("a current is not positive")
    x = [math.log10(current) for current in currents]
    count = len(x)
    mean_x, mean_y = sum(x) / count, sum(volts) / count
    spread = sum((value - mean_x) ** 2 for value in x)
    if spread == 0:
        raise MeasureError("every point has the same current")
    slope = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, volts)) / spread
    held = -min(max(-slope, slope_min), slope_max)
    intercept = mean_y - held * mean_x
    residual = max(abs(b - (intercept + held * a)) for a, b in zip(x, volts))
    return residual, held


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def settle_time(times, values, start, final, tolerance, end=None):
    """Time from start until the value stays within tolerance of final.

    A value still outside the band at the end of the window reads as the
    whole window.
    """
    end = times[-1] if end is None else end
    if start < times[0] or end <= start or end > times[-1] + 1e-15:
        raise MeasureError("the settling window lies outside the record")
    last_out = None
    for index, (time, value) in enumerate(zip(times, values)):
        if time < start or time > end:
            continue
        if abs(value - final) > tolerance:
            last_out = index
    if last_out is None:
        return 0.0
    if times[last_out] >= end or last_out + 1 >= len(times) or times[last_out + 1] > end:
        return end - start
    # crossing back into the band between the two samples
    t0, t1 = times[last_out], times[last_out + 1]
    e0, e1 = abs(values[last_out] - final), abs(values[last_out + 1] - final)
    share = (e0 - tolerance) / (e0 - e1) if e0 != e1 else 1.0
    return t0 + share * (t1 - t0) - start


def both_below(times, first, second, threshold, start, end):
    """Time within [start, end] during which both records lie below the threshold.

    Both records share the time axis and are linear between samples.
    """
    total = 0.0
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        low, high = max(t0, start), min(t1, end)
        if high <= low:
            continue
        for record in (first, second):
            below = _below_span(t0, t1, record[index - 1], record[index], threshold)
            if below is None:
                break
            low, high = max(low, below[0]), min(high, below[1])
        else:
            total += max(0.0, high - low)
    return total


def _below_span(t0, t1, v0, v1, threshold):
    """The part of [t0, t1] where a straight segment from v0 to v1 lies below the threshold."""
    if v0 < threshold and v1 < threshold:
        return t0, t1
    if v0 >= threshold and v1 >= threshold:
        return None
    crossing = t0 + (threshold - v0) / (v1 - v0) * (t1 - t0)
    return (t0, crossing) if v0 < threshold else (crossing, t1)


def value_at(times, values, time):
    """Linear interpolation of a record at one time."""
    if not times or time < times[0] or time > times[-1]:
        raise MeasureError(f"time {time:g} lies outside the record")
    for index in range(1, len(times)):
        if times[index] >= time:
            t0, t1 = times[index - 1], times[index]
            share = (time - t0) / (t1 - t0) if t1 > t0 else 1.0
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def rising_edges(times, values, threshold):
    """Times at which a record crosses the threshold upwards."""
    edges = []
    for index in range(1, len(times)):
        low, high = values[index - 1], values[index]
        if low < threshold <= high:
            share = (threshold - low) / (high - low)
            edges.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return edges


def falling_edges(times, values, threshold):
    return rising_edges(times, [-value for value in values], -threshold)


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def tian(voltage_run, current_run):
    """Loop gain from a Tian probe.

    voltage_run is (v, i) with the probe's voltage source driven, current_run
    the same with its current source driven. The probe's voltage source has
    its positive node x on the loop's input side and its negative node on the
    driving side, the current source pushes into x, v is the voltage of x and
    i is ngspice's current of the voltage source (into its positive node).
    """
    v1, i1 = voltage_run
    v2, i2 = current_run
    denominator = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    if denominator == 0:
        raise MeasureError("the probe runs give no loop gain")
    return -1 / (1 - 1 / denominator)


def phase_margin(frequencies, gains):
    """Phase margin (degrees) at the first fall of |T| through 1."""
    if len(frequencies) != len(gains) or len(frequencies) < 2:
        raise MeasureError("a loop gain needs two or more points")
    if abs(gains[0]) <= 1:
        raise MeasureError("the loop gain is below 1 at the lowest frequency")
    phases = _unwrapped([math.degrees(cmath.phase(gain)) for gain in gains])
    for index in range(1, len(gains)):
        m0, m1 = abs(gains[index - 1]), abs(gains[index])
        if m0 > 1 >= m1:
            l0, l1 = math.log(m0), math.log(m1)
            share = l0 / (l0 - l1) if l0 != l1 else 0.0
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            return 180.0 + phase
    raise MeasureError("the loop gain never falls through 1")


def _unwrapped(phases):
    """Phases in degrees, unwrapped, starting in (-180, 180]."""
    result = [phases[0]]
    for phase in phases[1:]:
        step = phase - result[-1]
        step -= 360.0 * round(step / 360.0)
        result.append(result[-1] + step)
    return result


def loop_gain_table(table):
    """Loop gain against frequency from a probe file with both runs' columns."""
    frequencies = column(table, "frequency")
    parts = {}
    for name in ("v1", "i1", "v2", "i2"):
        parts[name] = [complex(a, b) for a, b in zip(column(table, name + "_re"), column(table, name + "_im"))]
    return frequencies, [tian((parts["v1"][k], parts["i1"][k]), (parts["v2"][k], parts["i2"][k]))
                         for k in range(len(frequencies))]


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def bench_logfit(folder):
    table = read_table(os.path.join(folder, "logfit.txt"))
    currents, volts = column(table, "current"), column(table, "vout")
    residual, slope = line_fit(currents, volts)
    low = currents.index(min(currents))
    high = currents.index(max(currents))
    sink = column(table, "sink")
    return {"error_mv": residual * 1e3, "slope_mv_decade": slope * 1e3,
            "vout_20n_v": volts[low], "vout_5u_v": volts[high], "sink_min_v": min(sink)}


READING = 12e-6


def slot_reading(times, vout, select, sample):
    """VOUT sample seconds after the first rising edge of a select line."""
    edges = rising_edges(times, select, 0.5 * max(select))
    if not edges:
        raise MeasureError("the select line never rises")
    return value_at(times, vout, edges[0] + sample)


def bench_crosstalk(folder):
    readings = {}
    for run in ("quiet", "loud"):
        table = read_table(os.path.join(folder, f"crosstalk_{run}.txt"))
        readings[run] = slot_reading(column(table, "time"), column(table, "v(vout)"), column(table, "v(sel8)"), READING)
    table = read_table(os.path.join(folder, "crosstalk.txt"))
    quiet, loud = column(table, "quiet"), column(table, "loud")
    if len(quiet) != len(loud):
        raise MeasureError("crosstalk needs pairs of readings")
    changes = [abs(b - a) for a, b in zip(quiet, loud)]
    return {"delta_mv": abs(readings["loud"] - readings["quiet"]) * 1e3, "static_delta_mv": max(changes) * 1e3,
            "vout_quiet_v": readings["quiet"]}


def bench_loop(folder):
    figures = {}
    for name, label in (("loop_20n.txt", "pm_20n_deg"), ("loop_5u.txt", "pm_5u_deg")):
        frequencies, gains = loop_gain_table(read_table(os.path.join(folder, name)))
        figures[label] = phase_margin(frequencies, gains)
        figures[label.replace("pm", "dc_gain").replace("_deg", "_db")] = 20 * math.log10(abs(gains[0]))
    return figures


def bench_buffer(folder):
    frequencies, gains = loop_gain_table(read_table(os.path.join(folder, "buffer.txt")))
    return {"pm_deg": phase_margin(frequencies, gains), "dc_gain_db": 20 * math.log10(abs(gains[0])),
            "unity_mhz": _unity(frequencies, gains) / 1e6}


def _unity(frequencies, gains):
    for index in range(1, len(gains)):
        m0, m1 = abs(gains[index - 1]), abs(gains[index])
        if m0 > 1 >= m1:
            l0, l1 = math.log(m0), math.log(m1)
            share = l0 / (l0 - l1)
            return math.exp(math.log(frequencies[index - 1]) + share * (math.log(frequencies[index]) - math.log(frequencies[index - 1])))
    raise MeasureError("the loop gain never falls through 1")


def bench_startup(folder):
    reference = read_table(os.path.join(folder, "startup_reference.txt"))
    level = column(reference, "icore")[-1]
    if level <= 0:
        raise MeasureError("the kicked reference run carries no bias current")
    figures = {}
    worst = 0.0
    for name, ramp in (("startup_fast.txt", "fast"), ("startup_slow.txt", "slow")):
        table = read_table(os.path.join(folder, name))
        times, current = column(table, "time"), column(table, "icore")
        ramp_end = column(table, "ramp_end")[0]
        time = settle_time(times, current, ramp_end, level, 0.02 * level)
        figures[f"{ramp}_us"] = time * 1e6
        worst = max(worst, time)
    figures["settle_us"] = worst * 1e6
    figures["reference_ua"] = level * 1e6
    return figures


def bench_supply(folder):
    table = read_table(os.path.join(folder, "supply.txt"))
    times, current = column(table, "time"), column(table, "idd")
    frame = column(table, "v(frame)")
    edges = rising_edges(times, frame, 0.5 * max(frame))
    if len(edges) < 2:
        raise MeasureError("the record holds no whole frame")
    start, stop = edges[-2], edges[-1]
    return {"idd_ua": _mean(times, current, start, stop) * 1e6}


def _mean(times, values, start, stop):
    """Time average of a record between start and stop, by the trapezoidal rule."""
    if stop <= start:
        raise MeasureError("an empty averaging window")
    area = 0.0
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        a, b = max(t0, start), min(t1, stop)
        if b <= a:
            continue
        slope = (values[index] - values[index - 1]) / (t1 - t0)
        v0 = values[index - 1] + slope * (a - t0)
        v1 = values[index - 1] + slope * (b - t0)
        area += 0.5 * (v0 + v1) * (b - a)
    return area / (stop - start)


def bench_settle(folder):
    table = read_table(os.path.join(folder, "settle.txt"))
    times, vout = column(table, "time"), column(table, "v(vout)")
    marks = read_table(os.path.join(folder, "settle_marks.txt"))
    figures = {}
    worst = 0.0
    finals = column(marks, "final")
    if len(finals) != 2:
        raise MeasureError("the settle marks need a down and an up time")
    windows = {}
    for step, select, end in (("down", "v(sel2)", finals[0]), ("up", "v(sel3)", finals[1])):
        selects = column(table, select)
        edges = rising_edges(times, selects, 0.5 * max(selects))
        if not edges:
            raise MeasureError(f"{select} never rises")
        final = value_at(times, vout, end)
        time = settle_time(times, vout, edges[0], final, 3e-3, end)
        figures[f"{step}_us"] = time * 1e6
        worst = max(worst, time)
        windows[step] = (edges[0], end, final)
    figures["settle_us"] = worst * 1e6

    # SCAN over both steps, pixel 3 and VOUT on the up step
    scan = column(table, "v(xdut.xcore.scan)")
    start, end, final = windows["up"]
    figures["scan_peak_v"] = peak(times, scan, windows["down"][0], end)
    figures["pixel_peak_v"] = peak(times, column(table, "v(pix3)"), start, end)
    figures["wrong_way_mv"] = wrong_way(times, vout, start, end, final) * 1e3
    figures["pixel_margin_v"] = pixel_margin(figures["pixel_peak_v"], peak(times, scan, start, end),
                                             supply_level(table))

    # SCAN, pixel 2 and VOUT on the down step
    start, end, final = windows["down"]
    figures["scan_low_v"] = -peak(times, [-value for value in scan], start, end)
    figures["pixel_low_v"] = -peak(times, [-value for value in column(table, "v(pix2)")], start, end)
    figures["down_wrong_way_mv"] = wrong_way(times, vout, start, end, final) * 1e3
    figures["down_overshoot_mv"] = overshoot(times, vout, start, end, final) * 1e3
    return figures


def supply_level(table):
    """The steady supply of a run, from its v(vdd) column."""
    levels = column(table, "v(vdd)")
    if not levels or min(levels) <= 0 or max(levels) - min(levels) > 1e-3:
        raise MeasureError("the record needs one steady positive supply")
    return levels[0]


def pixel_margin(pixel_peak, scan_peak, supply, above_scan=0.05, below_supply=0.3):
    """Room left under the new pixel node's bound on the up step.

    The node may rise at most above_scan past SCAN's own peak, and never
    within below_supply of the supply. Negative when the node passes the
    lower of the two bounds.
    """
    return min(scan_peak + above_scan, supply - below_supply) - pixel_peak


def peak(times, values, start, end):
    """Highest value of a record within [start, end], ends interpolated."""
    if end <= start:
        raise MeasureError("an empty peak window")
    inside = [value for time, value in zip(times, values) if start <= time <= end]
    return max(inside + [value_at(times, values, start), value_at(times, values, end)])


def _step(times, values, start, end, final):
    """Value at start and the sign of the move from it to final."""
    if end <= start or end > times[-1]:
        raise MeasureError("the step window lies outside the record")
    origin = value_at(times, values, start)
    if final == origin:
        raise MeasureError("the step does not move the record")
    return origin, 1.0 if final > origin else -1.0


def wrong_way(times, values, start, end, final):
    """Largest move of a record against the direction from its value at start to final.

    Reads 0 when the record never moves the wrong way within [start, end].
    """
    origin, direction = _step(times, values, start, end, final)
    against = [direction * (origin - value) for time, value in zip(times, values) if start <= time <= end]
    return max([0.0] + against)


def overshoot(times, values, start, end, final):
    """Largest move of a record past final, in the direction from its value at start to final.

    Reads 0 when the record never passes final within [start, end].
    """
    origin, direction = _step(times, values, start, end, final)
    beyond = [direction * (value - final) for time, value in zip(times, values) if start <= time <= end]
    return max([0.0] + beyond)


def bench_core(folder):
    frequencies, gains = loop_gain_table(read_table(os.path.join(folder, "core_loop.txt")))
    figures = {"pm_20n_deg": phase_margin(frequencies, gains), "dc_gain_20n_db": 20 * math.log10(abs(gains[0]))}
    gates = read_table(os.path.join(folder, "core_gates.txt"))
    figures.update(gate_gaps(column(gates, "time"), column(gates, "sel"), column(gates, "scan_gate"),
                             column(gates, "line_gate")))
    return figures


def gate_gaps(times, select, scan_gate, line_gate, threshold=1.4):
    """Time that both switch gates sit below the threshold around the first
    rising select edge and the falling edge after it (make-before-break)."""
    middle = 0.5 * max(select)
    rises = rising_edges(times, select, middle)
    if not rises:
        raise MeasureError("the select line never rises")
    falls = [edge for edge in falling_edges(times, select, middle) if edge > rises[0]]
    if not falls:
        raise MeasureError("the select line never falls after it rises")
    figures = {}
    for name, edge in (("rise", rises[0]), ("fall", falls[0])):
        gap = both_below(times, scan_gate, line_gate, threshold, edge - 50e-9, edge + 150e-9)
        figures[f"both_low_{name}_ns"] = gap * 1e9
    return figures


def frame_table(times, vout, frame, currents, statics, slot, sample):
    """One row a pixel slot: position, current, scanned VOUT, static VOUT and their difference.

    Slots are found from the last rising edge of FRAME, which marks slot 0.
    currents lists the pixel currents of slots 0 to 15, statics maps each
    current to its static VOUT, and the difference is scanned less static.
    """
    edges = rising_edges(times, frame, 0.5 * max(frame))
    if not edges:
        raise MeasureError("FRAME never rises")
    rows = []
    for position, current in enumerate(currents):
        static = [value for key, value in statics.items() if abs(key - current) <= 1e-3 * current]
        if len(static) != 1:
            raise MeasureError(f"no single static reading for {current:g} A")
        scanned = value_at(times, vout, edges[-1] + position * slot + sample)
        rows.append((position, current, scanned, static[0], scanned - static[0]))
    return rows


def frame_error(times, vout, frame, currents, statics, slot, sample):
    """Differences of VOUT, sample seconds into each pixel slot, from the static VOUT."""
    return [abs(row[4]) for row in frame_table(times, vout, frame, currents, statics, slot, sample)]


def frame_rows(folder):
    """The frame table of a frame bench's run folder."""
    record = read_table(os.path.join(folder, "frame.txt"))
    times, vout = column(record, "time"), column(record, "v(vout)")
    sweep = read_table(os.path.join(folder, "frame_sweep.txt"))
    statics = {current: value_at(times, vout, time) for current, time in zip(column(sweep, "current"), column(sweep, "time"))}
    plan = read_table(os.path.join(folder, "frame_plan.txt"))
    currents = column(plan, "current")
    if len(currents) != 16:
        raise MeasureError(f"the frame plan holds {len(currents)} pixels, not 16")
    return frame_table(times, vout, column(record, "v(frame)"), currents, statics,
                       column(plan, "slot")[0], column(plan, "sample")[0])


def bench_frame(folder):
    errors = [abs(row[4]) for row in frame_rows(folder)]
    worst = max(range(len(errors)), key=errors.__getitem__)
    return {"error_mv": errors[worst] * 1e3, "worst_slot": worst, "slot0_mv": errors[0] * 1e3}


def bench_demo(folder):
    figures = {}
    for position, current, scanned, static, difference in frame_rows(folder):
        figures[f"pixel{position}_na"] = current * 1e9
        figures[f"pixel{position}_v"] = scanned
        figures[f"pixel{position}_mv"] = difference * 1e3
    return figures


BENCHES = {"logfit": bench_logfit, "crosstalk": bench_crosstalk, "loop": bench_loop, "buffer": bench_buffer,
           "startup": bench_startup, "supply": bench_supply, "settle": bench_settle, "frame": bench_frame,
           "demo": bench_demo, "core": bench_core}


def main(arguments):
    if len(arguments) not in (1, 2) or arguments[0] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[arguments[0]](folder)
    except MeasureError as error:
        print(f"measure.py {arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
