# Lock plot tests

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import plot_lock  # noqa: E402

NS = 1e-9


def write_run(path, ref_name, error_ps, feedback=True):
    time = np.arange(0, 60 * NS, 0.005 * NS)
    period = 10 * NS
    ref = 1.2 * ((time % period) < period / 2)
    fb = 1.2 * (((time - error_ps * 1e-12) % period) < period / 2)
    if not feedback:
        fb = np.zeros_like(time)
    vctrl = np.full_like(time, 0.6)
    with open(path, "w") as handle:
        handle.write(f"time {ref_name} v(fb_ck) v(vctrl)\n")
        for row in zip(time, ref, fb, vctrl):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def test_plot_written(tmp_path):
    write_run(tmp_path / "settling.txt", "v(ref_ck)", 30)
    write_run(tmp_path / "deck.txt", "v(xtop.ref_ck)", -20)
    png = tmp_path / "lock.png"
    assert plot_lock.main([str(tmp_path), str(png)]) == 0
    assert png.stat().st_size > 1000


def test_errors_read_with_sign(tmp_path):
    write_run(tmp_path / "settling.txt", "v(ref_ck)", 30)
    write_run(tmp_path / "deck.txt", "v(xtop.ref_ck)", -20)
    curves = plot_lock.load(tmp_path, 1.2)
    settling, transistors = curves[0][4], curves[1][4]
    assert np.allclose(settling[~np.isnan(settling)], 30, atol=3)
    assert np.allclose(transistors[~np.isnan(transistors)], -20, atol=3)


def test_missing_run_fails(tmp_path, capsys):
    write_run(tmp_path / "settling.txt", "v(ref_ck)", 30)
    assert plot_lock.main([str(tmp_path), str(tmp_path / "lock.png")]) == 2
    assert "deck.txt" in capsys.readouterr().err
    assert not (tmp_path / "lock.png").exists()


def test_run_without_any_error_fails(tmp_path, capsys):
    write_run(tmp_path / "settling.txt", "v(ref_ck)", 30)
    write_run(tmp_path / "deck.txt", "v(xtop.ref_ck)", -20, feedback=False)
    assert plot_lock.main([str(tmp_path), str(tmp_path / "lock.png")]) == 2
    assert "deck.txt: no reference cycle" in capsys.readouterr().err
    assert not (tmp_path / "lock.png").exists()
