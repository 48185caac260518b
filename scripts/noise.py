#!/usr/bin/env python3
# ==============================================================================
# noise.py
# Sampled output noise from the noise bench
# ==============================================================================

import math
import os
import re
import sys

from measure import MeasureError, column, read_table

CHARGE = 1.602176634e-19
CURRENTS = {"20n": 20e-9, "100n": 100e-9, "1u": 1e-6, "5u": 5e-6}
PULSE_BAND = (0.5, 5.0)
PULSE_CURRENTS = ("20n", "1u")
LOWER = 0.1
FRAME = 340e-6
FRAMES = 30
POLE_MARGIN = 10
TOTALS_AGREEMENT = 0.05
SHOWN = 6


# ------------------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------------------

def _sorted_points(frequencies, values):
    if len(frequencies) != len(values) or len(frequencies) < 2:
        raise MeasureError("a spectrum needs two or more points")
    points = sorted(zip(frequencies, values))
    if points[0][0] <= 0:
        raise MeasureError("a frequency is not positive")
    if any(a[0] == b[0] for a, b in zip(points, points[1:])):
        raise MeasureError("a frequency appears twice")
    if any(value < 0 for _, value in points):
        raise MeasureError("a density is negative")
    return points


def _segment(f0, s0, f1, s1):
    """Integral of a density that runs as a power of frequency from (f0, s0) to (f1, s1)."""
    if s0 <= 0 or s1 <= 0:
        return 0.5 * (s0 + s1) * (f1 - f0)
    exponent = math.log(s1 / s0) / math.log(f1 / f0)
    if abs(exponent + 1) < 1e-9:
        return s0 * f0 * math.log(f1 / f0)
    return s0 * f0 / (exponent + 1) * ((f1 / f0) ** (exponent + 1) - 1)


def _density_at(points, frequency):
    """Power-law interpolation of a density between its two neighbouring points."""
    for (f0, s0), (f1, s1) in zip(points, points[1:]):
        if f0 <= frequency <= f1:
            if s0 <= 0 or s1 <= 0:
                return s0 + (s1 - s0) * (frequency - f0) / (f1 - f0)
            return s0 * (s1 / s0) ** (math.log(frequency / f0) / math.log(f1 / f0))
    raise MeasureError(f"{frequency:g} Hz lies outside the spectrum")


def integrate(frequencies, densities, lower, upper):
    """Integral of a power density (unit^2/Hz) from lower to upper, power law between points."""
    points = _sorted_points(frequencies, densities)
    if upper <= lower:
        raise MeasureError("an empty frequency band")
    if lower < points[0][0] * (1 - 1e-9) or upper > points[-1][0] * (1 + 1e-9):
        raise MeasureError(f"the spectrum from {points[0][0]:g} to {points[-1][0]:g} Hz "
                           f"does not cover {lower:g} to {upper:g} Hz")
    lower, upper = max(lower, points[0][0]), min(upper, points[-1][0])
    inside = [(lower, _density_at(points, lower))]
    inside += [point for point in points if lower < point[0] < upper]
    inside.append((upper, _density_at(points, upper)))
    return sum(_segment(f0, s0, f1, s1) for (f0, s0), (f1, s1) in zip(inside, inside[1:]))


def corner_frequency(frequencies, gains):
    """Frequency at which a gain first falls 3 dB below its value at the lowest frequency."""
    points = _sorted_points(frequencies, gains)
    level = points[0][1] / math.sqrt(2)
    if level <= 0:
        raise MeasureError("the transfer is zero at the lowest frequency")
    for (f0, g0), (f1, g1) in zip(points, points[1:]):
        if g0 > level >= g1:
            share = math.log(g0 / level) / math.log(g0 / g1)
            return f0 * (f1 / f0) ** share
    raise MeasureError("the transfer never falls 3 dB")


def averaged_variance(frequencies, densities, lower, upper, frames, period):
    """Variance of the mean of frames samples taken one period apart.

    Below the sampling rate the density is weighted by the mean's own
    response, (sin(pi f N T) / (N sin(pi f T)))^2. Above it that response
    repeats every 1/T with a mean of 1/N, and the density is taken as
    even over each repeat.
    """
    if frames < 1 or period <= 0:
        raise MeasureError("averaging needs a frame count and a period")
    rate = 1 / period
    points = _sorted_points(frequencies, densities)
    if not lower < rate < upper:
        raise MeasureError("the sampling rate lies outside the band")

    # dense grid below the sampling rate, 32 points a lobe and 50 a decade
    grid = {lower, rate}
    step = rate / (frames * 32)
    grid.update(step * k for k in range(1, frames * 32) if step * k > lower)
    decades = math.log10(rate / lower)
    grid.update(lower * 10 ** (k / 50) for k in range(1, int(decades * 50) + 1) if lower * 10 ** (k / 50) < rate)
    grid = sorted(grid)

    def weight(frequency):
        denominator = frames * math.sin(math.pi * frequency * period)
        if abs(denominator) < 1e-12:
            return 1.0
        return (math.sin(math.pi * frequency * frames * period) / denominator) ** 2

    weighted = [_density_at(points, frequency) * weight(frequency) for frequency in grid]
    low = sum(0.5 * (a + b) * (f1 - f0) for f0, f1, a, b in zip(grid, grid[1:], weighted, weighted[1:]))
    return low + integrate(frequencies, densities, rate, upper) / frames


def pulse_band_variance(frequencies, densities, lower, upper, band, period):
    """Variance in a low band of a record sampled once a period.

    The density inside the band stays, and the variance of one sample folds
    evenly over zero to half the sampling rate, so the band takes its width
    over half the rate. The sample's variance is taken over the whole
    spectrum, so the band's own part is counted twice, which is small
    beside the folded part.
    """
    low, high = band
    if not lower <= low < high or period <= 0 or high >= 0.5 / period:
        raise MeasureError("the pulse band must lie between the spectrum's start and half the sampling rate")
    inside = integrate(frequencies, densities, low, high)
    return inside + integrate(frequencies, densities, lower, upper) * (high - low) * 2 * period


# ------------------------------------------------------------------------------
# Figures of one current
# ------------------------------------------------------------------------------

def noise_figures(frequencies, onoise, inoise, current, lower=LOWER, frames=FRAMES, period=FRAME):
    """Sampled noise of one current from the .noise densities (V/rtHz and A/rtHz).

    The transfer |H| is onoise/inoise. The photocurrent's shot noise, 2qI
    through |H|^2, is added, since ngspice's ideal source is silent.
    """
    if current <= 0:
        raise MeasureError("the photocurrent is not positive")
    if len(frequencies) != len(onoise) or len(frequencies) != len(inoise):
        raise MeasureError("the spectra differ in length")
    if min(inoise) <= 0:
        raise MeasureError("the input-referred density is not positive")
    gains = [out / into for out, into in zip(onoise, inoise)]
    upper = max(frequencies)
    pole = corner_frequency(frequencies, gains)
    if upper < POLE_MARGIN * pole:
        raise MeasureError(f"the spectrum ends at {upper:g} Hz, below ten times the pole at {pole:g} Hz")
    gain = min(zip(frequencies, gains))[1]
    shot = [2 * CHARGE * current * value ** 2 for value in gains]
    total = [out ** 2 + extra for out, extra in zip(onoise, shot)]

    variance = integrate(frequencies, total, lower, upper)
    tau = 1 / (2 * math.pi * pole)
    rms = math.sqrt(variance)
    share = rms / (gain * current)
    floor = math.sqrt(CHARGE / (tau * current))
    averaged = math.sqrt(averaged_variance(frequencies, total, lower, upper, frames, period))
    pulse = math.sqrt(pulse_band_variance(frequencies, total, lower, upper, PULSE_BAND, period))
    return {"rms_v": rms, "fraction": share, "step_v": gain * current * math.log(1.01),
            "slope_v_decade": gain * current * math.log(10), "pole_hz": pole, "tau_s": tau,
            "floor": floor, "floor_ratio": share / floor, "averaged_rms_v": averaged,
            "averaged_fraction": averaged / (gain * current),
            "photocurrent_v": math.sqrt(integrate(frequencies, shot, lower, upper)),
            "circuit_v": math.sqrt(integrate(frequencies, [out ** 2 for out in onoise], lower, upper)),
            "pulse_band_v": pulse, "pulse_band_fraction": pulse / (gain * current)}


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def read_totals(path):
    """Integrated output noise (V rms) of each noise source, from ngspice's noise2 plot."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no such file")
    totals = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
            if not match:
                raise MeasureError(f"{path}:{number}: unreadable line: {line.strip()[:60]}")
            try:
                totals[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}:{number}: {match.group(2)} is no number") from None
    if "onoise_total" not in totals:
        raise MeasureError(f"{path}: no onoise_total")
    return totals


def element_totals(totals):
    """Output noise of each element, without the parts that ngspice also lists per source."""
    names = {name[len("onoise_total") + 1:]: value for name, value in totals.items()
             if name.startswith("onoise_total") and len(name) > len("onoise_total")}
    elements = {}
    for name, value in names.items():
        parts = [name[:index] for index, letter in enumerate(name) if letter in "._" and name[:index] in names]
        if any("." not in name[len(part) + 1:] for part in parts):
            continue
        elements[name] = value
    if not elements:
        raise MeasureError("no element noise listed")
    return elements


def read_netlist(paths):
    """Instances of every subcircuit: {subckt: {instance: (nodes, cell)}}, the top level under ''."""
    cells, current = {"": {}}, ""
    for path in paths:
        if not os.path.exists(path):
            raise MeasureError(f"{path}: no such file")
        lines = []
        with open(path) as handle:
            for line in handle:
                if line.startswith("+") and lines:
                    lines[-1] += " " + line[1:].strip()
                elif line.strip() and not line.startswith("*"):
                    lines.append(line.strip())
        for line in lines:
            words = line.lower().split()
            if words[0] == ".subckt":
                current = words[1]
                cells[current] = {}
            elif words[0] == ".ends":
                current = ""
            elif words[0].startswith("x"):
                plain = [word for word in words[1:] if "=" not in word]
                if len(plain) >= 2:
                    cells[current][words[0]] = (plain[:-1], plain[-1])
    return cells


def device_of(element, cells):
    """Device that holds a noise element: its path, parent path, cell and nodes."""
    path = element.split(".")[1:]
    if not path:
        raise MeasureError(f"{element}: no instance path")
    scope, walked = "", []
    for part in path:
        instance = cells.get(scope, {}).get(part)
        walked.append(part)
        if instance is None:
            return ".".join(walked), ".".join(walked[:-1]), "element", ()
        nodes, cell = instance
        if cell.startswith("sky130_fd_pr__") or cell not in cells:
            return ".".join(walked), ".".join(walked[:-1]), cell.replace("sky130_fd_pr__", ""), tuple(nodes)
        scope = cell
    return ".".join(walked), ".".join(walked[:-1]), "subcircuit", ()


def contributors(totals, cells):
    """Devices ranked by output noise (V rms), parallel fingers of one device joined.

    Fingers are devices of one parent and cell with the same gate and bulk
    and the same pair of drain and source, in either order.
    """
    groups = {}
    for element, value in element_totals(totals).items():
        path, parent, cell, nodes = device_of(element, cells)
        if "fet" in cell and len(nodes) == 4:
            key = (parent, cell, nodes[1], nodes[3], tuple(sorted((nodes[0], nodes[2]))))
        else:
            key = (path,)
        members, variance = groups.get(key, (set(), 0.0))
        groups[key] = (members | {path}, variance + value ** 2)
    ranked = []
    for key, (members, variance) in groups.items():
        if len(members) == 1:
            label = next(iter(members))
        else:
            parent, cell, gate, _, ends = key
            label = f"{parent} {cell}, gate {gate}, between {ends[0]} and {ends[1]}, {len(members)} fingers"
        ranked.append((label, math.sqrt(variance)))
    return sorted(ranked, key=lambda item: (-item[1], item[0]))


def check_totals(totals, circuit_rms):
    """ngspice's own integral against the one from its spectrum, to catch mixed-up files."""
    listed = totals["onoise_total"]
    if circuit_rms <= 0 or abs(listed / circuit_rms - 1) > TOTALS_AGREEMENT:
        raise MeasureError(f"the device totals ({listed:.4g} V) do not match the spectrum ({circuit_rms:.4g} V)")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def bench_noise(folder):
    figures, table = {}, []
    cells = read_netlist([os.path.join(folder, "run.sp"), os.path.join(folder, "cells.spice")])
    for label, current in CURRENTS.items():
        spectrum = read_table(os.path.join(folder, f"noise_{label}.txt"))
        result = noise_figures(column(spectrum, "frequency"), column(spectrum, "onoise_spectrum"),
                               column(spectrum, "inoise_spectrum"), current)
        totals = read_totals(os.path.join(folder, f"noise_devices_{label}.txt"))
        check_totals(totals, result["circuit_v"])

        figures[f"noise_{label}_mv"] = result["rms_v"] * 1e3
        figures[f"noise_{label}_pct"] = result["fraction"] * 100
        figures[f"step_1pct_{label}_mv"] = result["step_v"] * 1e3
        figures[f"averaged_{label}_mv"] = result["averaged_rms_v"] * 1e3
        figures[f"averaged_{label}_pct"] = result["averaged_fraction"] * 100
        figures[f"slope_{label}_mv_decade"] = result["slope_v_decade"] * 1e3
        figures[f"pole_{label}_khz"] = result["pole_hz"] / 1e3
        figures[f"tau_{label}_us"] = result["tau_s"] * 1e6
        figures[f"floor_{label}_pct"] = result["floor"] * 100
        if label == "20n":
            figures["floor_ratio"] = result["floor_ratio"]
        if label in PULSE_CURRENTS:
            figures[f"pulse_{label}_uv"] = result["pulse_band_v"] * 1e6
            figures[f"pulse_{label}_pct"] = result["pulse_band_fraction"] * 100

        variance = result["rms_v"] ** 2
        ranked = [("photocurrent shot noise", result["photocurrent_v"])] + contributors(totals, cells)
        ranked.sort(key=lambda item: -item[1])
        for rank, (name, rms) in enumerate(ranked, 1):
            table.append((label, rank, name, rms * 1e3, rms ** 2 / variance * 100))
    figures["averaged_frames"] = FRAMES
    return figures, table


def write_table(path, table):
    with open(path, "w") as handle:
        handle.write(f"{'current':<8} {'rank':>4} {'rms_mv':>9} {'share_pct':>9}  device\n")
        for label, rank, name, rms, share in table:
            handle.write(f"{label:<8} {rank:>4} {rms:>9.4f} {share:>9.2f}  {name}\n")


def main(arguments):
    if len(arguments) > 1:
        print("usage: noise.py [FOLDER]", file=sys.stderr)
        return 2
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures, table = bench_noise(folder)
    except MeasureError as error:
        print(f"noise.py: {error}", file=sys.stderr)
        return 1
    write_table(os.path.join(folder, "noise_contributors.txt"), table)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for label, rank, name, rms, share in table:
        if rank <= SHOWN:
            print(f"{label} contributor {rank}: {rms:.4f} mV rms, {share:.1f} % of the variance, {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
