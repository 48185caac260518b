# ==============================================================================
# test_measure.py
# Known answers for the bench measurements
# ==============================================================================

import cmath
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# ------------------------------------------------------------------------------
# Line fit
# ------------------------------------------------------------------------------

def log_points(slope, bend=None):
    currents = [20e-9 * 10 ** (k / 8) for k in range(20)] + [5e-6]
    volts = [0.9 + slope * math.log10(current / 100e-9) for current in currents]
    if bend:
        index, size = bend
        volts[index] += size
    return currents, volts


def test_line_fit_straight_line_reads_zero():
    residual, slope = measure.line_fit(*log_points(-0.080))
    assert residual < 1e-9
    assert slope == pytest.approx(-0.080)


def test_line_fit_finds_one_bent_point():
    residual, _ = measure.line_fit(*log_points(-0.080, bend=(20, 0.010)))
    # a 10 mV step on one of 21 points leaves most of it as residual
    assert 0.008 < residual < 0.010


def test_line_fit_flat_response_reads_large():
    currents, _ = log_points(-0.080)
    residual, slope = measure.line_fit(currents, [0.9] * len(currents))
    assert slope == pytest.approx(-0.040)
    assert residual > 0.040


def test_line_fit_rising_response_reads_large():
    residual, slope = measure.line_fit(*log_points(+0.080))
    assert slope == pytest.approx(-0.040)
    assert residual > 0.10


def test_line_fit_steep_response_is_held():
    residual, slope = measure.line_fit(*log_points(-0.320))
    assert slope == pytest.approx(-0.160)
    assert residual > 0.15


def test_line_fit_order_of_points_does_not_matter():
    currents, volts = log_points(-0.080, bend=(3, -0.006))
    forward = measure.line_fit(currents, volts)
    backward = measure.line_fit(currents[::-1], volts[::-1])
    assert forward == pytest.approx(backward)


def test_line_fit_refuses_too_few_points():
    with pytest.raises(measure.MeasureError):
        measure.line_fit([1e-7, 1e-6], [0.9, 0.8])


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def exponential(tau, start, final, edge=1e-6, end=30e-6, step=10e-9):
    times = [k * step for k in range(int(end / step) + 1)]
    values = [start if t < edge else final + (start - final) * math.exp(-(t - edge) / tau) for t in times]
    return times, values


def test_settle_time_of_an_exponential():
    times, values = exponential(2e-6, 0.7, 0.9)
    # 200 mV into 3 mV is ln(66.7) time constants
    expected = 2e-6 * math.log(0.2 / 3e-3)
    assert measure.settle_time(times, values, 1e-6, 0.9, 3e-3) == pytest.approx(expected, rel=0.01)


def test_settle_time_falling_and_rising_agree():
    up = measure.settle_time(*exponential(2e-6, 0.7, 0.9), 1e-6, 0.9, 3e-3)
    down = measure.settle_time(*exponential(2e-6, 1.1, 0.9), 1e-6, 0.9, 3e-3)
    assert up == pytest.approx(down, rel=1e-6)


def test_settle_time_double_tau_doubles():
    one = measure.settle_time(*exponential(1e-6, 0.7, 0.9), 1e-6, 0.9, 3e-3)
    two = measure.settle_time(*exponential(2e-6, 0.7, 0.9), 1e-6, 0.9, 3e-3)
    assert two / one == pytest.approx(2.0, rel=0.02)


def test_settle_time_never_settled_reads_whole_window():
    times, values = exponential(50e-6, 0.7, 0.9)
    assert measure.settle_time(times, values, 1e-6, 0.9, 3e-3) == pytest.approx(29e-6)


def test_settle_time_late_excursion_counts():
    times, values = exponential(1e-6, 0.7, 0.9)
    values = [value + (0.01 if 20e-6 <= t < 21e-6 else 0) for t, value in zip(times, values)]
    assert measure.settle_time(times, values, 1e-6, 0.9, 3e-3) > 19.9e-6


def test_settle_window_outside_record_fails():
    times, values = exponential(1e-6, 0.7, 0.9)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, values, 40e-6, 0.9, 3e-3)


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def probe_runs(gain, source_impedance, load_impedance):
    """Both Tian runs for a loop Vs = -gain v(x) behind source_impedance, load_impedance at x."""
    total = 1 + gain + source_impedance / load_impedance
    v1 = 1 / total
    v2 = source_impedance / total
    # ngspice's current of the probe source runs from x to the driving side
    return (v1, -v1 / load_impedance), (v2, -(v2 / load_impedance - 1))


def test_tian_gives_the_loop_gain_with_loading():
    gain, zo, zi = 50, 3 + 1j, 7 - 2j
    t = measure.tian(*probe_runs(gain, zo, zi))
    assert t == pytest.approx(gain * zi / (zi + zo))


def test_tian_sign_of_positive_feedback():
    t = measure.tian(*probe_runs(-4, 1.0, 1e9))
    assert t.real == pytest.approx(-4, rel=1e-6)


def two_pole(frequency, dc=1000, first=1e3, second=1e6):
    s = 1j * frequency
    return dc / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_a_two_pole_loop():
    frequencies = [10 ** (k / 50) for k in range(0, 451)]
    gains = [two_pole(f) for f in frequencies]
    # unity near 0.786 MHz: phase -90 - atan(0.786) = -128.2 degrees
    assert measure.phase_margin(frequencies, gains) == pytest.approx(51.8, abs=0.5)


def test_phase_margin_through_tian_probe_data():
    frequencies = [10 ** (k / 50) for k in range(0, 451)]
    gains = []
    for f in frequencies:
        t = measure.tian(*probe_runs(two_pole(f, second=4e5), 2.0, 5.0 + 1e-9j))
        gains.append(t)
    # the loop is loaded by 5/(5+2) at every frequency
    direct = [two_pole(f, second=4e5) * 5 / 7 for f in frequencies]
    assert measure.phase_margin(frequencies, gains) == pytest.approx(measure.phase_margin(frequencies, direct), abs=0.01)


def test_phase_margin_needs_gain_above_one():
    frequencies = [10 ** (k / 10) for k in range(0, 40)]
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequencies, [0.5 / (1 + 1j * f / 1e3) for f in frequencies])


def test_phase_margin_needs_a_crossing():
    frequencies = [10 ** (k / 10) for k in range(0, 40)]
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequencies, [1e3 + 0j for f in frequencies])


# ------------------------------------------------------------------------------
# Frame
# ------------------------------------------------------------------------------

def frame_record(errors, slot=20e-6, step=0.1e-6):
    """VOUT and FRAME over one frame that starts at 10 us, each slot offset by its error."""
    statics = {20e-9 * (k + 1): 0.9 - 0.01 * k for k in range(len(errors))}
    currents = list(statics)
    times = [k * step for k in range(int((10e-6 + 17 * slot) / step) + 1)]
    vout, frame = [], []
    for t in times:
        position = int((t - 10e-6) // slot) if t >= 10e-6 else -1
        frame.append(1.8 if position == 0 else 0.0)
        if 0 <= position < len(errors):
            vout.append(statics[currents[position]] + errors[position])
        else:
            vout.append(0.9)
    return times, vout, frame, currents, statics


def test_frame_error_finds_the_worst_slot():
    errors = [0.001 * (k % 3) for k in range(16)]
    errors[11] = -0.0042
    times, vout, frame, currents, statics = frame_record(errors)
    found = measure.frame_error(times, vout, frame, currents, statics, 20e-6, 12e-6)
    assert max(found) == pytest.approx(0.0042, abs=1e-9)
    assert found.index(max(found)) == 11


def test_frame_error_worst_first_or_last():
    for worst in (0, 15):
        errors = [0.0005] * 16
        errors[worst] = 0.003
        times, vout, frame, currents, statics = frame_record(errors)
        found = measure.frame_error(times, vout, frame, currents, statics, 20e-6, 12e-6)
        assert found.index(max(found)) == worst


def test_frame_error_without_frame_pulse_fails():
    times, vout, frame, currents, statics = frame_record([0.0] * 16)
    with pytest.raises(measure.MeasureError):
        measure.frame_error(times, vout, [0.0] * len(frame), currents, statics, 20e-6, 12e-6)


# ------------------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------------------

def test_read_print_table():
    table = measure.read_table(os.path.join(CASES, "print_table.txt"))
    assert table["current"] == [2e-08, 1e-07, 5e-06]
    assert table["vout"] == [0.95, 0.9, 0.75]


def test_read_wrdata_file():
    table = measure.read_table(os.path.join(CASES, "wrdata_table.txt"))
    assert table["time"][-1] == pytest.approx(2e-6)
    assert table["v(vout)"][1] == pytest.approx(0.81)


def test_missing_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(os.path.join(CASES, "no_such_file.txt"))


def test_garbled_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(os.path.join(CASES, "garbled_table.txt"))


def test_empty_table_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(os.path.join(CASES, "empty_table.txt"))


def test_bench_without_its_file_exits_non_zero(tmp_path):
    assert measure.main(["logfit", str(tmp_path)]) == 1


def test_column_named_twice_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(os.path.join(CASES, "twice_named_table.txt"))


# ------------------------------------------------------------------------------
# Make-before-break
# ------------------------------------------------------------------------------

def ramp(start, stop, t_start, t_stop):
    return lambda t: start if t <= t_start else stop if t >= t_stop else start + (stop - start) * (t - t_start) / (t_stop - t_start)


def test_both_below_finds_a_gap():
    times = [k * 0.1e-9 for k in range(1001)]
    # the refline gate passes 1.4 V falling at 15.44 ns and the scan gate rising at 21.56 ns
    scan = [ramp(0.0, 1.8, 20e-9, 22e-9)(t) for t in times]
    line = [ramp(1.8, 0.0, 15e-9, 17e-9)(t) for t in times]
    gap = measure.both_below(times, scan, line, 1.4, 0, 100e-9)
    assert gap == pytest.approx(6.11e-9, abs=0.02e-9)
    assert measure.both_below(times, line, scan, 1.4, 0, 100e-9) == pytest.approx(gap)


def test_both_below_is_zero_with_overlap():
    times = [k * 0.1e-9 for k in range(1001)]
    scan = [ramp(0.0, 1.8, 10e-9, 12e-9)(t) for t in times]
    line = [ramp(1.8, 0.0, 15e-9, 17e-9)(t) for t in times]
    assert measure.both_below(times, scan, line, 1.4, 0, 100e-9) == 0.0


# ------------------------------------------------------------------------------
# Supply current
# ------------------------------------------------------------------------------

def test_mean_of_a_square_wave_between_edges():
    times = [k * 1e-6 for k in range(101)]
    # 30 uA for the first quarter of each 20 us period, 10 uA otherwise: mean 15 uA
    values = [30e-6 if (t % 20e-6) < 5e-6 - 1e-12 else 10e-6 for t in times]
    mean = measure._mean(times, values, 20e-6, 80e-6)
    assert mean == pytest.approx(15e-6, rel=0.1)
    assert measure._mean(times, [2 * value for value in values], 20e-6, 80e-6) == pytest.approx(2 * mean)


def test_both_below_inside_one_coarse_interval():
    # one 10 ns interval: the first record is below 1.4 V after 2 ns, the second before 7 ns
    times = [0.0, 10e-9]
    gap = measure.both_below(times, [1.8, 0.0], [0.0, 2.0], 1.4, 0, 10e-9)
    assert gap == pytest.approx((7e-9) - (10e-9 * 0.4 / 1.8), rel=1e-6)


# ------------------------------------------------------------------------------
# Up-step excursion
# ------------------------------------------------------------------------------

def up_step(kick, final=0.75, origin=0.95, edge=10e-6, step=10e-9):
    """VOUT kicked the wrong way by kick for 0.4 us after the edge, then settling to final."""
    times = [k * step for k in range(3001)]
    values = []
    for t in times:
        if t < edge:
            values.append(origin)
        elif t < edge + 0.4e-6:
            values.append(origin + kick * math.sin(math.pi * (t - edge) / 0.4e-6))
        else:
            values.append(final + (origin - final) * math.exp(-(t - edge - 0.4e-6) / 0.5e-6))
    return times, values


def test_wrong_way_of_a_falling_step():
    times, values = up_step(0.070)
    assert measure.wrong_way(times, values, 10e-6, 30e-6, 0.75) == pytest.approx(0.070, abs=1e-4)


def test_wrong_way_of_a_rising_step_has_the_same_size():
    times, values = up_step(-0.030, final=1.15)
    assert measure.wrong_way(times, values, 10e-6, 30e-6, 1.15) == pytest.approx(0.030, abs=1e-4)


def test_wrong_way_is_zero_for_a_step_that_never_turns_back():
    times, values = up_step(-0.030)
    assert measure.wrong_way(times, values, 10e-6, 30e-6, 0.75) == pytest.approx(0.0, abs=1e-12)


def test_wrong_way_ignores_moves_before_the_edge():
    times, values = up_step(0.020)
    values = [value + (0.1 if 5e-6 <= t < 6e-6 else 0) for t, value in zip(times, values)]
    assert measure.wrong_way(times, values, 10e-6, 30e-6, 0.75) == pytest.approx(0.020, abs=1e-4)


def test_wrong_way_of_a_flat_record_fails():
    times = [k * 1e-6 for k in range(31)]
    with pytest.raises(measure.MeasureError):
        measure.wrong_way(times, [0.9] * len(times), 10e-6, 30e-6, 0.9)


def test_wrong_way_window_outside_record_fails():
    times, values = up_step(0.070)
    with pytest.raises(measure.MeasureError):
        measure.wrong_way(times, values, 10e-6, 40e-6, 0.75)


def test_peak_within_a_window():
    times, values = up_step(0.070)
    assert measure.peak(times, values, 10e-6, 30e-6) == pytest.approx(1.02, abs=1e-4)
    # the kick lies outside a window that starts after it
    assert measure.peak(times, values, 11e-6, 30e-6) < 0.95


def test_peak_window_outside_record_fails():
    times, values = up_step(0.070)
    with pytest.raises(measure.MeasureError):
        measure.peak(times, values, 20e-6, 40e-6)


# ------------------------------------------------------------------------------
# Down-step overshoot
# ------------------------------------------------------------------------------

def down_step(swing, final=0.95, origin=0.75, edge=10e-6, step=10e-9):
    """VOUT rising from origin past final by swing at 2 us after the edge, then back to final."""
    times = [k * step for k in range(3001)]
    values = []
    for t in times:
        if t < edge:
            values.append(origin)
        else:
            lag = t - edge
            values.append(final + (origin - final) * math.exp(-lag / 0.2e-6)
                          + swing * (lag / 2e-6) * math.exp(1 - lag / 2e-6))
    return times, values


def test_overshoot_of_a_rising_step():
    times, values = down_step(0.120)
    assert measure.overshoot(times, values, 10e-6, 30e-6, 0.95) == pytest.approx(0.120, abs=2e-3)


def test_overshoot_of_a_falling_step_has_the_same_size():
    times, values = down_step(-0.040, final=0.75, origin=0.95)
    assert measure.overshoot(times, values, 10e-6, 30e-6, 0.75) == pytest.approx(0.040, abs=2e-3)


def test_overshoot_is_zero_for_a_step_that_stops_short():
    times, values = down_step(-0.040)
    assert measure.overshoot(times, values, 10e-6, 30e-6, 0.95) == pytest.approx(0.0, abs=1e-12)


def test_overshoot_is_not_the_wrong_way_move():
    # the same record turned over: what overshot on a rise is a wrong-way move on a fall
    times, values = down_step(0.120)
    assert measure.wrong_way(times, values, 10e-6, 30e-6, 0.95) == pytest.approx(0.0, abs=1e-12)
    assert measure.overshoot(times, values, 10e-6, 30e-6, 0.95) > 0.1


def test_overshoot_of_a_flat_record_fails():
    times = [k * 1e-6 for k in range(31)]
    with pytest.raises(measure.MeasureError):
        measure.overshoot(times, [0.9] * len(times), 10e-6, 30e-6, 0.9)


def test_overshoot_window_outside_record_fails():
    times, values = down_step(0.120)
    with pytest.raises(measure.MeasureError):
        measure.overshoot(times, values, 10e-6, 40e-6, 0.95)


# ------------------------------------------------------------------------------
# Crosstalk
# ------------------------------------------------------------------------------

CROSSTALK = os.path.join(CASES, "crosstalk")


def test_slot_reading_is_timed_from_the_select_edge():
    table = measure.read_table(os.path.join(CROSSTALK, "crosstalk_loud.txt"))
    # SEL8 crosses half supply at 20 us, so the reading falls at 32 us
    reading = measure.slot_reading(table["time"], table["v(vout)"], table["v(sel8)"], 12e-6)
    assert reading == pytest.approx(0.9625, abs=1e-6)


def test_slot_reading_without_an_edge_fails():
    times = [k * 1e-6 for k in range(35)]
    with pytest.raises(measure.MeasureError):
        measure.slot_reading(times, [0.9] * 35, [0.0] * 35, 12e-6)


def test_crosstalk_of_the_case():
    figures = measure.bench_crosstalk(CROSSTALK)
    assert figures["delta_mv"] == pytest.approx(2.5, abs=1e-3)
    assert figures["static_delta_mv"] == pytest.approx(0.2, abs=1e-6)


def test_crosstalk_in_both_orders(tmp_path):
    (tmp_path / "crosstalk.txt").write_text(open(os.path.join(CROSSTALK, "crosstalk.txt")).read())
    (tmp_path / "crosstalk_quiet.txt").write_text(open(os.path.join(CROSSTALK, "crosstalk_loud.txt")).read())
    (tmp_path / "crosstalk_loud.txt").write_text(open(os.path.join(CROSSTALK, "crosstalk_quiet.txt")).read())
    assert measure.bench_crosstalk(str(tmp_path))["delta_mv"] == pytest.approx(2.5, abs=1e-3)


def test_crosstalk_without_its_scanned_run_fails(tmp_path):
    (tmp_path / "crosstalk.txt").write_text(open(os.path.join(CROSSTALK, "crosstalk.txt")).read())
    (tmp_path / "crosstalk_quiet.txt").write_text(open(os.path.join(CROSSTALK, "crosstalk_quiet.txt")).read())
    assert measure.main(["crosstalk", str(tmp_path)]) == 1


# ------------------------------------------------------------------------------
# Demonstration
# ------------------------------------------------------------------------------

def test_frame_table_signs_and_positions():
    errors = [0.0005 * (k % 4) for k in range(16)]
    errors[6] = -0.0031
    times, vout, frame, currents, statics = frame_record(errors)
    rows = measure.frame_table(times, vout, frame, currents, statics, 20e-6, 12e-6)
    assert [row[0] for row in rows] == list(range(16))
    assert rows[6][1] == pytest.approx(140e-9)
    assert rows[6][3] == pytest.approx(0.84)
    assert rows[6][4] == pytest.approx(-0.0031, abs=1e-9)
    assert rows[3][4] == pytest.approx(0.0015, abs=1e-9)


def test_frame_table_without_a_static_reading_fails():
    times, vout, frame, currents, statics = frame_record([0.0] * 16)
    del statics[currents[9]]
    with pytest.raises(measure.MeasureError):
        measure.frame_table(times, vout, frame, currents, statics, 20e-6, 12e-6)


def test_demo_without_its_files_exits_non_zero(tmp_path):
    assert measure.main(["demo", str(tmp_path)]) == 1

# Scan core bench
# ------------------------------------------------------------------------------

def write_core_files(folder, rise_gap_start=106e-9, fall_gap_end=303e-9):
    frequencies = [10 ** (k / 50) for k in range(0, 451)]
    with open(os.path.join(folder, "core_loop.txt"), "w") as handle:
        handle.write("frequency v1_re v1_im i1_re i1_im v2_re v2_im i2_re i2_im\n")
        for f in frequencies:
            (v1, i1), (v2, i2) = probe_runs(two_pole(f), 1e-6, 1e9)
            parts = [complex(v1), complex(i1), complex(v2), complex(i2)]
            handle.write(" ".join(f"{x:.12e}" for x in [f] + [y for z in parts for y in (z.real, z.imag)]) + "\n")
    # select rises at 100 ns and falls at 300 ns
    select = ramp(0.0, 1.8, 99e-9, 101e-9)
    falling = ramp(1.8, 0.0, 299e-9, 301e-9)
    scan_rise = ramp(0.0, 1.8, rise_gap_start, rise_gap_start + 2e-9)
    line_fall = ramp(1.8, 0.0, 102e-9, 104e-9)
    scan_fall = ramp(1.8, 0.0, 302e-9, 304e-9)
    line_rise = ramp(0.0, 1.8, fall_gap_end, fall_gap_end + 2e-9)
    with open(os.path.join(folder, "core_gates.txt"), "w") as handle:
        handle.write("time sel scan_gate line_gate\n")
        for k in range(5001):
            t = k * 0.1e-9
            sel = select(t) if t < 200e-9 else falling(t)
            scan = scan_rise(t) if t < 200e-9 else scan_fall(t)
            line = line_fall(t) if t < 200e-9 else line_rise(t)
            handle.write(f"{t:.6e} {sel:.6e} {scan:.6e} {line:.6e}\n")


def test_core_bench_known_answer(tmp_path):
    write_core_files(tmp_path)
    figures = measure.bench_core(str(tmp_path))
    assert figures["pm_20n_deg"] == pytest.approx(51.8, abs=0.5)
    # 1.4 V is passed 2 ns x 0.4 / 1.8 into a falling ramp and 2 ns x 1.4 / 1.8 into a rising one
    assert figures["both_low_rise_ns"] == pytest.approx(107.556 - 102.444, abs=0.02)
    assert figures["both_low_fall_ns"] == pytest.approx(304.556 - 302.444, abs=0.02)


def test_core_bench_keeps_rise_and_fall_apart(tmp_path):
    write_core_files(tmp_path, rise_gap_start=103e-9, fall_gap_end=306e-9)
    figures = measure.bench_core(str(tmp_path))
    assert figures["both_low_rise_ns"] == pytest.approx(104.556 - 102.444, abs=0.02)
    assert figures["both_low_fall_ns"] == pytest.approx(307.556 - 302.444, abs=0.02)


def test_core_bench_without_gate_file_fails(tmp_path):
    write_core_files(tmp_path)
    os.remove(os.path.join(tmp_path, "core_gates.txt"))
    assert measure.main(["core", str(tmp_path)]) == 1


def test_core_bench_with_garbled_loop_file_fails(tmp_path):
    write_core_files(tmp_path)
    with open(os.path.join(tmp_path, "core_loop.txt"), "a") as handle:
        handle.write("1e9 nan? 0 0 0 0 0 0\n")
    assert measure.main(["core", str(tmp_path)]) == 1


def test_core_bench_select_that_never_falls_fails():
    times = [k * 1e-9 for k in range(200)]
    select = [ramp(0.0, 1.8, 50e-9, 52e-9)(t) for t in times]
    with pytest.raises(measure.MeasureError):
        measure.gate_gaps(times, select, select, [1.8 - v for v in select])


# ------------------------------------------------------------------------------
# Pixel node bound on the up step
# ------------------------------------------------------------------------------

def test_pixel_margin_under_the_scan_bound():
    assert measure.pixel_margin(0.82, 0.80, 1.8) == pytest.approx(0.03, abs=1e-12)


def test_pixel_margin_under_the_supply_bound():
    # the supply bound is the lower one at 1.62 V once SCAN passes 1.27 V
    assert measure.pixel_margin(1.40, 1.30, 1.62) == pytest.approx(-0.08, abs=1e-12)


def test_pixel_margin_negative_above_scan():
    assert measure.pixel_margin(1.84, 0.89, 1.62) == pytest.approx(0.94 - 1.84, abs=1e-12)


def test_supply_level_read_from_the_record():
    assert measure.supply_level({"v(vdd)": [1.62, 1.6201, 1.62]}) == pytest.approx(1.62)


def test_supply_level_missing_or_uneven_fails():
    for table in ({"v(vout)": [0.9, 0.9]}, {"v(vdd)": [1.62, 1.98]}, {"v(vdd)": [0.0, 0.0]}):
        with pytest.raises(measure.MeasureError):
            measure.supply_level(table)
