import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import reduce  # noqa: E402

CASE = ROOT / "tests" / "cases" / "extracted_small.spice"


def reduced():
    lines, summary = reduce.reduce(CASE.read_text().splitlines())
    return lines, summary


def test_fingers_merge_with_their_areas():
    lines, summary = reduced()
    pair = [line for line in lines if " xgm_gp " in line and "sg13_lv_nmos" in line]
    assert len(pair) == 1
    assert pair[0].endswith("m=2")
    assert "ad=7e-13" in pair[0] and "as=6e-13" in pair[0]  # VSS side first, it has the 0.8p diffusion of X0
    assert summary["mos_in"] == 3 and summary["mos_out"] == 2


def test_swapped_drain_and_source_are_one_group():
    lines, _ = reduced()
    assert sum(1 for line in lines if "xgm_gp" in line and line.startswith("XM")) == 1


def grounds(lines):
    return {line.split()[1]: float(line.split()[3]) for line in lines if line.startswith("CG")}


def test_coupling_off_the_signal_nets_is_lumped_however_large():
    lines, _ = reduced()
    assert not any("xload_un0 xload_up0" in line for line in lines)
    assert grounds(lines)["xload_un0"] == pytest.approx(2e-15)
    assert grounds(lines)["xload_up0"] == pytest.approx(2.1e-15)
    assert grounds(lines)["csp"] == pytest.approx(5e-14)


def test_small_coupling_from_a_signal_net_is_lumped():
    lines, _ = reduced()
    assert not any(line.startswith("CK") and "xload_up0" in line for line in lines)
    assert grounds(lines)["IFP"] == pytest.approx(1e-16)


def test_floating_net_is_dropped_and_its_capacitor_grounded():
    lines, summary = reduced()
    assert summary["floating"] == 1
    assert not any("net_1" in line for line in lines)
    assert grounds(lines)["IFN"] == pytest.approx(3e-16)


def test_rf_to_lo_coupling_stays_however_small():
    lines, _ = reduced()
    assert any(line.startswith("CK") and "LOP RFP" in line for line in lines)
    assert any(line.startswith("CK") and "IFN IFP" in line for line in lines)


def test_net_capacitance_is_kept():
    _, summary = reduced()
    assert summary["total_out_fF"] == pytest.approx(summary["total_in_fF"])
    assert summary["total_in_fF"] == pytest.approx(2 * 0.0046 + 2 * 2 + 2 * 4 + 50 + 2 * 0.1 + 0.3)


def test_other_devices_pass_through():
    lines, _ = reduced()
    assert any(line.startswith("X3 RFP xgm_gp cap_cmim") for line in lines)
    assert any(line.startswith("XR") and "xload_un0 xload_xn VSS rppd" in line for line in lines)


def test_garbled_value_fails():
    text = CASE.read_text().replace("4e-15", "4e-1x5")
    with pytest.raises(reduce.NetlistError):
        reduce.reduce(text.splitlines())


def test_unknown_device_fails():
    text = CASE.read_text().replace("rppd l=10.25u", "rhigh l=10.25u")
    with pytest.raises(reduce.NetlistError):
        reduce.reduce(text.splitlines())


def test_missing_ends_fails():
    text = CASE.read_text().replace(".ends ktm_core", "")
    with pytest.raises(reduce.NetlistError):
        reduce.reduce(text.splitlines())


def test_missing_file_exits_nonzero(tmp_path):
    out = tmp_path / "out.spice"
    assert reduce.main([str(tmp_path / "none.spice"), str(out)]) == 1
    assert not out.exists()


def test_failed_run_leaves_an_earlier_output(tmp_path):
    out = tmp_path / "out.spice"
    out.write_text("earlier\n")
    bad = tmp_path / "bad.spice"
    bad.write_text(CASE.read_text().replace("4e-15", "four"))
    assert reduce.main([str(bad), str(out)]) == 1
    assert out.read_text() == "earlier\n"


def test_capacitor_on_a_net_that_nothing_reaches_fails():
    text = CASE.read_text().replace("Cw5 IFP xload_up0", "Cw5 IFP stray")
    with pytest.raises(reduce.NetlistError):
        reduce.reduce(text.splitlines())


def test_parallel_resistor_units_merge():
    text = CASE.read_text().replace("Cw0 RFP", "X6 xload_xp xload_up0 VSS rppd l=10.25u w=0.5u b=0\nCw0 RFP")
    lines, summary = reduce.reduce(text.splitlines())
    units = [line for line in lines if line.startswith("XR") and "xload_up0 xload_xp" in line]
    assert len(units) == 1 and units[0].endswith("m=2")
    assert summary["resistor_in"] == 3 and summary["resistor_out"] == 2


def test_lo_series_node_keeps_its_couplings():
    added = ("X7 xquad_lcp xquad_glp VSS rppd l=10.515u w=8u b=0\n"
             "Cw8 xquad_lcp xquad_glp 2.8e-17\n"
             "Cw9 VDD xquad_lcp 1.2e-15\n"
             "Cw10 xload_xn xquad_lcp 3.8e-17\n"
             "Cw0 RFP")
    text = CASE.read_text().replace("Cw0 RFP", added)
    lines, _ = reduce.reduce(text.splitlines())
    assert any(line.startswith("CK") and "xquad_glp xquad_lcp" in line for line in lines)
    assert any(line.startswith("CK") and "VDD xquad_lcp" in line for line in lines)
    assert grounds(lines)["xquad_lcp"] == pytest.approx(3.8e-17)


def test_dummy_with_every_terminal_on_one_net_is_dropped():
    dummy = "X7 VSS VSS VSS VSS sg13_lv_nmos w=3.3u l=0.2u ad=1e-12 as=1e-12 pd=1e-6 ps=1e-6\n"
    text = CASE.read_text().replace("Cw0 RFP", dummy + "Cw0 RFP")
    lines, summary = reduce.reduce(text.splitlines())
    assert not any(" VSS VSS VSS VSS sg13_lv_nmos" in line for line in lines)
    assert summary["dummies"] == 1
    assert summary["mos_out"] == reduce.reduce(CASE.read_text().splitlines())[1]["mos_out"]
