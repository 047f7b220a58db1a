import argparse
import os
import subprocess
import sys
from pathlib import Path

import gdstk

# TRANSCONDUCTOR SIZES
# parts: the device is drawn as that many equal pieces, which LVS merges back in parallel
GM_TABLE = """
device  kind  w_um   l_um  ng  parts
pair    nmos  132    0.2   40  4
bleed   pmos  97.35  0.5   22  1
"""
C_RF_UM = 63.19  # cmim side
R_G_L_UM = 6.225  # rppd 0.5 um wide

# LOAD AND QUAD SIZES
RA = {"w": 4.0, "l": 15.06}  # each Ra is two parallel halves of this size
RT = {"w": 50.0, "l": 4.73}
UNIT_SWITCH = {"w": 32.0, "l": 0.13, "ng": 8}
UNIT_RES = {"w": 0.5, "l": 10.25}
INV_N = {"w": 0.5, "l": 0.13, "ng": 1}
INV_P = {"w": 1.0, "l": 0.13, "ng": 1}
SWITCH = {"w": 33.0, "l": 0.26, "ng": 8}  # each switch is two halves
C_LO_UM = 31.57
R_LO = {"w": 8.0, "l": 8.205}  # LO phase element in series with C_lo
R_LB_L_UM = 6.225

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

LAYER = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "psd": (14, 0),
         "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
         "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tm1": (126, 0)}
METAL = {1: "m1", 2: "m2", 3: "m3", 4: "m4", 5: "m5", 6: "tm1"}
VIA = {1: "v1", 2: "v2", 3: "v3", 4: "v4"}

PCELL_SCRIPT = """
import pya
lib = pya.Library.library_by_name("SG13_dev")
if lib is None:
    raise SystemExit("the SG13_dev library is not loaded; KLAYOUT_PATH must point at the kit's klayout folder")
layout = pya.Layout()
layout.technology_name = "sg13g2"
params = dict(item.split("=") for item in pcell_params.split(","))
made = layout.create_cell(pcell_name, "SG13_dev", params)
if made is None:
    raise SystemExit("PCell %s failed for %s" % (pcell_name, pcell_params))
fixed = layout.create_cell(cell_key)
fixed.copy_tree(made)
options = pya.SaveLayoutOptions()
options.add_cell(fixed.cell_index())
layout.write(out_path, options)
"""


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def number(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")


class Drawing:
    def __init__(self, cache, name="ktm_core"):
        self.library = gdstk.Library(name, unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell(name)
        self.cache = cache
        self.cells = {}

    # PCELLS
    def pcell(self, name, **params):
        key = name + "_" + "_".join(f"{k}{number(v)}" for k, v in sorted(params.items()))
        if key in self.cells:
            return self.cells[key]
        path = self.cache / f"{key}.gds"
        if not path.exists():
            script = self.cache / "pcell.py"
            script.write_text(PCELL_SCRIPT)
            text = ",".join(f"{k}={v:g}u" if k in ("w", "l") else f"{k}={v}" for k, v in params.items())
            env = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
            try:
                run = subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"pcell_name={name}", "-rd",
                                      f"pcell_params={text}", "-rd", f"cell_key={key}", "-rd", f"out_path={path}.part"],
                                     env=env, capture_output=True, text=True)
            except FileNotFoundError:
                sys.exit("ktm_core: klayout is not on the PATH")
            if run.returncode or not Path(f"{path}.part").exists():
                sys.exit(f"ktm_core: PCell {key} failed\n{run.stdout}{run.stderr}")
            Path(f"{path}.part").rename(path)
        cell = gdstk.read_gds(path).cells
        cell = next(one for one in cell if one.name == key)
        self.library.add(cell)
        self.cells[key] = cell
        return cell

    def place(self, cell, x, y):
        self.top.add(gdstk.Reference(cell, (snap(x), snap(y))))

    # SHAPES
    def rect(self, layer, x0, y0, x1, y1):
        number_, datatype = LAYER[layer]
        self.top.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                                     layer=number_, datatype=datatype))

    def hline(self, metal, x0, x1, y, width=0.3):
        half = width / 2
        self.rect(METAL[metal], min(x0, x1) - half, y - half, max(x0, x1) + half, y + half)

    def vline(self, metal, x, y0, y1, width=0.3):
        half = width / 2
        self.rect(METAL[metal], x - half, min(y0, y1) - half, x + half, max(y0, y1) + half)

    def via(self, x, y, low, high, pad_low=True, pad_high=True, columns=1, rows=1):
        """Vias from metal low to metal high, with 0.4 um landing pads."""
        pitch = 0.5
        width = 0.4 + pitch * (columns - 1)
        height = 0.4 + pitch * (rows - 1)
        for level in range(low, high + 1):
            if (level > low or pad_low) and (level < high or pad_high):
                self.rect(METAL[level], x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        for level in range(low, high):
            for column in range(columns):
                for row in range(rows):
                    cx = x - pitch * (columns - 1) / 2 + pitch * column
                    cy = y - pitch * (rows - 1) / 2 + pitch * row
                    self.rect(VIA[level], cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)

    def label(self, text, metal, x, y):
        number_, _ = LAYER[METAL[metal]]
        self.top.add(gdstk.Label(text, (snap(x), snap(y)), layer=number_, texttype=25))


def geometry(cell):
    """Active box, M1 source/drain stripes and gate stripes of a kit MOS cell, in its own um."""
    activ = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == LAYER["activ"]]
    (ax0, ay0), (ax1, ay1) = activ[0]
    for (x0, y0), (x1, y1) in activ:
        ax0, ay0, ax1, ay1 = min(ax0, x0), min(ay0, y0), max(ax1, x1), max(ay1, y1)
    stripes = sorted({(round(b[0][0], 3), round(b[1][0], 3)) for b in (p.bounding_box() for p in cell.polygons
                      if (p.layer, p.datatype) == LAYER["m1"]) if abs(b[0][1] - ay0) < 1e-3 and abs(b[1][1] - ay1) < 1e-3})
    gates = sorted({(round(b[0][0], 3), round(b[1][0], 3)) for b in (p.bounding_box() for p in cell.polygons
                    if (p.layer, p.datatype) == LAYER["poly"]) if b[0][1] < ay0 and b[1][1] > ay1})
    return (ax0, ay0, ax1, ay1), stripes, gates


class Mos:
    """One kit MOS with its gate bar, source comb and drain strap drawn around it.

    gate is "bottom" or "top"; the source comb lies on the other side. A dummy has every stripe on the
    comb and its gate bar tied to the comb at the left."""

    def __init__(self, drawing, kind, w, l, ng, x, y, gate="bottom", dummy=False):
        cell = drawing.pcell(kind, w=w, l=l, ng=ng)
        drawing.place(cell, x, y)
        (ax0, ay0, ax1, ay1), stripes, gates = geometry(cell)
        height = ay1 - ay0
        base = y if gate == "bottom" else y + height
        comb = y + height if gate == "bottom" else y

        # GATE BAR
        gx0, gx1 = x + gates[0][0], x + gates[-1][1]
        near, far = (base - 0.12, base - 0.52) if gate == "bottom" else (base + 0.12, base + 0.52)
        drawing.rect("poly", gx0 - 0.1, near, gx1 + 0.1, far)
        cnear, cfar = (base - 0.25, base - 0.41) if gate == "bottom" else (base + 0.25, base + 0.41)
        for g0, g1 in gates:
            centre = x + (g0 + g1) / 2
            drawing.rect("cont", centre - 0.08, cnear, centre + 0.08, cfar)
        mnear, mfar = (base - 0.20, base - 0.46) if gate == "bottom" else (base + 0.20, base + 0.46)
        left = x + (gates[0][0] + gates[0][1]) / 2 - 0.13
        right = x + (gates[-1][0] + gates[-1][1]) / 2 + 0.13
        drawing.rect("m1", left, mnear, right, mfar)
        self.gate_y = (mnear + mfar) / 2

        # SOURCE COMB
        sources = stripes if dummy else stripes[0::2]
        cnear_s, cfar_s = (comb + 0.5, comb + 0.9) if gate == "bottom" else (comb - 0.5, comb - 0.9)
        for s0, s1 in sources:
            drawing.rect("m1", x + s0, comb, x + s1, cfar_s)
        sx0 = x + stripes[0][0] - (0.65 if dummy else 0)
        sx1 = x + stripes[-1][1]
        drawing.rect("m1", sx0, cnear_s, sx1, cfar_s)
        self.source_y = (cnear_s + cfar_s) / 2
        self.source_span = (sx0, sx1)
        if dummy:
            drawing.rect("m1", sx0, mfar, sx0 + 0.3, cfar_s)
            drawing.rect("m1", sx0, mnear, left, mfar)

        # DRAIN STRAP
        self.drains = [x + (s0 + s1) / 2 for s0, s1 in stripes[1::2]]
        self.drain_y = y + height / 2
        if not dummy:
            for centre in self.drains:
                drawing.rect("m1", centre - 0.105, self.drain_y - 0.145, centre + 0.105, self.drain_y + 0.145)
                drawing.rect("v1", centre - 0.095, self.drain_y - 0.095, centre + 0.095, self.drain_y + 0.095)
            drawing.rect("m2", self.drains[0] - 0.15, self.drain_y - 0.15, self.drains[-1] + 0.15, self.drain_y + 0.15)


def drop(drawing, x, y_from, y_to, metal=2, via_from=None, via_to=None):
    """A vertical wire on metal with a via up from metal - 1 at its start and up to metal + 1 at its end."""
    drawing.vline(metal, x, y_from, y_to)
    if via_from is not None:
        drawing.rect(VIA[via_from], x - 0.095, y_from - 0.095, x + 0.095, y_from + 0.095)
    if via_to is not None:
        drawing.rect(VIA[via_to], x - 0.095, y_to - 0.095, x + 0.095, y_to + 0.095)


def read_table(text):
    lines = [line.split() for line in text.strip().splitlines()]
    table = {}
    for words in lines[1:]:
        row = dict(zip(lines[0], words))
        table[row["device"]] = {"kind": row["kind"], "w": float(row["w_um"]), "l": float(row["l_um"]),
                                "ng": int(row["ng"]), "parts": int(row["parts"])}
    return table


def bit_of(slot):
    """The bit that owns a slot of a 63-unit bank, so that every bit group is centred on slot 31."""
    distance = abs(slot - 31)
    if distance == 0:
        return 0
    zeros = (distance & -distance).bit_length() - 1
    return 5 - zeros


# LOAD
def draw_load(drawing):
    columns = 63
    pitch = 5.2
    drain_x, gate_x = 1.68, 3.21  # on the unit's middle drain stripe and a source stripe
    gate_tracks = [f"TB{bit}" for bit in range(6)] + [f"T{bit}" for bit in range(6)]
    mid_tracks = [f"UP{bit}" for bit in range(6)] + [f"UN{bit}" for bit in range(6)]
    tracks = gate_tracks + mid_tracks
    track_pitch = 0.6
    channel_top = -1.3
    track_y = {name: channel_top - track_pitch * index for index, name in enumerate(tracks)}
    res_top = channel_top - track_pitch * len(tracks) - 0.9  # top of the unit resistor's head
    res_y = res_top - UNIT_RES["l"] - 0.43
    xp_y, xn_y = res_y - 1.5, res_y - 2.4
    row_height = 8.4 - (xn_y - 1.2)
    rows = {"A": 0.0, "B": -row_height}
    width = columns * pitch
    centre = width / 2
    rail = (4.5, 8.4)

    for row, row_y in rows.items():
        # VDD RAIL, TIES AND WELL
        drawing.rect("m1", -22.0 if row == "A" else -1.0, row_y + rail[0], width + 1.0, row_y + rail[1])
        drawing.rect("nwell", -22.6 if row == "A" else -1.0, row_y - 0.8, width + 1.0, row_y + 6.8)
        for column in range(columns):
            drawing.place(drawing.pcell("ntap1", w=1.0, l=1.0), column * pitch + 1.69, row_y + 5.3)

        # UNITS
        for column in range(columns):
            side = "P" if (column % 2 == 0) == (row == "A") else "N"
            bit = bit_of(column)
            x = column * pitch
            mos = Mos(drawing, "pmos", UNIT_SWITCH["w"], UNIT_SWITCH["l"], UNIT_SWITCH["ng"], x, row_y)
            drawing.rect("m1", mos.source_span[0], row_y + 4.9, mos.source_span[1], row_y + rail[0] + 0.1)
            drawing.place(drawing.pcell("rppd", w=UNIT_RES["w"], l=UNIT_RES["l"]), x + drain_x - 0.25, row_y + res_y)
            gate_net = f"TB{bit}" if side == "P" else f"T{bit}"
            mid_net = f"UP{bit}" if side == "P" else f"UN{bit}"
            bottom_net_y = xp_y if side == "P" else xn_y
            # gate to its track
            drawing.via(x + gate_x, mos.gate_y, 1, 2, pad_low=False)
            drop(drawing, x + gate_x, mos.gate_y, row_y + track_y[gate_net], via_to=2)
            # drain to the mid track and the resistor's head
            head_top = row_y + res_y + UNIT_RES["l"] + 0.28
            drop(drawing, x + drain_x, mos.drain_y, head_top)
            drawing.rect("v2", x + drain_x - 0.095, row_y + track_y[mid_net] - 0.095,
                         x + drain_x + 0.095, row_y + track_y[mid_net] + 0.095)
            drawing.rect("v1", x + drain_x - 0.095, head_top - 0.095, x + drain_x + 0.095, head_top + 0.095)
            # resistor foot to XP or XN
            foot = row_y + res_y - 0.28
            drop(drawing, x + drain_x, foot, row_y + bottom_net_y, via_from=1, via_to=2)

        # TRACKS
        for name in tracks:
            left = -21.0 if name in gate_tracks and row == "A" else 0.3
            drawing.hline(3, left, width + 1.2 + track_pitch * 2 * tracks.index(name), row_y + track_y[name])
        drawing.hline(3, 0.3, width - 0.3, row_y + xp_y, 0.6)
        drawing.hline(3, 0.3, width - 0.3, row_y + xn_y, 0.6)

    # ROWS JOINED AT THE RIGHT
    for index, name in enumerate(tracks):
        x = width + 1.2 + track_pitch * 2 * index
        drawing.vline(4, x, rows["A"] + track_y[name], rows["B"] + track_y[name])
        for row_y in rows.values():
            drawing.rect("v3", x - 0.095, row_y + track_y[name] - 0.095, x + 0.095, row_y + track_y[name] + 0.095)

    # BIT INVERTERS
    inverter_pitch = 3.0
    vss_y = (-4.6, -3.0)
    for bit in range(6):
        x = -19.5 + inverter_pitch * bit
        pmos = Mos(drawing, "pmos", INV_P["w"], INV_P["l"], INV_P["ng"], x, 0.0)
        drawing.rect("m1", pmos.source_span[0], 0.0 + INV_P["w"] + 0.5, pmos.source_span[1], rail[0] + 0.1)
        nmos = Mos(drawing, "nmos", INV_N["w"], INV_N["l"], INV_N["ng"], x, -2.5, gate="top")
        drawing.rect("m1", nmos.source_span[0], vss_y[1] - 0.1, nmos.source_span[1], nmos.source_y)
        # input
        link = (pmos.gate_y + nmos.gate_y) / 2
        drawing.rect("m1", x + 0.3, nmos.gate_y, x + 0.51, pmos.gate_y)
        drawing.rect("m1", x - 0.65, link - 0.15, x + 0.51, link + 0.15)
        drawing.via(x - 0.5, link, 1, 2)
        drop(drawing, x - 0.5, link, track_y[f"T{bit}"], via_to=2)
        # output
        drawing.hline(2, pmos.drains[0], x + 1.2, pmos.drain_y)
        drawing.hline(2, nmos.drains[0], x + 1.2, nmos.drain_y)
        drawing.vline(2, x + 1.2, pmos.drain_y, nmos.drain_y)
        drop(drawing, x + 1.2, pmos.drain_y, track_y[f"TB{bit}"], via_to=2)
    drawing.rect("m1", -23.0, vss_y[0], -19.5 + inverter_pitch * 5 + 1.0, vss_y[1])
    for x in (-21.0, -12.0):
        drawing.place(drawing.pcell("ntap1", w=1.0, l=1.0), x, 5.3)
    for bit in range(6):
        drawing.place(drawing.pcell("ptap1", w=1.0, l=1.0), -19.6 + inverter_pitch * bit, vss_y[0] + 0.1)
    for bit in range(6):
        drawing.label(f"T{bit}", 3, -20.8, track_y[f"T{bit}"])

    # TRIM RESISTORS RT
    rt_y = rail[1] - 0.04  # its foot head lies inside the VDD rail
    rt_x = {"XP": centre - 2.0 - RT["w"], "XN": centre + 2.0}
    tap_x = {"XP": centre - 27.0, "XN": centre + 27.0}
    for net, x in rt_x.items():
        drawing.place(drawing.pcell("rppd", w=RT["w"], l=RT["l"]), x, rt_y)
        head = rt_y + RT["l"] + 0.28
        drawing.rect("m2", x + 0.2, head - 0.15, x + RT["w"] - 0.2, head + 0.15)
        for step in range(int((RT["w"] - 1.0) / 1.0) + 1):
            cx = x + 0.5 + step * 1.0
            drawing.rect("v1", cx - 0.095, head - 0.095, cx + 0.095, head + 0.095)
        drawing.via(tap_x[net], head, 2, 4, pad_low=False)
        drawing.vline(4, tap_x[net], head, rows["B"] + (xp_y if net == "XP" else xn_y), 1.0)
        for row_y in rows.values():
            level = row_y + (xp_y if net == "XP" else xn_y)
            drawing.rect("v3", tap_x[net] - 0.095, level - 0.095, tap_x[net] + 0.095, level + 0.095)
    drawing.label("VDD", 1, 2.0, rail[0] + 0.3)

    return {"width": width, "centre": centre, "bottom": rows["B"] + xn_y - 0.6,
            "xp_y": rows["B"] + xp_y, "xn_y": rows["B"] + xn_y, "rails": [row_y + sum(rail) / 2 for row_y in rows.values()],
            "vss": (-22.6, sum(vss_y) / 2)}


# RA AND IF LINES
def draw_ra(drawing, load, band_top, if_y):
    centre = load["centre"]
    pitch = RA["w"] + 1.2
    order = [("XP", "IFP"), ("XN", "IFN"), ("XN", "IFN"), ("XP", "IFP")]
    ra_top = band_top - 2.0
    ra_y = ra_top - 0.43 - RA["l"]
    for index, (upper, lower) in enumerate(order):
        x = centre - 2 * pitch + 0.6 + index * pitch
        drawing.place(drawing.pcell("rppd", w=RA["w"], l=RA["l"]), x, ra_y)
        mid = x + RA["w"] / 2
        head_top = ra_y + RA["l"] + 0.28
        head_foot = ra_y - 0.28
        drawing.rect("m2", x + 0.2, head_top - 0.15, x + RA["w"] - 0.2, head_top + 0.15)
        drawing.rect("m2", x + 0.2, head_foot - 0.15, x + RA["w"] - 0.2, head_foot + 0.15)
        for step in range(int(RA["w"] - 0.6) + 1):
            cx = x + 0.5 + step * 1.0
            drawing.rect("v1", cx - 0.095, head_top - 0.095, cx + 0.095, head_top + 0.095)
            drawing.rect("v1", cx - 0.095, head_foot - 0.095, cx + 0.095, head_foot + 0.095)
        drop(drawing, mid, head_top, load["xp_y"] if upper == "XP" else load["xn_y"], via_to=2)
        # the inner feet keep clear of the switch drains that rise past IFN to IFP
        foot_x = {0: x + 0.8, 1: x + 3.4, 2: x + 0.6, 3: x + 3.2}[index]
        drop(drawing, foot_x, head_foot, if_y[lower], via_to=2)
    return centre - 2 * pitch, centre + 2 * pitch


# QUAD
def draw_quad(drawing, centre, y0, tracks):
    """Switch halves ABBA in two groups, C_lo, R_lb. y0 is the bottom of the switch actives."""
    half = {"w": SWITCH["w"] / 2, "l": SWITCH["l"], "ng": SWITCH["ng"] // 2}
    pitch = 3.8
    groups = {"CSP": [("IFP", "GLP"), ("IFN", "GLN"), ("IFN", "GLN"), ("IFP", "GLP")],
              "CSN": [("IFP", "GLN"), ("IFN", "GLP"), ("IFN", "GLP"), ("IFP", "GLN")]}
    sources = {}
    for group, devices in groups.items():
        for index, (drain, gate) in enumerate(devices):
            if group == "CSP":
                x = centre - 1.5 - index * pitch - 3.0
            else:
                x = centre + 1.5 + (3 - index) * pitch
            mos = Mos(drawing, "nmos", half["w"], half["l"], half["ng"], x, y0, gate="top")
            drop(drawing, mos.drains[0], mos.drain_y, tracks[drain], via_to=2)
            gx = mos.drains[-1]
            drawing.via(gx, mos.gate_y, 1, 2, pad_low=False)
            drop(drawing, gx, mos.gate_y, tracks[gate], via_to=2)
            sources.setdefault(group, []).append(mos)
    return sources


def draw_lo_side(drawing, centre, tracks, side):
    """C_lo, R_lo and R_lb of one side; side -1 is LOP/GLP at the left, and side 1 is its mirror image."""
    net = "GLP" if side < 0 else "GLN"
    port = "LOP" if side < 0 else "LON"
    plate = C_LO_UM + 1.2
    inner = centre + side * 27.0
    x = inner - plate + 0.6 if side < 0 else inner + 0.6
    y = tracks[net] + 3.0 + 0.6
    drawing.place(drawing.pcell("cmim", w=C_LO_UM, l=C_LO_UM), x, y)
    drawing.label(port, 6, x + C_LO_UM / 2, y + C_LO_UM / 2)

    # R_LO BESIDE THE PLATE, HEAD ON THE BOTTOM PLATE AND FOOT ON THE GATE TRACK
    # Placed from its own gate track, as the plate is, so the LCP and gate wires are equal on both sides.
    near_edge = inner - side * 1.2  # body edge next to the plate
    res_x = near_edge if side < 0 else near_edge - R_LO["w"]
    res_y = tracks[net] + 5.28
    drawing.place(drawing.pcell("rppd", w=R_LO["w"], l=R_LO["l"]), res_x, res_y)
    head = res_y + R_LO["l"] + 0.28
    foot = res_y - 0.28
    for level in (head, foot):
        drawing.rect("m2", res_x + 0.2, level - 0.15, res_x + R_LO["w"] - 0.2, level + 0.15)
        for step in range(int(R_LO["w"] - 0.6) + 1):
            cx = res_x + 0.5 + step * 1.0
            drawing.rect("v1", cx - 0.095, level - 0.095, cx + 0.095, level + 0.095)
    stack_x = near_edge - side * 1.0
    drawing.via(stack_x, head, 2, 5, columns=2)
    drawing.rect("m5", inner, head - 0.5, stack_x - side * 0.45, head + 0.5)
    drop_x = near_edge - side * 0.5
    drop(drawing, drop_x, foot, tracks[net], via_to=2)

    # R_LB, HEAD ON LB AND FOOT ON LCP
    # The foot rises on Metal4 past the tracks to the R_lo head, so the gate node sees R_lo alone.
    rlb_x = centre + side * 23.5
    top_head = tracks["LB"] + 0.7
    rlb_y = top_head - (R_LB_L_UM + 0.28)
    drawing.place(drawing.pcell("rppd", w=0.5, l=R_LB_L_UM), rlb_x - 0.25, rlb_y)
    drop(drawing, rlb_x, top_head, tracks["LB"], via_from=1, via_to=2)
    rlb_foot = rlb_y - 0.28
    drawing.via(rlb_x, rlb_foot, 1, 4)
    drawing.vline(4, rlb_x, rlb_foot, head)
    drawing.hline(4, rlb_x, stack_x, head)


# TRANSCONDUCTOR
def draw_gm(drawing, centre, y0, tracks, sizes):
    pair, bleed = sizes["pair"], sizes["bleed"]
    kind = pair["kind"]
    part = {"w": pair["w"] / pair["parts"], "l": pair["l"], "ng": pair["ng"] // pair["parts"]}
    finger = pair["w"] / pair["ng"]
    pattern = "".join("ABBA" if index % 2 == 0 else "BAAB" for index in range(pair["parts"] // 2))
    pattern += "AB" if pair["parts"] % 2 else ""
    (ax0, _, ax1, _), _, _ = geometry(drawing.pcell(kind, w=part["w"], l=part["l"], ng=part["ng"]))
    (dx0, _, dx1, _), _, _ = geometry(drawing.pcell(kind, w=2 * finger, l=pair["l"], ng=2))
    gap = 1.0
    total = 2 * (dx1 - dx0) + len(pattern) * (ax1 - ax0) + (len(pattern) + 1) * gap
    x = centre - total / 2

    # DUMMY, PARTS, DUMMY
    devices = []
    Mos(drawing, kind, 2 * finger, pair["l"], 2, x + 0.65, y0, dummy=True)
    x += (dx1 - dx0) + gap
    for letter in pattern:
        devices.append((letter, Mos(drawing, kind, part["w"], part["l"], part["ng"], x, y0)))
        x += (ax1 - ax0) + gap
    Mos(drawing, kind, 2 * finger, pair["l"], 2, x, y0, dummy=True)
    pair_span = (centre - total / 2, x + (dx1 - dx0))

    # SOURCE BAR AND TIES
    top = devices[0][1].source_y
    drawing.rect("m1", pair_span[0] - 0.2, top - 0.2, pair_span[1] + 0.2, top + 2.2)
    tie = drawing.pcell("ptap1", w=1.0, l=1.0)
    steps = max(1, int((pair_span[1] - pair_span[0]) / 4.0))
    for step in range(steps + 1):
        drawing.place(tie, pair_span[0] + step * (pair_span[1] - pair_span[0] - 1.0) / steps, top + 0.9)

    # DRAINS UP TO CSP AND CSN, GATES DOWN TO GP AND GN
    rises = {"CSP": [], "CSN": []}
    for letter, mos in devices:
        net = "CSP" if letter == "A" else "CSN"
        for drain in mos.drains[::2]:
            drop(drawing, drain, mos.drain_y, tracks[net], via_to=2)
            rises[net].append(drain)
        gate = "GP" if letter == "A" else "GN"
        for gx in mos.drains[1::2] or mos.drains[:1]:
            drawing.via(gx, mos.gate_y, 1, 2, pad_low=False)
            drop(drawing, gx, mos.gate_y, tracks[gate], via_to=2)

    # BLEED
    bleeds = {}
    (bx0, _, bx1, _), _, _ = geometry(drawing.pcell(bleed["kind"], w=bleed["w"], l=bleed["l"], ng=bleed["ng"]))
    for net, side in (("CSP", -1), ("CSN", 1)):
        x = pair_span[0] - 3.0 - (bx1 - bx0) if side < 0 else pair_span[1] + 3.0
        mos = Mos(drawing, bleed["kind"], bleed["w"], bleed["l"], bleed["ng"], x, y0)
        drawing.rect("nwell", x - 0.8, y0 - 0.8, x + (bx1 - bx0) + 0.8, mos.source_y + 2.4)
        drawing.rect("m1", x - 0.4, mos.source_y - 0.2, x + (bx1 - bx0) + 0.4, mos.source_y + 2.2)
        ntap = drawing.pcell("ntap1", w=1.0, l=1.0)
        steps = max(1, int((bx1 - bx0) / 4.0))
        for step in range(steps + 1):
            drawing.place(ntap, x + step * ((bx1 - bx0) - 1.0) / steps, mos.source_y + 0.9)
        for drain in mos.drains[::3]:
            drop(drawing, drain, mos.drain_y, tracks[net], via_to=2)
        for gx in mos.drains[1::3]:
            drawing.via(gx, mos.gate_y, 1, 2, pad_low=False)
            drop(drawing, gx, mos.gate_y, tracks["VBP"], via_to=2)
        bleeds[net] = (x, x + (bx1 - bx0), mos.source_y + 1.0)
    return pair_span, top + 1.0, bleeds, rises


def draw_rf_side(drawing, centre, tracks, side, top_edge):
    net = "GP" if side < 0 else "GN"
    port = "RFP" if side < 0 else "RFN"
    x = centre - 1.5 - 0.6 - C_RF_UM if side < 0 else centre + 1.5 + 0.6
    y = top_edge - 0.6 - C_RF_UM
    drawing.place(drawing.pcell("cmim", w=C_RF_UM, l=C_RF_UM), x, y)
    tab_x = centre + side * 40.0
    drawing.rect("m5", tab_x - 1.0, top_edge - 0.01, tab_x + 1.0, tracks[net] + 0.6)
    drawing.via(tab_x, tracks[net], 3, 5, columns=2)
    drawing.label(port, 6, x + C_RF_UM / 2, y + C_RF_UM / 2)
    # R_g
    res_x = centre + side * 70.0
    top_head = tracks[net] + 0.7
    res_y = top_head - (R_G_L_UM + 0.28)
    drawing.place(drawing.pcell("rppd", w=0.5, l=R_G_L_UM), res_x - 0.25, res_y)
    drop(drawing, res_x, top_head, tracks[net], via_from=1, via_to=2)
    drop(drawing, res_x, res_y - 0.28, tracks["GB"], via_from=1, via_to=2)
    return res_x


def main():
    parser = argparse.ArgumentParser(description="draws ktm_core from the kit's PCells into one GDS")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "ktm_core.gds"))
    args = parser.parse_args()
    if "PDK_ROOT" not in os.environ:
        sys.exit("ktm_core: PDK_ROOT is not set")
    sizes = read_table(GM_TABLE)
    for name in ("pair", "bleed"):
        if sizes[name]["ng"] % sizes[name]["parts"]:
            sys.exit(f"ktm_core: {name} ng={sizes[name]['ng']} does not split into {sizes[name]['parts']} parts")
    cache = ROOT / "build" / "layout" / "pcells"
    cache.mkdir(parents=True, exist_ok=True)
    drawing = Drawing(cache)

    load = draw_load(drawing)
    centre = load["centre"]

    # QUAD TRACKS, BELOW THE RA BAND
    band_top = load["bottom"]
    band = 40.0  # holds Ra and the C_lo plates
    if_top = band_top - band
    # LB runs between the IF and LO gate tracks as a shield
    quad_tracks = {name: if_top - 0.8 * index for index, name in enumerate(["IFP", "IFN", "LB", "GLP", "GLN"])}
    draw_ra(drawing, load, band_top, quad_tracks)
    switch_y = quad_tracks["GLN"] - 1.0 - 0.46 - SWITCH["w"] / SWITCH["ng"]
    groups = draw_quad(drawing, centre, switch_y, quad_tracks)
    for side in (-1, 1):
        draw_lo_side(drawing, centre, quad_tracks, side)
    drawing.hline(3, centre - 20.0, centre + 20.0, quad_tracks["IFP"])
    drawing.hline(3, centre - 20.0, centre + 20.0, quad_tracks["IFN"])
    drawing.hline(3, centre - 25.3, centre + 18.0, quad_tracks["GLP"])
    drawing.hline(3, centre - 18.0, centre + 25.3, quad_tracks["GLN"])
    drawing.hline(3, centre - 24.0, centre + 24.0, quad_tracks["LB"])
    for name in ("IFP", "IFN", "LB"):
        drawing.label(name, 3, centre - 19.0, quad_tracks[name])

    # CS TRACKS
    source_y = groups["CSP"][0].source_y
    cs_tracks = {"CSP": source_y - 1.2, "CSN": source_y - 2.0}

    # TRANSCONDUCTOR
    pair_y = cs_tracks["CSN"] - 1.0 - 2.4 - 0.9 - sizes["pair"]["w"] / sizes["pair"]["ng"]
    gm_tracks = {"VBP": pair_y - 1.3, "GP": pair_y - 2.1, "GN": pair_y - 2.9, "GB": pair_y - 3.7}
    tracks = dict(cs_tracks, **gm_tracks)
    pair_span, tie_y, bleeds, rises = draw_gm(drawing, centre, pair_y, tracks, sizes)

    for group, devices in groups.items():
        left = min(mos.source_span[0] for mos in devices)
        right = max(mos.source_span[1] for mos in devices)
        drawing.rect("m1", left, source_y - 0.2, right, source_y + 0.2)
        for mos in devices:
            x = mos.drains[0]
            while any(abs(x - rise) < 0.8 for rise in rises["CSP"] + rises["CSN"]):
                x += 0.32
            drawing.via(x, source_y, 1, 2, pad_low=False)
            drop(drawing, x, source_y, cs_tracks[group], via_to=2)
    # CSP runs from M7 to the last A part and CSN from the first B part to M8, so the two mirror
    span = (bleeds["CSP"][0], bleeds["CSN"][1])
    drawing.hline(3, span[0], max(rises["CSP"]), tracks["CSP"])
    drawing.hline(3, min(rises["CSN"]), span[1], tracks["CSN"])
    drawing.hline(3, span[0], span[1], tracks["VBP"])
    drawing.hline(3, centre - 70.0, centre + 31.0, tracks["GP"])
    drawing.hline(3, centre - 31.0, centre + 70.0, tracks["GN"])
    drawing.hline(3, centre - 70.0, centre + 70.0, tracks["GB"])
    drawing.label("VBP", 3, span[0] + 0.5, tracks["VBP"])
    drawing.label("GB", 3, centre - 69.5, tracks["GB"])

    c_rf_top = tracks["GB"] - 3.0
    for side in (-1, 1):
        draw_rf_side(drawing, centre, tracks, side, c_rf_top)

    # VSS
    vss_x = -24.0
    vss_y = tie_y - 0.4
    drawing.via(pair_span[0] + 0.6, vss_y, 1, 4)
    drawing.hline(4, vss_x, pair_span[0] + 0.6, vss_y, 1.0)
    drawing.via(load["vss"][0], load["vss"][1], 1, 4)
    drawing.hline(4, vss_x, load["vss"][0], load["vss"][1], 1.0)
    drawing.vline(4, vss_x, vss_y, load["vss"][1], 1.0)
    drawing.label("VSS", 1, pair_span[0] + 2.0, vss_y + 0.5)

    # VDD
    for side, (net, (x0, x1, y)) in zip((-1, 1), bleeds.items()):
        spine = centre + side * 62.0
        end = x0 - 0.2 if side < 0 else x1 + 0.2
        drawing.via(end, y, 1, 4, rows=2)
        drawing.hline(4, spine, end, y, 1.0)
        drawing.via(spine, y, 4, 5, columns=2, rows=2)
        drawing.vline(5, spine, y, load["rails"][0], 1.6)
        for rail in load["rails"]:
            drawing.via(spine, rail, 1, 5, columns=2, rows=2)

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing.library.write_gds(str(out) + ".part")
    os.replace(str(out) + ".part", out)
    print(f"ktm_core: wrote {out}")


if __name__ == "__main__":
    main()
