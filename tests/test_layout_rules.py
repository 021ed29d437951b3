# ============================================================================
# test_layout_rules.py   tests of the LU.b and wide-metal rule script
# ============================================================================

import json
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "layout_rules.py"

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)

# Writes the boxes given as JSON into one top cell.
BUILDER = """
import json, sys
import klayout.db as db
layout = db.Layout()
top = layout.create_cell("TOP")
for layer, datatype, x1, y1, x2, y2 in json.loads(sys.argv[2]):
    top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
layout.write(sys.argv[1])
"""


@pytest.fixture(scope="module")
def klayout_python():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set, so klayout.db cannot be run")
    return python


def box(layer, x1, y1, x2, y2):
    return [layer[0], layer[1], x1, y1, x2, y2]


def tie(x, y):
    """A contacted substrate tie of 1 um by 1 um at x, y."""
    return [box(ACTIV, x, y, x + 1, y + 1), box(PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2),
            box(CONT, x + 0.4, y + 0.4, x + 0.56, y + 0.56), box(METAL1, x, y, x + 1, y + 1)]


BASE = tie(-200, -200)


def run(tmp_path, python, boxes, name="case.gds"):
    path = tmp_path / name
    subprocess.run([python, "-c", BUILDER, str(path), json.dumps(boxes)], check=True)
    return subprocess.run([python, str(SCRIPT), str(path)], capture_output=True, text=True)


def figure(output, prefix):
    line = next(line for line in output.splitlines() if line.startswith(prefix))
    return float(re.search(r"worst\s+([\d.]+)", line).group(1)), line


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
def test_tie_within_reach_passes(tmp_path, klayout_python):
    result = run(tmp_path, klayout_python, BASE + [box(ACTIV, 0, 0, 1, 1)] + tie(10, 0))
    assert result.returncode == 0, result.stdout + result.stderr
    distance, _ = figure(result.stdout, "LU.b")
    assert distance == pytest.approx(10.0, abs=0.05)


def test_tie_out_of_reach_fails(tmp_path, klayout_python):
    result = run(tmp_path, klayout_python, BASE + [box(ACTIV, 0, 0, 1, 1)] + tie(25, 0))
    assert result.returncode == 1
    distance, line = figure(result.stdout, "LU.b")
    assert distance == pytest.approx(25.0, abs=0.05)
    assert "VIOLATION" in line


def test_n_plus_inside_nwell_is_not_judged(tmp_path, klayout_python):
    boxes = BASE + [box(ACTIV, 0, 0, 1, 1), box(NWELL, -1, -1, 2, 2)]
    result = run(tmp_path, klayout_python, boxes)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "no N+ outside an n-well" in result.stdout


def test_tie_without_contact_does_not_count(tmp_path, klayout_python):
    boxes = BASE + [box(ACTIV, 0, 0, 1, 1), box(ACTIV, 5, 0, 6, 1), box(PSD, 4.8, -0.2, 6.2, 1.2)]
    result = run(tmp_path, klayout_python, boxes)
    assert result.returncode == 1


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------
def wide_pair(layer, width, length, neighbour_width, space, run_length=None):
    run_length = length if run_length is None else run_length
    x = width + space
    return [box(layer, 0, 0, width, length), box(layer, x, 0, x + neighbour_width, run_length)]


def test_metal1_space_beside_wide_line_passes(tmp_path, klayout_python):
    result = run(tmp_path, klayout_python, BASE + wide_pair(METAL1, 1.0, 5.0, 0.3, 0.25))
    assert result.returncode == 0, result.stdout + result.stderr
    space, _ = figure(result.stdout, "Metal1 wider 0.3 ")
    assert space == pytest.approx(0.25, abs=0.001)


def test_metal1_space_beside_wide_line_fails(tmp_path, klayout_python):
    result = run(tmp_path, klayout_python, BASE + wide_pair(METAL1, 1.0, 5.0, 0.3, 0.20))
    assert result.returncode == 1
    space, line = figure(result.stdout, "Metal1 wider 0.3 ")
    assert space == pytest.approx(0.20, abs=0.001)
    assert "VIOLATION" in line


def test_narrow_lines_are_not_judged(tmp_path, klayout_python):
    result = run(tmp_path, klayout_python, BASE + wide_pair(METAL1, 0.3, 5.0, 0.3, 0.20))
    assert result.returncode == 0, result.stdout + result.stderr


def test_short_run_is_not_judged(tmp_path, klayout_python):
    boxes = BASE + wide_pair(METAL1, 1.0, 5.0, 0.3, 0.20, run_length=0.8)
    result = run(tmp_path, klayout_python, boxes)
    assert result.returncode == 0, result.stdout + result.stderr


def test_metal2_plate_space_passes(tmp_path, klayout_python):
    result = run(tmp_path, klayout_python, BASE + wide_pair(METAL2, 11.0, 11.0, 0.5, 0.6))
    assert result.returncode == 0, result.stdout + result.stderr
    space, _ = figure(result.stdout, "Metal2 wider 10 ")
    assert space == pytest.approx(0.6, abs=0.001)


def test_metal2_plate_space_fails(tmp_path, klayout_python):
    result = run(tmp_path, klayout_python, BASE + wide_pair(METAL2, 11.0, 11.0, 0.5, 0.5))
    assert result.returncode == 1
    _, line = figure(result.stdout, "Metal2 wider 10 ")
    assert "VIOLATION" in line
    space, line = figure(result.stdout, "Metal2 wider 0.39 ")
    assert space == pytest.approx(0.5, abs=0.001)
    assert "VIOLATION" not in line


def test_topmetal2_space_passes(tmp_path, klayout_python):
    result = run(tmp_path, klayout_python, BASE + wide_pair(TOPMETAL2, 6.0, 60.0, 2.0, 5.0))
    assert result.returncode == 0, result.stdout + result.stderr


def test_topmetal2_space_fails(tmp_path, klayout_python):
    result = run(tmp_path, klayout_python, BASE + wide_pair(TOPMETAL2, 6.0, 60.0, 2.0, 4.0))
    assert result.returncode == 1
    space, _ = figure(result.stdout, "TopMetal2")
    assert space == pytest.approx(4.0, abs=0.001)


# ----------------------------------------------------------------------------
# Unreadable input
# ----------------------------------------------------------------------------
def test_missing_file_fails(tmp_path, klayout_python):
    result = subprocess.run([klayout_python, str(SCRIPT), str(tmp_path / "none.gds")],
                            capture_output=True, text=True)
    assert result.returncode == 2


def test_garbled_file_fails(tmp_path, klayout_python):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(200)))
    result = subprocess.run([klayout_python, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert result.returncode == 2


def test_missing_layer_fails(tmp_path, klayout_python):
    boxes = [shape for shape in BASE if shape[:2] != list(CONT)] + [box(ACTIV, 0, 0, 1, 1)]
    result = run(tmp_path, klayout_python, boxes)
    assert result.returncode == 2
    assert "Cont" in result.stderr
