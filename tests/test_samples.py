import sys

import pytest

from ktm import MeasureError
from ktm import samples

RECORD = """\
iip2_trimmed_dbm = 80.3133
code = 30
code_clipped = 0
residual_dbm = 92.1000
iip2_untrimmed_dbm = 43.8000
bias_gb_v = 0.5220950
iip2_fit_lo_dbm = 49.1000
iip2_fit_hi_dbm = 49.7608
refit = 1
"""


def test_record_known_answer():
    sample = samples.parse_record(3, RECORD, "figures")
    assert sample == samples.Sample(seed=3, code=30, clipped=False, untrimmed_dbm=43.8, trimmed_dbm=80.3133,
                                    residual_dbm=92.1)
    assert sample.verdict == "met"


@pytest.mark.parametrize("text, message", [
    (RECORD.replace("code = 30\n", ""), "does not print code"),
    (RECORD.replace("iip2_trimmed_dbm = 80.3133", "iip2_trimmed_dbm = --"), "not a number"),
    (RECORD.replace("code = 30", "code = 30.5"), "not an integer"),
    (RECORD.replace("code = 30", "code = 40"), "outside -32..+31"),
    (RECORD.replace("code_clipped = 0", "code_clipped = 2"), "not 0 or 1"),
    ("", "does not print"),
])
def test_garbled_or_missing_record_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        samples.parse_record(1, text, "figures")


def test_table_lists_clipped_missed_and_failed():
    rows = [
        samples.Sample(seed=2, code=31, clipped=True, untrimmed_dbm=40.0, trimmed_dbm=48.57, residual_dbm=60.0),
        samples.Sample(seed=1, code=-3, clipped=False, untrimmed_dbm=44.0, trimmed_dbm=81.0, residual_dbm=90.0),
        samples.Sample(seed=3, failure="ngspice exited with status 1"),
    ]
    text = samples.table("tt", rows, 1234.4, 456.6, 2, "python3 -m ktm.samples --corner tt --samples 3",
                         "on commit abc1234")
    lines = text.splitlines()
    body = [line for line in lines if line.startswith("| ") and not line.startswith("| seed")]
    assert body == [
        "| 1 | -3 | no | +44.00 | +81.00 | +90.00 | met |",
        "| 2 | +31 | yes | +40.00 | +48.57 | +60.00 | clipped, missed |",
        "| 3 | | | | | | failed: ngspice exited with status 1 |",
    ]
    assert "1234 s of CPU time and 457 s of wall time, with at most 2 at a time" in text
    assert "`python3 -m ktm.samples --corner tt --samples 3` on commit abc1234" in text
    assert "1 met the +50 dBm limit without clipping, 1 clipped, 1 missed the limit and 1 failed" in text


def test_failed_sample_is_listed_and_the_run_exits_non_zero(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "twotone.sp").write_text("two-tone\n.param code=0\n.end\n")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "keitrimmixer.limits.toml").write_text(
        '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    monkeypatch.chdir(tmp_path)

    def fake(seed, corner, config, deck, folder, python, core=None, settings=()):
        if seed == 2:
            return samples.Sample(seed=seed, failure="ktm.trim: ngspice exited with status 1")
        return samples.parse_record(seed, RECORD, "figures")

    monkeypatch.setattr(samples, "run_sample", fake)
    assert samples.main(["--corner", "tt", "--samples", "2", "--jobs", "2"]) == 1
    text = (tmp_path / "doc" / "samples_tt.md").read_text()
    assert "| 1 | +30 | no | +43.80 | +80.31 | +92.10 | met |" in text
    assert "| 2 | | | | | | failed: ktm.trim: ngspice exited with status 1 |" in text


def test_unknown_corner_keeps_an_earlier_table(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "keitrimmixer.limits.toml").write_text(
        '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "samples_hot.md").write_text("earlier\n")
    monkeypatch.chdir(tmp_path)
    assert samples.main(["--corner", "hot", "--samples", "2"]) == 1
    assert (tmp_path / "doc" / "samples_hot.md").read_text() == "earlier\n"


def test_trim_failure_gives_its_last_message(tmp_path, monkeypatch):
    script = tmp_path / "fail.py"
    script.write_text("import sys\nprint('ktm.trim: ngspice exited with status 1 in run', file=sys.stderr)\n"
                      "sys.exit(1)\n")
    original = samples.subprocess.run

    def run(command, stdout, stderr, env):
        return original([sys.executable, str(script)], stdout=stdout, stderr=stderr, env=env)

    monkeypatch.setattr(samples.subprocess, "run", run)
    sample = samples.run_sample(4, "tt", "limits.toml", "benches/twotone.sp", tmp_path / "sample_4", sys.executable)
    assert sample.failure == "ktm.trim: ngspice exited with status 1 in run"
    assert sample.verdict == "failed"


def test_table_names_the_drawn_core():
    rows = [samples.Sample(seed=1, code=2, clipped=False, untrimmed_dbm=60.0, trimmed_dbm=75.0, residual_dbm=80.0)]
    text = samples.table("slow", rows, 10.0, 5.0, 1, "python3 -m ktm.samples", "on commit abc1234",
                         core="build/extracted/ktm_core_reduced.spice")
    assert "from the reduced extraction of the drawn core (build/extracted/ktm_core_reduced.spice)" in text
    assert "from the schematic" not in text


def test_missing_core_netlist_keeps_an_earlier_table(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "keitrimmixer.limits.toml").write_text(
        '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "twotone.sp").write_text("title\n.param code=0 ckx=0\n")
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "samples_tt.md").write_text("earlier\n")
    monkeypatch.chdir(tmp_path)
    assert samples.main(["--corner", "tt", "--samples", "1", "--core", "build/none.spice", "--set", "ckx=1"]) == 1
    assert (tmp_path / "doc" / "samples_tt.md").read_text() == "earlier\n"
