#!/usr/bin/env python3
# ==============================================================================
# demo.py
# Table and plot of one scanned frame
# ==============================================================================

import os
import sys

import measure


def print_table(rows):
    print(f"{'position':>8}  {'current':>10}  {'scanned (V)':>11}  {'static (V)':>10}  {'difference (mV)':>15}")
    for position, current, scanned, static, difference in rows:
        print(f"{position:>8}  {current * 1e9:>7.1f} nA  {scanned:>11.4f}  {static:>10.4f}  {difference * 1e3:>15.6f}")
    worst = max(rows, key=lambda row: abs(row[4]))
    print(f"largest difference {abs(worst[4]) * 1e3:.6f} mV at position {worst[0]}")


def plot_frame(folder, rows, path, metadata=None):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    record = measure.read_table(os.path.join(folder, "frame.txt"))
    times, vout = measure.column(record, "time"), measure.column(record, "v(vout)")
    frame = measure.column(record, "v(frame)")
    plan = measure.read_table(os.path.join(folder, "frame_plan.txt"))
    slot, sample = measure.column(plan, "slot")[0], measure.column(plan, "sample")[0]
    start = measure.rising_edges(times, frame, 0.5 * max(frame))[-1]
    stop = min(start + 17 * slot, times[-1])
    shown = [(time, value) for time, value in zip(times, vout) if start <= time <= stop]

    figure, axes = pyplot.subplots(figsize=(8, 3.6), dpi=100)
    axes.plot([(time - start) * 1e6 for time, _ in shown], [value for _, value in shown],
              color="tab:blue", linewidth=1, label="VOUT, scanned")
    axes.plot([(position * slot + sample) * 1e6 for position, *_ in rows], [row[3] for row in rows],
              linestyle="none", marker="_", markersize=12, markeredgewidth=2, color="tab:red",
              label="static VOUT")
    for position, current, *_ in rows:
        axes.annotate(f"{current * 1e9:.0f}", ((position + 0.5) * slot * 1e6, 1.0), xycoords=("data", "axes fraction"),
                      ha="center", va="top", fontsize=6)
    axes.set_xlabel("time from FRAME (us)")
    axes.set_ylabel("VOUT (V)")
    axes.set_xlim(0, (stop - start) * 1e6)
    axes.set_title("POISE frame at tt, pixel currents in nA", fontsize=9)
    axes.legend(loc="lower right", fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, metadata=metadata)
    pyplot.close(figure)


def main(arguments):
    if len(arguments) != 2:
        print("usage: demo.py RUN_FOLDER PNG", file=sys.stderr)
        return 2
    folder, path = arguments
    try:
        rows = measure.frame_rows(folder)
    except measure.MeasureError as error:
        print(f"demo.py: {error}", file=sys.stderr)
        return 1
    print_table(rows)
    plot_frame(folder, rows, path)
    print(f"frame plot in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
