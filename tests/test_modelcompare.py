import cmath
import math
from dataclasses import dataclass
from pathlib import Path

import pytest

from ktm import MeasureError
from ktm import coderuns
from ktm import intercept
from ktm import modelcompare

CORE = "build/extracted/ktm_core_reduced.spice"
SLOPE = 0.85e-6 * cmath.exp(-0.05j)  # V per code
NULL = 2.0  # the transistors' null, in codes
OUT_OF_PHASE = 0.3  # codes of slope in quadrature
RECORDS = Path(__file__).resolve().parent.parent / "doc" / "records"


@dataclass(frozen=True)
class Run:
    """A two-tone result as ktm.post gives it, with a fundamental of -20 dB."""
    im2: complex
    power_in_dbm: float = -30.0
    fund_db: float = -20.0
    iip3_dbm: float = -5.0

    @property
    def iip2_dbm(self):
        return intercept.iip2_dbm(self.power_in_dbm, self.fund_db, self.im2)


def law(null=NULL, factor=1.0):
    return lambda code: factor * SLOPE * (code - null + 1j * OUT_OF_PHASE)


def write_record(path, im2, codes, corner="tt", power=-30.0, core=CORE, run_words="at commit abc1234"):
    runs = [(code, Run(im2(code), power)) for code in codes]
    coderuns.write_record(path, "python3 -m ktm.coderuns --corner tt", "benches/twotone.sp", corner, core,
                          run_words, 700, 160, 5, runs)
    return path


def model_runs(plan, im2):
    return {(level.power, code): Run(im2(code), level.power) for level in plan for code in level.codes}


def figures(comparison):
    return dict(comparison.lines)


def compare(tmp_path, model, transistor=law(), codes=modelcompare.CODES):
    plan = modelcompare.levels("slow")
    path = write_record(tmp_path / "transistor_codes_slow.csv", transistor, codes, corner="slow")
    records = {-30: modelcompare.read_record(path, "slow", -30, modelcompare.CODES, CORE, tmp_path)}
    return figures(modelcompare.compare(plan, records, model_runs(plan, model)))


# KNOWN ANSWERS

def test_equal_model_meets_every_bound_and_leaves_the_null_code_unjudged(tmp_path):
    found = compare(tmp_path, law())
    assert float(found["null_code_-30dbm"]) == pytest.approx(NULL, abs=1e-3)
    assert float(found["transistor_null_code_-30dbm"]) == pytest.approx(NULL, abs=1e-3)
    assert float(found["size_err_db_-30dbm_code-16"]) == pytest.approx(0, abs=1e-3)
    assert found["judged_count"] == "10"  # null, residual and four phasors in size and phase
    assert found["unjudged_count"] == "2"
    assert found["missed_count"] == "0"
    assert found["missed_figures"] == "none"
    assert found["phasor_verdict_-30dbm_code+0"].startswith("not judged, the transistors read +6")


def test_null_three_codes_off_misses_and_one_and_a_half_meets(tmp_path):
    found = compare(tmp_path, law(NULL + 3))
    assert float(found["null_err_codes_-30dbm"]) == pytest.approx(3.0, abs=2e-3)
    assert found["null_verdict_-30dbm"] == "missed"
    found = compare(tmp_path, law(NULL - 1.5))
    assert float(found["null_err_codes_-30dbm"]) == pytest.approx(-1.5, abs=2e-3)
    assert found["null_verdict_-30dbm"] == "met"


def test_model_twice_the_transistors_misses_size_and_residual(tmp_path):
    found = compare(tmp_path, law(factor=2.0))
    for code in ("-32", "-16", "+15", "+31"):
        assert float(found[f"size_err_db_-30dbm_code{code}"]) == pytest.approx(6.021, abs=2e-3)
        assert float(found[f"phase_err_deg_-30dbm_code{code}"]) == pytest.approx(0, abs=0.01)
        assert found[f"size_verdict_-30dbm_code{code}"] == "missed"
        assert found[f"phase_verdict_-30dbm_code{code}"] == "met"
    assert float(found["residual_err_db_-30dbm"]) == pytest.approx(-6.02, abs=0.02)
    assert float(found["null_err_codes_-30dbm"]) == pytest.approx(0, abs=2e-3)
    assert found["missed_count"] == "5"

    found = compare(tmp_path, law(factor=0.5))
    assert float(found["size_err_db_-30dbm_code-32"]) == pytest.approx(-6.021, abs=2e-3)


def test_swapped_sign_misses_phase_alone(tmp_path):
    found = compare(tmp_path, law(factor=-1.0))
    for code in ("-32", "-16", "+15", "+31"):
        assert abs(float(found[f"phase_err_deg_-30dbm_code{code}"])) == pytest.approx(180, abs=0.01)
        assert float(found[f"size_err_db_-30dbm_code{code}"]) == pytest.approx(0, abs=2e-3)
    assert found["null_verdict_-30dbm"] == "met"
    assert found["residual_verdict_-30dbm"] == "met"
    assert found["missed_count"] == "4"


@pytest.mark.parametrize("degrees, verdict", [(11.0, "missed"), (-11.0, "missed"), (9.0, "met")])
def test_phase_against_ten_degrees(tmp_path, degrees, verdict):
    found = compare(tmp_path, law(factor=cmath.exp(1j * math.radians(degrees))))
    assert float(found["phase_err_deg_-30dbm_code-16"]) == pytest.approx(degrees, abs=0.01)
    assert found["phase_verdict_-30dbm_code-16"] == verdict
    assert found["null_verdict_-30dbm"] == "met"


def test_model_without_a_null_misses_null_and_residual(tmp_path):
    flat = 5e-9 * cmath.exp(0.2j)  # V per code, under the trim's slope floor
    found = compare(tmp_path, lambda code: 3e-6 + flat * code)
    assert found["null_code_-30dbm"].startswith("none, IM2 slope")
    assert float(found["lever_nv_per_code_-30dbm"]) == pytest.approx(5.0, abs=0.01)
    assert found["null_verdict_-30dbm"] == "missed"
    assert found["residual_verdict_-30dbm"] == "missed"
    assert "null_err_codes_-30dbm" in found["missed_figures"]


def test_codes_in_either_order_give_the_same_figures(tmp_path):
    forward = compare(tmp_path, law(NULL + 1, factor=1.3))
    backward = compare(tmp_path, law(NULL + 1, factor=1.3), codes=tuple(reversed(modelcompare.CODES)))
    assert backward == forward

    plan = modelcompare.levels("slow")
    path = write_record(tmp_path / "transistor_codes_slow.csv", law(), modelcompare.CODES, corner="slow")
    records = {-30: modelcompare.read_record(path, "slow", -30, modelcompare.CODES, CORE, tmp_path)}
    runs = model_runs(plan, law(NULL + 1, factor=1.3))
    reversed_runs = dict(reversed(list(runs.items())))
    assert figures(modelcompare.compare(plan, records, reversed_runs)) == forward


def test_code_at_sixty_dbm_or_more_is_printed_and_not_judged(tmp_path):
    # The transistors read exactly +60 dBm at code 0, where the model is four times too large
    level = 10 ** (-(60 + 50) / 20)  # V at -30 dBm per tone and a -20 dB fundamental
    transistor = law()

    def at_sixty(code):
        return level * cmath.exp(0.4j) if code == 0 else transistor(code)

    def model(code):
        return 4 * at_sixty(code) if code == 0 else at_sixty(code)

    found = compare(tmp_path, model, at_sixty)
    assert float(found["transistor_iip2_dbm_-30dbm_code+0"]) == pytest.approx(60.0, abs=1e-3)
    assert float(found["size_err_db_-30dbm_code+0"]) == pytest.approx(12.04, abs=0.01)
    assert "not judged" in found["phasor_verdict_-30dbm_code+0"]
    assert "size_verdict_-30dbm_code+0" not in found
    assert "_code+0" not in found["missed_figures"]

    # Just below +60 dBm the same error counts
    found = compare(tmp_path, lambda code: model(code) * (1.02 if code == 0 else 1),
                    lambda code: at_sixty(code) * (1.02 if code == 0 else 1))
    assert float(found["transistor_iip2_dbm_-30dbm_code+0"]) < 60
    assert found["size_verdict_-30dbm_code+0"] == "missed"


def test_blocker_levels_at_tt(tmp_path):
    plan = modelcompare.levels("tt")
    assert [(level.power, level.codes) for level in plan] == [(-30, modelcompare.CODES), (-40, (-16, 15)),
                                                               (-20, (-16, 15))]
    records = {}
    for level in plan:
        path = write_record(tmp_path / level.record, law(), level.codes, power=level.power)
        records[level.power] = modelcompare.read_record(path, "tt", level.power, level.codes, CORE, tmp_path)
    runs = model_runs(plan, law())
    runs.update({(-20, code): Run(law(NULL + 4)(code), -20.0) for code in (-16, 15)})
    found = figures(modelcompare.compare(plan, records, runs))
    assert float(found["null_err_codes_-20dbm"]) == pytest.approx(4.0, abs=2e-3)
    assert found["null_verdict_-20dbm"] == "missed"
    assert found["null_verdict_-40dbm"] == "met"
    assert found["residual_verdict_-40dbm"].startswith("not judged")
    assert found["judged_count"] == "20"

    runs[-40, 15] = Run(law()(15), -20.0)
    with pytest.raises(MeasureError, match="-20 dBm per tone, not -40"):
        modelcompare.compare(plan, records, runs)


# RECORDS

def read(path, corner="tt", power=-30, core=CORE):
    return modelcompare.read_record(path, corner, power, modelcompare.CODES, core, path.parent)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        read(tmp_path / "transistor_codes_tt.csv")


@pytest.mark.parametrize("old, new, message", [
    ("\n-16,", "\n-16.5,", "not a whole number"),
    ("-30.000\n", "x\n", "not a number"),
    ("code,iip2_dbm", "code,iip2", "header"),
    ("\n15,", "\n-16,", "twice"),
    ("\n31,", "\n#31,", "comment line among the rows"),
    ("-30.000\n", "-30.000,1\n", "cells"),
    ("Corner tt", "Corner", "does not name a corner"),
    ("python3 -m ktm.coderuns", "python3 -m ktm.settling", "ktm.coderuns"),
])
def test_garbled_record_fails(tmp_path, old, new, message):
    path = write_record(tmp_path / "transistor_codes_tt.csv", law(), modelcompare.CODES)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(MeasureError, match=message):
        read(path)


def test_record_without_a_code_fails(tmp_path):
    path = write_record(tmp_path / "transistor_codes_tt.csv", law(), modelcompare.CODES)
    lines = [line for line in path.read_text().splitlines() if not line.startswith("31,")]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="no row for code \\+31"):
        read(path)


def test_record_whose_iip2_disagrees_with_its_phasor_fails(tmp_path):
    path = write_record(tmp_path / "transistor_codes_tt.csv", law(), modelcompare.CODES)
    lines = path.read_text().splitlines()
    row = [index for index, line in enumerate(lines) if line.startswith("-32,")][0]
    cells = lines[row].split(",")
    cells[1] = f"{float(cells[1]) + 0.5:.3f}"
    lines[row] = ",".join(cells)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="disagrees"):
        read(path)


def test_record_at_another_tone_power_corner_or_core_fails(tmp_path):
    path = write_record(tmp_path / "transistor_codes_tt.csv", law(), modelcompare.CODES, power=-20.0)
    with pytest.raises(MeasureError, match="-20 dBm per tone, and the comparison needs -30"):
        read(path)
    path = write_record(tmp_path / "transistor_codes_tt.csv", law(), modelcompare.CODES, corner="slow")
    with pytest.raises(MeasureError, match="corner slow"):
        read(path)
    path = write_record(tmp_path / "transistor_codes_tt.csv", law(), modelcompare.CODES, core=None)
    with pytest.raises(MeasureError, match="schematic"):
        read(path)
    with pytest.raises(MeasureError, match="ran ktm_core from build"):
        read(write_record(tmp_path / "transistor_codes_tt.csv", law(), modelcompare.CODES), core=None)


def test_record_keeps_its_run_and_reads_the_core_through_either_path(tmp_path):
    path = write_record(tmp_path / "transistor_codes_tt.csv", law(), modelcompare.CODES)
    record = read(path, core=str(tmp_path / CORE))
    assert record.run == "at commit abc1234"
    assert sorted(record.runs) == sorted(modelcompare.CODES)


@pytest.mark.parametrize("name, corner, power, codes", [
    ("transistor_codes_tt.csv", "tt", -30, modelcompare.CODES),
    ("transistor_codes_slow.csv", "slow", -30, modelcompare.CODES),
    ("transistor_codes_fast.csv", "fast", -30, modelcompare.CODES),
    ("transistor_blocker_tt_p40.csv", "tt", -40, (-16, 15)),
    ("transistor_blocker_tt_p20.csv", "tt", -20, (-16, 15)),
])
def test_committed_transistor_records_read(name, corner, power, codes):
    record = modelcompare.read_record(RECORDS / name, corner, power, codes, CORE, RECORDS.parent.parent)
    assert set(codes) <= set(record.runs)


# COMMAND

@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "keitrimmixer.limits.toml").write_text(
        '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n\n'
        '[[corner]]\nname = "slow"\nprocess = "ss"\nvdd = 1.14\ntemp = -20\n')
    for path in modelcompare.MODEL_FILES:
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text("// model source\n")
    records = tmp_path / "doc" / "records"
    records.mkdir(parents=True)
    for level in modelcompare.levels("tt"):
        write_record(records / level.record, law(), level.codes, power=level.power, run_words="at commit cf3400a")
    monkeypatch.chdir(tmp_path)
    return tmp_path


class FakeModel:
    def __init__(self, im2, error=None):
        self.im2 = im2
        self.error = error
        self.calls = 0

    def __call__(self, root, corner, core, plan, jobs, environ, switch_law="charge", quad=None):
        self.calls += 1
        if self.error:
            raise MeasureError(self.error)
        return model_runs(plan, self.im2)


ARGV = ["--corner", "tt", "--core", CORE, "--record", "doc/records/model_compare_tt.csv", "--run",
        "at commit abc1234", "--jobs", "2"]


def test_command_prints_misses_as_results_and_writes_the_record(project, capsys):
    assert modelcompare.main(ARGV, environ={}, measure=FakeModel(law(NULL + 3))) == 0
    printed = dict(line.split(" = ", 1) for line in capsys.readouterr().out.splitlines())
    assert printed["null_verdict_-30dbm"] == "missed"
    assert printed["judged_count"] == "20"
    assert int(printed["missed_count"]) >= 3
    text = (project / "doc" / "records" / "model_compare_tt.csv").read_text()
    assert text.startswith("# Generated by python3 -m ktm.modelcompare --corner tt")
    assert "Verilog-A model" in text and "model/keitrimmixer.va as blob" in text
    assert f"Corner tt, no mismatch, ktm_core from {CORE}, at commit abc1234" in text
    assert "doc/records/transistor_blocker_tt_p20.csv (at commit cf3400a)" in text
    assert "\nnull_verdict_-30dbm,missed\n" in text


@pytest.mark.parametrize("damage", ["missing", "garbled", "power"])
def test_command_fails_on_a_bad_record_before_any_run_and_keeps_the_old_record(project, capsys, damage):
    old = project / "doc" / "records" / "model_compare_tt.csv"
    old.write_text("earlier record\n")
    target = project / "doc" / "records" / "transistor_blocker_tt_p40.csv"
    if damage == "missing":
        target.unlink()
    elif damage == "garbled":
        target.write_text(target.read_text().replace("\n-16,", "\nminus sixteen,"))
    else:
        write_record(target, law(), (-16, 15), power=-20.0)
    fake = FakeModel(law())
    assert modelcompare.main(ARGV, environ={}, measure=fake) == 1
    assert fake.calls == 0
    assert "transistor_blocker_tt_p40.csv" in capsys.readouterr().err
    assert old.read_text() == "earlier record\n"


def test_command_fails_on_a_failed_model_run(project, capsys):
    fake = FakeModel(law(), error="ngspice stopped in prf-30_code+15")
    assert modelcompare.main(ARGV, environ={}, measure=fake) == 1
    assert "prf-30_code+15" in capsys.readouterr().err
    assert not (project / "doc" / "records" / "model_compare_tt.csv").exists()


def test_command_fails_at_a_corner_without_records(project, capsys):
    argv = ["--corner", "slow", "--core", CORE]
    assert modelcompare.main(argv, environ={}, measure=FakeModel(law())) == 1
    assert "transistor_codes_slow.csv does not exist" in capsys.readouterr().err
