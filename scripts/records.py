#!/usr/bin/env python3
# ==============================================================================
# records.py
# Multi-frame modulation records of the fitted model
# ==============================================================================

import math
import os
import re
import resource
import subprocess
import sys

import numpy

import model
from measure import MeasureError, column, read_table

DEPTH = 0.01
DURATION = 10.0
POSITIONS = 17
SLOT = 20e-6

# The tones lie on a 0.1 Hz grid, so a 10 s record tells them apart exactly;
# neighbouring slots get tones far apart.
FREQUENCIES = [1.0 + 0.1 * (7 * pixel % 16) for pixel in range(16)]
CURRENTS = model.FRAME_CURRENTS


# ------------------------------------------------------------------------------
# Samples
# ------------------------------------------------------------------------------

def slot_samples(times, vout, frame):
    """VOUT samples by position, as (time, volts) lists, from a record taken
    once a slot at the same time into every slot.

    FRAME is high in the samples of position 0. The samples before the second
    frame are left out, because the first frame starts from reset.
    """
    if not (len(times) == len(vout) == len(frame)) or len(times) < 2 * POSITIONS:
        raise MeasureError("the record holds less than two frames")
    threshold = 0.5 * max(frame)
    if threshold <= 0:
        raise MeasureError("FRAME never rises")
    high = [value > threshold for value in frame]
    starts = [k for k in range(1, len(high)) if high[k] and not high[k - 1]]
    if not starts:
        raise MeasureError("FRAME never rises after the first frame")
    samples = {position: [] for position in range(POSITIONS)}
    for index in range(starts[0], len(times)):
        position = (index - starts[0]) % POSITIONS
        if high[index] != (position == 0):
            raise MeasureError(f"FRAME is {'high' if high[index] else 'low'} at {times[index]:g} s, "
                               f"in the sample of position {position}")
        samples[position].append((times[index], vout[index]))
    return samples


def relative_current(samples, current, card):
    """Each sample as the current of the model's static transfer, relative to
    the pixel's mean current, less one."""
    static = {name: card[name] for name in ("v0", "slope", "ispec")}
    values = [model.unfloor(model.static_current(volts, **static), card["ifloor"]) for _, volts in samples]
    return [value / current - 1 for value in values]


# ------------------------------------------------------------------------------
# Tones
# ------------------------------------------------------------------------------

def tone_amplitudes(times, values, frequencies=FREQUENCIES):
    """Amplitude of each tone in a least-squares fit of a constant and all
    the tones to the samples."""
    if len(times) != len(values) or len(times) < 2 * len(frequencies) + 2:
        raise MeasureError("too few samples for the tones")
    t = numpy.asarray(times)
    columns = [numpy.ones_like(t)]
    for frequency in frequencies:
        columns += [numpy.sin(2 * math.pi * frequency * t), numpy.cos(2 * math.pi * frequency * t)]
    basis = numpy.column_stack(columns)
    if numpy.linalg.cond(basis) > 1e3:
        raise MeasureError("the record is too short to tell the tones apart")
    solution = numpy.linalg.lstsq(basis, numpy.asarray(values), rcond=None)[0]
    return [math.hypot(solution[1 + 2 * k], solution[2 + 2 * k]) for k in range(len(frequencies))]


def pixel_record(amplitudes, pixel, depth=DEPTH):
    """Recovered modulation of a pixel and the largest leak of another
    pixel's tone into it, both in % of the input modulation, and that pixel."""
    others = [other for other in range(len(amplitudes)) if other != pixel]
    source = max(others, key=lambda other: amplitudes[other])
    return 100 * amplitudes[pixel] / depth, 100 * amplitudes[source] / depth, source


def records(table, card, currents=CURRENTS, frequencies=FREQUENCIES):
    """(pixel, current, frequency, recovered %, leak %, leaking pixel) for every pixel."""
    samples = slot_samples(column(table, "time"), column(table, "v(vout)"), column(table, "v(frame)"))
    rows = []
    for pixel, (current, frequency) in enumerate(zip(currents, frequencies)):
        times = [time for time, _ in samples[pixel]]
        amplitudes = tone_amplitudes(times, relative_current(samples[pixel], current, card), frequencies)
        rows.append((pixel, current, frequency) + pixel_record(amplitudes, pixel))
    return rows


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def sequencer(root):
    """The bench sequencer with its output buffer cells replaced by the
    bridges' own drive, because their transistors take 25 times the CPU time
    of the rest of the record."""
    with open(os.path.join(root, "bench", "sequencer.spice")) as handle:
        text = handle.read().replace("$ROOT", root)
    text, count = re.subn(r"(?m)^Xbuffer_(\w+)\s+(\w+)\s+VSS VSS VDD VDD\s+(\w+)\s+sky130_fd_sc_hd__buf_2$",
                          r"Rbuffer_\1 \2 \3 1", text)
    if count != 18:
        raise MeasureError(f"found {count} output buffers in the sequencer, not 18")
    return text


def deck(folder, root, run, duration=DURATION):
    """One record: the model fitted in run, scanned from reset for duration
    seconds, VOUT and FRAME kept 12 us into every slot."""
    with open(os.path.join(folder, "sequencer.spice"), "w") as handle:
        handle.write(sequencer(root))
    pixels = []
    for pixel, (current, frequency) in enumerate(zip(CURRENTS, FREQUENCIES)):
        pixels.append(f"XP{pixel} PIX{pixel} VPIX pixel iph=0")
        pixels.append(f"IM{pixel} VPIX PIX{pixel} sin({current:g} {DEPTH * current:g} {frequency:g})")
    dut = model.DUT["model"].format(card=os.path.join(run, "poise_fit.spice"))
    return f"""POISE model record
.include "{os.path.join(run, 'header.spice')}"
.include "{root}/bench/pixel.spice"
.include "{root}/bench/fixture.spice"
.include "{os.path.join(folder, 'sequencer.spice')}"
.include "{root}/bench/scan_clock.spice"

VDD   VDD  0 {{vdd}}
VPIX  VPIX 0 {{vdd}}
VHOLD DHOLD 0 0
Xpins 0 VREF REFLINE reference_pins
Xtrim 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 trim_code code=16
CPAD  ITRIM 0 1p
CLOAD VOUT  0 3p

* pixels at the frame bench's currents, each modulated by 1 % at its own tone
{chr(10).join(pixels)}

{dut}
* Only the samples 12 us into each slot are kept. A step of at most 0.5 us
* keeps them within 0.3 uV of the static transfer.
.option interp
.control
set num_threads=1
pre_osdi {root}/build/model/poise.osdi
save v(vout) v(frame)
tran {SLOT * 1e6:g}u {duration:g} 2u 0.5u
set wr_singlescale
set wr_vecnames
wrdata records.txt v(vout) v(frame)
.endc
.end
"""


def run(folder, root, run_folder, duration=DURATION):
    """Starts ngspice on one record and returns the process."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.abspath(os.path.join(folder, "records.sp"))
    with open(path, "w") as handle:
        handle.write(deck(os.path.abspath(folder), root, os.path.abspath(run_folder), duration))
    log = open(os.path.join(folder, "records.log"), "w")
    return subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish(folder, process):
    """Waits for one record and checks its log."""
    code = process.wait()
    with open(os.path.join(folder, "records.log")) as handle:
        found = model.FAILURES.search(handle.read())
    if code != 0 or found:
        raise MeasureError(f"{folder}: ngspice: {found.group(0).strip() if found else f'exit code {code}'}")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(arguments):
    if len(arguments) < 2:
        print("usage: records.py OUTPUT RUN_FOLDER...", file=sys.stderr)
        return 2
    output, runs = arguments[0], arguments[1:]
    root = os.getcwd()
    failures = 0
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    processes = []
    for run_folder in runs:
        folder = os.path.join(output, os.path.basename(os.path.normpath(run_folder)))
        try:
            processes.append((run_folder, folder, run(folder, root, run_folder)))
        except (MeasureError, OSError) as error:
            print(f"records.py: {error}", file=sys.stderr)
            failures += 1
    for run_folder, folder, process in processes:
        corner = os.path.basename(os.path.normpath(run_folder))
        try:
            finish(folder, process)
            rows = records(read_table(os.path.join(folder, "records.txt")),
                           model.read_card(os.path.join(run_folder, "poise_fit.spice")))
        except (MeasureError, OSError) as error:
            print(f"records.py: {corner}: {error}", file=sys.stderr)
            failures += 1
            continue
        print(f"{corner}: pixel, current (nA), tone (Hz), recovered (%), largest leak (%), from pixel")
        for pixel, current, frequency, recovered, leak, source in rows:
            print(f"{corner} {pixel:2d} {current * 1e9:8.2f} {frequency:4.1f} {recovered:9.4f} {leak:9.5f} {source:2d}")
        worst = max(rows, key=lambda row: row[4])
        print(f"{corner}: recovered {min(row[3] for row in rows):.4f} to {max(row[3] for row in rows):.4f} %, "
              f"largest leak {worst[4]:.5f} % from pixel {worst[5]} into pixel {worst[0]}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU time {used.ru_utime + used.ru_stime - start.ru_utime - start.ru_stime:.0f} s, "
          f"{failures} failed record(s)")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
