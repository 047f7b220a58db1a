import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "sizing"))
import ktm_bias  # noqa: E402
import ktm_core  # noqa: E402
import netlist  # noqa: E402

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


def table():
    return ktm_core.read_table(ktm_bias.BIAS_TABLE)


# TABLE AGAINST THE BLOCK FILE
def test_table_follows_the_block_file():
    block = {one.name: one for one in netlist.parse_file(ROOT / "blocks" / "ktm_bias.spice")
             if one.cell == "ktm_bias"}
    sizes = table()
    mos = {name for name, one in block.items() if one.model in MODELS.values()}
    assert set(sizes) == mos
    for name, row in sizes.items():
        one = block[name]
        assert one.model == MODELS[row["kind"]], name
        assert one.w_um == pytest.approx(row["w"], abs=1e-4), name
        assert one.l_um == pytest.approx(row["l"], abs=1e-4), name
        assert one.ng == row["ng"] and one.m == 1, name


def test_bypass_capacitors_follow_the_block_file():
    block = netlist.parse_file(ROOT / "blocks" / "ktm_bias.spice")
    caps = [one for one in block if one.model == "cap_cmim"]
    assert {one.name for one in caps} == {"XCGB", "XCLB"}
    for one in caps:
        assert one.w_um == pytest.approx(ktm_bias.C_BYPASS_UM, abs=1e-4)
        assert one.l_um == pytest.approx(ktm_bias.C_BYPASS_UM, abs=1e-4)


# SPLITS AND ORDERS
def test_table_passes_its_own_checks():
    assert ktm_bias.check_sizes(table()) == []


def test_mirror_units_are_equal():
    sizes = table()
    assert ktm_bias.split(sizes, "XMREF") == ktm_bias.split(sizes, "XMN1")
    assert ktm_bias.split(sizes, "XMPG") == ktm_bias.split(sizes, "XMPD") == ktm_bias.split(sizes, "XMPL")


def test_uneven_split_is_refused():
    sizes = table()
    sizes["XMGC"]["parts"] = 3
    assert any("XMGC" in problem for problem in ktm_bias.check_sizes(sizes))


def test_unequal_pmos_units_are_refused():
    sizes = table()
    sizes["XMPL"]["w"] = 5.0
    assert any("equal units" in problem for problem in ktm_bias.check_sizes(sizes))


def test_parts_must_fill_the_order():
    sizes = table()
    sizes["XMPG"].update(w=8.85, ng=2, parts=2)
    assert any("XMPG" in problem and "places" in problem for problem in ktm_bias.check_sizes(sizes))


def test_missing_device_is_refused():
    sizes = table()
    del sizes["XMCR"]
    assert any("XMCR is missing" in problem for problem in ktm_bias.check_sizes(sizes))


# VIA CUTS
def test_cuts_off_the_grid_come_back_at_019(tmp_path):
    drawing = ktm_core.Drawing(tmp_path, name="cuts")
    layer, datatype = ktm_core.LAYER["v1"]
    drawing.top.add(gdstk.rectangle((1.0, 2.12), (1.19, 2.305), layer=layer, datatype=datatype))
    drawing.top.add(gdstk.rectangle((3.0, 3.0), (3.19, 3.19), layer=layer, datatype=datatype))
    ktm_bias.square_cuts(drawing)
    boxes = sorted(tuple(map(tuple, polygon.bounding_box())) for polygon in drawing.top.polygons)
    assert len(boxes) == 2
    for (x0, y0), (x1, y1) in boxes:
        assert x1 - x0 == pytest.approx(0.19) and y1 - y0 == pytest.approx(0.19)
        for value in (x0, y0):
            assert round(value / ktm_core.GRID, 6) == round(value / ktm_core.GRID)
    assert boxes[1] == ((3.0, 3.0), (3.19, 3.19))
