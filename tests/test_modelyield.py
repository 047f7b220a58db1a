import csv
from types import SimpleNamespace

import pytest

from ktm import MeasureError
from ktm import modelrecords
from ktm import trimfit
from ktm.modelrecords import Trimmed, TransistorTrim

NO_NULL = "IM2 slope 9.61e-09 V per code is below 1e-08, so the trim has no null to fit"

# sample -> (code, clipped, trimmed IIP2), None for a model without a null
LAW = {1: (4, False, 62.5), 2: (31, True, 44.1), 3: None, 4: (-32, True, 50.0), 5: (4, False, 47.3)}


class FakePart:
    def __init__(self, root, corner, sample, core, workdir, environ):
        self.sample = sample
        self.cpu = 10.0 + sample

    def trim(self):
        if LAW[self.sample] is None:
            raise trimfit.NoNullError(NO_NULL)
        code, clipped, iip2 = LAW[self.sample]
        return trimfit.Choice(code=code, clipped=clipped), SimpleNamespace(iip2_dbm=iip2)


def fake_transistor_trim(root, corner, sample, core, folder, environ):
    return TransistorTrim(sample, -3 + sample, False, 70.0 + sample, 300.0, 310.0, folder)


@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "twotone.sp").write_text("two-tone\n.param code=0\n")
    monkeypatch.setattr(modelrecords, "Part", FakePart)
    monkeypatch.setattr(modelrecords, "corner_table", lambda root, corner, limits: {"temp": "27"})
    monkeypatch.setattr(modelrecords, "transistor_trim", fake_transistor_trim)
    monkeypatch.chdir(tmp_path)
    return tmp_path


def run(out, *extra):
    return modelrecords.main(["yield", "--corner", "tt", "--samples", "5", "--jobs", "2", "--out", str(out),
                              "--run", "at commit abc1234", *extra], environ={})


def read(out):
    lines = out.read_text().splitlines()
    notes = [line[2:] for line in lines if line.startswith("# ")]
    rows = list(csv.reader(line for line in lines if not line.startswith("#")))
    return notes, rows


# SUMMARY

def test_summary_of_known_trims():
    results = [Trimmed(sample, *(LAW[sample] or (None, None, None)), cpu=1.0) for sample in LAW]
    summary = modelrecords.summarize(results)
    assert summary.lines() == [
        "samples = 5",
        "met_count = 2",
        "yield_share = 0.4000",
        "clipped_count = 2",
        "clipped_share = 0.4000",
        "no_null_count = 1",
        "worst_samples = 3,2,5",
        "code_histogram = -32:1,+4:2,+31:1",
    ]


def test_worst_of_two_samples_is_both():
    results = [Trimmed(1, 0, False, 80.0, 1.0), Trimmed(2, 1, False, 60.0, 1.0)]
    assert modelrecords.summarize(results).worst == (2, 1)


# RECORD

def test_rows_with_the_transistor_trims_of_the_worst(project, capsys):
    out = project / "yield.csv"
    assert run(out) == 0
    notes, rows = read(out)
    assert rows[0] == modelrecords.YIELD_COLUMNS
    assert rows[1:] == [
        ["1", "4", "0", "62.500", "1", "", "", "", "", "", ""],
        ["2", "31", "1", "44.100", "0", "2", "-1", "0", "72.000", "", ""],
        ["3", "", "", "", "0", "1", "0", "0", "73.000", f"no null: {NO_NULL}", ""],
        ["4", "-32", "1", "50.000", "1", "", "", "", "", "", ""],
        ["5", "4", "0", "47.300", "0", "3", "2", "0", "75.000", "", ""],
    ]
    assert "transistor_* columns from transistor trims" in notes[0]
    assert "yield_share = 0.4000" in notes
    assert "Model part: 65 s of CPU" in "\n".join(notes)
    assert sum("Transistor trim of sample" in note and "300 s of CPU" in note for note in notes) == 3
    printed = capsys.readouterr().out.splitlines()
    assert "worst_samples = 3,2,5" in printed
    assert "transistor_iip2_trimmed_dbm_3 = 73.000" in printed


def test_no_transistor_says_so(project, monkeypatch):
    def refuse(*args):
        raise AssertionError("a transistor trim ran")

    monkeypatch.setattr(modelrecords, "transistor_trim", refuse)
    out = project / "yield.csv"
    assert run(out, "--no-transistor") == 0
    notes, rows = read(out)
    assert "not from transistors" in notes[0]
    assert any("worst samples 3, 2, 5 were not run (--no-transistor)" in note for note in notes)
    assert [row[-1] for row in rows[1:]] == ["", "not run", "not run", "", "not run"]
    assert all(row[6:9] == ["", "", ""] for row in rows[1:])


def test_failed_sample_keeps_the_earlier_record(project, monkeypatch, capsys):
    class FailingPart(FakePart):
        def trim(self):
            if self.sample == 4:
                raise MeasureError("ngspice exited with status 1 in trim_-16")
            return super().trim()

    monkeypatch.setattr(modelrecords, "Part", FailingPart)
    out = project / "yield.csv"
    out.write_text("earlier\n")
    assert run(out) == 1
    assert out.read_text() == "earlier\n"
    assert "sample 4: ngspice exited with status 1" in capsys.readouterr().err


def test_failed_transistor_trim_keeps_the_earlier_record(project, monkeypatch):
    def failing(root, corner, sample, core, folder, environ):
        raise MeasureError(f"transistor trim of sample {sample} exited with status 1")

    monkeypatch.setattr(modelrecords, "transistor_trim", failing)
    out = project / "yield.csv"
    out.write_text("earlier\n")
    assert run(out) == 1
    assert out.read_text() == "earlier\n"


# TRANSISTOR TRIM

def fake_trim_module(root, body):
    (root / "ktm").mkdir()
    (root / "ktm" / "__init__.py").write_text("")
    (root / "ktm" / "trim.py").write_text("import sys\n" + body)


def test_transistor_trim_reads_the_printed_figures(tmp_path):
    fake_trim_module(tmp_path, "print('iip2_trimmed_dbm = 68.3100')\nprint('code = -6')\nprint('code_clipped = 0')\n")
    trim = modelrecords.transistor_trim(tmp_path, "tt", 7, None, tmp_path / "sample_7", {})
    assert (trim.sample, trim.code, trim.clipped, trim.iip2_dbm) == (7, -6, False, 68.31)
    assert trim.cpu >= 0


def test_transistor_trim_failure_gives_its_last_message(tmp_path):
    fake_trim_module(tmp_path, "print('ktm.trim: ngspice exited with status 1 in fit_lo', file=sys.stderr)\n"
                               "sys.exit(1)\n")
    with pytest.raises(MeasureError, match="sample 7 exited with status 1 .*: ktm.trim: ngspice exited"):
        modelrecords.transistor_trim(tmp_path, "tt", 7, None, tmp_path / "sample_7", {})
