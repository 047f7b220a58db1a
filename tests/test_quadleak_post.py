import math

import numpy as np
import pytest

from ktm import MeasureError
from ktm import post

STEP = 5e-12
DECK = "quad leak\n.param ilo=21.48u phl=70.09 it=0.5594m pht=-14.4 idc=0.9m\n.param tset=60n twin=200n\n.end\n"


def quad_folder(path, tone=0.16, product=1.6e-3, columns=("vif", "vcs"), deck=DECK):
    path.mkdir(parents=True, exist_ok=True)
    (path / "run.sp").write_text(deck)
    time = STEP * np.arange(52001)  # 260 ns
    vif = tone * np.cos(2 * np.pi * 20e6 * time + 0.3) + product * np.cos(2 * np.pi * 5e6 * time - 1.1)
    data = {"vif": vif, "vcs": 0.01 * np.cos(2 * np.pi * 4.8e9 * time)}
    rows = [" time " + " ".join(columns)]
    rows += [f" {time[i]:.8e} " + " ".join(f"{data[name][i]: .8e}" for name in columns) for i in range(len(time))]
    (path / "out.txt").write_text("\n".join(rows) + "\n")
    return path


def test_product_against_the_tone_known_answer(tmp_path):
    figures = dict(post.figures("quadleak", quad_folder(tmp_path)))
    assert figures["if_tone_v"] == pytest.approx(0.16, rel=1e-4)
    assert figures["product_dbc"] == pytest.approx(-40.0, abs=0.01)


def test_a_product_twice_as_large_reads_6_db_higher(tmp_path):
    single = dict(post.figures("quadleak", quad_folder(tmp_path / "a")))["product_dbc"]
    double = dict(post.figures("quadleak", quad_folder(tmp_path / "b", product=3.2e-3)))["product_dbc"]
    assert double - single == pytest.approx(20 * math.log10(2), abs=1e-3)


def test_missing_record_or_column_fails(tmp_path):
    folder = quad_folder(tmp_path / "a")
    (folder / "out.txt").unlink()
    with pytest.raises(MeasureError, match="does not exist"):
        post.figures("quadleak", folder)
    with pytest.raises(MeasureError, match="does not name time then vif"):
        post.figures("quadleak", quad_folder(tmp_path / "b", columns=("vcs",)))


def test_no_tone_no_product_or_missing_window_fails(tmp_path):
    with pytest.raises(MeasureError, match="no 20 MHz tone"):
        post.figures("quadleak", quad_folder(tmp_path / "a", tone=0.0))
    with pytest.raises(MeasureError, match="no 5 MHz product"):
        post.figures("quadleak", quad_folder(tmp_path / "b", product=0.0))
    with pytest.raises(MeasureError):
        post.figures("quadleak", quad_folder(tmp_path / "c", deck="quad leak\n.param tset=60n\n.end\n"))
