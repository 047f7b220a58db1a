import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from ktm import MeasureError
from ktm import post

CASES = Path(__file__).parent / "cases"
STEP = 50e-12
COUNT = 7201  # 360 ns
SUPPLY = 1.2
IF_COMMON = 0.75  # V, so each side drops 0.45 V


def cosim_folder(tmp_path, code=-13, imbalance=0.004, if_peak=0.0356077, pin_level=None, columns=None,
                 settle_code=None):
    """A run folder whose record holds a 5 MHz IF of if_peak, the sides set apart by imbalance and
    T5..T0 carrying code. settle_code puts another code on the pins before 150 ns."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / "cosim_run.sp", tmp_path / "run.sp")
    time = STEP * np.arange(COUNT)
    drop = SUPPLY - IF_COMMON
    tone = if_peak * np.cos(2 * np.pi * 5e6 * time + math.radians(20.0))

    # (V(IFN) - V(IFP)) / drop = imbalance, with the tone split between the sides and LO ripple on both
    ripple = 0.01 * np.cos(2 * np.pi * 2.4e9 * time)
    vifp = IF_COMMON - 0.5 * imbalance * drop + 0.5 * tone + ripple
    vifn = IF_COMMON + 0.5 * imbalance * drop - 0.5 * tone + ripple
    data = {"vif": vifp - vifn, "vifp": vifp, "vifn": vifn, "supply": np.full(COUNT, SUPPLY)}
    word = code + 32
    for bit, name in zip(range(5, -1, -1), post.TRIM_PINS):
        level = SUPPLY * ((word >> bit) & 1)
        data[name] = np.full(COUNT, level if pin_level is None or bit != 3 else pin_level)
        if settle_code is not None:
            data[name][time < 150e-9] = SUPPLY * (((settle_code + 32) >> bit) & 1)

    names = columns or list(data)
    rows = [" time " + " ".join(names)]
    for index in range(COUNT):
        rows.append(f" {time[index]:.8e} " + " ".join(f"{data[name][index]: .8e}" for name in names))
    (tmp_path / "out.txt").write_text("\n".join(rows) + "\n")
    return tmp_path


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_cosim_figures(tmp_path, capsys):
    # -40 dBm from 100 ohm is 8.944 mV peak, so 35.61 mV out is 12 dB. The pins change from code 0
    # to -13 before the window, which starts at 160 ns.
    folder = cosim_folder(tmp_path, settle_code=0)
    assert post.main(["cosim", "--dir", str(folder)]) == 0
    values = printed(capsys)
    assert set(values) == {"gain_db", "imbalance_pct", "code_read", "code_sent"}
    assert float(values["gain_db"]) == pytest.approx(12.0, abs=0.01)
    assert float(values["imbalance_pct"]) == pytest.approx(0.4, abs=1e-4)
    assert values["code_read"] == "-13"
    assert values["code_sent"] == "-13"


def test_cosim_imbalance_sign_and_code_extremes(tmp_path):
    values = dict(post.figures("cosim", cosim_folder(tmp_path / "low", code=-32, imbalance=-0.0116)))
    assert values["imbalance_pct"] == pytest.approx(-1.16, abs=1e-4)
    assert values["code_read"] == -32
    values = dict(post.figures("cosim", cosim_folder(tmp_path / "high", code=31, imbalance=0.0116)))
    assert values["imbalance_pct"] == pytest.approx(1.16, abs=1e-4)
    assert values["code_read"] == 31


def test_cosim_pin_between_rails_fails(tmp_path):
    with pytest.raises(MeasureError, match="pin3 lies between the rails"):
        post.figures("cosim", cosim_folder(tmp_path, pin_level=0.6))


def test_cosim_pin_moving_in_the_window_fails(tmp_path):
    folder = cosim_folder(tmp_path, settle_code=0)
    text = (folder / "run.sp").read_text().replace("tset=160n", "tset=100n")
    (folder / "run.sp").write_text(text)
    with pytest.raises(MeasureError, match="between the rails"):
        post.figures("cosim", folder)


def test_cosim_missing_record_fails(tmp_path):
    folder = cosim_folder(tmp_path)
    (folder / "out.txt").unlink()
    assert post.main(["cosim", "--dir", str(folder)]) == 1


def test_cosim_missing_column_fails(tmp_path):
    columns = ["vif", "vifp", "vifn", "supply", "pin5", "pin4", "pin3", "pin2", "pin1"]
    with pytest.raises(MeasureError, match="does not name time then pin0"):
        post.figures("cosim", cosim_folder(tmp_path, columns=columns))


def test_cosim_garbled_record_fails(tmp_path):
    folder = cosim_folder(tmp_path)
    lines = (folder / "out.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    (folder / "out.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        post.figures("cosim", folder)


def test_cosim_short_record_fails(tmp_path):
    folder = cosim_folder(tmp_path)
    lines = (folder / "out.txt").read_text().splitlines()
    (folder / "out.txt").write_text("\n".join(lines[:6000]) + "\n")
    with pytest.raises(MeasureError, match="window needs"):
        post.figures("cosim", folder)


@pytest.mark.parametrize("code", ["40", "-2.5"])
def test_cosim_code_out_of_range_fails(tmp_path, code):
    folder = cosim_folder(tmp_path)
    text = (folder / "run.sp").read_text().replace("code=-13", f"code={code}")
    (folder / "run.sp").write_text(text)
    with pytest.raises(MeasureError, match="-32..\\+31"):
        post.figures("cosim", folder)
