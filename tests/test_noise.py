# ==============================================================================
# test_noise.py
# Known answers for the sampled noise estimate
# ==============================================================================

import math
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402
import noise  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "noise")
Q = noise.CHARGE


def grid(lower=0.1, upper=1e9, per_decade=20):
    count = round(math.log10(upper / lower) * per_decade)
    return [lower * 10 ** (k / per_decade) for k in range(count + 1)]


def one_pole(frequencies, low, corner):
    return [low / (1 + (f / corner) ** 2) for f in frequencies]


# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

def test_white_density_integrates_to_its_band():
    frequencies = grid(1, 1e6)
    assert noise.integrate(frequencies, [4e-16] * len(frequencies), 10, 1e6) == pytest.approx(4e-16 * (1e6 - 10))


def test_one_over_f_density_integrates_to_a_log():
    frequencies = grid(1, 1e4, 5)
    densities = [1e-12 / f for f in frequencies]
    assert noise.integrate(frequencies, densities, 1, 1e3) == pytest.approx(1e-12 * math.log(1e3))


def test_white_noise_through_one_pole():
    frequencies = grid()
    corner = 1e5
    exact = 1e-12 * corner * (math.atan(1e9 / corner) - math.atan(0.1 / corner))
    value = noise.integrate(frequencies, one_pole(frequencies, 1e-12, corner), 0.1, 1e9)
    assert value == pytest.approx(exact, rel=2e-3)


def test_integration_in_both_orders():
    frequencies = grid()
    densities = one_pole(frequencies, 1e-12, 3e4)
    forward = noise.integrate(frequencies, densities, 0.1, 1e9)
    backward = noise.integrate(frequencies[::-1], densities[::-1], 0.1, 1e9)
    assert forward == pytest.approx(backward, rel=1e-12)


def test_band_outside_the_spectrum_fails():
    frequencies = grid(1, 1e9)
    with pytest.raises(measure.MeasureError):
        noise.integrate(frequencies, [1e-16] * len(frequencies), 0.1, 1e9)


def test_frequency_twice_fails():
    with pytest.raises(measure.MeasureError):
        noise.integrate([1, 10, 10, 100], [1, 1, 1, 1], 1, 100)


def test_corner_of_one_pole():
    frequencies = grid()
    gains = [1e6 / math.sqrt(1 + (f / 2e5) ** 2) for f in frequencies]
    assert noise.corner_frequency(frequencies, gains) == pytest.approx(2e5, rel=0.01)
    assert noise.corner_frequency(frequencies[::-1], gains[::-1]) == pytest.approx(2e5, rel=0.01)


def test_flat_transfer_has_no_corner():
    frequencies = grid(1, 1e6)
    with pytest.raises(measure.MeasureError):
        noise.corner_frequency(frequencies, [1e6] * len(frequencies))


# ------------------------------------------------------------------------------
# Averaging
# ------------------------------------------------------------------------------

def test_average_of_wideband_noise_falls_by_the_frame_count():
    frequencies = grid()
    densities = one_pole(frequencies, 1e-12, 1e5)
    single = noise.integrate(frequencies, densities, 0.1, 1e9)
    averaged = noise.averaged_variance(frequencies, densities, 0.1, 1e9, 30, 340e-6)
    assert averaged == pytest.approx(single / 30, rel=0.01)


def test_average_of_one_frame_is_the_sample():
    frequencies = grid()
    densities = one_pole(frequencies, 1e-12, 1e5)
    single = noise.integrate(frequencies, densities, 0.1, 1e9)
    assert noise.averaged_variance(frequencies, densities, 0.1, 1e9, 1, 340e-6) == pytest.approx(single, rel=1e-3)


def test_average_leaves_slow_noise():
    frequencies = grid(1e-3, 1e9)
    densities = one_pole(frequencies, 1e-12, 0.5)
    single = noise.integrate(frequencies, densities, 1e-3, 1e9)
    averaged = noise.averaged_variance(frequencies, densities, 1e-3, 1e9, 30, 340e-6)
    assert 0.9 * single < averaged < single


def test_average_of_a_band_below_the_frame_rate_fails():
    frequencies = grid(0.1, 1e3)
    with pytest.raises(measure.MeasureError):
        noise.averaged_variance(frequencies, [1e-16] * len(frequencies), 0.1, 1e3, 30, 340e-6)


# ------------------------------------------------------------------------------
# Figures of one current
# ------------------------------------------------------------------------------

def spectra(current, corner, device_share, gain=1.85e6, lower=0.1, upper=1e9):
    """Densities whose circuit noise is device_share times the photocurrent's shot noise."""
    frequencies = grid(lower, upper)
    inoise = math.sqrt(device_share * 2 * Q * current)
    gains = [gain / math.sqrt(1 + (f / corner) ** 2) for f in frequencies]
    return frequencies, [inoise * value for value in gains], [inoise] * len(frequencies)


def test_photocurrent_alone_reads_half_the_floor():
    result = noise.noise_figures(*spectra(20e-9, 3e5, 1e-9), 20e-9)
    assert result["floor_ratio"] == pytest.approx(1 / math.sqrt(2), rel=0.01)


def test_equal_device_noise_reads_the_floor():
    result = noise.noise_figures(*spectra(20e-9, 3e5, 1.0), 20e-9)
    assert result["floor_ratio"] == pytest.approx(1.0, rel=0.01)
    assert result["tau_s"] == pytest.approx(1 / (2 * math.pi * 3e5), rel=0.01)
    expected = math.sqrt(4 * Q * 20e-9 * 1.85e6 ** 2 * 3e5 * math.pi / 2)
    assert result["rms_v"] == pytest.approx(expected, rel=0.01)
    assert result["fraction"] == pytest.approx(expected / (1.85e6 * 20e-9), rel=0.01)


def test_step_of_one_percent():
    result = noise.noise_figures(*spectra(20e-9, 3e5, 1.0), 20e-9)
    assert result["step_v"] == pytest.approx(1.85e6 * 20e-9 * math.log(1.01), rel=1e-6)
    assert result["slope_v_decade"] == pytest.approx(1.85e6 * 20e-9 * math.log(10), rel=1e-6)


def test_device_noise_adds_to_the_shot_noise():
    low = noise.noise_figures(*spectra(20e-9, 3e5, 1.0), 20e-9)["rms_v"]
    high = noise.noise_figures(*spectra(20e-9, 3e5, 4.0), 20e-9)["rms_v"]
    assert high / low == pytest.approx(math.sqrt(5 / 2), rel=1e-3)


def test_spectrum_short_of_ten_times_the_pole_fails():
    with pytest.raises(measure.MeasureError):
        noise.noise_figures(*spectra(20e-9, 3e5, 1.0, upper=2e6), 20e-9)


def test_spectrum_above_the_lower_limit_fails():
    with pytest.raises(measure.MeasureError):
        noise.noise_figures(*spectra(20e-9, 3e5, 1.0, lower=1.0), 20e-9)


def test_silent_input_fails():
    frequencies, onoise, inoise = spectra(20e-9, 3e5, 1.0)
    inoise[5] = 0.0
    with pytest.raises(measure.MeasureError):
        noise.noise_figures(frequencies, onoise, inoise, 20e-9)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def case_netlist():
    return noise.read_netlist([os.path.join(CASE, "run.sp"), os.path.join(CASE, "cells.spice")])


def test_fingers_and_resistor_parts_are_joined():
    ranked = noise.contributors(noise.read_totals(os.path.join(CASE, "noise_devices.txt")), case_netlist())
    names = [name for name, _ in ranked]
    values = [value for _, value in ranked]
    assert names[0] == "xdut nfet_01v8, gate gate, between out and vss, 2 fingers"
    assert values[0] == pytest.approx(5e-4)
    assert names[1:] == ["xdut.xm4", "xdut.xr1", "xdut.x3", "xpins.rref"]
    assert values[2] == pytest.approx(math.hypot(1.2e-4, 5e-5))


def test_contributors_in_both_orders(tmp_path):
    lines = open(os.path.join(CASE, "noise_devices.txt")).read().splitlines()
    (tmp_path / "reversed.txt").write_text("\n".join(lines[::-1]) + "\n")
    forward = noise.contributors(noise.read_totals(os.path.join(CASE, "noise_devices.txt")), case_netlist())
    backward = noise.contributors(noise.read_totals(str(tmp_path / "reversed.txt")), case_netlist())
    assert forward == backward


def test_garbled_device_list_fails():
    with pytest.raises(measure.MeasureError):
        noise.read_totals(os.path.join(CASE, "garbled_devices.txt"))


def test_missing_device_list_fails():
    with pytest.raises(measure.MeasureError):
        noise.read_totals(os.path.join(CASE, "no_such_file.txt"))


def test_totals_of_another_run_fail():
    totals = noise.read_totals(os.path.join(CASE, "noise_devices.txt"))
    noise.check_totals(totals, 5.1e-4)
    with pytest.raises(measure.MeasureError):
        noise.check_totals(totals, 7e-4)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def write_bench(folder, skip=None):
    shutil.copy(os.path.join(CASE, "run.sp"), folder / "run.sp")
    shutil.copy(os.path.join(CASE, "cells.spice"), folder / "cells.spice")
    devices = open(os.path.join(CASE, "noise_devices.txt")).read()
    for label, current in noise.CURRENTS.items():
        if label == skip:
            continue
        frequencies, onoise, inoise = spectra(current, 3e5 * current / 20e-9, 1.0, gain=0.037 / current)
        with open(folder / f"noise_{label}.txt", "w") as handle:
            handle.write("frequency onoise_spectrum inoise_spectrum\n")
            for row in zip(frequencies, onoise, inoise):
                handle.write(" ".join(repr(value) for value in row) + "\n")
        total = math.sqrt(noise.integrate(frequencies, [value ** 2 for value in onoise], 0.1, 1e9))
        (folder / f"noise_devices_{label}.txt").write_text(
            devices.replace("onoise_total = 5.000000e-04", f"onoise_total = {total!r}"))


def test_bench_figures(tmp_path):
    write_bench(tmp_path)
    figures, table = noise.bench_noise(str(tmp_path))
    assert figures["floor_ratio"] == pytest.approx(1.0, rel=0.01)
    assert figures["tau_20n_us"] == pytest.approx(1e6 / (2 * math.pi * 3e5), rel=0.01)
    assert figures["step_1pct_5u_mv"] == pytest.approx(37 * math.log(1.01), rel=1e-6)
    assert figures["averaged_frames"] == 30
    shot = [row for row in table if row[0] == "20n" and row[2] == "photocurrent shot noise"]
    assert len(shot) == 1 and shot[0][4] == pytest.approx(50, rel=0.01)


def test_bench_without_a_current_exits_non_zero(tmp_path):
    write_bench(tmp_path, skip="100n")
    assert noise.main([str(tmp_path)]) == 1


# ------------------------------------------------------------------------------
# Pulse band
# ------------------------------------------------------------------------------

def test_white_noise_folds_into_the_pulse_band():
    # 1e-12 V^2/Hz from 0.1 Hz to 1 MHz, sampled at 1 kHz: the band keeps
    # 4.5e-12 V^2 of its own and takes 9 Hz / 1 kHz of the 1e-6 V^2 sample
    frequencies = [0.1, 1.0, 10.0, 1e6]
    variance = noise.pulse_band_variance(frequencies, [1e-12] * 4, 0.1, 1e6, (0.5, 5.0), 1e-3)
    assert variance == pytest.approx(4.5e-12 + (1e6 - 0.1) * 1e-12 * 9e-3, rel=1e-6)


def test_flicker_noise_stays_in_the_pulse_band():
    # 1/f at 1e-8 V^2 at 1 Hz, over a spectrum that ends at 100 Hz
    frequencies = [0.1, 1.0, 10.0, 100.0]
    densities = [1e-8 / frequency for frequency in frequencies]
    variance = noise.pulse_band_variance(frequencies, densities, 0.1, 100.0, (0.5, 5.0), 1e-3)
    inside = 1e-8 * math.log(10)
    folded = 1e-8 * math.log(1000) * 9e-3
    assert variance == pytest.approx(inside + folded, rel=1e-3)


def test_pulse_band_above_half_the_rate_fails():
    with pytest.raises(measure.MeasureError):
        noise.pulse_band_variance([0.1, 1e6], [1e-12, 1e-12], 0.1, 1e6, (0.5, 5.0), 0.2)


def test_bench_prints_the_pulse_band(tmp_path):
    write_bench(tmp_path)
    figures, _ = noise.bench_noise(str(tmp_path))
    assert figures["pulse_20n_uv"] > 0 and figures["pulse_1u_uv"] > 0
    assert "pulse_5u_uv" not in figures
