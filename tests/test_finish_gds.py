# Resistor implant step of the drawn bank

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "finish_gds.py"
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"

# A GDS with one rppd and one rhigh cell, each a 0.5 x 10 um body drawn along y
MAKE = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("vco_bank")
polyres = layout.layer(128, 0)
psd = layout.layer(14, 0)
for name in sys.argv[2].split(","):
    cell = layout.create_cell(name)
    width, height = (10000, 500) if name.endswith("_flat") else (500, 10000)
    cell.shapes(polyres).insert(db.Box(0, 0, width, height))
    cell.shapes(psd).insert(db.Box(-100, -300, width + 100, height + 300))
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
layout.write(sys.argv[1])
"""

# Every shape on EXTBlock and nSD, by cell, in database units
READ = """
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
for cell in layout.each_cell():
    for layer, name in ((layout.layer(111, 0), "extblock"), (layout.layer(7, 0), "nsd")):
        for shape in cell.shapes(layer).each():
            box = shape.bbox()
            print(cell.name, name, box.left, box.bottom, box.right, box.top)
"""


def klayout(script, *args):
    if not Path(KLAYOUT_PYTHON).is_file():
        pytest.fail(f"{KLAYOUT_PYTHON}, a Python with the klayout module, is missing; set PYTHON_EXE")
    return subprocess.run([KLAYOUT_PYTHON, "-c", script, *map(str, args)],
                          capture_output=True, text=True)


def finish(source, target):
    return subprocess.run([KLAYOUT_PYTHON, str(SCRIPT), str(source), str(target)],
                          capture_output=True, text=True)


def shapes(path):
    result = klayout(READ, path)
    assert result.returncode == 0, result.stderr
    return sorted(tuple(line.split()[:2]) + tuple(int(v) for v in line.split()[2:])
                  for line in result.stdout.splitlines())


def make(path, cells):
    result = klayout(MAKE, path, ",".join(cells))
    assert result.returncode == 0, result.stderr


def test_extblock_grows_the_body_and_rhigh_gets_nsd(tmp_path):
    make(tmp_path / "in.gds", ["rppd_one", "rhigh_two"])
    result = finish(tmp_path / "in.gds", tmp_path / "out.gds")
    assert result.returncode == 0, result.stderr
    assert shapes(tmp_path / "out.gds") == [
        ("rhigh_two", "extblock", -200, -180, 700, 10180),
        ("rhigh_two", "nsd", -100, -300, 600, 10300),
        ("rppd_one", "extblock", -200, -180, 700, 10180),
    ]


def test_missing_input_fails(tmp_path):
    result = finish(tmp_path / "none.gds", tmp_path / "out.gds")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not (tmp_path / "out.gds").exists()


def test_body_across_x_fails(tmp_path):
    make(tmp_path / "in.gds", ["rppd_flat", "rhigh_two"])
    result = finish(tmp_path / "in.gds", tmp_path / "out.gds")
    assert result.returncode != 0
    assert "not drawn along y" in result.stderr


def test_missing_resistor_kind_fails(tmp_path):
    make(tmp_path / "in.gds", ["rppd_one"])
    result = finish(tmp_path / "in.gds", tmp_path / "out.gds")
    assert result.returncode != 0
    assert "resistor cells missing" in result.stderr
