# ==============================================================================
# test_model.py
# Known answers for the model fit and comparison
# ==============================================================================

import math
import os
import stat
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "model.py")

STATIC = {"v0": 0.891, "slope": 0.084, "ispec": 30e-6}
LOOP = {"cscan": 0.36e-12, "cfeedback": 0.29e-12, "clog": 0.25e-12, "itail": 0.36e-6, "vota": 0.134,
        "vexpand": 10.0}
# a class-AB amplifier: 20 uS quiescent, e-fold every 40 mV, at most 12 uA
EXPANSIVE = {"cscan": 0.36e-12, "cfeedback": 0.29e-12, "clog": 0.25e-12, "itail": 12e-6, "vota": 0.6,
             "vexpand": 0.04}


# ------------------------------------------------------------------------------
# Static transfer
# ------------------------------------------------------------------------------

def test_static_fit_recovers_a_known_curve():
    volts = [model.static_output(current, **STATIC) for current in model.FITTED]
    fitted = model.fit_static(model.FITTED, volts)
    assert fitted["v0"] == pytest.approx(0.891, abs=1e-6)
    assert fitted["slope"] == pytest.approx(0.084, rel=1e-4)
    assert fitted["ispec"] == pytest.approx(30e-6, rel=0.01)


def test_static_fit_tells_a_straight_line_from_a_bend():
    volts = [0.891 - 0.070 * math.log10(current / 100e-9) for current in model.FITTED]
    fitted = model.fit_static(model.FITTED, volts)
    assert fitted["slope"] == pytest.approx(0.070, rel=1e-3)
    # no bend left within the range: 0.1 mV at most at 5 uA
    assert abs(model.bend(5e-6, fitted["slope"], fitted["ispec"])) < 1e-4


def test_bend_is_zero_at_100na_and_pulls_vout_down_above():
    assert model.bend(100e-9, 0.084, 30e-6) == pytest.approx(0.0, abs=1e-12)
    assert model.bend(5e-6, 0.084, 30e-6) < -5e-3
    assert model.bend(20e-9, 0.084, 30e-6) > 0


def test_bend_follows_the_square_root_law_of_weak_inversion():
    # for I << Is, B(I) is -(S / ln 10)(sqrt(I / Is) - sqrt(100 nA / Is))
    slope, ispec = 0.084, 1e-3
    expected = -(slope / math.log(10)) * (math.sqrt(5e-6 / ispec) - math.sqrt(100e-9 / ispec))
    assert model.bend(5e-6, slope, ispec) == pytest.approx(expected, rel=0.05)


def test_static_current_inverts_the_static_output():
    for current in (1e-9, 20e-9, 100e-9, 5e-6):
        volts = model.static_output(current, **STATIC)
        assert model.static_current(volts, **STATIC) == pytest.approx(current, rel=1e-9)


def test_static_output_falls_with_current_at_the_slope():
    low, high = model.static_output(20e-9, **STATIC), model.static_output(200e-9, **STATIC)
    assert low - high == pytest.approx(0.084 - model.bend(200e-9, 0.084, 30e-6) + model.bend(20e-9, 0.084, 30e-6))
    assert 0.080 < low - high < 0.090


def test_static_fit_of_a_flat_response_holds_the_slope():
    fitted = model.fit_static(model.FITTED, [0.9] * len(model.FITTED))
    assert fitted["slope"] == pytest.approx(model.SLOPE_RANGE[0])


def test_static_fit_refuses_too_few_points():
    with pytest.raises(model.MeasureError):
        model.fit_static([20e-9, 100e-9, 1e-6], [0.95, 0.9, 0.8])


def test_static_fit_refuses_a_current_that_is_not_positive():
    with pytest.raises(model.MeasureError):
        model.fit_static([0.0, 20e-9, 100e-9, 1e-6, 5e-6], [1.0, 0.95, 0.9, 0.8, 0.7])


def test_floor_of_zero_and_of_a_negative_current():
    assert model.floor(0.0, 1e-9) == pytest.approx(0.5e-9)
    assert 0 < model.floor(-10e-9, 1e-9) < 0.03e-9
    assert model.floor(5e-6, 1e-9) == pytest.approx(5e-6, rel=1e-6)


def test_unfloor_inverts_the_floor():
    for current in (-10e-9, 0.0, 1.5e-9, 20e-9):
        assert model.unfloor(model.floor(current, 1e-9), 1e-9) == pytest.approx(current, abs=1e-15)


def test_trim_step_of_a_known_staircase():
    codes = [0, 16, 31]
    assert model.fit_trim(codes, [0.9 + 0.0093 * (code - 16) for code in codes]) == pytest.approx(0.0093)
    assert model.fit_trim(codes, [0.9 - 0.0093 * (code - 16) for code in codes]) == pytest.approx(-0.0093)


def test_trim_fit_needs_two_codes():
    with pytest.raises(model.MeasureError):
        model.fit_trim([16, 16], [0.9, 0.9])


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def exponential(tau, start, final, edge=2e-6, end=20e-6, step=5e-9):
    times = [k * step for k in range(int(end / step) + 1)]
    values = [start if t < edge else final + (start - final) * math.exp(-(t - edge) / tau) for t in times]
    return times, values


def test_mean_delay_of_an_exponential_is_its_tau():
    assert model.mean_delay(*exponential(0.8e-6, 0.95, 0.75), 2e-6, 20e-6) == pytest.approx(0.8e-6, rel=0.01)


def test_mean_delay_falling_and_rising_agree():
    down = model.mean_delay(*exponential(0.8e-6, 0.95, 0.75), 2e-6, 20e-6)
    up = model.mean_delay(*exponential(0.8e-6, 0.75, 0.95), 2e-6, 20e-6)
    assert up == pytest.approx(down, rel=1e-9)


def test_mean_delay_doubles_with_tau():
    one = model.mean_delay(*exponential(0.4e-6, 0.95, 0.75), 2e-6, 20e-6)
    two = model.mean_delay(*exponential(0.8e-6, 0.95, 0.75), 2e-6, 20e-6)
    assert two / one == pytest.approx(2.0, rel=0.01)


def test_mean_delay_of_an_overshoot_is_negative():
    times, values = exponential(0.3e-6, 0.75, 0.95)
    values = [value + (0.2 * (t - 2e-6) / 1e-6 * math.exp(-(t - 2e-6) / 1e-6) if t >= 2e-6 else 0)
              for t, value in zip(times, values)]
    assert model.mean_delay(times, values, 2e-6, 20e-6) < 0


def test_mean_delay_of_a_step_too_small_fails():
    with pytest.raises(model.MeasureError):
        model.mean_delay(*exponential(0.8e-6, 0.9, 0.9005), 2e-6, 20e-6)


def test_mean_delay_outside_the_record_fails():
    with pytest.raises(model.MeasureError):
        model.mean_delay(*exponential(0.8e-6, 0.95, 0.75), 2e-6, 30e-6)


# ------------------------------------------------------------------------------
# Sense loop
# ------------------------------------------------------------------------------

SHORT = [(5e-6, 2), (20e-9, 12), (100e-9, 6), (5e-6, 4)]


def loop_record(loop, steps=SHORT):
    edges, end = model.step_edges(steps)
    times = [k * 20e-9 for k in range(round(end / 20e-9) + 1)]
    return times, model.simulate_loop(edges, times, STATIC, loop)


def test_loop_rests_on_the_static_output_and_settles_to_it():
    times, values = loop_record(LOOP)
    assert values[0] == pytest.approx(model.static_output(5e-6, **STATIC), abs=1e-9)
    # 12 us into the 20 nA segment, and at the end of the 100 nA one
    assert values[int(13.9e-6 / 20e-9)] == pytest.approx(model.static_output(20e-9, **STATIC), abs=1e-4)
    assert values[int(19.9e-6 / 20e-9)] == pytest.approx(model.static_output(100e-9, **STATIC), abs=1e-4)


def test_loop_overshoots_on_the_down_step():
    times, values = loop_record(LOOP)
    final = model.static_output(20e-9, **STATIC)
    assert max(values[int(2e-6 / 20e-9):int(6e-6 / 20e-9)]) > final + 0.03


def test_loop_small_step_slows_with_the_feedback_capacitance():
    steps = [(80e-9, 2), (100e-9, 10)]
    taus = []
    for scale in (1, 2):
        loop = dict(LOOP, cfeedback=LOOP["cfeedback"] * scale)
        times, values = loop_record(loop, steps)
        taus.append(model.mean_delay(times, values, 2e-6, 12e-6))
    assert taus[1] / taus[0] == pytest.approx(2.0, rel=0.25)


def fit_and_replay(loop):
    """Fitted loop of a known record, and the worst reading of its replay against the record."""
    times, values = loop_record(loop)
    fitted = model.fit_loop(times, values, STATIC, SHORT)
    edges, _ = model.step_edges(SHORT)
    reads, truth, _ = model.fit_readings(times, values, SHORT)
    again = model.simulate_loop(edges, reads, STATIC, fitted)
    return fitted, max(abs(a - b) for a, b in zip(again, truth)), (edges, reads, truth)


def test_loop_fit_recovers_a_known_loop():
    fitted, error, _ = fit_and_replay(LOOP)
    assert error < 1e-3
    assert fitted["cfeedback"] == pytest.approx(LOOP["cfeedback"], rel=0.2)


def test_loop_fit_tells_a_doubled_feedback_capacitance():
    times, values = loop_record(dict(LOOP, cfeedback=2 * LOOP["cfeedback"]))
    fitted = model.fit_loop(times, values, STATIC, SHORT)
    assert fitted["cfeedback"] == pytest.approx(2 * LOOP["cfeedback"], rel=0.2)


def test_amplifier_falls_back_to_tanh():
    for drop in (-0.2, -0.02, 0.01, 0.15):
        current, _ = model.amplifier_current(drop, 0.36e-6, 0.134, 10.0)
        assert current == pytest.approx(0.36e-6 * math.tanh(drop / 0.134), rel=1e-3)


def test_amplifier_grows_past_its_linear_law():
    # 20 uS at rest, so 2 uA at 100 mV if linear; 0.04 sinh(2.5) / 0.6 = 0.40
    # drives 12 tanh(0.40) = 4.6 uA, and 0.2 V reaches the 12 uA limit
    small, slope = model.amplifier_current(1e-4, 12e-6, 0.6, 0.04)
    assert slope == pytest.approx(20e-6, rel=1e-3)
    assert small == pytest.approx(2e-9, rel=1e-3)
    assert model.amplifier_current(0.1, 12e-6, 0.6, 0.04)[0] == pytest.approx(12e-6 * math.tanh(0.04 / 0.6 * math.sinh(2.5)), rel=1e-9)
    assert model.amplifier_current(-0.2, 12e-6, 0.6, 0.04)[0] == pytest.approx(-12e-6 * math.tanh(0.04 / 0.6 * math.sinh(5.0)), rel=1e-9)
    assert model.amplifier_current(5.0, 12e-6, 0.6, 0.04)[0] == pytest.approx(12e-6)


def test_amplifier_slope_matches_its_current():
    for drop in (-0.12, 0.03, 0.09):
        step = 1e-6
        upper = model.amplifier_current(drop + step, 12e-6, 0.6, 0.04)[0]
        lower = model.amplifier_current(drop - step, 12e-6, 0.6, 0.04)[0]
        assert model.amplifier_current(drop, 12e-6, 0.6, 0.04)[1] == pytest.approx((upper - lower) / (2 * step), rel=1e-4)


def test_loop_fit_recovers_a_known_expansive_loop():
    fitted, error, (edges, reads, truth) = fit_and_replay(EXPANSIVE)
    assert error < 1e-3
    assert fitted["cfeedback"] == pytest.approx(EXPANSIVE["cfeedback"], rel=0.2)
    # a tanh with the same quiescent transconductance misses the record
    tanh = dict(fitted, vexpand=10.0)
    missed = model.simulate_loop(edges, reads, STATIC, tanh)
    assert max(abs(a - b) for a, b in zip(missed, truth)) > 3e-3


def test_loop_readings_out_of_order_fail():
    edges, _ = model.step_edges(SHORT)
    with pytest.raises(model.MeasureError):
        model.simulate_loop(edges, [3e-6, 2e-6], STATIC, LOOP)


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def test_worst_in_both_orders():
    assert model.worst([0.001, -0.004, 0.003]) == (1, 0.004)
    assert model.worst([0.003, -0.004, 0.001][::-1]) == (1, 0.004)
    assert model.worst([0.004, 0.001, -0.003]) == (0, 0.004)
    assert model.worst([-0.003, 0.001, 0.004]) == (2, 0.004)


def test_worst_of_nothing_fails():
    with pytest.raises(model.MeasureError):
        model.worst([])


def test_static_error_finds_the_worst_in_between_current():
    transistor = {current: model.static_output(current, **STATIC) for current in model.LOGFIT}
    for shifted, other in ((model.BETWEEN[2], model.BETWEEN[7]), (model.BETWEEN[7], model.BETWEEN[2])):
        fitted = dict(transistor)
        fitted[shifted] += 0.006
        fitted[other] -= 0.002
        current, error = model.static_error(transistor, fitted)
        assert current == shifted
        assert error == pytest.approx(0.006)


def test_static_error_ignores_the_fitted_points():
    transistor = {current: 0.9 for current in model.LOGFIT}
    fitted = dict(transistor)
    fitted[model.FITTED[3]] += 0.05
    assert model.static_error(transistor, fitted)[1] == pytest.approx(0.0)


def test_static_error_with_a_missing_point_fails():
    transistor = {current: 0.9 for current in model.LOGFIT}
    fitted = {current: 0.9 for current in model.FITTED}
    with pytest.raises(model.MeasureError):
        model.static_error(transistor, fitted)


def scan_record(errors, slot=20e-6, step=0.1e-6, positions=(0, 1, 2, 3), start=10e-6):
    """VOUT and select lines over slots of 20 us from start, VOUT offset by
    errors[(slot, microsecond)] within 0.3 us of that time into the slot."""
    times = [k * step for k in range(round((start + len(positions) * slot) / step) + 1)]
    table = {"time": times, "v(vout)": []}
    for position in range(17):
        table[f"v(sel{position})"] = []
    for t in times:
        index = int((t - start + 1e-12) // slot) if t >= start - 1e-12 else -1
        into = (t - start - index * slot) * 1e6
        offset = sum(size for (slot_index, time), size in errors.items()
                     if slot_index == index and abs(into - time) <= 0.3)
        table["v(vout)"].append(0.9 + offset)
        for position in range(17):
            table[f"v(sel{position})"].append(1.8 if 0 <= index < len(positions) and positions[index] == position else 0.0)
    return table


def test_dynamic_error_finds_the_worst_reading():
    transistor = scan_record({})
    model_record = scan_record({(2, 4.0): -0.012, (1, 1.0): 0.005, (3, 12.0): 0.003})
    size, position, offset = model.dynamic_error(transistor, model_record)
    assert size == pytest.approx(0.012)
    assert (position, offset) == (2, 4e-6)


def test_dynamic_error_in_both_orders():
    one = scan_record({(1, 2.0): 0.007})
    other = scan_record({(3, 1.0): -0.009})
    assert model.dynamic_error(one, other)[0] == pytest.approx(0.009)
    assert model.dynamic_error(other, one)[0] == pytest.approx(0.009)
    assert model.dynamic_error(one, other)[1] == 3


def test_dynamic_error_counts_the_first_slot():
    transistor = scan_record({(0, 2.0): 0.006})
    size, position, offset = model.dynamic_error(transistor, scan_record({(1, 12.0): 0.001}))
    assert size == pytest.approx(0.006)
    assert (position, offset) == (0, 2e-6)


def test_first_slot_starts_after_the_held_operating_point():
    # SEL0 is high at the operating point, low for one step and high again,
    # as in a scanned bench whose reset reaches the token after 3 ns
    table = scan_record({}, start=0.2e-6)
    table["v(sel0)"][0], table["v(sel0)"][1] = 1.8, 0.0
    starts = model.slot_starts(table)
    assert starts[0][0] == 0
    assert 0.1e-6 < starts[0][1] <= 0.2e-6
    assert len(starts) == 4


def test_dynamic_error_of_different_slots_fails():
    with pytest.raises(model.MeasureError):
        model.dynamic_error(scan_record({}), scan_record({}, positions=(0, 1, 2)))
    with pytest.raises(model.MeasureError):
        model.dynamic_error(scan_record({}), scan_record({}, positions=(0, 1, 3, 4)))


def test_dynamic_error_without_select_edges_fails():
    table = scan_record({})
    for position in range(17):
        table[f"v(sel{position})"] = [0.0] * len(table["time"])
    with pytest.raises(model.MeasureError):
        model.dynamic_error(table, table)


# ------------------------------------------------------------------------------
# Model card and data files
# ------------------------------------------------------------------------------

def test_model_card_round_trip(tmp_path):
    path = tmp_path / "poise_fit.spice"
    path.write_text(model.model_card(STATIC, 9.3e-3, 1.6e-9, LOOP))
    card = model.read_card(str(path))
    assert card["v0"] == pytest.approx(0.891)
    assert card["keepalive"] == pytest.approx(1.6e-9)
    assert card["cfeedback"] == pytest.approx(LOOP["cfeedback"])
    assert card["itail"] == pytest.approx(LOOP["itail"])


def test_missing_model_card_fails(tmp_path):
    with pytest.raises(model.MeasureError):
        model.read_card(str(tmp_path / "poise_fit.spice"))


def test_garbled_model_card_fails(tmp_path):
    path = tmp_path / "poise_fit.spice"
    path.write_text(".model poise_fit poise\n+ v0 = 0.9\n+ slope is 0.08\n")
    with pytest.raises(model.MeasureError):
        model.read_card(str(path))


def test_held_tables_without_files_fail(tmp_path):
    with pytest.raises(model.MeasureError):
        model.held_tables(str(tmp_path), "transistors")


def test_held_tables_with_a_garbled_sweep_fail(tmp_path):
    (tmp_path / "transistors_steps.txt").write_text("time v(vout)\n0 0.9\n1e-6 0.9\n")
    (tmp_path / "transistors_sweep.txt").write_text(open(os.path.join(CASES, "garbled_table.txt")).read())
    with pytest.raises(model.MeasureError):
        model.held_tables(str(tmp_path), "transistors")


# ------------------------------------------------------------------------------
# Script
# ------------------------------------------------------------------------------

def run_script(tmp_path, ngspice_body):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "ngspice"
    fake.write_text("#!/bin/sh\n" + ngspice_body + "\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    run = tmp_path / "run"
    run.mkdir()
    environment = dict(os.environ, PATH=f"{bin_folder}:{os.environ['PATH']}", SIGNOFF_DIR=str(run),
                       SIGNOFF_VDD="1.8", SIGNOFF_HEADER="header.spice", SIGNOFF_NETLIST="cells.spice")
    return subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True,
                          cwd=os.path.join(os.path.dirname(__file__), ".."), timeout=60)


def test_script_fails_when_ngspice_fails(tmp_path):
    done = run_script(tmp_path, "echo 'Error: unknown subckt poise'\nexit 1")
    assert done.returncode != 0
    assert "error_mv" not in done.stdout


def test_script_fails_when_ngspice_writes_nothing(tmp_path):
    done = run_script(tmp_path, "exit 0")
    assert done.returncode != 0
    assert "error_mv" not in done.stdout


def test_script_fails_without_environment():
    done = subprocess.run([sys.executable, SCRIPT], env={"PATH": os.environ["PATH"]}, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode != 0
