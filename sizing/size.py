#!/usr/bin/env python3
import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import netlist  # noqa: E402
import tables  # noqa: E402

DEFAULT_TARGETS = HERE / "targets.toml"
DEFAULT_TABLES = ROOT / "build" / "gmid"

# KIT PASSIVES AT TT
# rppd widens by 6 nm in its subcircuit and by 6 nm more in the model (xw), so 12 nm in all.
RPPD_SHEET = 260.0           # ohm/sq
RPPD_CONTACT = 35.0          # ohm um per end
RPPD_WIDTH_OFFSET = 0.012    # um
RPPD_SMM_RSH = 1.5           # % um, local sheet variation
RPPD_SMM_W = 0.01            # um^1.5
RPPD_SMM_L = 0.01            # um^1.5
CMIM_AREA = 1.5e-15          # F/um^2
CMIM_PERIMETER = 40e-18      # F/um
PASSIVE_TOLERANCE = 1e-3


class SizingError(Exception):
    pass


@dataclass
class Device(netlist.Expected):
    value: str = ""

    def expected(self):
        return netlist.Expected(self.cell, self.name, self.model, self.w_um, self.l_um, self.ng, self.m)


@dataclass
class Sizing:
    devices: list = field(default_factory=list)
    numbers: dict = field(default_factory=dict)
    lines: list = field(default_factory=list)

    def add(self, cell, names, model, w_um, l_um, ng=1, m=1, value=""):
        for name in names:
            self.devices.append(Device(cell, name, model, w_um, l_um, ng, m, value=value))


# GEOMETRY
def snap(value, grid, up=False):
    steps = math.ceil(value / grid - 1e-9) if up else round(value / grid)
    return round(steps * grid, 6)


def rppd_value(w_um, l_um):
    return RPPD_SHEET * l_um / (w_um + RPPD_WIDTH_OFFSET) + 2 * RPPD_CONTACT / w_um


def rppd_length(resistance, w_um, grid):
    body = resistance - 2 * RPPD_CONTACT / w_um
    if body <= 0:
        raise SizingError(f"{resistance:.1f} ohm is below the contacts of a {w_um} um rppd")
    return snap(body * (w_um + RPPD_WIDTH_OFFSET) / RPPD_SHEET, grid)


def rppd_sigma(w_um, l_um, m=1):
    """Relative local sigma of one rppd's body resistance, m segments in parallel."""
    sheet = RPPD_SMM_RSH / 100 / math.sqrt(m * w_um * l_um)
    width = RPPD_SMM_W / math.sqrt(m * l_um) / (w_um + RPPD_WIDTH_OFFSET)
    length = RPPD_SMM_L / math.sqrt(m * w_um) / l_um
    return math.sqrt(sheet ** 2 + width ** 2 + length ** 2)


def cmim_value(w_um, l_um=None):
    l_um = w_um if l_um is None else l_um
    return CMIM_AREA * w_um * l_um + CMIM_PERIMETER * 2 * (w_um + l_um)


def cmim_side(capacitance, grid):
    a, b = CMIM_AREA, 4 * CMIM_PERIMETER
    return snap((-b + math.sqrt(b * b + 4 * a * capacitance)) / (2 * a), grid)


def parallel(*values):
    return 1 / sum(1 / value for value in values)


# TARGETS
def load_targets(path=DEFAULT_TARGETS):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: missing")
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None


def need(targets, section, key):
    try:
        value = targets[section][key]
    except KeyError:
        raise SizingError(f"targets: [{section}] {key} missing") from None
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise SizingError(f"targets: [{section}] {key} is not a number or name")
    return value


def count(targets, section, key):
    value = need(targets, section, key)
    if not isinstance(value, int) or value < 1:
        raise SizingError(f"targets: [{section}] {key} must be a whole number of at least 1")
    return value


# TRANSISTORS
def operating(table, current, w_um, ng):
    finger_w = w_um / ng
    density = current / w_um
    point = {"id_w": density, "finger": finger_w}
    for column in ("gm_id", "vgs", "vdsat", "ft", "gm_gds"):
        point[column] = table.at(column, "id_w", density, finger_w)
    for column in ("cgs", "cgd", "cgb", "cgso", "cgdo", "cdd", "gm"):
        point[column] = table.at(column + "_w", "id_w", density, finger_w) * w_um
    point["gm"] = point["gm_id"] * current
    return point


def solve_finger(table, current, gm_id, ng, finger_max=None):
    """Finger width that gives gm/ID at the current with ng fingers, or None if out of reach."""
    widths = sorted(table.blocks)
    low, high = widths[0], min(widths[-1], finger_max or widths[-1])

    def excess(finger_w):
        try:
            return table.at("gm_id", "id_w", current / (ng * finger_w), finger_w) - gm_id
        except tables.TableError:
            return None

    # scan first, since very dense ends of the range fall outside the table
    points = [low + (high - low) * index / 200 for index in range(201)]
    valued = [(point, excess(point)) for point in points]
    valued = [(point, value) for point, value in valued if value is not None]
    bracket = next(((a, b) for (a, va), (b, vb) in zip(valued, valued[1:]) if va <= 0 <= vb), None)
    if bracket is None:
        return None
    low, high = bracket
    for _ in range(50):
        middle = 0.5 * (low + high)
        if excess(middle) < 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def width_for(table, current, gm_id, ng, grid, label):
    finger_w = solve_finger(table, current, gm_id, ng)
    if finger_w is None:
        raise SizingError(f"{label}: gm/ID {gm_id:g} at {current * 1e3:g} mA is out of reach with {ng} fingers "
                          f"inside the table's finger widths")
    return snap(finger_w, grid) * ng


def size(targets, table_dir=DEFAULT_TABLES):
    table_dir = tables.require(table_dir)
    t = lambda section, key: need(targets, section, key)  # noqa: E731
    n = lambda section, key: count(targets, section, key)  # noqa: E731
    grid = t("supply", "grid_um")
    vdd = t("supply", "vdd")
    sizing = Sizing()

    # BRANCH CURRENTS
    # Every branch copies the bias current, so the pair and bleed currents follow their finger counts.
    bias_current = t("bias", "current_ua") * 1e-6
    pair_ng = n("pair", "ng")
    bleed_ng = n("bleed", "ng")
    pair_current = pair_ng * bias_current
    bleed_current = bleed_ng * bias_current
    switch_current = (pair_current - bleed_current) / 2
    if switch_current <= 0:
        raise SizingError(f"the bleed ({bleed_current * 1e3:g} mA) takes all of the pair current "
                          f"({pair_current * 1e3:g} mA)")

    # PAIR
    pair_l = t("pair", "l_um")
    pair_table = tables.load_mos(table_dir, "nmos", pair_l, t("pair", "vds"))
    pair_finger = snap(t("pair", "finger_um"), grid)
    pair_w = round(pair_finger * pair_ng, 6)
    sizing.add("ktm_pair", ["XM1", "XM2"], "sg13_lv_nmos", pair_w, pair_l, pair_ng,
               value=f"{pair_current * 1e3:g} mA")
    pair = operating(pair_table, pair_current, pair_w, pair_ng)

    # BLEED
    bleed_l = t("bleed", "l_um")
    bleed_table = tables.load_mos(table_dir, "pmos", bleed_l, t("bleed", "vds"))
    bleed_finger = width_for(bleed_table, bias_current, t("bleed", "gm_id"), 1, grid, "bleed finger")
    bleed_w = round(bleed_finger * bleed_ng, 6)
    sizing.add("ktm_gm", ["XM7", "XM8"], "sg13_lv_pmos", bleed_w, bleed_l, bleed_ng,
               value=f"{bleed_current * 1e3:g} mA")
    bleed = operating(bleed_table, bleed_current, bleed_w, bleed_ng)

    # SWITCHES
    switch_table = tables.load_mos(table_dir, "nmos", t("switch", "l_um"), t("switch", "vds"))
    switch_w, switch_l, switch_ng = t("switch", "w_um"), t("switch", "l_um"), n("switch", "ng")
    wl = switch_w * switch_l
    if wl < t("switch", "wl_min_um2"):
        raise SizingError(f"switch: W L {wl:.2f} um^2 is below the {t('switch', 'wl_min_um2'):g} um^2 wanted")
    sizing.add("ktm_switches", ["XM3", "XM4", "XM5", "XM6"], "sg13_lv_nmos", switch_w, switch_l,
               switch_ng, value=f"{switch_current * 1e3:g} mA")
    switch = operating(switch_table, switch_current, switch_w, switch_ng)
    switch_full = operating(switch_table, 2 * switch_current, switch_w, switch_ng)

    # BIAS
    bias_value = f"{bias_current * 1e6:g} uA"
    gb_ng = n("bias", "gb_fingers")
    gb_current = gb_ng * bias_current
    gb_value = f"{gb_current * 1e6:g} uA"
    sizing.add("ktm_bias", ["XMGB"], "sg13_lv_nmos", round(pair_finger * gb_ng, 6), pair_l, gb_ng, value=gb_value)
    sizing.add("ktm_bias", ["XMPG"], "sg13_lv_pmos", round(bleed_finger * gb_ng, 6), bleed_l, gb_ng, value=gb_value)
    replica_w = snap(switch_w * bias_current / switch_current, grid)
    sizing.add("ktm_bias", ["XMLR"], "sg13_lv_nmos", replica_w, switch_l, value=bias_value)
    sizing.add("ktm_bias", ["XMGC"], "sg13_lv_nmos", round(replica_w * gb_ng, 6), switch_l, gb_ng, value=gb_value)
    sizing.add("ktm_bias", ["XMPD", "XMPL"], "sg13_lv_pmos", bleed_finger, bleed_l, value=bias_value)

    mirror_l = t("bias", "mirror_l_um")
    mirror_table = tables.load_mos(table_dir, "nmos", mirror_l, t("bias", "mirror_vds"))
    mirror_gm_id = t("bias", "mirror_gm_id")
    mirror_finger_max = t("bias", "mirror_finger_max_um")
    for mirror_ng in range(1, 65):
        mirror_finger = solve_finger(mirror_table, bias_current, mirror_gm_id, mirror_ng, mirror_finger_max)
        if mirror_finger:
            break
    else:
        raise SizingError(f"IREF mirror: gm/ID {mirror_gm_id:g} out of reach in fingers of at most "
                          f"{mirror_finger_max:g} um")
    mirror_w = round(snap(mirror_finger, grid) * mirror_ng, 6)
    sizing.add("ktm_bias", ["XMREF", "XMN1"], "sg13_lv_nmos", mirror_w, mirror_l, mirror_ng, value=bias_value)
    mirror = operating(mirror_table, bias_current, mirror_w, mirror_ng)
    replica = operating(switch_table, bias_current, replica_w, 1)

    triode_l = t("bias", "triode_l_um")
    triode_w, lb = triode_width(tables.load_stack(table_dir), t("bias", "v_cs"), bias_current, replica_w, switch_l,
                                triode_l, grid)
    sizing.add("ktm_bias", ["XMCR"], "sg13_lv_nmos", triode_w, triode_l, value=f"{t('bias', 'v_cs'):g} V at {bias_value}")

    rppd_w = t("passive", "rppd_w_um")
    bypass_side = cmim_side(t("bias", "c_bypass_pf") * 1e-12, grid)
    sizing.add("ktm_bias", ["XCGB", "XCLB"], "cap_cmim", bypass_side, bypass_side,
               value=f"{cmim_value(bypass_side) * 1e12:.3f} pF")

    # RF AND LO COUPLING
    rf_side = cmim_side(t("rf", "c_rf_pf") * 1e-12, grid)
    sizing.add("ktm_gm", ["XCRF1", "XCRF2"], "cap_cmim", rf_side, rf_side,
               value=f"{cmim_value(rf_side) * 1e12:.3f} pF")
    rg_l = rppd_length(t("rf", "r_g_ohm"), rppd_w, grid)
    sizing.add("ktm_gm", ["XRG1", "XRG2"], "rppd", rppd_w, rg_l, value=f"{rppd_value(rppd_w, rg_l):.0f} ohm")
    lo_side = cmim_side(t("lo", "c_lo_pf") * 1e-12, grid)
    sizing.add("ktm_quad", ["XCLO1", "XCLO2"], "cap_cmim", lo_side, lo_side,
               value=f"{cmim_value(lo_side) * 1e12:.3f} pF")
    rlo_w = t("lo", "r_lo_w_um")
    rlo_l = rppd_length(t("lo", "r_lo_ohm"), rlo_w, grid)
    sizing.add("ktm_quad", ["XRLO1", "XRLO2"], "rppd", rlo_w, rlo_l,
               value=f"{rppd_value(rlo_w, rlo_l):.0f} ohm")
    rlb_l = rppd_length(t("lo", "r_lb_ohm"), rppd_w, grid)
    sizing.add("ktm_quad", ["XRLB1", "XRLB2"], "rppd", rppd_w, rlb_l,
               value=f"{rppd_value(rppd_w, rlb_l):.0f} ohm")

    # LOAD AND TRIM
    rl = t("load", "rl_ohm")
    bits = n("load", "bits")
    units = 2 ** bits - 1
    rt_w = t("load", "rt_w_um")
    rt_l = rppd_length(rl * t("load", "rt_fraction"), rt_w, grid)
    rt = rppd_value(rt_w, rt_l)

    unit_total = t("load", "unit_rl") * rl
    switch_rows = tables.load_switch(table_dir)
    try:
        slow = targets["corner"]["slow"]
        ron_w_slow = ron_lookup(switch_rows, slow["process"], float(slow["temp"]), float(slow["vdd"]))
    except (KeyError, TypeError, ValueError):
        raise SizingError("targets: [corner.slow] needs process, temp and vdd") from None
    ron_w_typical = ron_lookup(switch_rows, "tt", 27.0, vdd)
    bank_finger = t("load", "switch_finger_um")
    bank_ng = math.ceil(ron_w_typical / (t("load", "switch_share") * unit_total) / bank_finger - 1e-9)
    bank_switch_w = round(bank_ng * bank_finger, 6)
    bank_switch_l = t("load", "switch_l_um")
    ron_typical = ron_w_typical / bank_switch_w
    unit_w = t("load", "unit_w_um")
    unit_l = rppd_length(unit_total - ron_typical, unit_w, grid)
    unit = rppd_value(unit_w, unit_l) + ron_typical

    rt_mid = parallel(rt, unit / (units / 2))
    ra, ra_w, ra_l, ra_m, load_sigma = ra_split(rl, rt, rt_w, rt_l, rt_mid, grid,
                                                t("load", "sigma_pct") / 100, unit_w,
                                                t("load", "ra_w_max_um"), t("load", "ra_w_step_um"))

    sizing.add("ktm_load", ["XRA1", "XRA2"], "rppd", ra_w, ra_l, m=ra_m, value=f"{ra:.1f} ohm")
    sizing.add("ktm_load", ["XRT1", "XRT2"], "rppd", rt_w, rt_l, value=f"{rt:.2f} ohm")
    for bit in range(bits):
        for side_name in ("P", "N"):
            sizing.add("ktm_load", [f"XMB{side_name}{bit}"], "sg13_lv_pmos", bank_switch_w, bank_switch_l,
                       bank_ng, m=2 ** bit, value=f"{ron_typical:.0f} ohm")
            sizing.add("ktm_load", [f"XRB{side_name}{bit}"], "rppd", unit_w, unit_l, m=2 ** bit,
                       value=f"{rppd_value(unit_w, unit_l):.0f} ohm")
    inverter_l = t("load", "inverter_l_um")
    for bit in range(bits):
        sizing.add("ktm_load", [f"XMIN{bit}"], "sg13_lv_nmos", t("load", "inverter_wn_um"), inverter_l)
        sizing.add("ktm_load", [f"XMIP{bit}"], "sg13_lv_pmos", t("load", "inverter_wp_um"), inverter_l)

    # DERIVED NUMBERS
    z_crossing = 1 / (2 * switch["gm"])
    z_on = 1 / switch_full["gm"]
    c_in = [pair["cgs"] + pair["cgb"] + pair["cgso"] + (1 + pair["gm"] * z_cs) * (pair["cgd"] + pair["cgdo"])
            for z_cs in (z_crossing, z_on)]
    leakage = t("switch", "leakage_pct_um") / math.sqrt(wl) / 100
    ron_slow = ron_w_slow / bank_switch_w
    spread = sorted(row["ron_w"] / ron_w_typical for row in switch_rows)
    trim = trim_law(ra, rt, unit, units, rl)
    a2, a3 = pair_derivatives(pair_table, pair_current, pair_w, pair_ng)
    sizing.numbers.update(trim)

    # PAIR LINEARITY OVER TEMPERATURE
    # The GB diode fixes the pair's current density, so g3/g1 is read at that density at each temperature.
    linearity = tables.load_linearity(table_dir)
    cubic = []
    for celsius in tables.LINEARITY_TEMPERATURES:
        rows = [row for row in linearity if row["l_um"] == pair_l and row["temp"] == float(celsius)]
        if not rows:
            raise tables.TableError(f"no linearity rows for L {pair_l} um at {celsius} C")
        density = [row["id_w"] for row in rows]
        if not density[0] <= pair["id_w"] <= density[-1]:
            raise tables.TableError(f"pair ID/W {pair['id_w']:g} A/um outside the linearity table at {celsius} C")
        g3_g1 = float(np.interp(pair["id_w"], density, [row["g3_g1"] for row in rows]))
        null = tables.g3_null(linearity, pair_l, float(celsius))
        cubic.append(f"{celsius} C g3/g1 {g3_g1:+.1f} 1/V^2 (null at gm/ID {null['gm_id']:.2f}, "
                     f"{null['id_w'] * 1e6:.1f} uA/um)")
        sizing.numbers[f"pair_g3_g1_t{celsius}"] = g3_g1
    sizing.numbers.update({
        "pair_gm": pair["gm"], "pair_vgs": pair["vgs"], "pair_vdsat": pair["vdsat"], "pair_id_w": pair["id_w"],
        "pair_a2": a2, "pair_a3": a3, "c_in": c_in[0], "c_in_on": c_in[1], "z_cs": z_crossing,
        "switch_gm_id": switch["gm_id"], "switch_vgs": switch["vgs"], "switch_vdsat": switch["vdsat"],
        "switch_leakage": leakage, "lb": lb, "ron_typical": ron_typical, "ron_slow": ron_slow,
        "ron_spread_low": spread[0], "ron_spread_high": spread[-1], "ra": ra, "rt": rt, "unit": unit,
        "rt_mid": rt_mid, "rl": ra + rt_mid, "load_sigma": load_sigma,
        "i_pair": 2 * pair_current, "i_bleed": bleed_current, "i_bias": bias_current, "i_gb": gb_current, "i_switch": switch_current,
        "vdd": vdd, "v_cs": t("bias", "v_cs"), "c_rf": cmim_value(rf_side), "r_g": rppd_value(rppd_w, rg_l),
        "source_ohm": t("rf", "source_ohm"), "frequency": t("rf", "frequency_ghz") * 1e9,
    })

    sizing.lines += [
        f"currents: bias {bias_current * 1e6:g} uA, pair {pair_current * 1e3:g} mA ({pair_ng} x), "
        f"bleed {bleed_current * 1e3:g} mA ({bleed_ng} x), each load {2 * switch_current * 1e3:.3g} mA, "
        f"each switch {switch_current * 1e3:.3g} mA at the crossing",
        f"pair: gm {pair['gm'] * 1e3:.2f} mS at gm/ID {pair['gm_id']:.2f}, ID/W {pair['id_w'] * 1e6:.2f} uA/um, "
        f"V_GS {pair['vgs']:.3f} V, V_DSAT {pair['vdsat']:.3f} V, fT {pair['ft'] / 1e9:.1f} GHz, "
        f"finger {pair_finger:.3f} um",
        f"pair: C_gs {pair['cgs'] * 1e15:.0f} fF, C_gb {pair['cgb'] * 1e15:.0f} fF, C_gd {pair['cgd'] * 1e15:.1f} fF, "
        f"C_gso {pair['cgso'] * 1e15:.0f} fF, C_gdo {pair['cgdo'] * 1e15:.0f} fF, a2 {a2:.3f} A/V^2, a3 {a3:.3f} A/V^3",
        f"pair: C_in {c_in[0] * 1e15:.0f} fF with Z_CS {z_crossing:.0f} ohm (both switches at the crossing), "
        f"{c_in[1] * 1e15:.0f} fF with Z_CS {z_on:.0f} ohm (one switch on)",
        "pair linearity at its density, V_DS 0.2 V: " + "; ".join(cubic),
        f"bleed: gm/ID {bleed['gm_id']:.2f}, ID/W {bleed['id_w'] * 1e6:.2f} uA/um, V_SG {bleed['vgs']:.3f} V, "
        f"V_SD,sat {bleed['vdsat']:.3f} V, finger {bleed_finger:.3f} um",
        f"switch: gm/ID {switch['gm_id']:.2f} at {switch_current * 1e3:g} mA, V_GS {switch['vgs']:.3f} V, "
        f"V_DSAT {switch['vdsat']:.3f} V, gm {switch['gm'] * 1e3:.2f} mS",
        f"switch: W L {wl:.2f} um^2, direct leakage sigma {leakage:.3%}",
        f"IREF mirror: V_GS {mirror['vgs']:.3f} V, gm/ID {mirror['gm_id']:.2f}, finger {mirror_w / mirror_ng:.3f} um",
        f"LB: {lb:.3f} V from the stack table, replica V_GS {lb - t('bias', 'v_cs'):.3f} V over V_CS "
        f"{t('bias', 'v_cs'):g} V (table at V_SB 0: {replica['vgs']:.3f} V), switch V_GS {switch['vgs']:.3f} V at "
        f"{switch_current * 1e3:g} mA (finger {switch_w / switch_ng:g} um against {replica_w:g} um)",
        f"V_CS: XMCR {triode_w:g} / {triode_l:g} um in triode with its gate at LB, V_CS - pair V_DSAT "
        f"{t('bias', 'v_cs') - pair['vdsat']:.3f} V at tt",
        f"ratios: pair to GB diode {pair_w / (pair_finger * gb_ng):.2f}, bleed to VBP diode {bleed_w / bleed_finger:.2f}, "
        f"switch to replica {switch_w / replica_w:.3f} (current {switch_current / bias_current:.3f})",
        f"bank switch: {ron_typical:.1f} ohm typical ({ron_typical / unit:.2%} of the unit), {ron_slow:.1f} ohm "
        f"slow ({ron_slow / unit_total:.2%}), {spread[0]:.2f} to {spread[-1]:.2f} times typical over the table",
        f"load: Rt_eff {rt_mid:.2f} ohm at mid-code, RL {ra + rt_mid:.1f} ohm, unit {unit:.0f} ohm with its "
        f"switch, imbalance sigma {load_sigma:.3%} with Ra {ra_w:g} um wide in {ra_m} segment"
        f"{'s' if ra_m > 1 else ''}",
        f"trim: step {trim['step_mid']:.4%} at mid-code, {trim['step_max']:.4%} largest, "
        f"span +{trim['span_pos']:.3%} / -{trim['span_neg']:.3%}",
    ]
    return sizing


def triode_width(rows, v_cs, current, replica_w, replica_l, triode_l, grid):
    """XMCR's width for V_CS under the replica at the bias current, from the gm/ID deck's LB stacks, and LB there."""
    rows = [row for row in rows if abs(row["current_ua"] - current * 1e6) < 1e-6]
    if not rows:
        raise SizingError(f"lb_stack.csv: no stacks at {current * 1e6:g} uA, run make gmid with the sizes used")
    for row in rows:
        if (abs(row["replica_w_um"] - replica_w) > 1e-6 or abs(row["replica_l_um"] - replica_l) > 1e-6
                or abs(row["triode_l_um"] - triode_l) > 1e-6):
            raise SizingError(f"lb_stack.csv: stacks of {row['replica_w_um']:g}/{row['replica_l_um']:g} um over "
                              f"L {row['triode_l_um']:g} um, sized {replica_w:g}/{replica_l:g} um over L {triode_l:g} um; "
                              f"measure the sizes used in sizing/gmid.sp")
    rows.sort(key=lambda row: row["triode_w_um"])
    v_cs_points = [row["v_cs"] for row in rows]
    if any(b >= a for a, b in zip(v_cs_points, v_cs_points[1:])):
        raise SizingError("lb_stack.csv: V_CS does not fall as the triode widens")
    if not v_cs_points[-1] <= v_cs <= v_cs_points[0]:
        raise SizingError(f"V_CS {v_cs:g} V is outside the stacks' {v_cs_points[-1]:.3f} to {v_cs_points[0]:.3f} V")
    # V_CS goes nearly as 1/W in triode, so the points are joined in 1/W
    inverse = float(np.interp(v_cs, v_cs_points[::-1], [1 / row["triode_w_um"] for row in rows][::-1]))
    width = snap(1 / inverse, grid)
    lb = float(np.interp(1 / width, [1 / row["triode_w_um"] for row in rows][::-1], [row["lb"] for row in rows][::-1]))
    return width, lb


def ra_split(rl, rt, rt_w, rt_l, rt_mid, grid, sigma_target, w_min, w_max, w_step):
    """Narrowest Ra that holds the imbalance sigma, one segment first, then more in parallel at full width."""
    rt_part = rppd_sigma(rt_w, rt_l) * (rt - 2 * RPPD_CONTACT / rt_w) * (rt_mid / rt) ** 2
    steps = max(0, math.floor((w_max - w_min) / w_step + 1e-9))
    widths = [snap(w_min + index * w_step, grid) for index in range(steps + 1)]
    for segments in range(1, 65):
        for width in widths if segments == 1 else widths[-1:]:
            length = rppd_length((rl - rt_mid) * segments, width, grid)
            ra = rppd_value(width, length) / segments
            ra_part = rppd_sigma(width, length, segments) * (ra - 2 * RPPD_CONTACT / width / segments)
            sigma = math.sqrt(2) * math.hypot(ra_part, rt_part) / rl
            if sigma <= sigma_target:
                return ra, width, length, segments, sigma
    raise SizingError(f"no Ra up to {w_max:g} um wide reaches an imbalance sigma of {sigma_target:.2%}")


def ron_lookup(rows, corner, temp, vgs):
    for row in rows:
        if row["corner"] == corner and abs(row["temp"] - temp) < 1e-6 and abs(row["vgs"] - vgs) < 1e-6:
            return row["ron_w"]
    raise SizingError(f"ron_pmos.csv: no {corner} point at {temp:g} C and {vgs:g} V, run make gmid")


def trim_law(ra, rt, unit, units, rl):
    """Imbalance (R_P - R_N)/RL over every code, W units on at IFP and 63 - W at IFN."""
    def side(on):
        return ra + (parallel(rt, unit / on) if on else rt)

    imbalance = [(side(word) - side(units - word)) / rl for word in range(units + 1)]
    steps = [abs(b - a) for a, b in zip(imbalance, imbalance[1:])]
    middle = (units + 1) // 2
    return {"step_mid": steps[middle - 1], "step_max": max(steps), "span_pos": max(imbalance),
            "span_neg": -min(imbalance)}


def pair_derivatives(table, current, w_um, ng, step=0.02):
    """a2 = gm'/2 and a3 = gm''/6 of one pair device at its bias, by central differences on the table."""
    finger_w = w_um / ng
    vgs = table.at("vgs", "id_w", current / w_um, finger_w)
    gm = [table.at("gm_w", "vgs", vgs + sign * step, finger_w) * w_um for sign in (-1, 0, 1)]
    return (gm[2] - gm[0]) / (4 * step), (gm[2] - 2 * gm[1] + gm[0]) / (6 * step ** 2)


# PASSIVE CHECK
def check_passives(sizing, table_dir=DEFAULT_TABLES):
    """Holds the rppd and cap_cmim formulas to the kit's values measured by the gm/ID deck."""
    measured = tables.load_passives(table_dir)
    problems = []
    for row in measured:
        model = rppd_value if row["model"] == "rppd" else cmim_value
        formula = model(row["w_um"], row["l_um"])
        if abs(formula - row["value"]) > PASSIVE_TOLERANCE * row["value"]:
            problems.append(f"{row['model']} {row['w_um']:g}/{row['l_um']:g} um: formula {formula:.6g}, "
                            f"kit {row['value']:.6g}")
    sizes = {(row["model"], round(row["w_um"], 4), round(row["l_um"], 4)) for row in measured}
    for device in sizing.devices:
        if device.model in ("rppd", "cap_cmim"):
            key = (device.model, round(device.w_um, 4), round(device.l_um, 4))
            if key not in sizes:
                problems.append(f"{device.cell} {device.name}: {device.model} {device.w_um:g}/{device.l_um:g} um "
                                f"is not measured by sizing/gmid.sp")
    if problems:
        raise SizingError("passive check failed:\n  " + "\n  ".join(sorted(set(problems))))


def run(targets_path=DEFAULT_TARGETS, table_dir=DEFAULT_TABLES):
    sizing = size(load_targets(targets_path), table_dir)
    check_passives(sizing, table_dir)
    return sizing


def compare_blocks(sizing, blocks_dir=ROOT / "blocks"):
    paths = sorted(Path(blocks_dir).glob("ktm_*.spice"))
    return netlist.compare([device.expected() for device in sizing.devices], paths)


# REPORT
def table_lines(sizing):
    lines = [f"{'cell':<13}{'instance':<9}{'model':<14}{'w_um':>9}{'l_um':>9}{'ng':>4}{'m':>4}  value"]
    for device in sizing.devices:
        lines.append(f"{device.cell:<13}{device.name:<9}{device.model:<14}{device.w_um:>9.3f}"
                     f"{device.l_um:>9.3f}{device.ng:>4}{device.m:>4}  {device.value}")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Size keitrimmixer from the gm/ID tables.")
    parser.add_argument("--targets", default=str(DEFAULT_TARGETS))
    parser.add_argument("--tables", default=str(DEFAULT_TABLES))
    parser.add_argument("--check-blocks", action="store_true", help="compare with blocks/ktm_*.spice")
    arguments = parser.parse_args()
    try:
        sizing = run(arguments.targets, arguments.tables)
    except (SizingError, tables.TableError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1
    print("\n".join(table_lines(sizing)))
    print()
    print("\n".join(sizing.lines))
    if arguments.check_blocks:
        try:
            problems = compare_blocks(sizing)
        except netlist.NetlistError as error:
            print(f"size: {error}", file=sys.stderr)
            return 1
        print()
        print("\n".join(problems) if problems else "blocks agree with the sizes")
        return 1 if problems else 0
    return 0


if __name__ == "__main__":
    sys.exit(main())
