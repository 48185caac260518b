# ==============================================================================
# test_trim.py
# Trim search and ngspice reading
# ==============================================================================

import os
import stat
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import trim  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "trim.py")


def staircase(offset, step=0.009, rising=True):
    """Output against code: 0.9 V + offset at code 16, step volts a code."""
    sign = 1 if rising else -1
    return lambda code: 0.9 + offset + sign * step * (code - 16)


def counted(read):
    calls = []

    def probe(code):
        calls.append(code)
        return read(code)
    return probe, calls


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def test_known_code_rising():
    # code 21 gives exactly 0.9 V
    assert trim.search(staircase(-5 * 0.009)) == 21


def test_known_code_falling():
    assert trim.search(staircase(-5 * 0.009, rising=False)) == 11


def test_crossing_half_a_millivolt_below_a_code():
    # 0.9 V lies 0.5 mV below code 19, so 19 is kept and not 18
    read = staircase(-3 * 0.009 + 0.0005)
    code = trim.search(read)
    assert code == 19
    assert abs(read(code) - 0.9) == pytest.approx(0.0005)


def test_crossing_half_a_millivolt_above_a_code():
    read = staircase(-3 * 0.009 - 0.0005)
    assert trim.search(read) == 19


def test_nearer_neighbour_both_orders():
    # unequal steps on either side of the crossing, rising and falling
    values = [0.8 + 0.01 * code for code in range(32)]
    values[10], values[11] = 0.8985, 0.9071
    assert trim.search(lambda code: values[code]) == 10
    values[10], values[11] = 0.8915, 0.9005
    assert trim.search(lambda code: values[code]) == 11
    falling = values[::-1]
    assert trim.search(lambda code: falling[code]) == 20


def test_target_beyond_the_range_keeps_the_end_code():
    assert trim.search(staircase(+0.300)) == 0
    assert trim.search(staircase(-0.300)) == 31


def test_range_left_both_orders():
    # code 16 at 0.910 V in 9 mV steps: 0.766 V at code 0, 1.045 V at code 31
    below, above = trim.range_left(staircase(0.010))
    assert below == pytest.approx(0.134)
    assert above == pytest.approx(0.145)
    below, above = trim.range_left(staircase(0.010, rising=False))
    assert below == pytest.approx(0.125)
    assert above == pytest.approx(0.154)


def test_range_left_beyond_an_end_is_negative():
    below, above = trim.range_left(staircase(0.150))
    assert below == pytest.approx(-0.006)
    assert above > 0.2


def test_flat_response_fails():
    with pytest.raises(trim.TrimError):
        trim.search(lambda code: 0.9)


def test_search_reads_few_codes():
    probe, calls = counted(staircase(0.004))
    trim.search(trim.Cached(probe))
    assert len(calls) <= 9


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

def test_value_is_read():
    assert trim.parse_value("v(vout) = 9.012345e-01\n", "v(vout)") == pytest.approx(0.9012345)


def test_missing_value_fails():
    with pytest.raises(trim.TrimError):
        trim.parse_value("Doing analysis at TEMP = 27\n", "v(vout)")


def test_garbled_value_fails():
    with pytest.raises(trim.TrimError):
        trim.parse_value("v(vout) = nan(ind)x\n", "v(vout)")


def test_ngspice_error_fails():
    with pytest.raises(trim.TrimError):
        trim.check_errors("Error: no such vector v(vout)\n")


def fake_ngspice(folder, answer):
    """An ngspice stand-in that answers every command with one fixed text."""
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\nwhile read line; do\n  case \"$line\" in\n"
                    "    'echo trim_step_done') printf '%s\\n' " + repr(answer) + " ; echo trim_step_done ;;\n"
                    "    quit) exit 0 ;;\n  esac\ndone\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return folder


def run_script(tmp_path, answer):
    bin_folder = fake_ngspice(tmp_path, answer)
    run = tmp_path / "run"
    run.mkdir()
    environment = dict(os.environ, PATH=f"{bin_folder}:{os.environ['PATH']}", SIGNOFF_DIR=str(run),
                       SIGNOFF_VDD="1.8", SIGNOFF_HEADER="header.spice", SIGNOFF_NETLIST="cells.spice")
    return subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True,
                          cwd=os.path.join(os.path.dirname(__file__), ".."), timeout=60)


def test_script_fails_without_ngspice_result(tmp_path):
    done = run_script(tmp_path, "Doing analysis at TEMP = 27")
    assert done.returncode != 0
    assert "error_mv" not in done.stdout


def test_script_fails_on_garbled_result(tmp_path):
    done = run_script(tmp_path, "v(vout) = garbage")
    assert done.returncode != 0


def test_script_reads_a_flat_result_as_failure(tmp_path):
    # a result that never moves with the code cannot be trimmed
    done = run_script(tmp_path, "v(vout) = 9.0e-01")
    assert done.returncode != 0


def test_script_fails_without_environment(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT], env={"PATH": os.environ["PATH"]}, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode != 0
