import os
import subprocess
import sys
from pathlib import Path

import pytest

from ktm import MeasureError
from ktm import logic

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
BENCH_LOG = (CASES / "trim_reg_tb.log").read_text()
RESET_LOG = "reset applied: t = 100000\nSUMMARY trim_reg_reset_tb samples=2 unknown=3\n"


# SUMMARY LINES

def test_known_summary():
    assert logic.bench_failures(BENCH_LOG) == 2
    assert logic.reset_unknown(RESET_LOG) == 3


@pytest.mark.parametrize("text", [
    BENCH_LOG.replace("failures=2", "failures=two"),
    BENCH_LOG.replace("failures=2", "failures=-2"),
    BENCH_LOG.replace("checks=412 failures=2", "failures=2 checks=412"),
    BENCH_LOG.replace("SUMMARY trim_reg_tb checks=412 failures=2", "SUMMARY trim_reg_tb checks=412"),
])
def test_garbled_summary_fails(text):
    with pytest.raises(MeasureError, match="garbled"):
        logic.bench_failures(text)


@pytest.mark.parametrize("text", [
    "",
    BENCH_LOG.replace("SUMMARY trim_reg_tb", "SUMMARY trim_reg_reset_tb"),
    BENCH_LOG.split("SUMMARY")[0],
])
def test_missing_summary_fails(text):
    with pytest.raises(MeasureError, match="no SUMMARY"):
        logic.bench_failures(text)


def test_extra_summary_fails():
    with pytest.raises(MeasureError, match="2 SUMMARY lines"):
        logic.bench_failures(BENCH_LOG + "SUMMARY trim_reg_tb checks=412 failures=0\n")
    with pytest.raises(MeasureError, match="garbled"):
        logic.bench_failures(BENCH_LOG.replace("failures=2", "failures=2 skipped=5"))


def test_failures_must_match_their_lines():
    with pytest.raises(MeasureError, match="printed 2 FAIL lines"):
        logic.bench_failures(BENCH_LOG.replace("failures=2", "failures=0"))
    with pytest.raises(MeasureError, match="no check"):
        logic.bench_failures("SUMMARY trim_reg_tb checks=0 failures=0\n")


def test_reset_summary_out_of_range_fails():
    with pytest.raises(MeasureError, match="1 times"):
        logic.reset_unknown(RESET_LOG.replace("samples=2", "samples=1"))
    with pytest.raises(MeasureError, match="13 unknown bits"):
        logic.reset_unknown(RESET_LOG.replace("unknown=3", "unknown=13"))


# LOAD PARAMETERS

def test_load_parameters_known():
    values = logic.load_parameters(CASES / "load_parameters.va")
    assert values == {"rl": pytest.approx(520.0), "trim_lin": pytest.approx(3.6234e-4),
                      "trim_cub": pytest.approx(6.01e-9)}


def test_project_model_holds_the_load_parameters():
    values = logic.load_parameters(ROOT / logic.MODEL)
    assert set(values) == set(logic.LOAD_PARAMETERS)


@pytest.mark.parametrize("old, new, message", [
    ("parameter real trim_cub = 6.01e-9;", "", "no parameter real trim_cub"),
    ("trim_lin = 3.6234e-4", "trim_lin = 3.62.34e-4", "not a number"),
    ("trim_lin = 3.6234e-4", "trim_lin = -3.6234e-4", "must be positive"),
    ("parameter real gain", "parameter real rl = 1.0; parameter real gain", "twice"),
])
def test_bad_load_parameters_fail(tmp_path, old, new, message):
    path = tmp_path / "model.va"
    path.write_text((CASES / "load_parameters.va").read_text().replace(old, new))
    with pytest.raises(MeasureError, match=message):
        logic.load_parameters(path)


def test_missing_model_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        logic.load_parameters(tmp_path / "none.va")


# REAL RUNS

def run_logic(tmp_path, *arguments):
    environ = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run([sys.executable, "-m", "ktm.logic", *arguments], cwd=ROOT, env=environ,
                          capture_output=True, text=True)


def figures(stdout):
    return {name: int(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


def test_real_run_passes(tmp_path):
    result = run_logic(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["failures"] == 0
    assert values["reset_unknown_outputs"] == 0
    assert (tmp_path / "run" / "ktm_trim_reg_gates.v").is_file()


def test_real_run_catches_a_reset_left_out(tmp_path):
    # The update register without its reset leaves t unknown after reset, on RTL and gates alike.
    source = (ROOT / logic.RTL).read_text()
    broken = source.replace("always_ff @(posedge sen or negedge rst_n)\n    if (!rst_n) begin\n"
                            "      code       <= '0;\n", "always_ff @(posedge sen or negedge rst_n)\n"
                            "    if (!rst_n) begin\n")
    assert broken != source
    path = tmp_path / "ktm_trim_reg.sv"
    path.write_text(broken)
    result = run_logic(tmp_path, "--rtl", str(path))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["reset_unknown_outputs_rtl"] == 12
    assert values["failures_rtl"] > 0


def test_compile_error_fails(tmp_path):
    path = tmp_path / "ktm_trim_reg.sv"
    path.write_text((ROOT / logic.RTL).read_text().replace("endmodule", ""))
    result = run_logic(tmp_path, "--rtl", str(path))
    assert result.returncode != 0
    assert "ended with status" in result.stderr
    assert "failures =" not in result.stdout
