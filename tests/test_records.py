# ==============================================================================
# test_records.py
# Known answers for the multi-frame records
# ==============================================================================

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model  # noqa: E402
import records  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CARD = {"v0": 0.891, "slope": 0.084, "ispec": 30e-6, "ifloor": 0.5e-9}
STATIC = {name: CARD[name] for name in ("v0", "slope", "ispec")}


POSITIONS = records.POSITIONS


def record(leaks=None, frames=600, duration=10.0, depth=0.01, skew=None):
    """A sampled record of 17 slots a frame over duration seconds. Pixel p
    carries its own tone and leaks[p] = (other, share) of another pixel's."""
    leaks = leaks or {}
    count = POSITIONS * (frames + 1)
    spacing = duration / count
    table = {"time": [], "v(vout)": [], "v(frame)": []}
    for index in range(count):
        time = index * spacing
        position = index % POSITIONS
        table["time"].append(time)
        table["v(frame)"].append(1.8 if position == 0 else 0.0)
        if position == 16:
            table["v(vout)"].append(1.04)
            continue
        modulation = depth * math.sin(2 * math.pi * records.FREQUENCIES[position] * time)
        if position in leaks:
            other, share = leaks[position]
            modulation += share * depth * math.sin(2 * math.pi * records.FREQUENCIES[other] * time)
        current = records.CURRENTS[position] * (1 + modulation)
        table["v(vout)"].append(model.static_output(model.floor(current, CARD["ifloor"]), **STATIC))
    if skew is not None:
        table["v(frame)"][skew] = 1.8
    return table


# ------------------------------------------------------------------------------
# Tones
# ------------------------------------------------------------------------------

def test_tone_amplitudes_of_two_known_tones():
    times = [k * 1e-3 for k in range(10000)]
    values = [0.2 + 0.03 * math.sin(2 * math.pi * 1.3 * t + 0.4) + 0.001 * math.cos(2 * math.pi * 2.2 * t)
              for t in times]
    amplitudes = records.tone_amplitudes(times, values)
    found = {round(frequency, 1): amplitude for frequency, amplitude in zip(records.FREQUENCIES, amplitudes)}
    assert found[1.3] == pytest.approx(0.03, rel=1e-9)
    assert found[2.2] == pytest.approx(0.001, rel=1e-9)
    assert max(amplitude for frequency, amplitude in found.items() if frequency not in (1.3, 2.2)) < 1e-12


def test_tone_amplitudes_of_a_one_second_record_fail():
    times = [k * 1e-4 for k in range(10000)]
    with pytest.raises(model.MeasureError):
        records.tone_amplitudes(times, [0.0] * len(times))


def test_frequencies_are_distinct_and_in_range():
    assert len(set(round(frequency, 6) for frequency in records.FREQUENCIES)) == 16
    assert min(records.FREQUENCIES) >= 1.0 and max(records.FREQUENCIES) <= 2.5


# ------------------------------------------------------------------------------
# Samples
# ------------------------------------------------------------------------------

def test_slot_samples_skip_the_first_frame():
    table = record(frames=4)
    samples = records.slot_samples(table["time"], table["v(vout)"], table["v(frame)"])
    # five frames in the record, the first from reset
    assert [len(samples[position]) for position in range(POSITIONS)] == [4] * POSITIONS
    assert samples[0][0][0] == table["time"][POSITIONS]


def test_slot_samples_of_a_broken_frame_fail():
    table = record(frames=4, skew=2 * POSITIONS + 5)
    with pytest.raises(model.MeasureError):
        records.slot_samples(table["time"], table["v(vout)"], table["v(frame)"])


def test_slot_samples_without_frame_fail():
    table = record(frames=4)
    with pytest.raises(model.MeasureError):
        records.slot_samples(table["time"], table["v(vout)"], [0.0] * len(table["time"]))


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def test_records_recover_the_modulation_of_every_pixel():
    for pixel, current, frequency, recovered, leak, _ in records.records(record(), CARD):
        assert recovered == pytest.approx(100.0, abs=0.01), pixel
        assert leak < 1e-3


def test_records_find_a_leak_and_its_source():
    rows = records.records(record(leaks={5: (4, 0.002)}), CARD)
    assert rows[5][4] == pytest.approx(0.2, abs=1e-3)
    assert rows[5][5] == 4
    assert rows[6][4] < 1e-3


def test_records_pick_the_larger_leak_in_both_orders():
    for first, second in ((0.003, 0.001), (0.001, 0.003)):
        rows = records.records(record(leaks={9: (8, first), 3: (2, second)}), CARD)
        assert rows[9][4] == pytest.approx(100 * first, abs=1e-3)
        assert rows[3][4] == pytest.approx(100 * second, abs=1e-3)
    assert records.pixel_record([0.01, 0.00002, 0.00005], 0) == pytest.approx((100.0, 0.5, 2))
    assert records.pixel_record([0.01, 0.00005, 0.00002], 0) == pytest.approx((100.0, 0.5, 1))


def test_records_of_a_halved_modulation():
    rows = records.records(record(depth=0.005), CARD)
    assert all(row[3] == pytest.approx(50.0, abs=0.01) for row in rows)


def test_records_without_frame_column_fail():
    table = record(frames=4)
    del table["v(frame)"]
    with pytest.raises(model.MeasureError):
        records.records(table, CARD)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_sequencer_loses_its_eighteen_buffers():
    text = records.sequencer(ROOT)
    assert "sky130_fd_sc_hd__buf_2" not in text
    assert text.count("\nRbuffer_") == 18
    assert "$ROOT" not in text


def test_sequencer_without_buffers_fails(tmp_path):
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "sequencer.spice").write_text(".subckt sequencer VDD VSS\n.ends sequencer\n")
    with pytest.raises(model.MeasureError):
        records.sequencer(str(tmp_path))


def test_main_without_a_run_folder_fails(tmp_path):
    assert records.main([str(tmp_path / "records"), str(tmp_path / "no_run")]) == 1
