import cmath
import csv
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from ktm import settling

CASES = Path(__file__).parent / "cases"
STEP = 100e-12
OUT = "doc/records/tonesoff_tt.csv"
TAU = 36e-9  # s, the slow corner's tail falls about threefold each 40 ns


def record(path, tail, im2, lo_odd, sign):
    """IF of a tones-off run: a DC tail falling from t = 0, a 5 MHz term and an LO-odd 5 MHz term."""
    time = STEP * np.arange(4201)
    values = (-841e-6 + tail * np.exp(-time / TAU) + abs(im2) * np.cos(2 * np.pi * 5e6 * time + cmath.phase(im2))
              + sign * abs(lo_odd) * np.cos(2 * np.pi * 5e6 * time + cmath.phase(lo_odd)))
    path.write_text("\n".join([" time vif"] + [f" {t:.8e} {v: .8e}" for t, v in zip(time, values)]) + "\n")


class FakeNgspice:
    def __init__(self, tail=10e-6, im2=0.0, failing=None, missing=None):
        self.tail = tail
        self.im2 = im2
        self.failing = failing
        self.missing = missing
        self.decks = []

    def __call__(self, folder):
        text = (folder / "deck.sp").read_text()
        self.decks.append(text)
        code = int(re.search(r"^\.param code=(-?\d+)", text, re.MULTILINE).group(1))
        record(folder / "out.txt", self.tail, self.im2, 4e-6, 1)
        if code != self.missing:
            record(folder / "out_lo_reversed.txt", self.tail, self.im2, 4e-6, -1)
        return int(code == self.failing), "Circuit: twotone\n"


@pytest.fixture
def project(tmp_path, monkeypatch, stub_kit):
    (tmp_path / "benches").mkdir()
    deck = (CASES / "twotone_template.sp").read_text().replace("tset=40n", "tset=220n")
    (tmp_path / "benches" / "twotone.sp").write_text(deck)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "keitrimmixer.limits.toml").write_text(
        '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    stub_kit(tmp_path)
    monkeypatch.chdir(tmp_path)
    return tmp_path


def run(project, fake, *extra):
    argv = ["--corner", "tt", "--out", OUT, "--run", "at commit abc1234", *extra]
    return settling.main(argv, runner=fake, environ={"PDK_ROOT": str(project / "kit")})


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_settled_window_reads_the_tail_small(project, capsys):
    fake = FakeNgspice()
    assert run(project, fake) == 0
    figures = printed(capsys)
    assert figures["tonesoff_max_uv"] < 0.05
    assert figures["tonesoff_early_max_uv"] > 0.3
    assert all(re.search(r"^\.param .*\bprf=-200\b", deck, re.MULTILINE) for deck in fake.decks)
    rows = list(csv.DictReader(line for line in (project / OUT).read_text().splitlines() if not line.startswith("#")))
    assert [row["code"] for row in rows] == ["-16", "0", "15"]
    assert {row["window_start_ns"] for row in rows} == {"220"}


def test_lo_odd_part_is_removed_and_an_even_term_is_read(project, capsys):
    im2 = 0.3e-6 * cmath.exp(1.1j)
    assert run(project, FakeNgspice(tail=0.0, im2=im2)) == 3
    assert printed(capsys)["tonesoff_max_uv"] == pytest.approx(0.3, rel=1e-3)


def test_failed_run_names_its_code_and_keeps_the_old_record(project, capsys):
    (project / "doc" / "records").mkdir(parents=True)
    (project / OUT).write_text("old\n")
    assert run(project, FakeNgspice(failing=0)) == 1
    assert "code +0: ngspice exited with status 1" in capsys.readouterr().err
    assert (project / OUT).read_text() == "old\n"


def test_missing_reversed_record_fails(project, capsys):
    assert run(project, FakeNgspice(missing=15)) == 1
    assert "out_lo_reversed.txt does not exist" in capsys.readouterr().err


def test_deck_with_tones_off_window_past_its_record_fails(project, capsys):
    deck = project / "benches" / "twotone.sp"
    deck.write_text(deck.read_text().replace("tset=220n", "tset=300n"))
    assert run(project, FakeNgspice()) == 1
    assert "the window needs" in capsys.readouterr().err
