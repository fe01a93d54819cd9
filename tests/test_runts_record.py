"""Runts record against logs written in the bench's own format."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "runts_record.py"

FIGURES = """\
lsb_ns = 1.1049000000e+00
step_ps = 5.0000000000e-01
windows = 4.0000000000e+00
rise_boundary_lsb = 4.9000000000e-01
fall_boundary_lsb = 5.6700000000e+00
rise_span_ps = 2.1000000000e+01
fall_span_ps = 2.0900000000e+01
double_counts = {double_counts}
"""

SWEEP = """\
sweep: set_lsb 0.489 window_ps 540.1 code 0
sweep: set_lsb 0.490 window_ps 540.6 code 1
sweep: set_lsb 5.669 window_ps 6263.9 code 5
sweep: set_lsb 5.670 window_ps 6264.4 code {code}
"""


def write_run(folder, corner, double_counts, code=6, cpu="600.0 590.0 5.0"):
    """One corner's run folder and CPU file, as make runts-all leaves them."""
    log = folder / corner / "spec" / "runts" / corner / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text(SWEEP.format(code=code) + FIGURES.format(double_counts=double_counts))
    (folder / f"{corner}.cpu").write_text(cpu + "\n")


def record(folder, *corners):
    if not SCRIPT.is_file():
        pytest.fail(f"script {SCRIPT.relative_to(ROOT)} is missing")
    out = folder / "runts.rst"
    run = subprocess.run([sys.executable, str(SCRIPT), str(folder), *corners, "--out", str(out)],
                         capture_output=True, text=True, timeout=60)
    return run, out.read_text() if out.is_file() else ""


def test_clean_corners_pass(tmp_path):
    write_run(tmp_path, "typ", 0)
    write_run(tmp_path, "ss_bcs_lowv_hot", 0)
    run, text = record(tmp_path, "typ", "ss_bcs_lowv_hot")
    assert run.returncode == 0, run.stdout + run.stderr
    assert "Every corner passed." in text
    assert "     - 0 1, 5 6" in text, "the codes read in each sweep are listed"
    assert "     - 9.9" in text, "595 CPU seconds are listed as 9.9 minutes"


def test_double_count_fails(tmp_path):
    write_run(tmp_path, "typ", 1, code=15)
    run, text = record(tmp_path, "typ")
    assert run.returncode == 1
    assert "* ``typ``: 1 double counts" in text
    assert "5 15" in text


def test_missing_corner_fails(tmp_path):
    write_run(tmp_path, "typ", 0)
    run, text = record(tmp_path, "typ", "slow")
    assert run.returncode == 1
    assert "* ``slow``: no run log" in text


def test_error_is_recorded(tmp_path):
    log = tmp_path / "fast" / "spec" / "runts" / "fast" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("error: a window of 1.5 LSB has not taken edge 1 of ring_clk\n")
    run, text = record(tmp_path, "fast")
    assert run.returncode == 1
    assert "* ``fast``: a window of 1.5 LSB has not taken edge 1 of ring_clk" in text
