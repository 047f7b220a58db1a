import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))
import budget  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


# IIP2 ARITHMETIC
def test_two_in_phase_terms_at_56_give_50():
    assert budget.in_phase(56.0, 56.0) == pytest.approx(50.0, abs=0.05)


def test_two_orthogonal_terms_at_56_give_53():
    assert budget.power_sum(56.0, 56.0) == pytest.approx(56.0 - 10 * math.log10(2), abs=0.01)


def test_sum_is_order_free_and_dominated_by_the_worst_term():
    assert budget.in_phase(56.0, 70.0) == pytest.approx(budget.in_phase(70.0, 56.0))
    assert budget.in_phase(56.0, 70.0) == pytest.approx(54.42, abs=0.01)
    assert budget.power_sum(70.0, 56.0) == pytest.approx(55.83, abs=0.01)


def test_residual_needed_against_self_mixing():
    assert budget.in_phase_remainder(50.0, 56.0) == pytest.approx(56.0, abs=0.05)
    assert budget.in_phase_remainder(52.0, 56.0) == pytest.approx(60.7, abs=0.05)
    # quantization at +70.5 dBm and the floor at +75 dBm leave +61.3 dBm out of phase
    assert budget.power_remainder(60.66, 70.5, 75.0) == pytest.approx(61.3, abs=0.05)


def test_remainder_refuses_a_total_the_known_terms_miss():
    with pytest.raises(budget.BudgetError):
        budget.in_phase_remainder(57.0, 56.0)
    with pytest.raises(budget.BudgetError):
        budget.power_remainder(57.0, 56.0)


def test_imbalance_known_answer():
    numbers = {"pair_gm": 0.024, "pair_a2": 0.12, "source_ohm": 100.0}
    gate = 4 / math.pi * 0.024 / 0.12
    expected = 10 * math.log10((2 * gate) ** 2 / 800 / 1e-3)
    assert budget.iip2_at_imbalance(numbers, 0.0, 1.0, 1.0) == pytest.approx(expected, abs=1e-6)
    doubled = budget.iip2_at_imbalance(numbers, 0.0, 1.0, 2.0)
    assert budget.iip2_at_imbalance(numbers, 0.0, 1.0, 1.0) - doubled == pytest.approx(20 * math.log10(2))


# VALUES FILE
def test_values_file_is_read(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "gain_typical,tt,12.0,dB,schematic\niip2_trimmed,slow,51.5,dBm,layout\n"
                    "iip2_trimmed,fast,50.5,dBm,layout\n")
    values = budget.read_values(path)
    assert budget.bench(values, "gain_typical", "tt") == "12 dB (tt, schematic)"
    assert budget.bench(values, "gain_typical", "fast") == "not run"
    assert budget.bench(values, "iip2_trimmed") == "51.5 dBm (slow, layout), 50.5 dBm (fast, layout)"
    assert budget.bench(None, "power", "tt") == "not run"


def test_sampled_rows_match_their_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "iip2_trimmed,\"slow, min of 2 samples\",51.5,dBm,schematic\n")
    values = budget.read_values(path)
    assert budget.bench(values, "iip2_trimmed", "slow") == "51.5 dBm (slow, min of 2 samples, schematic)"
    assert budget.bench(values, "iip2_trimmed", "fast") == "not run"


def test_values_are_found_in_build(tmp_path):
    assert budget.found_values(tmp_path) == (None, [])
    for folder, text in (("signoff/keitrimmixer", "power,tt,5.1,mW,schematic\n"),
                         ("typical/gain", "gain_typical,tt,12.5,dB,schematic\n")):
        spec = tmp_path / "build" / folder / "spec"
        spec.mkdir(parents=True)
        (spec / "values.csv").write_text(HEADER + text)
    values, paths = budget.found_values(tmp_path)
    assert len(paths) == 2
    assert budget.bench(values, "power", "tt") == "5.1 mW (tt, schematic)"
    assert budget.bench(values, "gain_typical", "tt") == "12.5 dB (tt, schematic)"


@pytest.mark.parametrize("text", [
    "row,where,value,unit\ngain_typical,tt,12.0,dB\n",
    HEADER + "gain_typical,tt,twelve,dB,schematic\n",
    HEADER + "gain_typical,tt,12.0,dB\n",
    HEADER + "gain_typical,tt,nan,dB,schematic\n",
    HEADER + "gain_typical,tt,12.0,dB,guessed\n",
    "",
])
def test_garbled_values_file_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(budget.BudgetError):
        budget.read_values(path)


def test_garbled_values_file_stops_the_script(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "power,tt,,mW,schematic\n")
    result = subprocess.run([sys.executable, str(ROOT / "sizing" / "budget.py"), "--values", str(path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_script_prints_budgets_beside_the_figures(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "power,tt,5.1,mW,schematic\n")
    result = subprocess.run([sys.executable, str(ROOT / "sizing" / "budget.py"), "--values", str(path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    power = next(line for line in result.stdout.splitlines() if line.strip().startswith("power at"))
    assert power.endswith("5.1 mW (tt, schematic)")
    assert "not run" in result.stdout


def test_budgets_without_figures_say_not_run():
    sizing = budget.size.run()
    lines = budget.budgets(sizing)
    checked = [line for line in budget.report(lines, None) if line.rstrip().endswith("not run")]
    assert len(checked) == sum(1 for line in lines if line.row)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.read_values(tmp_path / "absent.csv")
