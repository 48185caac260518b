# ==============================================================================
# test_schematics.py
# Drawn schematics match their drawing scripts
# ==============================================================================

import filecmp
import os
import subprocess
import sys

import pytest

XSCHEM = os.path.join(os.path.dirname(__file__), "..", "xschem")
DRAWINGS = {
    "bias.py": ["bias.sch"],
    "out_buffer.py": ["out_buffer.sch", "out_buffer.sym"],
    "scan_core.py": ["steer_array.sch", "steer_array.sym", "log_amp.sch", "log_amp.sym", "scan_core.sch", "scan_core.sym"],
}


@pytest.mark.parametrize("script", sorted(DRAWINGS))
def test_committed_schematic_is_the_drawing(script, tmp_path):
    subprocess.run([sys.executable, os.path.join(XSCHEM, "draw", script), str(tmp_path)], check=True)
    for name in DRAWINGS[script]:
        assert filecmp.cmp(tmp_path / name, os.path.join(XSCHEM, name), shallow=False), name
