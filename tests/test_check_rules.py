# The two kit rules that layout/check_rules.py judges on the drawn bank

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "check_rules.py"
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"

# A cell of boxes, each "layer datatype x1 y1 x2 y2" in um, written as GDS
MAKE = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("bank")
for line in sys.argv[2].strip().splitlines():
    layer, datatype, *box = line.split()
    top.shapes(layout.layer(int(layer), int(datatype))).insert(
        db.DBox(*(float(v) for v in box)))
layout.write(sys.argv[1])
"""

# a p+ tie well away from everything, so that a TopMetal2 case has Activ
FAR_TIE = "1 0 -500 -500 -499 -499\n14 0 -500.2 -500.2 -498.8 -498.8\n"


def klayout_python():
    if not Path(KLAYOUT_PYTHON).is_file():
        pytest.fail(f"{KLAYOUT_PYTHON}, a Python with the klayout module, is missing; set PYTHON_EXE")
    return KLAYOUT_PYTHON


def make(path, boxes):
    result = subprocess.run([klayout_python(), "-c", MAKE, str(path), boxes],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def check(path, cell="bank"):
    return subprocess.run([klayout_python(), str(SCRIPT), str(path), cell],
                          capture_output=True, text=True)


def counts(result):
    found = {}
    for line in result.stdout.splitlines():
        if "/" in line and ": " in line and " of '" in line:
            rule = line.split("/", 1)[1].split(":", 1)[0]
            found[rule] = int(line.split(": ", 1)[1].split(" of ", 1)[0])
    return found


def strips(gap=2.6, length=57.9, width=6.0, joined=True, extra=""):
    """Two TopMetal2 strips side by side from y 0.6, joined by a bar at their tops."""
    right = width + gap
    boxes = f"134 0 0 0.6 {width} {0.6 + length}\n134 0 {right} 0.6 {right + width} {0.6 + length}\n"
    if joined:
        boxes += f"134 0 0 {0.6 + length} {right + width} {6.6 + length}\n"
    return boxes + extra + FAR_TIE


def run_case(tmp_path, boxes):
    make(tmp_path / "case.gds", boxes)
    return check(tmp_path / "case.gds")


def test_joined_strips_with_a_long_narrow_gap_miss(tmp_path):
    result = run_case(tmp_path, strips())
    assert result.returncode == 1
    assert counts(result) == {"TM2.bR": 1, "LU.b": 0}
    assert "(7.30, 29.55)" in result.stdout
    assert result.stdout.splitlines()[-1] == "layout rules: FAIL"


def test_separate_strips_miss(tmp_path):
    assert counts(run_case(tmp_path, strips(joined=False)))["TM2.bR"] == 1


def test_small_jogs_do_not_cut_the_run(tmp_path):
    # a TopVia2 array's metal 20 nm wider than the strip over part of its length
    jog = "134 0 -0.02 10 6.02 16\n"
    assert counts(run_case(tmp_path, strips(extra=jog)))["TM2.bR"] == 1


def test_a_bridge_cuts_the_run(tmp_path):
    bridge = "134 0 6 17.2 8.6 19.2\n"
    result = run_case(tmp_path, strips(extra=bridge))
    assert result.returncode == 0, result.stdout
    assert counts(result) == {"TM2.bR": 0, "LU.b": 0}
    assert result.stdout.splitlines()[-1] == "layout rules: PASS"


def test_runs_of_fifty_um_and_under_pass(tmp_path):
    assert counts(run_case(tmp_path, strips(length=50.0, joined=False)))["TM2.bR"] == 0


def test_space_of_five_um_passes(tmp_path):
    assert counts(run_case(tmp_path, strips(gap=5.0)))["TM2.bR"] == 0


def test_lines_of_five_um_and_narrower_pass(tmp_path):
    assert counts(run_case(tmp_path, strips(width=5.0)))["TM2.bR"] == 0


def test_one_wide_line_beside_a_narrow_one_misses(tmp_path):
    boxes = "134 0 0 0 6 60\n134 0 8 0 10 60\n" + FAR_TIE
    assert counts(run_case(tmp_path, boxes))["TM2.bR"] == 1


# N+ diffusion 0.5 um wide from y 0 to length, with p+ ties 0.4 um high (Activ under pSD)
# whose bottoms are at the given y
def diffusion(*ties, length=50.0, nwell=False):
    boxes = "134 0 -500 500 -499 501\n" + f"1 0 0 0 0.5 {length}\n"
    for y in ties:
        boxes += f"1 0 0 {y} 0.5 {y + 0.4}\n14 0 -0.2 {y - 0.2} 0.7 {y + 0.6}\n"
    if nwell:
        boxes += f"31 0 -2 -2 2.5 {length + 2}\n"
    return boxes


def test_diffusion_far_from_its_only_tie_misses(tmp_path):
    result = run_case(tmp_path, diffusion(-1.0))
    assert result.returncode == 1
    assert counts(result) == {"TM2.bR": 0, "LU.b": 1}


def test_diffusion_within_reach_of_ties_at_both_ends_passes(tmp_path):
    # tie edges 39.8 um apart: no point of the diffusion is farther than 19.9 um from both
    assert counts(run_case(tmp_path, diffusion(-0.6, 39.6, length=39.4)))["LU.b"] == 0


def test_diffusion_just_out_of_reach_in_the_middle_misses(tmp_path):
    # tie edges 40.4 um apart leave 0.4 um in the middle beyond 20 um of both
    result = run_case(tmp_path, diffusion(-0.6, 40.2, length=40.0))
    assert counts(result)["LU.b"] == 1
    assert "(0.25, 20.00)" in result.stdout


def test_diffusion_in_nwell_is_not_n_plus_in_pwell(tmp_path):
    assert counts(run_case(tmp_path, diffusion(-1.0, nwell=True)))["LU.b"] == 0


def test_no_tie_at_all_misses(tmp_path):
    assert counts(run_case(tmp_path, diffusion()))["LU.b"] == 1


def test_missing_gds_cannot_be_judged(tmp_path):
    result = check(tmp_path / "none.gds")
    assert result.returncode == 2
    assert "cannot read" in result.stdout


def test_garbled_gds_cannot_be_judged(tmp_path):
    (tmp_path / "bad.gds").write_text("not a layout\n")
    assert check(tmp_path / "bad.gds").returncode == 2


def test_missing_cell_cannot_be_judged(tmp_path):
    make(tmp_path / "case.gds", strips())
    result = check(tmp_path / "case.gds", "vco_bank")
    assert result.returncode == 2
    assert "has no cell vco_bank" in result.stdout


def test_cell_without_activ_cannot_be_judged(tmp_path):
    make(tmp_path / "case.gds", "134 0 0 0 6 60\n")
    result = check(tmp_path / "case.gds")
    assert result.returncode == 2
    assert "neither rule can be judged" in result.stdout


# Planted layout faults: each patch, applied to a copy of the drawing, must be caught
@pytest.mark.parametrize("patch, rule", [
    ("layout_no_bit3_tie.patch", "LU.b"),
    ("layout_trunk_unbridged.patch", "TM2.bR"),
])
def test_planted_layout_fault_is_caught(tmp_path, patch, rule):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set, so the bank cannot be drawn")
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH, so the bank cannot be drawn")
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    applied = subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / patch)],
                             cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr
    drawn = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile",
                            f"{pdk_root}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc",
                            "layout/draw_vco_bank.tcl"],
                           cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    gds = tmp_path / "build" / "layout" / "vco_bank_magic.gds"
    assert drawn.returncode == 0 and gds.is_file(), drawn.stdout[-2000:] + drawn.stderr[-2000:]
    result = check(gds, "vco_bank")
    assert result.returncode == 1, result.stdout
    found = counts(result)
    assert found[rule] > 0
    assert all(count == 0 for name, count in found.items() if name != rule), result.stdout
