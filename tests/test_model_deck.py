# ==============================================================================
# test_model_deck.py
# Compiled model run by ngspice on its test decks
# ==============================================================================

import os
import re
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402
import model  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases")
OSDI = os.path.join(ROOT, "build", "model", "poise.osdi")


def run_case(tmp_path, name):
    """Runs a case deck in tmp_path with the OSDI built by make all. A missing
    OSDI or ngspice fails the test."""
    assert os.path.exists(OSDI), f"{OSDI} is missing, make all builds it"
    text = open(os.path.join(CASES, name)).read().replace("pre_osdi build/model/poise.osdi", f"pre_osdi {OSDI}")
    deck = tmp_path / name
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output[-2000:]
    assert not model.FAILURES.search(output), output[-2000:]
    return output


def printed(output, name):
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", output)
    assert found, f"ngspice printed no {name}"
    return float(found[-1])


def card(name):
    text = open(os.path.join(CASES, name)).read()
    return {key: float(value) for key, value in re.findall(r"(?m)^\+\s*(\w+)\s*=\s*(\S+)", text)}


def test_no_select_and_a_negative_pixel_keep_vout_in_range(tmp_path):
    output = run_case(tmp_path, "model_floor.sp")
    for name in ("op_vout", "lowest", "highest"):
        assert 0.4 <= printed(output, name) <= 1.3, name


def test_compiled_model_settles_on_its_static_output(tmp_path):
    output = run_case(tmp_path, "model_floor.sp")
    parameters = card("model_floor.sp")
    static = {name: parameters[name] for name in ("v0", "slope", "ispec")}
    assert printed(output, "at_20n") == pytest.approx(model.static_output(20e-9, **static), abs=1e-3)
    assert printed(output, "at_5u") == pytest.approx(model.static_output(5e-6, **static), abs=1e-3)


def test_compiled_model_follows_the_loop_of_the_fit(tmp_path):
    run_case(tmp_path, "model_steps.sp")
    table = measure.read_table(str(tmp_path / "model_steps.txt"))
    parameters = card("model_steps.sp")
    static = {name: parameters[name] for name in ("v0", "slope", "ispec")}
    loop = {name: parameters[name] for name in model.LOOP_START}
    edges, _ = model.step_edges([(5e-6, 2), (20e-9, 12), (100e-9, 6), (5e-6, 4)])
    reads = sorted(edge + offset for edge, _ in edges[1:] for offset in (0.5e-6, 1e-6, 2e-6, 3.9e-6))
    python = model.simulate_loop(edges, reads, static, loop)
    compiled = [measure.value_at(table["time"], table["v(vout)"], read) for read in reads]
    assert max(abs(a - b) for a, b in zip(python, compiled)) < 1e-3
