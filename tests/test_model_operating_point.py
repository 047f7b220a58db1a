import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ktm import MeasureError
from ktm.model import render
from ktm.records import read_figure
from ktm.trim import standalone

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# CS range of the transistor quad (schematic, with its wire estimates) in the same held case at tt
# (0.246 to 0.511 V over both transients)
# and of the transistor mixer's two-tone run at tt, code -16 (0.260 to 0.495 V, start-up included),
# each widened by 15 mV. The false operating point that these cases once found sat at -6.8 V.
HELD_RANGE = (0.231, 0.526)
TWOTONE_RANGE = (0.245, 0.510)

# Bias of the quad alone from the tt fit (doc/records/quad_alone_tt.csv), IF held 3.37 mV apart
# around 0.613 V, where the trim load puts it, through 51 ohm per side
HELD = {"ifload": 2, "code": 0, "rdiff": 0, "idc": 1.151649e-3, "vcs": 0.40172617, "gcs": 1.607983e-3,
        "ccs": 236.420655e-15, "it": 0.5594e-3, "icm": 0, "ilo": 0, "rhold": 51, "vhold": 0.6717,
        "vofs": 3.37e-3}

BREAKDOWN = ("timestep too small", "singular matrix", "simulation interrupted", "no convergence")


def simulate(tmp_path, deck, netlist, values):
    """Render a bench on a committed model netlist at tt, run it and return its folder and log."""
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        raise MeasureError("openvaf and ngspice are needed to run the model")
    if not os.environ.get("PDK_ROOT"):
        raise MeasureError("environment lacks PDK_ROOT")
    setup = standalone(dict(os.environ), ROOT, "tt", None, tmp_path)
    osdi = tmp_path / "keitrimmixer.osdi"
    built = subprocess.run(["openvaf", str(ROOT / "model" / "keitrimmixer.va"), "-o", str(osdi)],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "deck.sp").write_text(render(ROOT, deck, setup.header, netlist, values, osdi))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=setup.environ, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    broken = [phrase for phrase in BREAKDOWN if phrase in log.lower()]
    assert not broken, f"the run broke down ({', '.join(broken)}):\n{log[-2000:]}"
    return folder, log


def quad_alone_netlist(case, path):
    """ktm_quad of a committed model netlist alone, its card and subcircuit, so that the quad-alone deck
    takes ktm_load and ktm_bias as transistors, as the bench does."""
    lines = case.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt ktm_quad "))
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    card = [line for line in lines if line.lower().startswith(".model ktm_quad_m ")]
    assert len(card) == 1, f"{case} holds {len(card)} cards of ktm_quad_m"
    path.write_text("\n".join(card + lines[start:end + 1]) + "\n")
    return path


def record(folder, name):
    path = folder / name
    assert path.is_file(), f"{path} was not written"
    data = np.loadtxt(path, skiprows=1)
    assert data.ndim == 2 and len(data) > 100
    return data


def test_model_quad_holds_its_operating_point_with_the_if_held(tmp_path):
    # The quad of the tt fit with the IF held by 51 ohm and the tones at CS, on the transistor bias. The
    # law without its drain factor's floor settled at CS = -6.8 V here and stopped on its time step.
    quad = quad_alone_netlist(CASES / "model_tt_nominal.spice", tmp_path / "quad.spice")
    folder, _ = simulate(tmp_path, Path("benches/quad_alone.sp"), quad, HELD)
    for name in ("out.txt", "out_lo_reversed.txt"):
        data = record(folder, name)
        assert data[-1, 0] == pytest.approx(300e-9, abs=1e-11)
        cs = data[:, 3:5]  # time, vif, vifc, vcsp, vcsn
        assert HELD_RANGE[0] < cs.min() and cs.max() < HELD_RANGE[1], (cs.min(), cs.max())
        assert 0.60 < data[:, 2].mean() < 0.63  # the IF common mode stays where it is held


def test_model_runs_the_yield_sample_that_stopped(tmp_path):
    # tt mismatch sample 7 at code +15, where the model's yield record stopped at 109 ps at 09ad02e.
    # The model of a44cedc already ran it to the end, so this case guards the run and does not
    # reproduce that stop.
    folder, log = simulate(tmp_path, Path("benches/model/twotone.sp"), CASES / "model_tt_sample7.spice",
                           {"code": 15})
    for name in ("out.txt", "out_lo_reversed.txt"):
        assert record(folder, name)[-1, 0] == pytest.approx(420e-9, abs=1e-11)
    for name in ("csp_min_v", "csn_min_v", "csp_max_v", "csn_max_v"):
        value = read_figure(log, name, "the model's two-tone run")
        assert TWOTONE_RANGE[0] < value < TWOTONE_RANGE[1], (name, value)


def test_committed_model_cases_name_their_generator():
    for name in ("model_tt_nominal.spice", "model_tt_sample7.spice"):
        first = (CASES / name).read_text().splitlines()[0]
        assert first.startswith("* Generated by make model-cases"), first
