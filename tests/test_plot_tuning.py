# Tuning-curve plot tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import plot_tuning  # noqa: E402


def write(folder, rows):
    lines = [",".join(plot_tuning.COLUMNS)] + rows
    (folder / plot_tuning.POINTS_FILE).write_text("\n".join(lines) + "\n")


def full_rows():
    return [f"{band},{v},{5.5e9 - band * 0.06e9 + 0.2e9 * v:.1f},1e10,0.06,0.2"
            for band in range(16) for v in (0.3, 0.6, 0.9)]


def test_read_points_doubles_the_vco(tmp_path):
    write(tmp_path, full_rows())
    curves = plot_tuning.read_points(tmp_path)
    assert len(curves) == 16
    assert curves[0][0][1] == pytest.approx(2 * (5.5 + 0.06))


def test_read_points_fails_on_a_missing_band(tmp_path):
    write(tmp_path, full_rows()[3:])
    with pytest.raises(plot_tuning.PlotError, match="not 0 to 15"):
        plot_tuning.read_points(tmp_path)


def test_read_points_fails_on_a_garbled_line(tmp_path):
    write(tmp_path, full_rows() + ["3,low,5e9,1e10,0.06,0.2"])
    with pytest.raises(plot_tuning.PlotError, match="is not a point"):
        plot_tuning.read_points(tmp_path)


def test_read_points_fails_without_the_file(tmp_path):
    with pytest.raises(plot_tuning.PlotError, match="cannot read"):
        plot_tuning.read_points(tmp_path)


def test_plot_is_written(tmp_path):
    write(tmp_path, full_rows())
    png = tmp_path / "curves.png"
    assert plot_tuning.main([str(png), f"tt={tmp_path}", "--caption", "schematic"]) == 0
    assert png.stat().st_size > 1000
