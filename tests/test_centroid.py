"""Known-answer tests of the centroid check"""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "centroid")
PYTHON = os.environ.get("PYTHON_EXE") or "python3"


def check(path):
    result = subprocess.run([PYTHON, os.path.join(ROOT, "scripts", "centroid_check.py"), path],
                            capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    return result.returncode, result.stdout.strip().splitlines()[-1]


@pytest.fixture(scope="module", autouse=True)
def layouts():
    subprocess.run([PYTHON, os.path.join(ROOT, "tests", "make_layouts.py"), CASES], check=True)


@pytest.mark.parametrize("name", ["good", "quad_small_shift", "buffer_good", "buffer_quadrants"])
def test_passes(name):
    code, last = check(os.path.join(CASES, f"{name}.gds"))
    assert code == 0 and last == "centroid check: PASS"


@pytest.mark.parametrize("name, says", [
    ("quad_moved", "quad: centroids apart by 0.100 um"),
    ("quad_swapped", "quad: centroids apart by 5.000 um"),
    ("primary_moved", "primary: centroids apart by 0.500 um"),
    ("secondary_moved", "secondary: centroids apart by 2.000 um"),
    ("primary_dummy_missing", "primary: dummy missing at the right end"),
    ("secondary_dummy_missing", "secondary: dummy missing at the left end"),
    ("stray_mark", "lies on no gate or emitter"),
    ("garbled_mark", "unreadable mark 'primary-a'"),
    ("quad_missing", "quad: no marked units"),
    ("unequal_halves", "5 units in half a against 4 in half b"),
    ("buffer_diode_moved", "diode: centroid 1.000 um off the common centroid of sink"),
    ("buffer_dummy_missing", "sink: dummy missing at the left end"),
    ("buffer_row_dummy_missing", "sink: dummy missing at the right end of the row at y = -3.000 um"),
    ("buffer_unequal_halves", "sink: 5 units in half a against 4 in half b"),
])
def test_fails(name, says):
    code, last = check(os.path.join(CASES, f"{name}.gds"))
    assert code == 1
    assert last.startswith("centroid check: FAIL") and says in last


def test_missing_file(tmp_path):
    code, last = check(str(tmp_path / "absent.gds"))
    assert code == 1 and "cannot read" in last


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage")
    code, last = check(str(path))
    assert code == 1 and last.startswith("centroid check: FAIL")
