#!/usr/bin/env python3
import argparse
import csv
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import netlist  # noqa: E402

FINGERS = ("1", "2", "4", "6", "8", "10")  # um, four fingers each
FINGER_COUNT = 4
SWITCH_W = 10.0  # um, two fingers
LENGTHS = {"013": 0.13, "020": 0.2, "026": 0.26, "050": 0.5, "100": 1.0}
DRAIN_VOLTAGES = ("0.2", "0.5")
DEVICES = {"xn": "nmos", "xp": "pmos"}
GATE_SWEEP = (0.1, 1.2, 0.01)
QUANTITIES = ("ids", "gm", "gds", "cgs", "cgd", "cgb", "cgg", "cdd", "cgsol", "cgdol", "vth", "vdss")
COLUMNS = ("vgs", "id", "gm", "gds", "gm_id", "id_w", "ft", "gm_gds", "cgs", "cgd", "cgg", "cdd",
           "cgb", "cgso", "cgdo", "vth", "vdsat", "w_um", "l_um", "finger_um", "ng")
SWITCH_TEMPERATURES = ("-20", "27", "85")
SWITCH_CORNERS = ("tt", "ss", "ff")
SWITCH_VDS = 0.02
SWITCH_GATES = (1.26, 1.2, 1.14)
LINEARITY_TEMPERATURES = ("-20", "27", "85")
LINEARITY_SWEEP = (0.2, 1.0, 0.002)
LINEARITY_FINGER = "2"
LINEARITY_VDS = 0.2
LINEARITY_HALF_WINDOW = 6  # points each side of the fit centre
LINEARITY_COLUMNS = ("temp", "l_um", "vgs", "id_w", "gm_id", "g2_g1", "g3_g1")


class TableError(Exception):
    pass


# RAW OUTPUT
def read_raw(path, columns, rows):
    if not path.is_file():
        raise TableError(f"{path}: missing, the gm/ID deck did not write it")
    lines = path.read_text().splitlines()
    if not lines:
        raise TableError(f"{path}: empty")
    header = lines[0].split()
    if len(header) != columns:
        raise TableError(f"{path}: {len(header)} columns in the header, expected {columns}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise TableError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape != (rows, columns):
        raise TableError(f"{path}: {data.shape} values, expected {rows} rows of {columns}")
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: non-finite value")
    return header, data


def check_log(log):
    if not log.is_file():
        raise TableError(f"{log}: missing, ngspice did not run")
    for line in log.read_text(errors="replace").splitlines():
        if "error" in line.lower() and "reference value" not in line.lower():
            raise TableError(f"{log}: {line.strip()}")


# MOS TABLES
def mos_table(raw_dir, prefix, length_key, finger_key, vds):
    start, stop, step = GATE_SWEEP
    rows = int(round((stop - start) / step)) + 1
    width = FINGER_COUNT * float(finger_key)
    path = raw_dir / f"mos_{prefix}{length_key}_f{finger_key}_vds{vds}.dat"
    header, data = read_raw(path, len(QUANTITIES) + 1, rows)
    expected = f"@n.{prefix}{length_key}.nsg13_lv_{DEVICES[prefix]}"
    for name, quantity in zip(header[1:], QUANTITIES):
        if name.lower() != f"{expected}[{quantity}]":
            raise TableError(f"{path}: column {name}, expected {expected}[{quantity}]")

    vgs = np.abs(data[:, 0])
    if not np.allclose(vgs, np.linspace(start, stop, rows), atol=1e-6):
        raise TableError(f"{path}: gate sweep is not {start} to {stop} V in {step} V")
    values = dict(zip(QUANTITIES, np.abs(data[:, 1:].T)))
    drain_current = values["ids"]
    if np.any(drain_current <= 0) or np.any(np.diff(drain_current) <= 0):
        raise TableError(f"{path}: drain current is not positive and rising with the gate")
    if np.any(values["gm"] <= 0) or np.any(values["gds"] <= 0):
        raise TableError(f"{path}: gm or gds not positive")

    # fT takes the whole gate capacitance, overlaps included, as PSP's own fug does
    gate_total = values["cgg"] + values["cgsol"] + values["cgdol"]
    return {
        "vgs": vgs,
        "id": drain_current,
        "gm": values["gm"],
        "gds": values["gds"],
        "gm_id": values["gm"] / drain_current,
        "id_w": drain_current / width,
        "ft": values["gm"] / (2 * math.pi * gate_total),
        "gm_gds": values["gm"] / values["gds"],
        "cgs": values["cgs"],
        "cgd": values["cgd"],
        "cgg": values["cgg"],
        "cdd": values["cdd"],
        "cgb": values["cgb"],
        "cgso": values["cgsol"],
        "cgdo": values["cgdol"],
        "vth": values["vth"],
        "vdsat": values["vdss"],
        "w_um": np.full(rows, width),
        "l_um": np.full(rows, LENGTHS[length_key]),
        "finger_um": np.full(rows, float(finger_key)),
        "ng": np.full(rows, float(FINGER_COUNT)),
    }


def mos_name(device, length_key, vds):
    return f"{device}_l{LENGTHS[length_key]:.2f}_vds{vds}.csv"


# SWITCH ON-RESISTANCE
def switch_rows(raw_dir):
    rows = []
    for celsius in SWITCH_TEMPERATURES:
        path = raw_dir / f"ron_t{celsius}.dat"
        _, data = read_raw(path, len(SWITCH_CORNERS) + 1, len(SWITCH_GATES))
        if not np.allclose(np.abs(data[:, 0]), SWITCH_GATES, atol=1e-6):
            raise TableError(f"{path}: gate points are not {SWITCH_GATES}")
        for point in data:
            for corner, current in zip(SWITCH_CORNERS, np.abs(point[1:])):
                if current <= 0:
                    raise TableError(f"{path}: no current in the {corner} switch")
                ron = SWITCH_VDS / current
                rows.append({"corner": corner, "temp": float(celsius), "vgs": abs(point[0]),
                             "vds": SWITCH_VDS, "w_um": SWITCH_W, "ron": ron, "ron_w": ron * SWITCH_W})
    return rows


# LINEARITY
def derivatives(vgs, current, half=LINEARITY_HALF_WINDOW):
    """First three derivatives of the current in V_GS, from a quartic fitted over 2 half + 1 points.

    The ends, where the window does not fit, are left out, so the arrays are 2 half shorter.
    """
    vgs, current = np.asarray(vgs, float), np.asarray(current, float)
    if len(vgs) != len(current) or len(vgs) < 2 * half + 1:
        raise TableError(f"{len(vgs)} points, too few for a fit window of {2 * half + 1}")
    rows = []
    for centre in range(half, len(vgs) - half):
        window = slice(centre - half, centre + half + 1)
        coefficients = np.polyfit(vgs[window] - vgs[centre], current[window], 4)
        rows.append((coefficients[-2], 2 * coefficients[-3], 6 * coefficients[-4]))
    return np.array(rows).T


def linearity_rows(raw_dir):
    start, stop, step = LINEARITY_SWEEP
    count = int(round((stop - start) / step)) + 1
    width = FINGER_COUNT * float(LINEARITY_FINGER)
    rows = []
    for celsius in LINEARITY_TEMPERATURES:
        path = raw_dir / f"lin_t{celsius}.dat"
        _, data = read_raw(path, len(LENGTHS) + 1, count)
        vgs = data[:, 0]
        if not np.allclose(vgs, np.linspace(start, stop, count), atol=1e-6):
            raise TableError(f"{path}: gate sweep is not {start} to {stop} V in {step} V")
        for column, length_key in enumerate(LENGTHS, start=1):
            current = np.abs(data[:, column])
            if np.any(current <= 0) or np.any(np.diff(current) <= 0):
                raise TableError(f"{path}: L {LENGTHS[length_key]} um current is not positive and rising")
            g1, g2, g3 = derivatives(vgs, current)
            inner = slice(LINEARITY_HALF_WINDOW, count - LINEARITY_HALF_WINDOW)
            for index, gate in enumerate(vgs[inner]):
                drain = current[inner][index]
                rows.append({"temp": float(celsius), "l_um": LENGTHS[length_key], "vgs": float(gate),
                             "id_w": float(drain / width), "gm_id": float(g1[index] / drain),
                             "g2_g1": float(g2[index] / g1[index]), "g3_g1": float(g3[index] / g1[index])})
    return rows


# PASSIVES
def passive_rows(raw_dir, deck):
    devices = netlist.parse_file(deck, models={"rppd", "cap_cmim"})
    resistors = [device for device in devices if device.model == "rppd"]
    capacitors = [device for device in devices if device.model == "cap_cmim"]
    if not resistors or not capacitors:
        raise TableError(f"{deck}: no rppd or cap_cmim instances to measure")

    rows = []
    _, data = read_raw(raw_dir / "rppd.dat", len(resistors) + 1, 4)
    for column, device in enumerate(resistors, start=1):
        resistance = data[:, 0] / data[:, column]
        if np.any(resistance <= 0):
            raise TableError(f"rppd.dat: {device.name} has no positive resistance")
        if np.ptp(resistance) > 1e-3 * resistance.mean():
            raise TableError(f"rppd.dat: {device.name} moves with voltage beyond 0.1 %")
        rows.append({"model": "rppd", "instance": device.name, "w_um": device.w_um,
                     "l_um": device.l_um, "value": float(resistance.mean()), "unit": "ohm"})

    # complex output gives a real and an imaginary column per vector
    _, data = read_raw(raw_dir / "cmim.dat", 2 * len(capacitors) + 1, 3)
    for index, device in enumerate(capacitors):
        capacitance = data[:, 1 + 2 * index]
        if np.any(capacitance <= 0) or np.ptp(capacitance) > 1e-3 * capacitance.mean():
            raise TableError(f"cmim.dat: {device.name} has no steady positive capacitance")
        rows.append({"model": "cap_cmim", "instance": device.name, "w_um": device.w_um,
                     "l_um": device.l_um, "value": float(capacitance[0]), "unit": "F"})
    return rows


# LB STACK
STACK_COLUMNS = ("current_ua", "replica_w_um", "replica_l_um", "triode_w_um", "triode_l_um", "lb", "v_cs")


def stack_devices(deck):
    """The replica (xlbrN) and triode (xlbtN) devices of the deck's LB stacks, by stack number."""
    deck = Path(deck)
    if not deck.is_file():
        raise TableError(f"{deck}: missing")
    stacks = {}
    for number, line in netlist.logical_lines(deck.read_text(), str(deck)):
        name = line.split()[0].lower()
        if name.startswith(("xlbr", "xlbt")) and name[4:].isdigit():
            device = netlist.parse_instance("", line, f"{deck}:{number}")
            if device.w_um is None or device.l_um is None:
                raise TableError(f"{deck}:{number}: {name} has no w or l")
            stacks.setdefault(int(name[4:]), {})["replica" if name[3] == "r" else "triode"] = device
    if not stacks or any(len(pair) != 2 for pair in stacks.values()):
        raise TableError(f"{deck}: no complete LB stacks (xlbrN over xlbtN)")
    return [stacks[index] for index in sorted(stacks)]


def stack_rows(raw_dir, deck):
    stacks = stack_devices(deck)
    path = raw_dir / "lb_stack.dat"
    _, data = read_raw(path, 2 * len(stacks) + 1, 3)
    rows = []
    for point in data:
        current = abs(point[0])
        for index, stack in enumerate(stacks):
            lb, v_cs = point[1 + 2 * index], point[2 + 2 * index]
            if not 0 < v_cs < lb:
                raise TableError(f"{path}: stack {index + 1} has V_CS {v_cs:g} V, not between 0 and LB {lb:g} V")
            rows.append({"current_ua": float(current * 1e6), "replica_w_um": stack["replica"].w_um,
                         "replica_l_um": stack["replica"].l_um, "triode_w_um": stack["triode"].w_um,
                         "triode_l_um": stack["triode"].l_um, "lb": float(lb), "v_cs": float(v_cs)})
    return rows


# CSV OUTPUT
def write_csv(path, columns, rows):
    temporary = path.with_suffix(".tmp")
    with temporary.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.9g}" if isinstance(value, float) else value)
                             for key, value in row.items()})
    return temporary


def build(raw_dir, out_dir, deck):
    raw_dir, out_dir = Path(raw_dir), Path(out_dir)
    check_log(raw_dir / "ngspice.log")

    # every table is read and checked before any file is replaced
    outputs = {}
    for prefix, device in DEVICES.items():
        for length_key in LENGTHS:
            for vds in DRAIN_VOLTAGES:
                rows = []
                for finger_key in FINGERS:
                    table = mos_table(raw_dir, prefix, length_key, finger_key, vds)
                    rows += [{column: float(table[column][index]) for column in COLUMNS}
                             for index in range(len(table["vgs"]))]
                outputs[mos_name(device, length_key, vds)] = (COLUMNS, rows)
    outputs["ron_pmos.csv"] = (("corner", "temp", "vgs", "vds", "w_um", "ron", "ron_w"),
                               switch_rows(raw_dir))
    outputs["nmos_linearity.csv"] = (LINEARITY_COLUMNS, linearity_rows(raw_dir))
    outputs["passives.csv"] = (("model", "instance", "w_um", "l_um", "value", "unit"),
                               passive_rows(raw_dir, deck))
    outputs["lb_stack.csv"] = (STACK_COLUMNS, stack_rows(raw_dir, deck))

    out_dir.mkdir(parents=True, exist_ok=True)
    staged = [(write_csv(out_dir / name, columns, rows), out_dir / name)
              for name, (columns, rows) in outputs.items()]
    for temporary, final in staged:
        os.replace(temporary, final)
    return sorted(outputs)


# LOADING
@dataclass
class MosTable:
    device: str
    l_um: float
    vds: float
    blocks: dict  # finger width in um -> columns

    def _single(self, columns, column, key, value):
        keys, values = columns[key], columns[column]
        if keys[0] > keys[-1]:
            keys, values = keys[::-1], values[::-1]
        if not keys[0] <= value <= keys[-1]:
            raise TableError(f"{self.device} L {self.l_um} um V_DS {self.vds} V: "
                             f"{key} {value:g} outside the table")
        return float(np.interp(value, keys, values))

    def at(self, column, key, value, finger):
        """Column at a key value (gm_id falls, id_w rises with vgs), linear between finger widths."""
        widths = sorted(self.blocks)
        if not widths[0] <= finger <= widths[-1]:
            raise TableError(f"{self.device} L {self.l_um} um: finger {finger:g} um outside "
                             f"{widths[0]:g} to {widths[-1]:g} um")
        upper = next(index for index, width in enumerate(widths) if width >= finger)
        lower = max(upper - 1, 0)
        low = self._single(self.blocks[widths[lower]], column, key, value)
        if widths[upper] == widths[lower] or finger == widths[upper]:
            return self._single(self.blocks[widths[upper]], column, key, value)
        high = self._single(self.blocks[widths[upper]], column, key, value)
        share = (finger - widths[lower]) / (widths[upper] - widths[lower])
        return low + share * (high - low)


def require(directory):
    directory = Path(directory)
    if not directory.is_dir() or not any(directory.glob("nmos_*.csv")):
        raise TableError(f"{directory}: no gm/ID tables, run make gmid")
    return directory


def read_csv(path):
    if not path.is_file():
        raise TableError(f"{path}: missing, run make gmid")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise TableError(f"{path}: empty, run make gmid")
    return rows


def load_mos(directory, device, l_um, vds):
    path = require(directory) / f"{device}_l{l_um:.2f}_vds{vds:.1f}.csv"
    rows = read_csv(path)
    try:
        columns = {name: np.array([float(row[name]) for row in rows]) for name in COLUMNS}
    except (KeyError, TypeError, ValueError) as error:
        raise TableError(f"{path}: garbled ({error})") from None

    blocks = {}
    for width in np.unique(columns["finger_um"]):
        block = {name: values[columns["finger_um"] == width] for name, values in columns.items()}
        # gm/ID serves as a key only above its peak, where it falls as the gate rises
        peak = int(np.argmax(block["gm_id"]))
        block = {name: values[peak:] for name, values in block.items()}
        if len(block["vgs"]) < 10 or np.any(np.diff(block["gm_id"]) >= 0) or np.any(np.diff(block["id_w"]) <= 0):
            raise TableError(f"{path}: finger {width:g} um, gm/ID does not fall with current density")
        for name in ("cgs", "cgd", "cgg", "cdd", "cgb", "cgso", "cgdo", "gm", "gds"):
            block[name + "_w"] = block[name] / block["w_um"]
        blocks[float(width)] = block
    if len(blocks) != len(FINGERS):
        raise TableError(f"{path}: {len(blocks)} finger widths, expected {len(FINGERS)}")
    return MosTable(device, l_um, vds, blocks)


def load_switch(directory):
    rows = read_csv(require(directory) / "ron_pmos.csv")
    try:
        return [{key: (row[key] if key == "corner" else float(row[key])) for key in row} for row in rows]
    except (TypeError, ValueError) as error:
        raise TableError(f"ron_pmos.csv: garbled ({error})") from None


def load_passives(directory):
    rows = read_csv(require(directory) / "passives.csv")
    try:
        return [{**row, "w_um": float(row["w_um"]), "l_um": float(row["l_um"]),
                 "value": float(row["value"])} for row in rows]
    except (KeyError, TypeError, ValueError) as error:
        raise TableError(f"passives.csv: garbled ({error})") from None


def load_stack(directory):
    rows = read_csv(require(directory) / "lb_stack.csv")
    try:
        return [{key: float(row[key]) for key in STACK_COLUMNS} for row in rows]
    except (KeyError, TypeError, ValueError) as error:
        raise TableError(f"lb_stack.csv: garbled ({error})") from None


def load_linearity(directory):
    rows = read_csv(require(directory) / "nmos_linearity.csv")
    try:
        return [{key: float(row[key]) for key in LINEARITY_COLUMNS} for row in rows]
    except (KeyError, TypeError, ValueError) as error:
        raise TableError(f"nmos_linearity.csv: garbled ({error})") from None


def g3_null(rows, l_um, celsius):
    """Current density and gm/ID where g3 crosses zero from above, at one length and temperature."""
    points = [row for row in rows if row["l_um"] == l_um and row["temp"] == celsius]
    if not points:
        raise TableError(f"no linearity rows for L {l_um} um at {celsius} C")
    for low, high in zip(points, points[1:]):
        if low["g3_g1"] > 0 >= high["g3_g1"]:
            share = low["g3_g1"] / (low["g3_g1"] - high["g3_g1"])
            return {key: low[key] + share * (high[key] - low[key]) for key in ("vgs", "id_w", "gm_id")}
    raise TableError(f"g3 has no null for L {l_um} um at {celsius} C")


def main():
    parser = argparse.ArgumentParser(description="Write the gm/ID tables from the raw ngspice output.")
    parser.add_argument("raw_dir")
    parser.add_argument("out_dir")
    parser.add_argument("--deck", default=str(Path(__file__).resolve().parent / "gmid.sp"))
    arguments = parser.parse_args()
    try:
        names = build(arguments.raw_dir, arguments.out_dir, arguments.deck)
    except (TableError, netlist.NetlistError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    print(f"gmid: {len(names)} tables in {arguments.out_dir}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
