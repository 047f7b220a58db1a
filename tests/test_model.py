import csv
import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from ktm import MeasureError
from ktm import model
from ktm import modelrecords
from ktm import switchlaw
from ktm import trimfit


# DECK PARAMETERS

def test_set_params_replaces_one_assignment():
    text = ".param vcs=0.25 vif=0.78\nR1 a b 1k\n"
    assert model.set_params(text, {"vif": 0.6}, "deck") == ".param vcs=0.25 vif=0.6\nR1 a b 1k\n"


def test_set_params_missing_or_repeated_fails():
    with pytest.raises(MeasureError, match="0 times"):
        model.set_params(".param vcs=0.25\n", {"vif": 0.6}, "deck")
    with pytest.raises(MeasureError, match="2 times"):
        model.set_params(".param vif=0.7\n.param vif=0.8\n", {"vif": 0.6}, "deck")


# PAIR

def pair_grid(terms):
    u = np.tile(model.PAIR_GATE, len(model.PAIR_DRAIN))
    w = np.repeat(model.PAIR_DRAIN, len(model.PAIR_GATE))
    current = sum(value * u ** model.PAIR_TERMS[name][0] * w ** model.PAIR_TERMS[name][1]
                  for name, value in terms.items())
    return u, current


def test_fit_pair_recovers_known_terms():
    terms = {"i0": 2e-3, "g1": 21e-3, "g2": 0.07, "g3": -0.4, "go1": 2e-3, "gx11": 0.09, "gx21": -0.2}
    u, current = pair_grid(terms)
    fitted, misfit = model.fit_pair(u, current)
    for name, value in terms.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6, abs=1e-9)
    assert misfit < 1e-9


def test_fit_pair_rejects_wrong_grid_and_reversed_current():
    u, current = pair_grid({"i0": 2e-3, "g1": 21e-3})
    with pytest.raises(MeasureError, match="points"):
        model.fit_pair(u[:-1], current[:-1])
    with pytest.raises(MeasureError, match="gate steps"):
        model.fit_pair(u * 2, current)
    with pytest.raises(MeasureError, match="not a conducting pair"):
        model.fit_pair(u, -current)


# SWITCH

def test_fit_switch_recovers_ekv_threshold_and_slope():
    ut = 0.02585
    vg = np.arange(0, 1.3001, 0.01)
    current = model.ekv(vg, 0.3, 0.75, 0.32, 6e-5, 1.22, ut)
    vt, slope, ispec, error = model.fit_switch(vg, current, 0.3, 0.75, ut)
    assert vt == pytest.approx(0.32, abs=0.002)
    assert slope == pytest.approx(1.22, abs=0.006)
    assert ispec == pytest.approx(6e-5, rel=0.05)
    assert error < 0.01

    # a threshold 50 mV higher is told apart with the slope held
    vt_high, *_ = model.fit_switch(vg, model.ekv(vg, 0.3, 0.75, 0.37, 6e-5, 1.22, ut), 0.3, 0.75, ut,
                                   slope, ispec)
    assert vt_high == pytest.approx(0.37, abs=0.002)


def test_fit_switch_without_conduction_fails():
    vg = np.arange(0, 1.3, 0.01)
    with pytest.raises(MeasureError, match="points above"):
        model.fit_switch(vg, np.full_like(vg, 1e-9), 0.3, 0.75, 0.0259)


# CHARGE-BASED SWITCH LAW

UT = 0.02585
SWITCH_LAW = switchlaw.Law(vt=0.32, slope=1.15, ispec=5e-5, sigma=0.08, lam=-0.12)
SWITCH_CHARGE = switchlaw.Charge(c_ch=72e-15, c_ov=13e-15, c_gb=9e-15)
LO_REGION = switchlaw.Region((0.3, 1.23), (0.12, 0.3))


def write_switch_sweeps(folder, law, sources=(0.32, 0.40, 0.48)):
    gate = np.arange(0, 1.3001, 0.05)
    drain = np.arange(0, 0.5001, 0.02)
    for name, source in zip(switchlaw.DC_RECORDS, sources):
        rows = [" v-sweep vgate vdrain vsource id"]
        for vd in source + drain:
            for vg in gate:
                rows.append(f" {vg:.6e} {vg:.6e} {vd:.6e} {source:.6e} {switchlaw.current(law, vg, source, vd, UT):.9e}")
        (folder / name).write_text("\n".join(rows) + "\n")


def test_switch_law_with_defaults_is_the_plain_channel():
    vg = np.arange(0, 1.3001, 0.1)
    plain = switchlaw.Law(vt=0.32, slope=1.15, ispec=5e-5)
    # the drain factor's floor moves m = 1 by 6e-9
    assert switchlaw.current(plain, vg, 0.4, 0.6, UT) == pytest.approx(model.ekv(vg, 0.4, 0.6, 0.32, 5e-5, 1.15, UT),
                                                                       rel=1e-8, abs=1e-30)


def test_drain_factor_keeps_the_channel_on_at_any_drain():
    law = switchlaw.Law(vt=0.32, slope=1.15, ispec=5e-5, lam=-0.125)
    near = switchlaw.current(law, 1.2, 0.4, 0.6, UT)
    assert near == pytest.approx(switchlaw.current(switchlaw.Law(vt=0.32, slope=1.15, ispec=5e-5), 1.2, 0.4, 0.6, UT)
                                 * (1 - 0.125 * 0.2), rel=1e-8)
    # a plain 1 + lam V_DS reaches zero at 8 V and turns negative beyond it
    far = switchlaw.current(law, 1.2, -7.8, 0.6, UT)
    assert far > 0
    assert switchlaw.drain_factor(np.array([-5.0, 0.0, 0.2]))[0] == pytest.approx(switchlaw.DRAIN_FLOOR, rel=1e-6)


def test_fit_law_recovers_a_synthetic_sweep(tmp_path):
    write_switch_sweeps(tmp_path, SWITCH_LAW)
    sweeps = switchlaw.read_sweeps(tmp_path)
    law, log_error, gds_error = switchlaw.fit_law(sweeps, LO_REGION, UT)
    assert law.vt == pytest.approx(0.32, abs=2e-3)
    assert law.slope == pytest.approx(1.15, abs=5e-3)
    assert law.ispec == pytest.approx(5e-5, rel=0.02)
    assert law.sigma == pytest.approx(0.08, abs=2e-3)
    assert law.lam == pytest.approx(-0.12, abs=5e-3)
    assert log_error < 1e-3 and gds_error < 1e-3


def test_fit_charge_recovers_the_overlaps_and_channel():
    vg = np.tile(np.arange(0, 1.3001, 0.05), 3)
    vd = 0.4 + np.repeat([0.0, 0.14, 0.3], len(vg) // 3)
    gg, sg, dg = switchlaw.capacitances(SWITCH_LAW, SWITCH_CHARGE, vg, 0.4, vd, UT)
    data = {"cgate": vg, "cdrain": vd, "cgg": gg, "csg": sg, "cdg": dg}
    charge, misfit = switchlaw.fit_charge(SWITCH_LAW, data, 0.4, UT, LO_REGION)
    assert charge.c_ch == pytest.approx(72e-15, rel=1e-6)
    assert charge.c_ov == pytest.approx(13e-15, rel=1e-6)
    assert charge.c_gb == pytest.approx(9e-15, rel=1e-6)
    assert misfit < 1e-20


def test_lo_capacitance_of_the_overlaps_alone():
    # with no channel charge the gate sees exactly both overlaps
    t = np.arange(1000) / 1000
    gate = 0.77 + 0.46 * np.cos(2 * math.pi * 10 * t)
    tone = lambda samples: 2 * np.mean(samples * np.exp(-2j * math.pi * 10 * t))
    charge = switchlaw.Charge(c_ch=0.0, c_ov=13e-15, c_gb=9e-15)
    real, imaginary = switchlaw.lo_capacitance(SWITCH_LAW, charge, gate, 0.4 + 0 * t, 0.6, UT, tone)
    assert real == pytest.approx(26e-15, rel=1e-9)
    assert abs(imaginary) < 1e-24


def test_switch_sweep_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError, match="switch_2d_0.txt does not exist"):
        switchlaw.read_sweeps(tmp_path)
    write_switch_sweeps(tmp_path, SWITCH_LAW)
    record = tmp_path / switchlaw.DC_RECORDS[1]
    lines = record.read_text().splitlines()
    record.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasureError, match="not a grid"):
        switchlaw.read_sweeps(tmp_path)
    record.write_text("\n".join(lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:]) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        switchlaw.read_sweeps(tmp_path)
    record.write_text("\n".join([lines[0].replace(" id", " idd")] + lines[1:]) + "\n")
    with pytest.raises(MeasureError, match="lacks id"):
        switchlaw.read_sweeps(tmp_path)


def test_switch_sweep_of_an_open_switch_fails(tmp_path):
    write_switch_sweeps(tmp_path, switchlaw.Law(vt=3.0, slope=1.15, ispec=5e-5))
    with pytest.raises(MeasureError, match="too few conducting points"):
        switchlaw.fit_law(switchlaw.read_sweeps(tmp_path), LO_REGION, UT)


def test_new_switch_parameters_default_to_the_plain_law():
    source = (Path(__file__).parent.parent / "model" / "keitrimmixer.va").read_text()
    for name in ("sigma", "lambda", "theta", "c_ch", "c_ov"):
        assert re.search(rf"parameter real {name} = 0\.0\b", source), name


# LOAD

def test_fit_load_recovers_imbalance_terms():
    x = np.arange(64) - 31.5
    imbalance = 1e-3 - 3.6e-4 * x - 6e-9 * x ** 3
    rifp = 520 * (1 + imbalance / 2)
    rifn = 520 * (1 - imbalance / 2)
    rl, dr0, lin, cub, misfit = model.fit_load(rifp, rifn)
    assert rl == pytest.approx(520)
    assert (dr0, lin, cub) == pytest.approx((1e-3, 3.6e-4, 6e-9), rel=1e-6)
    assert misfit < 1e-12


def test_fit_load_rejects_short_record_and_rising_imbalance():
    x = np.arange(64) - 31.5
    rifp, rifn = 520 * (1 - 1.8e-4 * x), 520 * (1 + 1.8e-4 * x)
    with pytest.raises(MeasureError, match="not 64"):
        model.fit_load(rifp[:63], rifn[:63])
    with pytest.raises(MeasureError, match="does not fall"):
        model.fit_load(rifn, rifp)


# NETLIST CAPACITORS

NETLIST = """* test core
.subckt ktm_core RFP RFN LOP LON IFP IFN GB LB VBP T5 T4 T3 T2 T1 T0 VDD VSS
C1 csp VSS 20f
C2 csp IFN 3f
C3 xload_up0 VSS 100f
C4 LOP xquad_lcp 2.5f
XM1 IFP xquad_glp csp VSS sg13_lv_nmos w=1u l=0.13u
.ends
.subckt other a b
C9 csp b 1p
.ends
"""


def test_core_capacitors_keep_model_nets_only(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(NETLIST)
    kept, skipped = model.core_capacitors(path)
    assert kept == ["C1 csp vss 2e-14", "C2 csp ifn 3e-15", "C4 lop xquad_lcp 2.5e-15"]
    assert skipped == pytest.approx(100e-15)
    totals = model.netlist_capacitance(path, ("csp", "ifn"))
    assert totals["csp"] == pytest.approx(23e-15)
    assert totals["ifn"] == pytest.approx(3e-15)


def test_core_capacitors_garbled_or_missing_core_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(NETLIST.replace("C1 csp VSS 20f", "C1 csp VSS twenty"))
    with pytest.raises(MeasureError, match="no value"):
        model.core_capacitors(path)
    path.write_text(".subckt other a b\nC1 a b 1f\n.ends\n")
    with pytest.raises(MeasureError, match="no .subckt ktm_core"):
        model.core_capacitors(path)
    with pytest.raises(MeasureError, match="no .subckt ktm_core"):
        model.netlist_capacitance(path, ("csp",))


def test_core_is_flat_tells_extracted_from_schematic(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(NETLIST)
    assert model.core_is_flat(path)
    path.write_text(".subckt ktm_core RFP RFN LOP LON IFP IFN GB LB VBP T5 T4 T3 T2 T1 T0 VDD VSS\n"
                    "XQUAD LOP LON LB CSP CSN IFP IFN VSS ktm_quad\n.ends ktm_core\n")
    assert not model.core_is_flat(path)
    path.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(MeasureError, match="no .subckt ktm_core"):
        model.core_is_flat(path)


def test_drawn_blocks_leave_out_the_wire_estimates(tmp_path):
    blocks = tmp_path / "root" / "blocks"
    blocks.mkdir(parents=True)
    for block in model.BLOCKS:
        (blocks / f"{block}.spice").write_text(f".subckt {block} A B\nR1 A B 1k\nCWA A B 15f\n.ends {block}\n")
    text = model.drawn_blocks(tmp_path / "root", tmp_path).read_text()
    assert "CWA" not in text
    assert text.count("R1 A B 1k") == 3
    (blocks / "ktm_quad.spice").unlink()
    with pytest.raises(MeasureError, match="ktm_quad.spice does not exist"):
        model.drawn_blocks(tmp_path / "root", tmp_path)


def test_model_core_places_the_lo_network_on_the_drawn_nets():
    fitted = model.Model("tt", gm={"c_rf": 6e-12}, quad={"c_lo": 1.5e-12, "r_lo": 350.0}, load={"rl": 520.0},
                         bias={"r_iref": 1e4, "gb": 0.52, "lb": 0.8, "vbp": 0.7},
                         capacitors=["CK14 lop xquad_lcp 2.54e-15"])
    lines = fitted.netlist().splitlines()
    assert "Nquad LOP LON LB xquad_lcp xquad_lcn xquad_glp xquad_gln csp csn IFP IFN VSS ktm_quad_m" in lines
    assert "Nquad LOP LON LB LCP LCN GLP GLN CSP CSN IFP IFN VSS ktm_quad_m" in lines
    assert lines.index("CK14 lop xquad_lcp 2.54e-15") < lines.index(".ends ktm_core")
    assert "r_lo=350" in next(line for line in lines if line.startswith(".model ktm_quad_m"))


# RECORDS

def test_sweep_reads_named_columns(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep idp\n 0.0 1e-3\n 0.1 2e-3\n")
    swept, data = model.sweep(path, ["idp"])
    assert list(swept) == [0.0, 0.1]
    assert list(data["idp"]) == [1e-3, 2e-3]


def test_sweep_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        model.sweep(tmp_path / "none.txt", ["idp"])
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep idp\n 0.0 1e-3\n 0.1 abc\n")
    with pytest.raises(MeasureError, match="not a number"):
        model.sweep(path, ["idp"])
    path.write_text(" v-sweep idn\n 0.0 1e-3\n 0.1 2e-3\n")
    with pytest.raises(MeasureError, match="lacks idp"):
        model.sweep(path, ["idp"])


# LO NETWORK

OMEGA = 2 * math.pi * 2.4e9
LO_NETWORK = {"c_lo": 1.5e-12, "r_lo": 350.0, "c_rlo": 4.5e-15, "r_lb": 3.8e3, "c_g": 120e-15}


def lo_phasors(c_lo, r_lo, c_rlo, r_lb, c_g, port=0.25):
    """Port, C_lo to R_lo node and gate phasors and the port current of one side, by nodal analysis."""
    gate_admittance = 1j * OMEGA * c_g
    branch = r_lo + 1 / gate_admittance
    middle_admittance = 1j * OMEGA * c_rlo + 1 / r_lb + 1 / branch
    middle = port * 1j * OMEGA * c_lo / (1j * OMEGA * c_lo + middle_admittance)
    current = 1j * OMEGA * c_lo * (port - middle)
    gate = middle / branch / gate_admittance
    return port, middle, gate, current


def quad_run(port, middle, gate, current):
    return model.QuadRun(conversion=0.9, gate_ratio=abs(gate / port), gate_phase_deg=0.0, vcs_mean=0.37,
                         lop=complex(port), lcp=complex(middle), glp=complex(gate), ilop=complex(current))


def test_fit_lo_network_recovers_known_elements():
    run = quad_run(*lo_phasors(**LO_NETWORK))
    c_lo, r_lo, c_rlo = model.fit_lo_network(run, LO_NETWORK["r_lb"])
    assert c_lo == pytest.approx(1.5e-12, rel=1e-9)
    assert r_lo == pytest.approx(350.0, rel=1e-9)
    assert c_rlo == pytest.approx(4.5e-15, rel=1e-6)

    # the gate capacitance that gives the gate's share of the port LO back
    c_g = model.fit_gate_capacitance(c_lo, r_lo, c_rlo, LO_NETWORK["r_lb"], run.gate_ratio)
    assert c_g == pytest.approx(120e-15, rel=1e-6)


def test_fit_lo_network_follows_the_passive_corner():
    for scale in (0.9, 1.1):
        run = quad_run(*lo_phasors(**{**LO_NETWORK, "r_lo": 350.0 * scale}))
        assert model.fit_lo_network(run, LO_NETWORK["r_lb"])[1] == pytest.approx(350.0 * scale, rel=1e-9)


def test_fit_lo_network_rejects_garbled_phasors():
    port, middle, gate, current = lo_phasors(**LO_NETWORK)
    with pytest.raises(MeasureError, match="no LO across C_lo"):
        model.fit_lo_network(r_lb=LO_NETWORK["r_lb"], run=quad_run(port, port, gate, current))
    with pytest.raises(MeasureError, match="not a series capacitor and resistor"):
        model.fit_lo_network(r_lb=LO_NETWORK["r_lb"], run=quad_run(port, middle, gate, -current))
    # a current through R_lo in quadrature with the C_lo to R_lo node leaves R_lo and c_rlo tied together
    with pytest.raises(MeasureError, match="in quadrature"):
        model.fit_lo_network(r_lb=LO_NETWORK["r_lb"], run=quad_run(0.25, 0.2, 0.1, 0.2 / LO_NETWORK["r_lb"] + 2e-3j))
    with pytest.raises(MeasureError, match="unexplained"):
        model.fit_lo_network(r_lb=LO_NETWORK["r_lb"], run=quad_run(*lo_phasors(**{**LO_NETWORK, "c_rlo": -60e-15})))


def test_fit_lo_network_refits_a_negative_capacitance_as_none():
    # a small negative capacitance at the C_lo end, as a distributed rppd can show, leaves R_lo alone
    run = quad_run(*lo_phasors(**{**LO_NETWORK, "c_rlo": -1.5e-15}))
    c_lo, r_lo, c_rlo = model.fit_lo_network(run, LO_NETWORK["r_lb"])
    assert c_rlo == 0.0
    assert r_lo == pytest.approx(350.0, rel=0.03)


def test_fit_gate_capacitance_rejects_an_unreachable_ratio():
    with pytest.raises(MeasureError, match="not a share"):
        model.fit_gate_capacitance(1.5e-12, 350.0, 4.5e-15, 3.8e3, 1.2)
    with pytest.raises(MeasureError, match="not a share"):
        model.fit_gate_capacitance(1.5e-12, 350.0, 4.5e-15, 3.8e3, float("nan"))
    # a lossy bias resistor caps the share even with no gate capacitance
    with pytest.raises(MeasureError, match="no gate capacitance"):
        model.fit_gate_capacitance(1.5e-12, 350.0, 4.5e-15, 20.0, 0.99)


def write_quad_record(path, columns, step):
    t = np.arange(len(next(iter(columns.values())))) * step
    lines = [" ".join(["time", *columns])]
    lines += [" ".join(f"{value:.9e}" for value in (t[i], *(c[i] for c in columns.values())))
              for i in range(len(t))]
    (path / "quad_out.txt").write_text("\n".join(lines) + "\n")


def lo_wave(phasor_value, t):
    return abs(phasor_value) * np.cos(OMEGA * t + np.angle(phasor_value))


def test_quad_conversion_reads_a_known_tone(tmp_path):
    step = 10e-12
    t = np.arange(0, 240e-9 + step / 2, step)
    port, middle, gate, current = lo_phasors(**LO_NETWORK)
    columns = {
        "iif": 12e-6 * np.cos(2 * math.pi * 5e6 * t),  # 0.6 of the 20 uA tone
        "vg": 2 * lo_wave(gate, t), "vlo": 2 * lo_wave(port, t),
        "vcs": 0.4 + 0.05 * np.cos(2 * math.pi * 4.8e9 * t),
        "vlop": lo_wave(port, t), "vlcp": lo_wave(middle, t), "vglp": lo_wave(gate, t),
        "ilop": lo_wave(current, t),
    }
    write_quad_record(tmp_path, columns, step)
    run = model.quad_conversion(tmp_path)
    assert run.conversion == pytest.approx(0.6, rel=1e-3)
    assert run.gate_ratio == pytest.approx(abs(gate / port), rel=1e-3)
    assert run.gate_phase_deg == pytest.approx(math.degrees(np.angle(gate / port)), abs=0.05)
    assert run.vcs_mean == pytest.approx(0.4, abs=1e-4)
    c_lo, r_lo, c_rlo = model.fit_lo_network(run, LO_NETWORK["r_lb"])
    assert c_lo == pytest.approx(1.5e-12, rel=1e-3)
    assert r_lo == pytest.approx(350.0, rel=1e-3)
    assert c_rlo == pytest.approx(4.5e-15, rel=0.05)


def test_quad_conversion_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        model.quad_conversion(tmp_path)
    step = 10e-12
    t = np.arange(0, 240e-9 + step / 2, step)
    lo = 0.5 * np.cos(OMEGA * t)
    columns = {"iif": 0 * t, "vg": lo, "vlo": lo, "vcs": 0.4 + 0 * t, "vlop": lo / 2, "vglp": lo / 2,
               "ilop": 1e-3 * np.sin(OMEGA * t)}
    write_quad_record(tmp_path, columns, step)
    with pytest.raises(MeasureError, match="vlcp"):
        model.quad_conversion(tmp_path)
    write_quad_record(tmp_path, {**columns, "vlcp": lo / 2, "vlo": 0 * t}, step)
    with pytest.raises(MeasureError, match="no LO at the port"):
        model.quad_conversion(tmp_path)


def test_main_outside_signoff_without_environment_fails(capsys):
    assert model.main([], environ={}) == 1
    assert "SIGNOFF" in capsys.readouterr().err


# MODEL RECORDS

def test_transistor_samples_are_read_from_the_table(tmp_path):
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "samples_tt.md").write_text(
        "| seed | code | clipped | untrimmed IIP2 (dBm) | trimmed IIP2 (dBm) | residual (dBm) | verdict |\n"
        "|---|---|---|---|---|---|---|\n"
        "| 1 | +30 | no | +43.51 | +84.37 | +84.03 | met |\n"
        "| 3 | -31 | yes | +39.86 | +49.30 | +81.13 | clipped, missed |\n")
    rows, _ = modelrecords.transistor_samples(tmp_path, "tt")
    assert rows == {1: (30, 84.37), 3: (-31, 49.30)}


def test_transistor_samples_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        modelrecords.transistor_samples(tmp_path, "tt")
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "samples_tt.md").write_text("no table here\n")
    with pytest.raises(MeasureError, match="no sample rows"):
        modelrecords.transistor_samples(tmp_path, "tt")


# NULL AND RESIDUAL

class FakeTwoTone:
    def __init__(self, im2, fund_db=-20.0, power_in_dbm=-30.0):
        self.im2, self.fund_db, self.power_in_dbm = im2, fund_db, power_in_dbm


def test_null_and_residual_of_a_known_line():
    # p(c) = a + b c with a = 3 + 1j uV and b = -1 uV per code: null at +3, 1 uV left across the trim
    a, b = complex(3e-6, 1e-6), complex(-1e-6, 0)
    runs = [FakeTwoTone(a + b * code) for code in model.FIT_CODES]
    null, residual = model.null_and_residual(model.FIT_CODES, runs)
    assert null == pytest.approx(3.0)
    # -30 dBm + (-20 dB - 20 log10(1 uV)) = +70 dBm
    assert residual == pytest.approx(70.0)


def test_null_and_residual_without_a_slope_fails():
    runs = [FakeTwoTone(complex(2e-6, 0)) for _ in model.FIT_CODES]
    with pytest.raises(MeasureError, match="no null"):
        model.null_and_residual(model.FIT_CODES, runs)


def test_null_and_residual_with_no_residual_fails():
    # A line through zero leaves no out-of-phase part, which has no level in dB
    runs = [FakeTwoTone(complex(-1e-6 * code, 0)) for code in model.FIT_CODES]
    with pytest.raises(MeasureError, match="residual"):
        model.null_and_residual(model.FIT_CODES, runs)


def test_sample_whose_model_has_no_null_is_recorded_with_its_reason(tmp_path, monkeypatch):
    class FakePart:
        def __init__(self, root, corner, sample, core, workdir, environ):
            self.sample = sample

        def trim(self):
            if self.sample == 2:
                raise trimfit.NoNullError("IM2 slope 9.61e-09 V per code is below 1e-08, so the trim has no null to fit")
            return trimfit.Choice(code=3, clipped=False), SimpleNamespace(iip2_dbm=70.0)

    monkeypatch.setattr(modelrecords, "Part", FakePart)
    monkeypatch.setattr(modelrecords, "corner_table", lambda root, corner, limits: {"temp": "27"})
    monkeypatch.setattr(modelrecords, "transistor_samples",
                        lambda root, corner: ({1: (4, 68.0), 2: (-5, 66.5)}, root / "doc" / "samples_tt.md"))
    monkeypatch.chdir(tmp_path)
    out = tmp_path / "samples.csv"
    assert modelrecords.main(["samples", "--corner", "tt", "--samples", "2", "--out", str(out)], environ={}) == 0
    rows = list(csv.reader(line for line in out.read_text().splitlines() if not line.startswith("#")))
    assert rows[0][-1] == "model_note"
    assert rows[1] == ["1", "3", "0", "70.000", "4", "68.00", "2.000", ""]
    assert rows[2] == ["2", "", "", "", "-5", "66.50", "",
                       "no null: IM2 slope 9.61e-09 V per code is below 1e-08, so the trim has no null to fit"]


def test_sample_record_still_fails_on_another_error(tmp_path, monkeypatch):
    class FailingPart:
        def __init__(self, *args):
            raise MeasureError("ngspice ended with status 1")

    monkeypatch.setattr(modelrecords, "Part", FailingPart)
    monkeypatch.setattr(modelrecords, "corner_table", lambda root, corner, limits: {"temp": "27"})
    monkeypatch.setattr(modelrecords, "transistor_samples",
                        lambda root, corner: ({1: (4, 68.0)}, root / "doc" / "samples_tt.md"))
    monkeypatch.chdir(tmp_path)
    out = tmp_path / "samples.csv"
    assert modelrecords.main(["samples", "--corner", "tt", "--samples", "1", "--out", str(out)], environ={}) == 1
    assert not out.exists()


def test_null_and_residual_at_two_tone_powers_fails():
    runs = [FakeTwoTone(complex(3e-6 - 1e-6 * code, 1e-6), power_in_dbm=power)
            for code, power in zip(model.FIT_CODES, (-30.0, -28.0))]
    with pytest.raises(MeasureError, match="tone powers"):
        model.null_and_residual(model.FIT_CODES, runs)
