import argparse
import math
import os
import sys
from pathlib import Path

import gdstk

from ktm_core import GRID, LAYER, VIA, Drawing, Mos, drop, geometry, read_table, snap

# BIAS SIZES
# parts: the device is drawn as that many equal pieces, which LVS merges back in parallel
BIAS_TABLE = """
device  kind  w_um    l_um  ng  parts
XMREF   nmos  9.35    1     2   2
XMN1    nmos  9.35    1     2   2
XMPD    pmos  4.425   0.5   1   1
XMPG    pmos  17.7    0.5   4   4
XMPL    pmos  4.425   0.5   1   1
XMGC    nmos  14.66   0.26  4   1
XMGB    nmos  13.2    0.2   4   1
XMLR    nmos  3.665   0.26  1   1
XMCR    nmos  0.85    0.5   1   1
"""
C_BYPASS_UM = 36.46  # cmim side, XCGB and XCLB

ROOT = Path(__file__).resolve().parent.parent
TOPVIA1 = (125, 0)

# unit orders: mirror A = XMREF, B = XMN1; pMOS G = XMPG, D = XMPD, L = XMPL
MIRROR_ORDER = "ABBA"
PMOS_ORDER = "GGDLGG"
PMOS_NAMES = {"G": "XMPG", "D": "XMPD", "L": "XMPL"}


def split(sizes, name):
    device = sizes[name]
    return {"kind": device["kind"], "w": device["w"] / device["parts"], "l": device["l"],
            "ng": device["ng"] // device["parts"]}


def check_sizes(sizes):
    problems = []
    for name in ("XMREF", "XMN1", "XMPD", "XMPG", "XMPL", "XMGC", "XMGB", "XMLR", "XMCR"):
        if name not in sizes:
            problems.append(f"{name} is missing from the size table")
        elif sizes[name]["ng"] % sizes[name]["parts"]:
            problems.append(f"{name} ng={sizes[name]['ng']} does not split into {sizes[name]['parts']} parts")
    for names in (("XMREF", "XMN1"), ("XMPD", "XMPG", "XMPL")):
        units = {(round(split(sizes, n)["w"] / split(sizes, n)["ng"], 4), sizes[n]["l"], split(sizes, n)["ng"])
                 for n in names if n in sizes}
        if len(units) > 1:
            problems.append(f"{', '.join(names)} do not split into equal units: {sorted(units)}")
    counts = {letter: PMOS_ORDER.count(letter) for letter in PMOS_NAMES}
    for letter, name in PMOS_NAMES.items():
        if name in sizes and sizes[name]["parts"] != counts[letter]:
            problems.append(f"{name} has {sizes[name]['parts']} parts but {counts[letter]} places in {PMOS_ORDER}")
    for name in ("XMREF", "XMN1"):
        if name in sizes and sizes[name]["parts"] != 2:
            problems.append(f"{name} must be two parts for the order {MIRROR_ORDER}")
    return problems


def gate_strap(drawing, mos):
    """Widens a one-finger gate's Metal1 bar over both stripes, so the gate via can sit at either."""
    source_x = mos.source_span[0] + 0.08
    drawing.rect("m1", source_x - 0.2, mos.gate_y - 0.13, mos.drains[0] + 0.2, mos.gate_y + 0.13)
    return source_x


def gate_via(drawing, x, y):
    drawing.via(x, y, 1, 2, pad_low=False)


def topvia(drawing, x, y):
    drawing.top.add(gdstk.rectangle((snap(x - 0.21), snap(y - 0.21)), (snap(x + 0.21), snap(y + 0.21)),
                                    layer=TOPVIA1[0], datatype=TOPVIA1[1]))


def square_cuts(drawing):
    """Redraws every via cut that rounding left off 0.19 um.

    A finger of 4.425 or 4.675 um puts Mos's drain strap 2.5 nm off the grid, so its cuts round to
    0.185 or 0.195 um (V1.a). They are put back at 0.19 um, on the grid cell below."""
    cuts = {LAYER[name] for name in VIA.values()}
    for polygon in list(drawing.top.polygons):
        if (polygon.layer, polygon.datatype) not in cuts:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if abs(x1 - x0 - 0.19) < 1e-6 and abs(y1 - y0 - 0.19) < 1e-6:
            continue
        left = math.floor(((x0 + x1) / 2 - 0.095) / GRID + 1e-6) * GRID
        bottom = math.floor(((y0 + y1) / 2 - 0.095) / GRID + 1e-6) * GRID
        drawing.top.remove(polygon)
        drawing.top.add(gdstk.rectangle((snap(left), snap(bottom)), (snap(left + 0.19), snap(bottom + 0.19)),
                                        layer=polygon.layer, datatype=polygon.datatype))


def unit_row(drawing, unit, order, y, gate):
    """Dummy, units in order, dummy, centred on x = 0."""
    finger = unit["w"] / unit["ng"]
    (ax0, _, ax1, _), _, _ = geometry(drawing.pcell(unit["kind"], w=unit["w"], l=unit["l"], ng=unit["ng"]))
    (dx0, _, dx1, _), _, _ = geometry(drawing.pcell(unit["kind"], w=2 * finger, l=unit["l"], ng=2))
    gap = 1.0
    total = 2 * (dx1 - dx0) + len(order) * (ax1 - ax0) + (len(order) + 1) * gap
    x = -total / 2
    Mos(drawing, unit["kind"], 2 * finger, unit["l"], 2, x + 0.65, y, gate=gate, dummy=True)
    x += (dx1 - dx0) + gap
    units = []
    for letter in order:
        units.append((letter, Mos(drawing, unit["kind"], unit["w"], unit["l"], unit["ng"], x, y, gate=gate)))
        x += (ax1 - ax0) + gap
    Mos(drawing, unit["kind"], 2 * finger, unit["l"], 2, x, y, gate=gate, dummy=True)
    return units, (-total / 2, x + (dx1 - dx0))


def supply_bar(drawing, span, source_y, side, tap):
    """Metal1 bar over a row's source comb, with a tie every 4 um; side 1 is above the row."""
    near, far = source_y - side * 0.2, source_y + side * 2.2
    drawing.rect("m1", span[0] - 0.2, near, span[1] + 0.2, far)
    cell = drawing.pcell(tap, w=1.0, l=1.0)
    tap_y = source_y + 0.9 if side > 0 else source_y - 1.9
    steps = max(1, int((span[1] - span[0]) / 4.0))
    for step in range(steps + 1):
        drawing.place(cell, span[0] + step * (span[1] - span[0] - 1.0) / steps, tap_y)
    return (near + far) / 2


def bypass(drawing, x, y, tab_x, vss_x, vss_y):
    """One cmim with its top plate taken up on TopMetal1 at tab_x and its bottom plate on Metal5 to VSS.

    Returns the Metal4 landing of the top plate."""
    drawing.place(drawing.pcell("cmim", w=C_BYPASS_UM, l=C_BYPASS_UM), x, y)
    plate_top = y + C_BYPASS_UM + 0.6
    # TopVia1 lands on its own Metal5 island, 0.5 um clear of the bottom plate
    island = plate_top + 0.5 + 0.6
    drawing.rect("m5", tab_x - 0.6, island - 0.6, tab_x + 0.6, island + 0.6)
    topvia(drawing, tab_x, island)
    drawing.rect("tm1", tab_x - 1.0, y + C_BYPASS_UM - 1.5, tab_x + 1.0, island + 0.7)
    drawing.rect("v4", tab_x - 0.095, island - 0.095, tab_x + 0.095, island + 0.095)
    drawing.rect("m4", tab_x - 0.2, island - 0.2, tab_x + 0.2, island + 0.2)
    # bottom plate
    drawing.rect("m5", vss_x - 0.6, plate_top - 1.0, vss_x + 0.6, vss_y + 0.5)
    drawing.via(vss_x, vss_y, 1, 5, columns=2, rows=2)
    return island


def main():
    parser = argparse.ArgumentParser(description="draws ktm_bias from the kit's PCells into one GDS")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "ktm_bias.gds"))
    args = parser.parse_args()
    if "PDK_ROOT" not in os.environ:
        sys.exit("ktm_bias: PDK_ROOT is not set")
    sizes = read_table(BIAS_TABLE)
    problems = check_sizes(sizes)
    if problems:
        sys.exit("ktm_bias: " + "\n".join(problems))
    cache = ROOT / "build" / "layout" / "pcells"
    cache.mkdir(parents=True, exist_ok=True)
    drawing = Drawing(cache, name="ktm_bias")

    # TRACKS AND ROWS, TOP DOWN
    pmos_unit = split(sizes, "XMPD")
    pmos_y = 0.0
    tracks = {"VBP_P": pmos_y - 1.3, "GB_P": pmos_y - 2.1, "LB_P": pmos_y - 2.9,
              "LB_N": pmos_y - 3.7, "GB_N": pmos_y - 4.5}
    switch_top = tracks["GB_N"] - 1.3
    replica, cascode = sizes["XMLR"], sizes["XMGC"]
    switch_y = switch_top - replica["w"] / replica["ng"]
    switch_source_y = switch_y - 0.7
    lower_comb = switch_source_y - 3.7
    diode, triode = sizes["XMGB"], sizes["XMCR"]
    lower_base = lower_comb - diode["w"] / diode["ng"]
    tracks.update({"GB_L": lower_base - 1.3, "LB_L": lower_base - 2.1})
    tracks.update({"VBP_M": tracks["LB_L"] - 0.8, "IREF": tracks["LB_L"] - 1.6})
    mirror_unit = split(sizes, "XMREF")
    mirror_y = tracks["IREF"] - 1.3 - mirror_unit["w"]

    # PMOS MIRRORS, GGDLGG BETWEEN DUMMIES, SOURCES UP TO VDD
    units, pmos_span = unit_row(drawing, pmos_unit, PMOS_ORDER, pmos_y, "bottom")
    vdd_y = supply_bar(drawing, pmos_span, units[0][1].source_y, 1, "ntap1")
    drawing.rect("nwell", pmos_span[0] - 0.8, pmos_y - 0.8, pmos_span[1] + 0.8, units[0][1].source_y + 2.4)
    for letter, mos in units:
        source_x = gate_strap(drawing, mos)
        drain = {"G": "GB_P", "D": "VBP_P", "L": "LB_P"}[letter]
        drop(drawing, mos.drains[0], mos.drain_y, tracks[drain], via_to=2)
        gate_x = mos.drains[0] if letter == "D" else source_x
        gate_via(drawing, gate_x, mos.gate_y)
        drop(drawing, gate_x, mos.gate_y, tracks["VBP_P"], via_to=2)

    # GB CASCODE AND DIODE, XMGC OVER XMGB
    cascode_x = -4.0
    (cx0, _, cx1, _), _, _ = geometry(drawing.pcell("nmos", w=cascode["w"], l=cascode["l"], ng=cascode["ng"]))
    upper = Mos(drawing, "nmos", cascode["w"], cascode["l"], cascode["ng"], cascode_x, switch_y, gate="top")
    lower = Mos(drawing, "nmos", diode["w"], diode["l"], diode["ng"], cascode_x, lower_base)
    drop(drawing, upper.drains[0], upper.drain_y, tracks["GB_N"], via_to=2)
    gate_via(drawing, upper.drains[-1], upper.gate_y)
    drop(drawing, upper.drains[-1], upper.gate_y, tracks["LB_N"], via_to=2)
    gbd_x = lower.drains[0]
    gate_via(drawing, gbd_x, upper.source_y)
    drop(drawing, gbd_x, upper.source_y, lower.drain_y)
    gate_via(drawing, lower.drains[-1], lower.gate_y)
    drop(drawing, lower.drains[-1], lower.gate_y, tracks["GB_L"], via_to=2)

    # LB REPLICA, XMLR OVER XMCR
    triode_x = cascode_x + (cx1 - cx0) + 3.0
    triode_mos = Mos(drawing, "nmos", triode["w"], triode["l"], triode["ng"], triode_x,
                     lower_comb - triode["w"] / triode["ng"])
    replica_mos = Mos(drawing, "nmos", replica["w"], replica["l"], replica["ng"], triode_x + 0.4, switch_y,
                      gate="top")
    gate_strap(drawing, replica_mos)
    gate_via(drawing, replica_mos.drains[0], replica_mos.gate_y)
    drop(drawing, replica_mos.drains[0], replica_mos.drain_y, tracks["LB_N"], via_to=2)
    csr_x = triode_mos.drains[0]
    gate_via(drawing, csr_x, replica_mos.source_y)
    drop(drawing, csr_x, replica_mos.source_y, triode_mos.drain_y)
    drawing.label("CSR", 2, csr_x, (replica_mos.source_y + triode_mos.drain_y) / 2)
    gate_strap(drawing, triode_mos)
    gate_via(drawing, csr_x, triode_mos.gate_y)
    drop(drawing, csr_x, triode_mos.gate_y, tracks["LB_L"], via_to=2)

    # VSS BAR OVER XMGB AND XMCR
    lower_span = (cascode_x, triode_x + geometry(drawing.pcell("nmos", w=triode["w"], l=triode["l"],
                                                                 ng=triode["ng"]))[0][2])
    middle_vss = supply_bar(drawing, lower_span, lower.source_y, 1, "ptap1")

    # NMOS MIRROR, ABBA BETWEEN DUMMIES, SOURCES DOWN TO VSS
    units, mirror_span = unit_row(drawing, mirror_unit, MIRROR_ORDER, mirror_y, "top")
    vss_y = supply_bar(drawing, mirror_span, units[0][1].source_y, -1, "ptap1")
    for letter, mos in units:
        source_x = gate_strap(drawing, mos)
        drop(drawing, mos.drains[0], mos.drain_y, tracks["IREF" if letter == "A" else "VBP_M"], via_to=2)
        gate_x = mos.drains[0] if letter == "A" else source_x
        gate_via(drawing, gate_x, mos.gate_y)
        drop(drawing, gate_x, mos.gate_y, tracks["IREF"], via_to=2)

    # BYPASS CAPACITORS, GB LEFT AND LB RIGHT
    riser = {"VBP": -13.0, "GB": -12.0, "LB": 12.0}
    cap_y = vss_y - 1.2 - 3.0 - 0.6 - C_BYPASS_UM
    gb_island = bypass(drawing, -2.0 - 0.6 - C_BYPASS_UM, cap_y, riser["GB"], -5.0, vss_y)
    lb_island = bypass(drawing, 2.6, cap_y, riser["LB"], 5.0, vss_y)

    # METAL3 TRACKS TO THE METAL4 RISERS AT THE SIDES
    left = min(pmos_span[0], mirror_span[0])
    right = max(pmos_span[1], mirror_span[1])
    for name, y in tracks.items():
        net = name.split("_")[0]
        x = riser.get(net)
        drawing.hline(3, left if x is None or x > 0 else x, right if x is None or x < 0 else x, y)
        if x is not None:
            drawing.rect("v3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    drawing.vline(4, riser["VBP"], tracks["VBP_P"], tracks["VBP_M"])
    drawing.vline(4, riser["GB"], tracks["GB_P"], gb_island)
    drawing.vline(4, riser["LB"], tracks["LB_P"], lb_island)

    # VSS STRAP AT THE RIGHT
    strap_x = 14.0
    drawing.hline(1, lower_span[1], strap_x, middle_vss, 1.0)
    drawing.hline(1, mirror_span[1], strap_x, vss_y, 1.0)
    drawing.vline(1, strap_x, middle_vss, vss_y, 1.0)

    # PORTS
    drawing.label("VDD", 1, pmos_span[0] + 1.0, vdd_y)
    drawing.label("VSS", 1, mirror_span[0] + 1.0, vss_y)
    drawing.label("VBP", 3, left + 0.5, tracks["VBP_P"])
    drawing.label("GB", 3, left + 0.5, tracks["GB_P"])
    drawing.label("LB", 3, right - 0.5, tracks["LB_P"])
    drawing.label("IREF", 3, left + 0.5, tracks["IREF"])

    square_cuts(drawing)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing.library.write_gds(str(out) + ".part")
    os.replace(str(out) + ".part", out)
    print(f"ktm_bias: wrote {out}")


if __name__ == "__main__":
    main()
