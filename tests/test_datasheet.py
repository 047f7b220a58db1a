import math
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import pytest

from ktm import MeasureError
from ktm import datasheet
from ktm import datasheetinputs

ROOT = Path(__file__).parent.parent
CASE = Path(__file__).parent / "cases" / "datasheet"
EXPECTED = Path(__file__).parent / "cases" / "datasheet_expected.md"
PLOTS = ("gain_iip3_corners.png", "iip2_code.png", "iip2_samples.png", "iip2_blocker.png")


@pytest.fixture
def case(tmp_path):
    root = tmp_path / "case"
    shutil.copytree(CASE, root)
    return root


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path}"
    path.write_text(text.replace(old, new, 1))


def png_size(path):
    head = path.read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


# KNOWN ANSWER

def test_case_rebuilds_known_markdown(tmp_path):
    text = datasheet.build(CASE, tmp_path)
    assert (tmp_path / "doc" / "datasheet.md").read_text() == text
    assert text == EXPECTED.read_text()
    for name in PLOTS:
        assert png_size(tmp_path / "doc" / "plots" / name) == (600, 400)


def test_rebuild_is_byte_for_byte(tmp_path):
    datasheet.build(CASE, tmp_path / "first")
    datasheet.build(CASE, tmp_path / "second")
    for name in ["datasheet.md", *(f"plots/{plot}" for plot in PLOTS)]:
        assert (tmp_path / "first" / "doc" / name).read_bytes() == (tmp_path / "second" / "doc" / name).read_bytes()


NOTE_HEADER = ("sample,code,code_clipped,iip2_trimmed_dbm,transistor_code,transistor_iip2_trimmed_dbm,"
               "difference_db,model_note")


def test_sample_whose_model_has_no_null_is_listed_with_its_reason(case, tmp_path):
    path = case / SAMPLES_TT
    edit(path, "sample,code,code_clipped,iip2_trimmed_dbm,transistor_iip2_trimmed_dbm,difference_db", NOTE_HEADER)
    edit(path, "1,29,0,77.11,75.80,1.31", '1,29,0,77.11,+29,75.80,1.31,')
    edit(path, "2,31,1,51.02,50.27,0.75", '2,,,,+31,50.27,,"no null: IM2 slope 9.61e-09 V per code is below 1e-08"')
    edit(path, "3,25,0,68.40,70.12,-1.72", '3,25,0,68.40,+25,70.12,-1.72,')
    _, samples = datasheetinputs.read_samples(case, "tt")
    assert samples[1].model_dbm is None and samples[1].difference_db is None and samples[1].code is None
    assert samples[1].note.startswith("no null: IM2 slope 9.61e-09")
    assert samples[0].model_dbm == 77.11 and samples[0].note == ""
    text = datasheet.build(case, tmp_path)
    assert ("| 2 | none |  | no figure: no null: IM2 slope 9.61e-09 V per code is below 1e-08 | +31 | +50.27 |  |"
            in text)
    assert png_size(tmp_path / "doc" / "plots" / "iip2_samples.png") == (600, 400)


def test_sample_note_beside_a_model_figure_fails(case):
    path = case / SAMPLES_TT
    edit(path, "sample,code,code_clipped,iip2_trimmed_dbm,transistor_iip2_trimmed_dbm,difference_db", NOTE_HEADER)
    edit(path, "1,29,0,77.11,75.80,1.31", "1,29,0,77.11,+29,75.80,1.31,no null")
    edit(path, "2,31,1,51.02,50.27,0.75", "2,31,1,51.02,+31,50.27,0.75,")
    edit(path, "3,25,0,68.40,70.12,-1.72", "3,25,0,68.40,+25,70.12,-1.72,")
    with pytest.raises(MeasureError, match="says the model gave no figure, but the row holds one"):
        datasheetinputs.read_samples(case, "tt")


def test_results_table_rows():
    text = datasheet.render(datasheetinputs.read_inputs(CASE))[0]
    rows = {line.split(" | ")[0][2:]: line for line in text.splitlines() if line.startswith("| ")}
    assert rows["iip2_trimmed"] == ("| iip2_trimmed | binding | >= +50 dBm | +60.14 (1), +50.27 (2) | +47.56 (1), "
                                    "+44.02 (2) | +81.64 (1), +79.15 (2) | trim.iip2_trimmed_dbm | extracted core "
                                    "| unmet at slow |")
    assert rows["trim_step"] == ("| trim_step | binding | <= 0.04 % | 0.03802 | 0.03792 | 0.03794 "
                                 "| trimspan.step_max_pct | schematic (ktm_load) | met |")
    assert rows["gain_typical"].startswith("| gain_typical | binding | >= 10 dB | 10.40 |  |  |")
    assert rows["model_gain"].endswith("| none | none | none | model.gain_err_db | model against extracted core "
                                       "| not measured |")
    assert "- iip2_trimmed (unmet at slow): out of reach: best at slow +47.56 dBm" in text
    assert "- iip2_held (unmet at slow): a stretch row gates nothing" in text
    assert "- datasheet: the datasheet of this case is its own test" in text
    assert "- keitrimmixer:spec:logic_*" not in text


@pytest.mark.parametrize("minimum, maximum, value, met", [
    (50, None, 50.0, True),
    (50, None, 49.99, False),
    (50, None, -60.14, False),  # a swapped sign
    (None, 0.04, 0.038, True),
    (None, 0.04, 0.076, False),  # twice the step
    (None, 0.5, -0.1, True),
])
def test_judge_against_the_limit(minimum, maximum, value, met):
    row = datasheetinputs.Row("r", "b.f", "dB", minimum, maximum, False, 0, ("tt", "slow"))
    values = [datasheetinputs.Value("tt", None, value), datasheetinputs.Value("slow", None, 55.0 if minimum else 0.01)]
    verdict = datasheet.judge(row, values, reason="pending for the test")
    assert verdict.met == met
    assert verdict.status == ("met" if met else "unmet at tt")


def test_worst_value_in_both_orders():
    row = datasheetinputs.Row("r", "b.f", "dBm", 50, None, False, 0, ("tt",))
    for order in ([48.0, 61.0], [61.0, 48.0]):
        values = [datasheetinputs.Value("tt", None, value) for value in order]
        assert datasheet.worst_per_corner(row, values) == {"tt": 48.0}


def test_frame_is_taken_from_the_register_note(case):
    (case / "doc" / "notes").mkdir()
    (case / "doc" / "notes" / "trim_register.md").write_text(
        "# Trim register\n\nIntro.\n\n## Serial frame\n\nsen low frames six bits, MSB first.\n\n## Reset\n\nOther.\n")
    text = datasheet.render(datasheetinputs.read_inputs(case))[0]
    assert "The serial frame, from doc/notes/trim_register.md:\n\nsen low frames six bits, MSB first.\n" in text
    assert "Missing input" not in text
    assert "Other." not in text


def test_missing_register_note_is_marked_while_pending():
    text = datasheet.render(datasheetinputs.read_inputs(CASE))[0]
    assert "**Missing input.** The register's note, doc/notes/trim_register.md, is not written yet" in text


def test_check_finds_a_hand_edit(case):
    datasheet.build(case)
    assert datasheet.check(case) == []
    edit(case / "doc" / "datasheet.md", "| iip3 | binding |", "| iip3 | stretch |")
    differences = datasheet.check(case)
    assert "+| iip3 | binding | >= -10 dBm | -4.18 | -4.36 | -4.08 | twotone.iip3_dbm | extracted core | met |" \
        in differences


# MISSING OR GARBLED INPUTS

SNAPSHOT = "doc/records/signoff_values.csv"
CODES_TT = "doc/records/model_codes_tt.csv"
SAMPLES_TT = "doc/records/model_samples_tt.csv"
SAMPLES_SLOW = "doc/records/model_samples_slow.csv"
BLOCKER_TT = "doc/records/model_blocker_tt.csv"
FIT_SLOW = "doc/records/model_fit_slow.csv"
RUNS_TT = "doc/records/transistor_codes_tt.csv"
RUNS_SLOW = "doc/records/transistor_codes_slow.csv"


@pytest.mark.parametrize("path, old, new, message", [
    (SNAPSHOT, "# .ci/run in a clean clone at 0123abc on ngspice-45\n", "", "first line must be a comment"),
    (SNAPSHOT, "at 0123abc", "at HEAD", "first line must be a comment"),
    (SNAPSHOT, "row,where,value,unit,netlist", "row,where,value,unit", "header"),
    (SNAPSHOT, "iip3,slow,-4.3622", "iip3,slow,n/a", "value 'n/a' is not a number"),
    (SNAPSHOT, "iip3,slow,-4.3622", "iip3,slow,nan", "not finite"),
    (SNAPSHOT, "iip3,slow,-4.3622,dBm,schematic\n", "", r"row iip3 is not met .* \(no value at slow\)"),
    (SNAPSHOT, "gain_corners,tt,", "gain_wide,tt,", "row 'gain_wide' is not in"),
    (SNAPSHOT, "iip2_trimmed,tt sample 2", "iip2_trimmed,tt sample 3", "has no sample 3"),
    (SNAPSHOT, "iip2_trimmed,tt sample 2", "iip2_trimmed,tt", "has 2 samples"),
    (SNAPSHOT, "gain_typical,tt,", "gain_typical,slow,", "not held at corner 'slow'"),
    (SNAPSHOT, "gain_typical,tt,10.3987,dB", "gain_typical,tt,10.3987,dBm", "is in 'dB', not 'dBm'"),
    (SNAPSHOT, "nf_dsb,tt,4.2013,dB,schematic", "nf_dsb,tt,4.2013,dB,drawn", "netlist 'drawn'"),
    (SNAPSHOT, "nf_dsb,tt,4.2013,dB,schematic", "nf_dsb,tt,4.2013,dB", "3 cells|4 cells"),
    (SNAPSHOT, "iip3,slow,-4.3622", "iip3,slow,-14.3622", r"row iip3 is not met .* \(unmet at slow\)"),
    (CODES_TT, "# make model-codes CORNER=tt, on commit 0123abc, from the Verilog-A model (test case)\n", "",
     "begins with no comment line"),
    (CODES_TT, "make model-codes", "model-codes", "no make target"),
    (CODES_TT, "on commit 0123abc", "on the working tree", "no commit"),
    (CODES_TT, "from the Verilog-A model", "from the transistors", "do not say that it comes from the model"),
    (CODES_TT, "code,iip2_dbm,im2_phase_deg", "code,iip2_dbm", "header"),
    (CODES_TT, "\n-32,", "\n-31,", "code -31 is repeated"),
    (CODES_TT, "\n-32,", "\n32,", r"outside -32..\+31"),
    (CODES_TT, "\n-32,", "\n-32.5,", "not an integer"),
    (SAMPLES_TT, "1,29,0,77.11,75.80,1.31", "1,29,0,77.11,75.80,-1.31", "less the transistors'"),
    (SAMPLES_TT, "1,29,0,77.11,75.80,1.31", "1,29,2,77.11,75.80,1.31", "not 0 or 1"),
    (SAMPLES_TT, "1,29,0,77.11,75.80,1.31", "1,29,1,77.11,75.80,1.31", "marked clipped"),
    (SAMPLES_TT, "\n3,25,", "\n2,25,", "sample 2 is repeated"),
    (SAMPLES_SLOW, "2,31,1,45.310,30,", "2,31,1,45.310,33,", r"code 33 is outside -32..\+31"),
    (SAMPLES_SLOW, "# python3 -m ktm.modelrecords samples", "# ktm.modelrecords samples",
     "no make target or python3 -m ktm command"),
    (BLOCKER_TT, "prf_dbm,code,iip2_dbm,iip3_dbm", "prf_dbm,code,iip2_dbm", "header"),
    (BLOCKER_TT, "\n-35,0,", "\n-40,0,", "repeated"),
    (FIT_SLOW, "gain_err_db,", "gain_error_db,", "lacks gain_err_db"),
    (FIT_SLOW, "gain_db,10.61", "gain_db,inf", "not finite"),
    (FIT_SLOW, "gain_db,10.61", "gain_db,10.61\n\ngain_x,1", "blank or comment line among the rows"),
    (RUNS_TT, "code,iip2_dbm,iip3_dbm,im2_re_uv,im2_im_uv,fund_db,power_in_dbm",
     "code,iip2_dbm,iip3_dbm,im2_re_uv,fund_db,power_in_dbm", "header"),
    (RUNS_TT, "-16,44.261,-5.030,14.92000,", "-16,44.261,-5.030,14.92000,-12.34000,", "8 cells, the header has 7"),
    (RUNS_TT, "-16,44.261,-5.030,14.92000,", "-16,44.261,-5.030,n/a,", "im2_re_uv 'n/a' is not a number"),
    (RUNS_TT, "-16,44.261,-5.030,14.92000,", "-16,44.261,-5.030,inf,", "im2_re_uv is inf, not finite"),
    (RUNS_TT, "\n-16,44.261,", "\n-32,44.261,", "code -32 is repeated"),
    (RUNS_TT, "\n-16,44.261,", "\n-40,44.261,", r"code -40 is outside -32..\+31"),
    (RUNS_TT, "\n-16,44.261,", "\n-16.0,44.261,", "not an integer"),
    (RUNS_TT, "\n-16,44.261,", "\n-16,46.261,", r"iip2_dbm \+46.261 is not the IIP2 of the row's IM2 phasor, \+44.261"),
    (RUNS_TT, "14.92000,-12.34000,-20.0000,-30.000", "14920.00000,-12340.00000,-20.0000,-30.000",
     "is not the IIP2 of the row's IM2 phasor"),
    (RUNS_TT, "0,58.841,-5.030,2.42000,-2.74000,-19.9000,-30.000", "0,63.841,-5.030,2.42000,-2.74000,-19.9000,-25.000",
     "tone powers -30, -25 dBm, not at one"),
    (RUNS_TT, "# Generated by python3 -m ktm.coderuns", "# Generated by ktm.coderuns", "no make target"),
    (RUNS_TT, "transistor two-tone runs", "two-tone runs", "do not say that it comes from transistors"),
    ("signoff/pending", "datasheet                           the datasheet of this case is its own test",
     "datasheet", "datasheet has no reason"),
    ("signoff/keitrimmixer.limits.toml", 'name = "iip3"', 'name = "iip3', "does not parse"),
    ("signoff/keitrimmixer.limits.toml", 'figure = "noise.nf_dsb_db"', 'figure = "sweep.nf_dsb_db"',
     "bench sweep has no source"),
    ("signoff/pending", "keitrimmixer:spec:model_gain ", "keitrimmixer:spec:model_gain_x ",
     "row model_gain is not met"),
    ("doc/records/trim_register_ports.csv", "sclk,in,", "sclk,up,", "a direction"),
])
def test_garbled_input_fails(case, path, old, new, message):
    edit(case / path, old, new)
    with pytest.raises(MeasureError, match=message):
        datasheet.build(case, case / "out")
    assert not (case / "out").exists()


@pytest.mark.parametrize("path, message", [
    (SNAPSHOT, "snapshot doc/records/signoff_values.csv does not exist"),
    (CODES_TT, "model record doc/records/model_codes_tt.csv does not exist"),
    ("doc/records/model_samples_slow.csv", "does not exist"),
    (BLOCKER_TT, "does not exist"),
    (RUNS_TT, "transistor record doc/records/transistor_codes_tt.csv does not exist"),
    (RUNS_SLOW, "transistor record doc/records/transistor_codes_slow.csv does not exist"),
    ("doc/records/model_fit_fast.csv", "does not exist"),
    ("doc/records/trim_register_ports.csv", "register table doc/records/trim_register_ports.csv does not exist"),
    ("doc/layout.png", "layout picture doc/layout.png does not exist"),
    ("signoff/pending", "pending list signoff/pending does not exist"),
])
def test_missing_input_fails(case, path, message):
    (case / path).unlink()
    with pytest.raises(MeasureError, match=message):
        datasheet.build(case, case / "out")


def test_register_note_is_needed_once_the_register_exists(case):
    (case / "rtl").mkdir()
    (case / "rtl" / "ktm_trim_reg.sv").write_text("// Trim register.\nmodule ktm_trim_reg; endmodule\n")
    with pytest.raises(MeasureError, match="trim_register.md does not exist, but"):
        datasheetinputs.read_inputs(case)


def test_register_note_is_needed_once_it_is_no_longer_pending(case):
    edit(case / "signoff" / "pending", "trim_register ", "trim_register_flow ")
    with pytest.raises(MeasureError, match="trim_register.md does not exist, but"):
        datasheetinputs.read_inputs(case)


def test_register_note_without_a_frame_section_fails(case):
    (case / "doc" / "notes").mkdir()
    (case / "doc" / "notes" / "trim_register.md").write_text("# Trim register\n\n## Reset\n\nCode 0.\n")
    with pytest.raises(MeasureError, match="no section whose heading names the frame"):
        datasheetinputs.read_inputs(case)


def test_command_fails_with_one_line(case):
    (case / SNAPSHOT).unlink()
    done = subprocess.run([sys.executable, "-m", "ktm.datasheet", "--root", str(case)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stderr.strip() == "ktm.datasheet: snapshot doc/records/signoff_values.csv does not exist"
    assert not (case / "doc" / "datasheet.md").exists()


def test_check_command_fails_on_a_difference(case):
    datasheet.build(case)
    edit(case / "doc" / "datasheet.md", "# keitrimmixer datasheet", "# keitrimmixer data sheet")
    done = subprocess.run([sys.executable, "-m", "ktm.datasheet", "--root", str(case), "--check"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "+# keitrimmixer datasheet" in done.stdout
    assert "differs from its rebuild" in done.stderr


# TRANSISTOR RUNS AGAINST CODE

def test_fitted_line_known_answer():
    """The case's runs lie on a known line, p(c) = a + b c, plus an error that least squares removes."""
    tt = datasheetinputs.read_code_runs(CASE, "tt")
    assert tt.fit.null == pytest.approx(3.5, abs=1e-6)
    assert tt.fit.residual == pytest.approx(0.8e-6, rel=1e-6)
    assert tt.fund_db == pytest.approx(-20.0)
    assert tt.iip2(tt.fit.residual) == pytest.approx(-30.0 - 20.0 - 20 * math.log10(0.8e-6), abs=1e-6)
    assert tt.misfit == pytest.approx(0.2e-6, rel=1e-6)
    slow = datasheetinputs.read_code_runs(CASE, "slow")
    assert slow.fit.null == pytest.approx(-5.25, abs=1e-6)
    assert slow.iip2(slow.fit.residual) == pytest.approx(67.478, abs=1e-3)

    text = datasheet.render(datasheetinputs.read_inputs(CASE))[0]
    assert "| tt | +3.50 | +71.94 | 0.200 |" in text
    assert "| slow | -5.25 | +67.48 | 0.200 |" in text
    assert "| 0 | +58.84 | +58.90 | -48.5 | +56.20 | +56.26 | 68.1 |" in text


@pytest.mark.parametrize("change, message", [
    (lambda text: "".join(line for line in text.splitlines(True) if not line.startswith("#")),
     "transistor_codes_slow.csv begins with no comment line"),
    (lambda text: text.replace("at commit 0123abc", "on the working tree"),
     "transistor_codes_slow.csv: its comment lines name no commit"),
])
def test_runs_without_their_provenance_fail(case, change, message):
    (case / RUNS_SLOW).write_text(change((case / RUNS_SLOW).read_text()))
    with pytest.raises(MeasureError, match=message):
        datasheet.build(case, case / "out")


def test_runs_on_one_phasor_have_no_line_to_fit(case):
    lines = (case / RUNS_SLOW).read_text().splitlines()
    first = lines[3].split(",")
    rows = [",".join([code, *first[1:]]) for code in ("-32", "-16", "0", "15", "31")]
    (case / RUNS_SLOW).write_text("\n".join(lines[:3] + rows) + "\n")
    with pytest.raises(MeasureError, match="transistor_codes_slow.csv: IM2 slope .* no null to fit"):
        datasheet.build(case, case / "out")


def test_runs_at_one_code_have_no_line_to_fit(case):
    lines = (case / RUNS_TT).read_text().splitlines()
    (case / RUNS_TT).write_text("\n".join(lines[:4]) + "\n")
    with pytest.raises(MeasureError, match="transistor_codes_tt.csv: a least-squares fit needs runs at two"):
        datasheet.build(case, case / "out")


LEVER = "model_trim_lever                    the model lacks the trim's lever in this case (doc/notes/model.md).\n"


def test_model_records_are_marked_while_the_lever_is_pending(case):
    (case / "signoff" / "pending").write_text((case / "signoff" / "pending").read_text() + LEVER)
    text = datasheet.render(datasheetinputs.read_inputs(case))[0]
    section = text[text.index("## Model records"):text.index("### Model fit")]
    assert section.startswith("## Model records\n\nThe model's IIP2 records below (against code, over mismatch "
                              "samples and against blocker power) do\nnot hold for the product.")
    assert "model_trim_lever: the model lacks the trim's lever in this case (doc/notes/model.md).\n" in section
    assert "*IIP2 against code at tt and slow. The lines with dots are the model" in text
    assert "The circles are the transistors (extracted core)" in text


def test_model_records_are_not_marked_without_the_lever():
    text = datasheet.render(datasheetinputs.read_inputs(CASE))[0]
    assert "do\nnot hold for the product" not in text
    assert "model_trim_lever" not in text
    assert text.index("## Model records\n\nThe Verilog-A model (model/keitrimmixer.va)") > 0


# TEMPLATE

@pytest.fixture
def template(tmp_path, monkeypatch):
    path = tmp_path / "datasheet_template.md"
    shutil.copyfile(datasheet.TEMPLATE, path)
    monkeypatch.setattr(datasheet, "TEMPLATE", path)
    return path


@pytest.mark.parametrize("old, new, message", [
    ("## Open items\n", "## Open items ($owner)\n", r"fragment datasheet: \$owner is not filled by ktm.datasheet"),
    ("\n$open_items\n", "\n", r"fragment datasheet: \$open_items is filled by ktm.datasheet but not held"),
    ("**Missing input.** The register's note, $note,", "**Missing input.** The register's note",
     r"fragment frame_missing: \$note is filled by ktm.datasheet but not held"),
    ("$pending lists no item", "$pending lists no item for $corner",
     r"fragment no_open_items: \$corner is not filled"),
    ("<!-- no_open_items -->", "<!-- open_items -->", "repeats fragment open_items"),
    ("<!-- samples_corner -->", "<!-- sample_corner -->", "holds unknown fragment sample_corner"),
    ("A number in parentheses", "A number ($) in parentheses", "holds a \\$ that starts no placeholder"),
])
def test_template_mismatch_fails(template, tmp_path, old, new, message):
    edit(template, old, new)
    with pytest.raises(MeasureError, match=message):
        datasheet.build(CASE, tmp_path / "out")
    assert not (tmp_path / "out").exists()
    assert datasheet.main(["--root", str(CASE), "--out", str(tmp_path / "out")]) == 1


def test_template_without_a_fragment_fails(template, tmp_path):
    text = template.read_text()
    template.write_text(text[:text.index("<!-- open_items -->")])
    with pytest.raises(MeasureError, match="lacks fragment no_open_items, open_items"):
        datasheet.Template()


def test_missing_template_fails(template, tmp_path):
    template.unlink()
    with pytest.raises(MeasureError, match="template .*datasheet_template.md does not exist"):
        datasheet.build(CASE, tmp_path / "out")


# COMMITTED DATASHEET

def test_committed_datasheet_is_rebuilt():
    missing = datasheetinputs.missing_inputs(ROOT)
    assert not missing, "inputs not committed: " + ", ".join(map(str, missing))
    assert datasheet.check(ROOT) == []


def test_missing_committed_inputs_are_listed(case):
    assert datasheetinputs.missing_inputs(case) == []
    (case / CODES_TT).unlink()
    (case / RUNS_SLOW).unlink()
    (case / "doc" / "records" / "model_fit_fast.csv").unlink()
    assert datasheetinputs.missing_inputs(case) == [Path(CODES_TT), Path(RUNS_SLOW),
                                                    Path("doc/records/model_fit_fast.csv")]
