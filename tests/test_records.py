import csv
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ktm import MeasureError
from ktm import post
from ktm import records
from ktm.records import read_figure, read_wrdata
from ktm.spice import deck_params, parse_number

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
STEP = 10e-12
IM2_FREQUENCY = 5e6


def write_record(path, values, step=STEP, header=" time            vif            "):
    rows = [header] + [f" {step * index:.8e} {value: .8e} " for index, value in enumerate(values)]
    path.write_text("\n".join(rows) + "\n")


def signal(tones, count=24001, lo=1):
    """Sum of tones. With lo=-1 every tone but the IM2 at 5 MHz changes sign, as the IF and IM3 do."""
    time = STEP * np.arange(count)
    values = np.zeros(count)
    for frequency, (amplitude, phase) in tones.items():
        sign = 1 if frequency == IM2_FREQUENCY else lo
        values += sign * amplitude * np.cos(2 * np.pi * frequency * time + math.radians(phase))
    return values


def run_folder(tmp_path, deck, tones):
    shutil.copy(CASES / deck, tmp_path / "run.sp")
    write_record(tmp_path / "out.txt", signal(tones))
    return tmp_path


def twotone_folder(tmp_path, tones, error=(5e-6, 67.0)):
    """Two-tone run folder with the LO-reversed record, and an IM2 error that is odd in the LO."""
    tmp_path.mkdir(exist_ok=True)
    folder = run_folder(tmp_path, "twotone_run.sp", tones)
    odd = signal({IM2_FREQUENCY: error})
    write_record(folder / "out.txt", signal(tones) + odd)
    write_record(folder / "out_lo_reversed.txt", signal(tones, lo=-1) - odd)
    return folder


def post_error(folder):
    """Run the post script as signoff does, which must fail with a single line."""
    done = subprocess.run([sys.executable, "-m", "ktm.post", "twotone", "--dir", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1
    return done.stderr


# RECORD ERRORS

def test_good_record(tmp_path):
    write_record(tmp_path / "out.txt", [0.0, 1.0, 2.0, 3.0])
    waveform = read_wrdata(tmp_path / "out.txt")
    assert waveform.step == pytest.approx(STEP, rel=1e-9)
    assert list(waveform.values) == [0.0, 1.0, 2.0, 3.0]


def test_missing_record(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        read_wrdata(tmp_path / "out.txt")


def test_empty_record(tmp_path):
    (tmp_path / "out.txt").write_text("\n")
    with pytest.raises(MeasureError, match="empty"):
        read_wrdata(tmp_path / "out.txt")


@pytest.mark.parametrize("header", ["", " v(ifp) vif", " time v(ifp)", " vif time"])
def test_garbled_header(tmp_path, header):
    write_record(tmp_path / "out.txt", [0.0, 1.0, 2.0], header=header)
    with pytest.raises(MeasureError, match="header"):
        read_wrdata(tmp_path / "out.txt")


@pytest.mark.parametrize("row, message", [
    (" 2.00000000e-11 abc", "not a number"),
    (" 2.00000000e-11 1.0e-3x", "not a number"),
    (" 2.00000000e-11", "cells"),
    (" 2.00000000e-11 1.0 2.0", "cells"),
    (" 2.00000000e-11 nan", "non-finite"),
    (" 2.00000000e-11 -inf", "non-finite"),
])
def test_garbled_row(tmp_path, row, message):
    lines = [" time vif", " 0.0 0.0", " 1.0e-11 0.5", row, " 3.0e-11 0.5"]
    (tmp_path / "out.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=message):
        read_wrdata(tmp_path / "out.txt")


def test_non_uniform_step(tmp_path):
    lines = [" time vif", " 0.0 0.0", " 1.0e-11 0.5", " 1.5e-11 0.5", " 3.0e-11 0.5"]
    (tmp_path / "out.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not uniform"):
        read_wrdata(tmp_path / "out.txt")


def test_late_start(tmp_path):
    lines = [" time vif", " 1.0e-11 0.0", " 2.0e-11 0.5", " 3.0e-11 0.5"]
    (tmp_path / "out.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not 0"):
        read_wrdata(tmp_path / "out.txt")


def test_printed_figure():
    log = "Circuit: twotone\nbias_gb_v = 6.123456789e-01\n"
    assert read_figure(log, "bias_gb_v") == pytest.approx(0.6123456789, rel=1e-12)
    with pytest.raises(MeasureError, match="does not print"):
        read_figure("no figures", "bias_gb_v")
    with pytest.raises(MeasureError, match="different values"):
        read_figure("bias_gb_v = 0.6\nbias_gb_v = 0.7\n", "bias_gb_v")


# DECK PARAMETERS

@pytest.mark.parametrize("text, value", [
    ("40n", 40e-9), ("2.42g", 2.42e9), ("1.5meg", 1.5e6), ("-30", -30.0), ("200ns", 200e-9),
    ("10p", 10e-12), ("3k", 3e3), ("2m", 2e-3), ("5u", 5e-6), ("{2.4e9}", 2.4e9), ("1e-3", 1e-3),
])
def test_spice_numbers(text, value):
    assert parse_number(text) == pytest.approx(value, rel=1e-12)


def test_params_spread_over_lines():
    values = deck_params(CASES / "twotone_run.sp", post.TWOTONE_PARAMS, post.PHASE_PARAMS)
    assert values["prf"] == -30.0
    assert values["flo"] == pytest.approx(2.4e9)
    assert values["twin"] == pytest.approx(200e-9)
    assert values["phlo"] == -5.0


def test_missing_param(tmp_path):
    (tmp_path / "run.sp").write_text("title\n.param prf=-30 frf1=2.42e9\n.end\n")
    with pytest.raises(MeasureError, match="no .param flo"):
        deck_params(tmp_path / "run.sp", post.GAIN_PARAMS)


@pytest.mark.parametrize("value", ["abc", "{frf1+5meg}", "1.2.3"])
def test_garbled_param(tmp_path, value):
    (tmp_path / "run.sp").write_text(f"title\n.param prf={value} frf1=2.42e9\n.end\n")
    with pytest.raises(MeasureError, match="garbled"):
        deck_params(tmp_path / "run.sp", ("prf",))


def test_conflicting_param(tmp_path):
    (tmp_path / "run.sp").write_text("title\n.param prf=-30\n.param prf=-40\n.end\n")
    with pytest.raises(MeasureError, match="different values"):
        deck_params(tmp_path / "run.sp", ("prf",))


# POST SCRIPTS

TWOTONE_TONES = {5e6: (12e-6, 67.0), 20e6: (0.1, 0.0), 25e6: (0.08, 0.0), 15e6: (150e-6, 0.0), 30e6: (90e-6, 0.0)}


def test_twotone_figures(tmp_path, capsys):
    # Source phases ph1 10, ph2 40, phlo -5 degrees, so the IM2 carries 30 degrees. The LO-odd error of
    # 5 uV lies in phase with the 12 uV IM2, so keeping it would lower the IIP2 by 3 dB.
    folder = twotone_folder(tmp_path, TWOTONE_TONES)
    assert post.main(["twotone", "--dir", str(folder)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"iip2_dbm", "iip3_dbm", "im2_mag_db", "im2_phase_deg", "fund_db", "lo_odd_im2_db"}
    assert float(printed["iip2_dbm"]) == pytest.approx(47.45, abs=0.01)
    assert float(printed["iip3_dbm"]) == pytest.approx(-2.25, abs=0.01)
    assert float(printed["im2_mag_db"]) == pytest.approx(-98.42, abs=0.01)
    assert float(printed["im2_phase_deg"]) == pytest.approx(37.0, abs=0.01)
    assert float(printed["fund_db"]) == pytest.approx(-20.97, abs=0.01)
    assert float(printed["lo_odd_im2_db"]) == pytest.approx(-106.02, abs=0.01)


def test_lo_odd_error_is_removed_from_the_iip2(tmp_path):
    # The same IM2 read with an LO-odd error 4.5 times its size
    clean = post.read_twotone(twotone_folder(tmp_path / "clean", TWOTONE_TONES, error=(1e-12, 0.0)))
    noisy = post.read_twotone(twotone_folder(tmp_path / "noisy", TWOTONE_TONES, error=(54e-6, 150.0)))
    assert noisy.iip2_dbm == pytest.approx(clean.iip2_dbm, abs=1e-6)
    assert noisy.im2 == pytest.approx(clean.im2, rel=1e-6)
    assert noisy.lo_odd_im2_db == pytest.approx(20 * math.log10(54e-6), abs=1e-6)


def test_gain_figure(tmp_path, capsys, monkeypatch):
    # -40 dBm from 100 ohm is 8.944 mV peak, so 35.61 mV out is 12 dB
    folder = run_folder(tmp_path, "gain_run.sp", {5e6: (0.0356077, 20.0)})
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert post.main(["gain"]) == 0
    name, value = capsys.readouterr().out.strip().split(" = ")
    assert name == "gain_db"
    assert float(value) == pytest.approx(12.0, abs=0.01)


def test_post_error_is_one_line(tmp_path):
    shutil.copy(CASES / "twotone_run.sp", tmp_path / "run.sp")
    assert "out.txt does not exist" in post_error(tmp_path)


def test_missing_lo_reversed_record(tmp_path):
    folder = twotone_folder(tmp_path, TWOTONE_TONES)
    (folder / "out_lo_reversed.txt").unlink()
    error = post_error(folder)
    assert "out_lo_reversed.txt does not exist" in error
    assert "LO reversed" in error


@pytest.mark.parametrize("damage, message", [
    (lambda lines: [" time v(ifp)"] + lines[1:], "header"),
    (lambda lines: lines[:100] + [" 1.00000000e-09 abc"] + lines[101:], "not a number"),
    (lambda lines: lines[:-1] + [lines[-1].split()[0]], "cells"),
    (lambda lines: [], "empty"),
])
def test_garbled_lo_reversed_record(tmp_path, damage, message):
    folder = twotone_folder(tmp_path, TWOTONE_TONES)
    record = folder / "out_lo_reversed.txt"
    record.write_text("\n".join(damage(record.read_text().splitlines())) + "\n")
    error = post_error(folder)
    assert "out_lo_reversed.txt" in error
    assert message in error


def test_lo_reversed_record_repeating_the_normal_one(tmp_path):
    folder = twotone_folder(tmp_path, TWOTONE_TONES)
    shutil.copy(folder / "out.txt", folder / "out_lo_reversed.txt")
    assert "the LO was not reversed" in post_error(folder)


def test_lo_reversed_record_of_another_length(tmp_path):
    folder = twotone_folder(tmp_path, TWOTONE_TONES)
    write_record(folder / "out_lo_reversed.txt", signal(TWOTONE_TONES, count=24101, lo=-1))
    assert "24101 samples" in post_error(folder)


def test_lo_reversed_record_of_another_step(tmp_path):
    folder = twotone_folder(tmp_path, TWOTONE_TONES)
    write_record(folder / "out_lo_reversed.txt", signal(TWOTONE_TONES, lo=-1), step=2 * STEP)
    assert "steps by" in post_error(folder)


def test_post_without_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["gain"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_write_csv_quotes_a_cell_with_a_comma(tmp_path):
    path = tmp_path / "out" / "record.csv"
    records.write_csv(path, ["Generated by a test"], ["sample", "model_note"],
                      [["1", ""], ["2", "no null: slope below 1e-08, so no null"]])
    lines = path.read_text().splitlines()
    assert lines[0] == "# Generated by a test"
    assert list(csv.reader(lines[1:])) == [["sample", "model_note"], ["1", ""],
                                           ["2", "no null: slope below 1e-08, so no null"]]
    assert not (tmp_path / "out" / "record.csv.part").exists()
