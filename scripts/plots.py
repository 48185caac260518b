#!/usr/bin/env python3
# ==============================================================================
# plots.py
# Datasheet curves from sign-off run folders
# ==============================================================================

import glob
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

import demo  # noqa: E402
import measure  # noqa: E402
import noise  # noqa: E402
from measure import MeasureError, column, read_table  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ss_hot": "tab:red", "ff_hot": "tab:orange"}
DPI = 90
STEPS = (("v(sel2)", "v(pix2)", "5 uA to 20 nA, position 2", 1e-6, 7e-6),
         ("v(sel3)", "v(pix3)", "20 nA to 5 uA, position 3", 0.5e-6, 2.5e-6))


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def run_folder(roots, bench, corner):
    """The folder of one bench at one corner, from the first run that holds it."""
    for root in roots:
        folder = os.path.join(root, "spec", bench, corner)
        if os.path.isdir(folder):
            return folder
    raise MeasureError(f"no run of {bench} at {corner} in {', '.join(roots)}")


def trim_results(roots):
    """Trim figures of every mismatch sample: {(corner, vdd): [(untrimmed_mv, error_mv)]}."""
    results = {}
    for root in roots:
        for folder in sorted(glob.glob(os.path.join(root, "spec", "trim", "*_sample_*"))):
            match = re.match(r"(\w+?)_temp_[-\d.]+_vdd_([\d.]+)_sample_\d+$", os.path.basename(folder))
            if not match:
                continue
            log = os.path.join(folder, "command.log")
            if not os.path.exists(log):
                raise MeasureError(f"{folder}: no command.log")
            text = open(log).read()
            values = dict(re.findall(r"(?m)^(untrimmed_mv|error_mv) = (\S+)$", text))
            if len(values) != 2:
                raise MeasureError(f"{folder}: no trim figures")
            key = (match.group(1), float(match.group(2)))
            results.setdefault(key, []).append((float(values["untrimmed_mv"]), float(values["error_mv"])))
        if results:
            return results
    raise MeasureError(f"no trim samples in {', '.join(roots)}")


def save(figure, path, roots):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Source": "scripts/plots.py from " + ", ".join(roots)})
    pyplot.close(figure)


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

def plot_transfer(roots, path):
    figure, axes = pyplot.subplots(figsize=(5.6, 3.4))
    for corner in CORNERS:
        table = read_table(os.path.join(run_folder(roots, "logfit", corner), "logfit.txt"))
        currents, volts = column(table, "current"), column(table, "vout")
        _, slope = measure.line_fit(currents, volts)
        axes.semilogx([current * 1e9 for current in currents], volts, marker=".", color=COLOURS[corner],
                      label=f"{corner}, {slope * 1e3:.1f} mV/decade")
    axes.set_xlabel("pixel current (nA)")
    axes.set_ylabel("VOUT (V), code 16")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    save(figure, path, roots)


def plot_settle(roots, path, corners=("tt", "ss_hot")):
    figure, grid = pyplot.subplots(2, 2, figsize=(7.2, 4.8), sharex="col")
    for corner in corners:
        table = read_table(os.path.join(run_folder(roots, "settle", corner), "settle.txt"))
        times = column(table, "time")
        style = "-" if corner == corners[0] else "--"
        for index, (select, pixel, title, before, after) in enumerate(STEPS):
            values = column(table, select)
            edges = measure.rising_edges(times, values, 0.5 * max(values))
            if not edges:
                raise MeasureError(f"{select} never rises at {corner}")
            shown = [k for k, time in enumerate(times) if edges[0] - before <= time <= edges[0] + after]
            axis = [(times[k] - edges[0]) * 1e6 for k in shown]
            top, bottom = grid[0][index], grid[1][index]
            top.plot(axis, [column(table, "v(vout)")[k] for k in shown], style, color=COLOURS[corner],
                     label=f"VOUT, {corner}")
            bottom.plot(axis, [column(table, "v(xdut.xcore.scan)")[k] for k in shown], style, color=COLOURS[corner],
                        label=f"SCAN, {corner}")
            bottom.plot(axis, [column(table, pixel)[k] for k in shown], style, color="tab:green" if
                        corner == corners[0] else "tab:olive", label=f"{pixel[2:-1].upper()}, {corner}")
            bottom.plot(axis, [column(table, select)[k] for k in shown], ":", color="grey", linewidth=0.8,
                        label=f"{select[2:-1].upper()}" if corner == corners[0] else None)
            top.set_title(title, fontsize=8)
    for index in range(2):
        grid[1][index].set_xlabel("time from the select edge (us)")
        grid[0][index].legend(fontsize=6)
        grid[1][index].legend(fontsize=6, ncol=2)
        for row in range(2):
            grid[row][index].grid(alpha=0.3)
    grid[0][0].set_ylabel("VOUT (V)")
    grid[1][0].set_ylabel("SCAN, pixel, SEL (V)")
    save(figure, path, roots)


def plot_loop(roots, path, corners=("tt",)):
    figure, (magnitude, phase) = pyplot.subplots(2, 1, figsize=(5.6, 4.2), sharex=True)
    for corner in corners:
        folder = run_folder(roots, "loop", corner)
        for name, label, colour in (("loop_20n.txt", "20 nA", "tab:blue"), ("loop_5u.txt", "5 uA", "tab:red")):
            frequencies, gains = measure.loop_gain_table(read_table(os.path.join(folder, name)))
            margin = measure.phase_margin(frequencies, gains)
            phases = measure._unwrapped([math.degrees(math.atan2(gain.imag, gain.real)) for gain in gains])
            magnitude.semilogx(frequencies, [20 * math.log10(abs(gain)) for gain in gains], color=colour,
                               label=f"{label}, {corner}, margin {margin:.1f} deg")
            phase.semilogx(frequencies, phases, color=colour)
    magnitude.axhline(0, color="grey", linewidth=0.8)
    phase.axhline(-180, color="grey", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend(fontsize=7)
    for axes in (magnitude, phase):
        axes.grid(alpha=0.3, which="both")
    save(figure, path, roots)


def plot_noise(roots, path, corner="tt"):
    folder = run_folder(roots, "noise", corner)
    figure, axes = pyplot.subplots(figsize=(5.6, 3.4))
    for label, name, colour in (("20n", "20 nA", "tab:blue"), ("100n", "100 nA", "tab:green"),
                                ("5u", "5 uA", "tab:red")):
        table = read_table(os.path.join(folder, f"noise_{label}.txt"))
        frequencies = column(table, "frequency")
        onoise, inoise = column(table, "onoise_spectrum"), column(table, "inoise_spectrum")
        current = noise.CURRENTS[label]
        total = [math.sqrt(out ** 2 + 2 * noise.CHARGE * current * (out / into) ** 2)
                 for out, into in zip(onoise, inoise)]
        axes.loglog(frequencies, [value * 1e9 for value in total], color=colour, label=name)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("VOUT noise (nV/rtHz)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    save(figure, path, roots)


def plot_trim(roots, path):
    results = trim_results(roots)
    keys = sorted(results, key=lambda key: (CORNERS.index(key[0]) if key[0] in CORNERS else 9, key[1]))
    figure, (before, after) = pyplot.subplots(1, 2, figsize=(7.2, 3.2))
    for position, key in enumerate(keys):
        untrimmed = [value for value, _ in results[key]]
        trimmed = [value for _, value in results[key]]
        colour = COLOURS.get(key[0], "black")
        before.plot([position] * len(untrimmed), untrimmed, "_", markersize=10, color=colour)
        after.plot([position] * len(trimmed), trimmed, "_", markersize=10, color=colour)
    labels = [f"{corner}\n{vdd:.2f} V\n{len(results[(corner, vdd)])}" for corner, vdd in keys]
    for axes, title in ((before, "before trim, code 16"), (after, "after trim")):
        axes.set_xticks(range(len(keys)))
        axes.set_xticklabels(labels, fontsize=6)
        axes.set_title(title, fontsize=8)
        axes.grid(alpha=0.3, axis="y")
    before.set_ylabel("VOUT - 0.9 V at 100 nA (mV)")
    after.set_ylabel("|VOUT - 0.9 V| at 100 nA (mV)")
    after.axhline(8, color="grey", linewidth=0.8)
    after.set_ylim(0, 9)
    save(figure, path, roots)


def plot_frame(roots, path):
    folder = run_folder(roots, "frame", "tt")
    demo.plot_frame(folder, measure.frame_rows(folder), path, {"Source": "scripts/plots.py from " + folder})


PLOTS = {"curve_transfer.png": plot_transfer, "curve_settle.png": plot_settle, "curve_loop.png": plot_loop,
         "curve_noise.png": plot_noise, "curve_trim.png": plot_trim, "curve_frame.png": plot_frame}


def main(arguments):
    if len(arguments) < 2:
        print("usage: plots.py OUTPUT_FOLDER RUN_FOLDER...", file=sys.stderr)
        return 2
    output, roots = arguments[0], arguments[1:]
    try:
        for name, plot in PLOTS.items():
            plot(roots, os.path.join(output, name))
            print(f"{os.path.join(output, name)}")
    except (MeasureError, OSError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
