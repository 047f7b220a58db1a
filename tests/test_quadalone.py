import cmath
import math

import numpy as np
import pytest

from ktm import MeasureError
from ktm import quadalone

STEP = 20e-12
TSET, TWIN = 100e-9, 200e-9
RL = 520.0
LOAD = {"rl": RL, "dr0": 0.0, "trim_lin": 3.6e-4, "trim_cub": 0.0}
IT, ILO = 0.5594e-3, 21.48e-6

# Synthetic quad: lever of the common-mode path, IM2 line over the code, LO term over the phase
CM_LEVER = 0.65 * cmath.exp(0.2j)
TONE_BASE = 3e-6 + 1e-6j  # V at code 0
TONE_SLOPE = 4.2e-6 * cmath.exp(-0.4j)  # V per code
NULL_DEG = 12.0
LO_SIZE = 30e-6  # V
LO_PHASE = 0.7  # rad, of the IM2 that the LO term makes
IDEAL_SLOPE = 0.56e-6 * cmath.exp(3.1j)  # V per code on the two resistors
DRAIN = 11.8e-6 * cmath.exp(-2.1j)  # A of 5 MHz difference current per V of IF offset
OFFSET_READ = 0.97  # IF DC offset at the nodes per volt of source offset


def lo_term(degrees):
    """A line through the origin, nulled at NULL_DEG and NULL_DEG + 180."""
    return LO_SIZE * math.sin(math.radians(degrees - NULL_DEG)) * cmath.exp(1j * LO_PHASE)


def write_run(folder, code, it=0.0, icm=0.0, ilo=0.0, phl=0.0, product=0j, ripple=0.05, columns=quadalone.COLUMNS,
              garble=False, lo_odd=0.7e-6, ifload=0, vofs=0.0, offset=0.0, rhold=quadalone.HOLD_RESISTANCE):
    folder.mkdir(parents=True)
    rdiff = quadalone.load_difference(LOAD, code)
    (folder / "deck.sp").write_text(
        "quad alone\n"
        f".param code={code}\n.param rdiff={rdiff!r}\n"
        f".param ifload={ifload} rl={RL!r} rhold={rhold!r} vhold=0.67 vofs={vofs!r}\n"
        f".param rsrc=100 flo=2.4e9 plo=2 phlo=0\n"
        f".param it={it!r} pht=-14.4 icm={icm!r} fcm=5e6 ilo={ilo!r} phl={phl!r}\n"
        f".param tset={TSET!r} twin={TWIN!r} tstep={STEP!r}\n.end\n")
    time = STEP * np.arange(round((TSET + TWIN) / STEP) + 1)
    omega = 2 * np.pi * 5e6
    for record, sign in ((quadalone.RECORD, 1), (quadalone.LO_REVERSED_RECORD, -1)):
        data = {
            "vif": offset + np.real((product + sign * lo_odd) * np.exp(1j * omega * time))
                   + sign * 1e-3 * np.cos(2 * np.pi * 20e6 * time),
            "vifc": 0.6 - icm * RL * np.cos(omega * time),
            "vcsp": 0.40 + ripple * np.cos(2 * np.pi * 4.8e9 * time) + 0.01 * np.cos(2 * np.pi * 2.42e9 * time),
            "vcsn": 0.40 + ripple * np.cos(2 * np.pi * 4.8e9 * time) - 0.01 * np.cos(2 * np.pi * 2.42e9 * time),
        }
        table = np.column_stack([time] + [data[name] for name in columns])
        text = " time " + " ".join(columns) + "\n" + "\n".join(" ".join(f"{cell:.12e}" for cell in row)
                                                             for row in table)
        if garble:
            text = text.replace("e-", "x-", 1)
        (folder / record).write_text(text + "\n")
    return folder


def write_held(folder, drain=DRAIN, sign=1, intercept=0j, rhold=quadalone.HOLD_RESISTANCE):
    """Held runs whose difference current is intercept + drain x the IF offset; sign -1 swaps the offsets."""
    for vofs in (-quadalone.HOLD_OFFSET, quadalone.HOLD_OFFSET):
        offset = sign * vofs * OFFSET_READ
        current = intercept + drain * offset
        write_run(folder / f"held_{vofs * 1e3:+.2f}mv", quadalone.CODES[0], it=IT, ifload=2, vofs=sign * vofs,
                  offset=offset, product=-current * rhold, rhold=rhold)


def write_quad(folder, lever=CM_LEVER, slope=TONE_SLOPE, null_deg=NULL_DEG, ripple=0.05, floor=False,
               ideal_slope=IDEAL_SLOPE, drain=DRAIN):
    icm = quadalone.CM_CURRENT
    for code in quadalone.CODES:
        rdiff = quadalone.load_difference(LOAD, code)
        write_run(folder / f"cm_{code:+d}", code, icm=icm, product=-lever * icm * rdiff, ripple=ripple)
        write_run(folder / f"tone_{code:+d}", code, it=IT, product=TONE_BASE + slope * code, ripple=ripple)
        write_run(folder / f"ideal_{code:+d}", code, it=IT, ifload=1, product=ideal_slope * (code + 0.5))
        if floor:
            write_run(folder / f"floor_{code:+d}", code, product=20e-9 + 1e-9 * code)
    write_held(folder, drain)
    code = quadalone.CODES[0]
    for phase in quadalone.PHASES:
        term = LO_SIZE * math.sin(math.radians(phase - null_deg)) * cmath.exp(1j * LO_PHASE)
        write_run(folder / f"phase_{phase:03.0f}", code, it=IT, ilo=ILO, phl=phase,
                  product=TONE_BASE + slope * code + term, ripple=ripple)
    return folder


# KNOWN ANSWERS

def test_known_levers_null_and_ripple(tmp_path):
    write_quad(tmp_path / "transistor", floor=True)
    figures = dict(quadalone.post(tmp_path))
    assert figures["transistor_cm_lever"] == pytest.approx(0.65, rel=1e-4)
    assert figures["transistor_cm_lever_phase_deg"] == pytest.approx(math.degrees(0.2), abs=0.01)
    assert figures["transistor_tone_lever_nv_per_code"] == pytest.approx(4200, rel=1e-4)
    assert figures["transistor_null_angle_deg"] == pytest.approx(NULL_DEG, abs=0.01)
    assert figures["transistor_null_fit_misfit"] < 1e-4
    assert figures["transistor_null_base_shift"] < 1e-4
    assert figures["transistor_cs_ripple_2lo_mv"] == pytest.approx(50.0, rel=1e-4)
    assert figures["transistor_cs_cm_ripple_2lo_mv"] == pytest.approx(50.0, rel=1e-4)
    assert figures["transistor_floor_nv_per_code"] == pytest.approx(1.0, rel=1e-3)
    assert figures["transistor_lo_odd_if5_largest_nv"] == pytest.approx(700.0, rel=1e-4)
    assert figures["transistor_tone_lever_ideal_nv_per_code"] == pytest.approx(560.0, rel=1e-4)
    assert figures["transistor_tone_lever_ideal_phase_deg"] == pytest.approx(math.degrees(3.1), abs=0.01)
    assert figures["transistor_drain_lever_na_per_mv"] == pytest.approx(11.8, rel=1e-4)
    assert figures["transistor_drain_lever_phase_deg"] == pytest.approx(math.degrees(-2.1), abs=0.01)
    assert figures["transistor_drain_intercept_share"] < 1e-4
    assert figures["transistor_held_offset_high_mv"] == pytest.approx(3.37 * OFFSET_READ, rel=1e-6)


def drain_figures(folder):
    figures = dict(quadalone.post(folder, quads=("a",)))
    return cmath.rect(figures["a_drain_lever_na_per_mv"], math.radians(figures["a_drain_lever_phase_deg"]))


def test_drain_lever_follows_the_current_and_the_sign_of_the_offset(tmp_path):
    write_quad(tmp_path / "base" / "a")
    write_quad(tmp_path / "doubled" / "a", drain=2 * DRAIN)
    write_quad(tmp_path / "swapped" / "a")
    for path in (tmp_path / "swapped" / "a").glob("held_*"):
        for record in path.iterdir():
            record.unlink()
        path.rmdir()
    write_held(tmp_path / "swapped" / "a", sign=-1, drain=-DRAIN)
    base = drain_figures(tmp_path / "base")
    assert base == pytest.approx(DRAIN * 1e6, rel=1e-4)
    assert drain_figures(tmp_path / "doubled") == pytest.approx(2 * base, rel=1e-4)
    assert drain_figures(tmp_path / "swapped") == pytest.approx(-base, rel=1e-4)


def test_drain_lever_of_one_held_run_pair():
    def held(vofs, current):
        return quadalone.Reading(None, -16, 0.0, IT, 0, 0, 0, -current * 51.0, 0j, 0j, 0, 0, 0.61, 0.39,
                                 ifload=2, vofs=vofs, rhold=51.0, if_dc_diff=vofs)
    low, high = held(-2e-3, -20e-9 + 0j), held(2e-3, 20e-9 + 0j)
    assert quadalone.drain_lever(low, high) == pytest.approx(1e-5)
    assert quadalone.drain_lever(low, held(2e-3, 60e-9 + 0j)) == pytest.approx(2e-5)
    with pytest.raises(MeasureError, match="do not|apart"):
        quadalone.drain_lever(low, quadalone.Reading(None, -16, 0.0, IT, 0, 0, 0, 0j, 0j, 0j, 0, 0, 0.61, 0.39,
                                                     ifload=2, vofs=2e-3, rhold=51.0, if_dc_diff=-3e-3))


def test_hold_source_puts_the_if_where_the_load_put_it():
    bias = quadalone.Bias(1.15e-3, 0.40, 1.6e-3, 236e-15, 0.60, LOAD)
    tone = quadalone.Reading(None, -16, 0.0, IT, 0, 0, 0, 0j, 0j, 0j, 0, 0, 0.613, 0.39)
    assert quadalone.hold_source(bias, tone) == pytest.approx(0.613 + 1.15e-3 * 51.0)
    runs = quadalone.held_plan(bias, {"it": IT, "pht": -14.4, "ilo": ILO}, tone)
    assert [values["vofs"] for _, values in runs] == [-quadalone.HOLD_OFFSET, quadalone.HOLD_OFFSET]
    assert all(values["ifload"] == 2 and values["it"] == IT and values["ilo"] == 0 for _, values in runs)


def test_lever_of_ideal_switches_is_one():
    low = quadalone.Reading(None, -16, -10.0, 0, 4e-6, 0, 0, 40e-6 + 0j, 0j, 0j, 0, 0, 0, 0)
    high = quadalone.Reading(None, 15, 10.0, 0, 4e-6, 0, 0, -40e-6 + 0j, 0j, 0j, 0, 0, 0, 0)
    assert quadalone.cm_lever(low, high) == pytest.approx(1.0)


@pytest.mark.parametrize("null_deg", [0.5, 57.0, 101.0, 179.0])
def test_null_angle_of_a_synthetic_sinusoid(null_deg):
    products = [TONE_BASE + LO_SIZE * math.sin(math.radians(phase - null_deg)) * cmath.exp(1j * LO_PHASE)
                for phase in quadalone.PHASES]
    term, misfit = quadalone.fit_lo_term(quadalone.PHASES, products)
    assert misfit < 1e-15
    assert term.null_deg == pytest.approx(null_deg, abs=1e-6)
    assert term.base == pytest.approx(TONE_BASE)
    assert abs(term.at(null_deg + 180.0) - TONE_BASE) < 1e-12


def test_comparison_of_two_quads(tmp_path):
    write_quad(tmp_path / "transistor")
    write_quad(tmp_path / "model", lever=CM_LEVER * 1.05, slope=TONE_SLOPE * 0.8, null_deg=NULL_DEG + 178.5,
               ripple=0.056, ideal_slope=IDEAL_SLOPE * 0.5, drain=DRAIN * cmath.exp(0.05j))
    figures = dict(quadalone.post(tmp_path))
    assert figures["cm_lever_err"] == pytest.approx(0.05, rel=1e-3)
    assert figures["cm_lever_agrees"] == 1
    assert figures["tone_lever_err"] == pytest.approx(0.2, rel=1e-3)
    assert figures["tone_lever_agrees"] == 0
    assert figures["null_angle_err_deg"] == pytest.approx(1.5, abs=0.01)
    assert figures["null_angle_agrees"] == 1
    assert figures["cs_ripple_2lo_err"] == pytest.approx(0.12, rel=1e-3)
    assert figures["drain_lever_err"] == pytest.approx(abs(cmath.exp(0.05j) - 1), rel=1e-3)
    assert figures["drain_lever_agrees"] == 1
    assert figures["tone_lever_ideal_err"] == pytest.approx(0.5, rel=1e-3)
    assert "tone_lever_ideal_agrees" not in figures
    assert figures["figures_agreeing"] == 3


def test_second_order_term_leaves_the_null_and_shows_as_misfit():
    second = 2e-6 * cmath.exp(0.3j)
    products = [TONE_BASE + lo_term(phase) + second * cmath.exp(2j * math.radians(phase))
                for phase in quadalone.PHASES]
    term, misfit = quadalone.fit_lo_term(quadalone.PHASES, products)
    assert term.null_deg == pytest.approx(NULL_DEG, abs=1e-6)
    assert misfit == pytest.approx(2e-6, rel=1e-6)


# BAD INPUT

def test_phases_too_few_or_without_null_fail():
    with pytest.raises(MeasureError, match="three"):
        quadalone.fit_lo_term([0.0, 120.0, 360.0], [1e-6, 2e-6, 1e-6])
    circle = [1e-6 * cmath.exp(1j * math.radians(phase)) for phase in quadalone.PHASES]
    with pytest.raises(MeasureError, match="no null angle"):
        quadalone.fit_lo_term(quadalone.PHASES, circle)


def test_missing_record_exits_non_zero(tmp_path, capsys):
    write_quad(tmp_path / "transistor")
    (tmp_path / "transistor" / "tone_+15" / quadalone.RECORD).unlink()
    assert quadalone.main(["--post", str(tmp_path)]) == 1
    assert "tone_+15/out.txt does not exist" in capsys.readouterr().err


def test_garbled_record_exits_non_zero(tmp_path, capsys):
    write_quad(tmp_path / "transistor")
    folder = tmp_path / "transistor" / "cm_-16"
    for path in folder.iterdir():
        path.unlink()
    folder.rmdir()
    write_run(folder, -16, icm=quadalone.CM_CURRENT, garble=True)
    assert quadalone.main(["--post", str(tmp_path)]) == 1
    assert "is not a number" in capsys.readouterr().err


def test_record_that_repeats_the_normal_one_fails(tmp_path):
    folder = write_run(tmp_path / "tone_-16", -16, it=IT)
    (folder / quadalone.LO_REVERSED_RECORD).write_text((folder / quadalone.RECORD).read_text())
    with pytest.raises(MeasureError, match="LO was not reversed"):
        quadalone.read_run(folder)


def test_missing_column_or_run_fails(tmp_path):
    write_quad(tmp_path / "a")
    target = tmp_path / "a" / "phase_090"
    for path in target.iterdir():
        path.unlink()
    target.rmdir()
    target = tmp_path / "a" / "phase_180"
    for path in target.iterdir():
        path.unlink()
    target.rmdir()
    with pytest.raises(MeasureError, match="three"):
        quadalone.post(tmp_path, quads=("a",))
    write_run(tmp_path / "b" / "cm_-16", -16, icm=quadalone.CM_CURRENT, columns=("vif", "vcsp", "vcsn"))
    with pytest.raises(MeasureError, match="does not name time then vifc"):
        quadalone.read_run(tmp_path / "b" / "cm_-16")


def test_missing_held_or_ideal_run_exits_non_zero(tmp_path, capsys):
    write_quad(tmp_path / "transistor")
    folder = tmp_path / "transistor" / "held_+3.37mv"
    for path in folder.iterdir():
        path.unlink()
    folder.rmdir()
    assert quadalone.main(["--post", str(tmp_path)]) == 1
    assert "the held runs need two offsets, and the folders hold -3.37 mV" in capsys.readouterr().err
    write_held(tmp_path / "again", sign=1)
    (tmp_path / "again" / "held_-3.37mv" / quadalone.LO_REVERSED_RECORD).unlink()
    with pytest.raises(MeasureError, match="out_lo_reversed.txt does not exist"):
        quadalone.read_run(tmp_path / "again" / "held_-3.37mv")
    write_quad(tmp_path / "ideal" / "transistor")
    (tmp_path / "ideal" / "transistor" / "ideal_+15" / "deck.sp").unlink()
    assert quadalone.main(["--post", str(tmp_path / "ideal")]) == 1
    assert "the ideal runs need two codes, and the folders hold -16" in capsys.readouterr().err


def test_garbled_held_run_exits_non_zero(tmp_path, capsys):
    write_quad(tmp_path / "transistor")
    folder = tmp_path / "transistor" / "held_+3.37mv"
    text = (folder / quadalone.RECORD).read_text()
    (folder / quadalone.RECORD).write_text(text.replace("e-", "x-", 1))
    assert quadalone.main(["--post", str(tmp_path)]) == 1
    assert "is not a number" in capsys.readouterr().err


def test_held_run_with_bad_deck_fails(tmp_path):
    write_run(tmp_path / "zero", -16, it=IT, ifload=2, vofs=1e-3, rhold=0.0)
    with pytest.raises(MeasureError, match="held through 0 ohm"):
        quadalone.read_run(tmp_path / "zero")
    write_run(tmp_path / "load", -16, it=IT, ifload=3)
    with pytest.raises(MeasureError, match="none of the deck's IF loads"):
        quadalone.read_run(tmp_path / "load")
    write_run(tmp_path / "cm", -16, icm=quadalone.CM_CURRENT, ifload=2, vofs=1e-3)
    with pytest.raises(MeasureError, match="match no run of the bench on IF load 2"):
        quadalone.read_run(tmp_path / "cm").role
    deck = tmp_path / "zero" / "deck.sp"
    deck.write_text(deck.read_text().replace("vofs=0.001", "vofs=1x-3"))
    with pytest.raises(MeasureError, match="garbled .param vofs"):
        quadalone.read_run(tmp_path / "zero")


def test_empty_folder_exits_non_zero(tmp_path, capsys):
    assert quadalone.main(["--post", str(tmp_path)]) == 1
    assert "holds no transistor or model run folders" in capsys.readouterr().err
