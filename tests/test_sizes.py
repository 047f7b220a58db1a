import copy
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))
import netlist  # noqa: E402
import size  # noqa: E402
import tables  # noqa: E402

NODES = {"sg13_lv_nmos": "D G S B", "sg13_lv_pmos": "D G S B", "rppd": "A B SUB", "cap_cmim": "A B"}


def sized(targets=size.DEFAULT_TARGETS):
    try:
        return size.run(targets, size.DEFAULT_TABLES)
    except tables.TableError as error:
        pytest.fail(f"{error} (run make gmid)")


def write_blocks(sizing, directory):
    """One netlist per cell, written from the printed sizes."""
    cells = {}
    for device in sizing.devices:
        line = (f"{device.name} {NODES[device.model]} {device.model} w={device.w_um:.4f}u "
                f"l={device.l_um:.4f}u ng={device.ng} m={device.m}")
        cells.setdefault(device.cell, []).append(line)
    for cell, lines in cells.items():
        text = f".subckt {cell} A B\n" + "\n".join(lines) + f"\n.ends {cell}\n"
        (directory / f"{cell}.spice").write_text(text)
    return sorted(directory.glob("*.spice"))


@pytest.fixture(scope="module")
def sizing():
    return sized()


# BLOCKS AGAINST THE SIZES
def test_blocks_agree_with_sizes(sizing):
    paths = sorted((ROOT / "blocks").glob("ktm_*.spice"))
    assert paths, "no blocks/ktm_*.spice"
    problems = size.compare_blocks(sizing)
    assert not problems, "\n".join(problems)


def test_every_size_is_positive(sizing):
    for device in sizing.devices:
        assert device.w_um > 0 and device.l_um > 0 and device.ng >= 1 and device.m >= 1, device


# THE COMPARISON ITSELF
def test_comparison_passes_on_its_own_output(sizing, tmp_path):
    assert netlist.compare([device.expected() for device in sizing.devices], write_blocks(sizing, tmp_path)) == []


def test_changed_target_fails(sizing, tmp_path):
    paths = write_blocks(sizing, tmp_path)
    text = size.DEFAULT_TARGETS.read_text()
    assert "finger_um = 3.3 " in text
    changed = tmp_path / "targets.toml"
    changed.write_text(text.replace("finger_um = 3.3 ", "finger_um = 3.6 ", 1))
    problems = netlist.compare([device.expected() for device in sized(changed).devices], paths)
    assert any("ktm_pair XM1: w" in problem for problem in problems), problems
    assert any("ktm_pair XM2: w" in problem for problem in problems), problems
    assert any("ktm_bias XMGB: w" in problem for problem in problems), problems


def test_branch_currents_follow_the_finger_counts(sizing):
    numbers = sizing.numbers
    assert numbers["i_bias"] == pytest.approx(50e-6)
    assert numbers["i_gb"] == pytest.approx(4 * 50e-6)
    assert numbers["i_pair"] == pytest.approx(2 * 40 * 50e-6)
    assert numbers["i_bleed"] == pytest.approx(22 * 50e-6)
    assert numbers["i_switch"] == pytest.approx((40 - 22) * 50e-6 / 2)


def test_unsized_and_missing_devices_fail(sizing, tmp_path):
    paths = write_blocks(sizing, tmp_path)
    load = tmp_path / "ktm_load.spice"
    text = load.read_text()
    text = text.replace(".ends", "XEXTRA A B SUB rppd w=1u l=1u\n.ends")
    text = "\n".join(line for line in text.splitlines() if not line.startswith("XRT2 "))
    load.write_text(text + "\n")
    problems = netlist.compare([device.expected() for device in sizing.devices], paths)
    assert any("XEXTRA" in problem and "not sized" in problem for problem in problems), problems
    assert any("ktm_load XRT2: not in the netlists" in problem for problem in problems), problems


def test_changed_model_ng_and_m_fail(sizing, tmp_path):
    paths = write_blocks(sizing, tmp_path)
    expected = [device.expected() for device in sizing.devices]
    for item in expected:
        if item.name == "XM3":
            item.model = "sg13_lv_pmos"
        if item.name == "XM7":
            item.ng += 1
        if item.name == "XMBP5":
            item.m //= 2
        if item.name == "XRA1":
            item.l_um *= 1.006
    problems = netlist.compare(expected, paths)
    assert any("XM3: model" in problem for problem in problems)
    assert any("XM7: ng" in problem for problem in problems)
    assert any("XMBP5: m" in problem for problem in problems)
    assert any("XRA1: l" in problem for problem in problems)


# PARSER
def test_parser_reads_suffixes_continuations_and_comments(tmp_path):
    text = """* title
.subckt ktm_test A B VSS
XM1 A B VSS VSS sg13_lv_nmos w=271.2u
+ l=200n ng=32 ; w=1u is a comment
XR1 A B VSS rppd w = 0.5U l=6.225u m=2 $ w=9u
XC1 A B cap_cmim w=0.0315mil l=31.57u
XSUB A B other_cell
.ends ktm_test
"""
    path = tmp_path / "ktm_test.spice"
    path.write_text(text)
    found = {instance.name: instance for instance in netlist.kit_instances([path])}
    assert sorted(found) == ["XC1", "XM1", "XR1"]
    assert found["XM1"].cell == "ktm_test"
    assert found["XM1"].w_um == pytest.approx(271.2)
    assert found["XM1"].l_um == pytest.approx(0.2)
    assert (found["XM1"].ng, found["XM1"].m) == (32, 1)
    assert found["XR1"].w_um == pytest.approx(0.5)
    assert found["XR1"].m == 2
    assert found["XC1"].w_um == pytest.approx(0.0315 * 25.4)
    assert netlist.spice_number("3.3k") == pytest.approx(3300)
    assert netlist.spice_number("1MEG") == pytest.approx(1e6)
    assert netlist.spice_number("2m") == pytest.approx(2e-3)


@pytest.mark.parametrize("line", ["XM1 A B VSS VSS sg13_lv_nmos w={2*wf} l=0.2u",
                                  "XM1 A B VSS VSS sg13_lv_nmos w=abc l=0.2u",
                                  "XM1 A B VSS VSS sg13_lv_nmos w=1u l=0.2u VSS"])
def test_parser_refuses_garbled_lines(tmp_path, line):
    path = tmp_path / "ktm_bad.spice"
    path.write_text(f".subckt ktm_bad A B VSS\n{line}\n.ends\n")
    with pytest.raises(netlist.NetlistError):
        netlist.kit_instances([path])


def test_unclosed_subcircuit_fails(tmp_path):
    path = tmp_path / "ktm_open.spice"
    path.write_text(".subckt ktm_open A B\nXR1 A B B rppd w=1u l=1u\n")
    with pytest.raises(netlist.NetlistError):
        netlist.kit_instances([path])


# TABLES AND TARGETS
def test_missing_tables_fail(tmp_path):
    with pytest.raises(tables.TableError, match="run make gmid"):
        size.run(size.DEFAULT_TARGETS, tmp_path)


def test_missing_targets_fail(tmp_path):
    with pytest.raises(size.SizingError, match="missing"):
        size.run(tmp_path / "absent.toml")
    text = size.DEFAULT_TARGETS.read_text()
    changed = tmp_path / "targets.toml"
    changed.write_text(text.replace("ng = 40 ", "# ng = 40 ", 1))
    with pytest.raises(size.SizingError, match=r"\[pair\] ng missing"):
        size.run(changed)


@pytest.mark.parametrize("script", ["size.py", "budget.py"])
@pytest.mark.parametrize("broken", ["tables", "targets"])
def test_scripts_stop_when_inputs_are_missing(tmp_path, script, broken):
    arguments = ["--tables", str(tmp_path)] if broken == "tables" else ["--targets", str(tmp_path / "absent.toml")]
    result = subprocess.run([sys.executable, str(ROOT / "sizing" / script), *arguments],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert ("run make gmid" if broken == "tables" else "absent.toml: missing") in result.stderr
    assert result.stdout == ""


def test_unmeasured_passive_fails(sizing):
    changed = copy.deepcopy(sizing)
    resistor = next(device for device in changed.devices if device.name == "XRG1")
    resistor.l_um += 0.5
    with pytest.raises(size.SizingError, match="not measured"):
        size.check_passives(changed)


def test_rppd_formula_known_answer():
    # 260 ohm/sq over 6 um at 0.5 um (0.512 um effective), plus 70 ohm at each end
    assert size.rppd_value(0.5, 6.0) == pytest.approx(260 * 6.0 / 0.512 + 140)
    assert size.rppd_value(0.5, size.rppd_length(3300, 0.5, 0.005)) == pytest.approx(3300, rel=2e-3)


# LINEARITY TABLES
def test_derivatives_of_an_exponential():
    vgs = np.arange(0.2, 0.6, 0.002)
    current = 1e-6 * np.exp(vgs / 0.04)
    g1, g2, g3 = tables.derivatives(vgs, current)
    assert np.allclose(g2 / g1, 25.0, rtol=1e-4)
    assert np.allclose(g3 / g1, 625.0, rtol=1e-2)  # quartic over 24 mV of a 40 mV exponential


def test_derivatives_refuse_a_short_sweep():
    with pytest.raises(tables.TableError):
        tables.derivatives([0.1, 0.2, 0.3], [1.0, 2.0, 3.0])


def linearity_rows(g3_values):
    return [{"temp": 27.0, "l_um": 0.2, "vgs": 0.4 + 0.01 * index, "id_w": 1e-6 * (index + 1),
             "gm_id": 20.0 - index, "g2_g1": 10.0, "g3_g1": value} for index, value in enumerate(g3_values)]


def test_g3_null_interpolates_the_crossing():
    null = tables.g3_null(linearity_rows([30.0, 10.0, -10.0, -30.0]), 0.2, 27.0)
    assert null["gm_id"] == pytest.approx(18.5)
    assert null["vgs"] == pytest.approx(0.415)


def test_g3_null_fails_without_a_crossing():
    with pytest.raises(tables.TableError):
        tables.g3_null(linearity_rows([30.0, 20.0, 10.0]), 0.2, 27.0)
    with pytest.raises(tables.TableError):
        tables.g3_null(linearity_rows([30.0, -20.0]), 0.5, 27.0)


def test_noise_deck_holds_the_phase_element_at_its_size():
    quad = {i.name: i for i in netlist.parse_file(ROOT / "blocks" / "ktm_quad.spice") if i.model == "rppd"}
    deck = {i.name: i for i in netlist.parse_file(ROOT / "benches" / "noise.sp") if i.model == "rppd"}
    for block_name, deck_name in (("XRLO1", "XRLOP"), ("XRLO2", "XRLON")):
        assert (deck[deck_name].w_um, deck[deck_name].l_um) == (quad[block_name].w_um, quad[block_name].l_um)


# LB STACK
def stack_rows(widths=(0.6, 0.8, 1.0, 1.2), replica_w=3.665, current_ua=50.0):
    """A triode drop of 0.22 V um / W under a replica of 0.5 V."""
    return [{"current_ua": current_ua, "replica_w_um": replica_w, "replica_l_um": 0.26, "triode_w_um": width,
             "triode_l_um": 0.5, "lb": 0.5 + 0.22 / width, "v_cs": 0.22 / width} for width in widths]


def test_triode_width_follows_the_stacks():
    width, lb = size.triode_width(stack_rows(), 0.25, 50e-6, 3.665, 0.26, 0.5, 0.005)
    assert width == pytest.approx(0.88)
    assert lb == pytest.approx(0.5 + 0.22 / 0.88)


def test_triode_width_refuses_other_stacks():
    with pytest.raises(size.SizingError, match="sizes used"):
        size.triode_width(stack_rows(replica_w=4.0), 0.25, 50e-6, 3.665, 0.26, 0.5, 0.005)
    with pytest.raises(size.SizingError, match="no stacks at 50 uA"):
        size.triode_width(stack_rows(current_ua=40.0), 0.25, 50e-6, 3.665, 0.26, 0.5, 0.005)
    with pytest.raises(size.SizingError, match="outside the stacks"):
        size.triode_width(stack_rows(), 0.5, 50e-6, 3.665, 0.26, 0.5, 0.005)


def test_stack_table_is_checked(tmp_path):
    deck = tmp_path / "stack.sp"
    deck.write_text("t\nxlbr1 a a b 0 sg13_lv_nmos w=3.665u l=0.26u\nxlbt1 b a 0 0 sg13_lv_nmos w=1u l=0.5u\n.end\n")
    with pytest.raises(tables.TableError, match="lb_stack.dat: missing"):
        tables.stack_rows(tmp_path, deck)
    (tmp_path / "lb_stack.dat").write_text("i v(lb1) v(cs1)\n4e-05 0.7 0.2\n5e-05 0.8 0.9\n6e-05 0.8 0.3\n")
    with pytest.raises(tables.TableError, match="not between 0 and LB"):
        tables.stack_rows(tmp_path, deck)
    deck.write_text("t\nxlbr1 a a b 0 sg13_lv_nmos w=3.665u l=0.26u\n.end\n")
    with pytest.raises(tables.TableError, match="no complete LB stacks"):
        tables.stack_devices(deck)


def test_sized_stack_matches_the_block(sizing):
    triode = next(device for device in sizing.devices if device.name == "XMCR")
    cascode = next(device for device in sizing.devices if device.name == "XMGC")
    replica = next(device for device in sizing.devices if device.name == "XMLR")
    assert triode.l_um == pytest.approx(0.5)
    assert cascode.w_um == pytest.approx(4 * replica.w_um) and cascode.ng == 4
    assert sizing.numbers["lb"] > sizing.numbers["v_cs"] + sizing.numbers["switch_vgs"]
