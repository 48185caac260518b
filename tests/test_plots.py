# ==============================================================================
# test_plots.py
# Run folders behind the datasheet curves
# ==============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402
import plots  # noqa: E402


def write_sample(root, name, text):
    folder = root / "spec" / "trim" / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_trim_samples_are_grouped_by_corner_and_supply(tmp_path):
    write_sample(tmp_path, "ss_cold_temp_27_vdd_1.62_sample_1", "untrimmed_mv = -101.5\ncode = 27\nerror_mv = 4.2\n")
    write_sample(tmp_path, "ss_cold_temp_27_vdd_1.62_sample_2", "untrimmed_mv = -90.0\ncode = 26\nerror_mv = 1.0\n")
    write_sample(tmp_path, "tt_temp_27_vdd_1.98_sample_1", "untrimmed_mv = 12.5\ncode = 15\nerror_mv = 3.0\n")
    results = plots.trim_results([str(tmp_path)])
    assert sorted(results[("ss_cold", 1.62)]) == [(-101.5, 4.2), (-90.0, 1.0)]
    assert results[("tt", 1.98)] == [(12.5, 3.0)]


def test_trim_sample_without_figures_fails(tmp_path):
    write_sample(tmp_path, "tt_temp_27_vdd_1.62_sample_1", "trim.py: ngspice stopped before it answered\n")
    with pytest.raises(measure.MeasureError):
        plots.trim_results([str(tmp_path)])


def test_first_run_that_holds_a_bench_is_used(tmp_path):
    (tmp_path / "second" / "spec" / "logfit" / "tt").mkdir(parents=True)
    (tmp_path / "first" / "spec" / "loop" / "tt").mkdir(parents=True)
    roots = [str(tmp_path / "first"), str(tmp_path / "second")]
    assert plots.run_folder(roots, "logfit", "tt") == os.path.join(roots[1], "spec", "logfit", "tt")
    with pytest.raises(measure.MeasureError):
        plots.run_folder(roots, "settle", "tt")


def test_plots_without_runs_exit_non_zero(tmp_path):
    assert plots.main([str(tmp_path), str(tmp_path / "no_such_run")]) == 1
