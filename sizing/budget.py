#!/usr/bin/env python3
import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import size  # noqa: E402
import tables  # noqa: E402

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"schematic", "layout", "configured"}
VALUES_FOUND = ("build/signoff/keitrimmixer/spec/values.csv", "build/typical/*/spec/values.csv")

# CARRIED TERMS
# These are not computed from the tables. Each is printed with the label "carried".
SWITCHING_LOSS_DB = -1.2         # LO slope and CS capacitance
TRIODE_DB = -0.8                 # switches in triode near the LO peaks
FAST_GM_ID_DB = -1.3             # gm/ID at 85 C
FAST_EXTRACTION_DB = -0.5
FAST_RPPD = 0.9                  # rppd at the fast corner, share of typical
SWING_TT = 0.13                  # V per side at -30 dBm tones
SELF_MIXING_DBM = 56.0
FLOOR_DBM = 75.0
# The LO-leakage term's part across the trim's direction, which the phase element turns there: the
# least residual of make selfmix on the drawn core at 37077a2, over three corners and both signs
LO_LEAKAGE_ACROSS_DBM = 67.24
IIP2_LIMIT_DBM = 50.0
IIP2_DESIGN_DBM = 52.0


class BudgetError(Exception):
    pass


# IIP2 ARITHMETIC
def in_phase(*iip2_dbm):
    """IIP2 of terms whose IM2 voltages add in phase: 1/sqrt(IIP2 in mW) adds."""
    return -20 * math.log10(sum(10 ** (-value / 20) for value in iip2_dbm))


def power_sum(*iip2_dbm):
    """IIP2 of orthogonal terms: IM2 powers add, so 1/(IIP2 in mW) adds."""
    return -10 * math.log10(sum(10 ** (-value / 10) for value in iip2_dbm))


def in_phase_remainder(total_dbm, *known_dbm):
    """The one more in-phase term that brings the known terms down to the total."""
    rest = 10 ** (-total_dbm / 20) - sum(10 ** (-value / 20) for value in known_dbm)
    if rest <= 0:
        raise BudgetError(f"the known terms alone are below {total_dbm:.1f} dBm")
    return -20 * math.log10(rest)


def power_remainder(total_dbm, *known_dbm):
    rest = 10 ** (-total_dbm / 10) - sum(10 ** (-value / 10) for value in known_dbm)
    if rest <= 0:
        raise BudgetError(f"the known terms alone are below {total_dbm:.1f} dBm")
    return -10 * math.log10(rest)


# BENCH VALUES
def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: missing")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [field.strip() for field in rows[0]] != VALUES_HEADER:
        raise BudgetError(f"{path}: header must be {','.join(VALUES_HEADER)}")
    values = {}
    for number, row in enumerate(rows[1:], start=2):
        if not any(field.strip() for field in row):
            continue
        if len(row) != len(VALUES_HEADER):
            raise BudgetError(f"{path}:{number}: {len(row)} fields, expected {len(VALUES_HEADER)}")
        name, where, value, unit, netlist = (field.strip() for field in row)
        if not name or not where or netlist not in NETLISTS:
            raise BudgetError(f"{path}:{number}: needs a row, a corner and a netlist of {sorted(NETLISTS)}")
        try:
            number_value = float(value)
        except ValueError:
            raise BudgetError(f"{path}:{number}: value {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise BudgetError(f"{path}:{number}: value {value!r} is not finite")
        values.setdefault(name, []).append((where, number_value, unit, netlist))
    return values


def found_values(root=size.ROOT):
    """Every values.csv that signoff has left in build/, merged, with the paths read."""
    paths = [path for pattern in VALUES_FOUND for path in sorted(Path(root).glob(pattern))]
    values = {}
    for path in paths:
        for row, items in read_values(path).items():
            values.setdefault(row, []).extend(items)
    return (values if paths else None), paths


def corner_of(where):
    return where.replace(",", " ").split()[0]


def bench(values, row, where=None):
    if values is None:
        return "not run"
    found = [item for item in values.get(row, []) if where is None or corner_of(item[0]) == where]
    if not found:
        return "not run"
    return ", ".join(f"{value:g} {unit} ({place}, {netlist})" for place, value, unit, netlist in found)


# BUDGETS
@dataclass
class Line:
    section: str
    term: str
    value: float
    unit: str
    source: str = ""
    row: str = ""
    where: str = None
    digits: int = 2


def divider(numbers, c_in):
    omega = 2 * math.pi * numbers["frequency"]
    z_in = 1 / (1 / numbers["r_g"] + 1j * omega * c_in)
    z_series = numbers["source_ohm"] / 2 + 1 / (1j * omega * numbers["c_rf"])
    return abs(z_in / (z_series + z_in))


def iip2_at_imbalance(numbers, gain_loss_db, h_divider, imbalance):
    """IIP2 in dBm when a share `imbalance` of the pair's common-mode IM2 reaches the IF differentially.

    The fundamental is commutated (2/pi and the carried losses), while the 5 MHz common-mode
    current splits between the loads unswitched, so those losses raise the intercept.
    """
    conversion = 2 / math.pi * 10 ** (gain_loss_db / 20)
    gate_amplitude = 2 * conversion * numbers["pair_gm"] / (numbers["pair_a2"] * imbalance)
    source_amplitude = 2 * gate_amplitude / h_divider
    return 10 * math.log10(source_amplitude ** 2 / (8 * numbers["source_ohm"]) / 1e-3)


def budgets(sizing):
    numbers = sizing.numbers
    lines = []
    add = lambda *args, **kwargs: lines.append(Line(*args, **kwargs))  # noqa: E731

    # GAIN
    gm_rl = 20 * math.log10(numbers["pair_gm"] * numbers["rl"])
    commutation = 20 * math.log10(2 / math.pi)
    h_divider = divider(numbers, numbers["c_in"])
    rf_divider = 20 * math.log10(h_divider)
    rf_divider_on = 20 * math.log10(divider(numbers, numbers["c_in_on"]))
    total = gm_rl + commutation + SWITCHING_LOSS_DB + TRIODE_DB + rf_divider
    add("gain", f"gm RL, {numbers['pair_gm'] * 1e3:.1f} mS x {numbers['rl']:.0f} ohm", gm_rl, "dB", "tables")
    add("gain", "commutation 2/pi", commutation, "dB")
    add("gain", "switching loss", SWITCHING_LOSS_DB, "dB", "carried")
    add("gain", "switches in triode near the LO peaks", TRIODE_DB, "dB", "carried")
    add("gain", f"RF divider, C_rf against C_in {numbers['c_in'] * 1e15:.0f} fF, half-source", rf_divider,
        "dB", "tables")
    add("gain", f"RF divider with one switch on (C_in {numbers['c_in_on'] * 1e15:.0f} fF)", rf_divider_on,
        "dB", "tables")
    add("gain", "total, tt", total, "dB", row="gain_typical", where="tt")
    rppd_fast = 20 * math.log10(FAST_RPPD)
    fast = total + rppd_fast + FAST_GM_ID_DB + FAST_EXTRACTION_DB
    add("gain", "fast: rppd -10 %", rppd_fast, "dB")
    add("gain", "fast: gm/ID at 85 C", FAST_GM_ID_DB, "dB", "carried")
    add("gain", "fast: extraction allowance", FAST_EXTRACTION_DB, "dB", "carried")
    add("gain", "total, fast", fast, "dB", row="gain_corners", where="fast")

    # POWER
    vdd = numbers["vdd"]
    branches = [("Gm pair (bleed and loads)", numbers["i_pair"]),
                ("GB diode branch (XMPG)", numbers["i_gb"]),
                ("replica switch branch (XMPL)", numbers["i_bias"]),
                ("VBP diode branch (XMN1, XMPD)", numbers["i_bias"]),
                ("IREF, taken from VDD", numbers["i_bias"])]
    for name, current in branches:
        add("power", name, current * 1e3, "mA")
    supply = sum(current for _, current in branches)
    add("power", "total current", supply * 1e3, "mA")
    add("power", f"power at {vdd:g} V", supply * vdd * 1e3, "mW", row="power", where="tt")

    # HEADROOM
    load_current = numbers["i_pair"] / 2 - numbers["i_bleed"]
    common_mode = vdd - load_current * numbers["rl"]
    switch_vds = common_mode - SWING_TT - numbers["v_cs"]
    add("headroom", f"M1 quiescent V_DS - V_DSAT ({numbers['v_cs']:g} - {numbers['pair_vdsat']:.3f} V)",
        numbers["v_cs"] - numbers["pair_vdsat"], "V", "tables")
    add("headroom", f"output common mode ({load_current * 1e3:.2f} mA per load)", common_mode, "V")
    add("headroom", f"switch V_DS at the crossing, swing {SWING_TT:g} V carried", switch_vds, "V")
    add("headroom", f"switch V_DS - V_DSAT at the crossing (V_DSAT {numbers['switch_vdsat']:.3f} V)",
        switch_vds - numbers["switch_vdsat"], "V", "tables")

    # IIP3
    iip3 = pair_iip3(numbers, h_divider)
    add("iip3", "pair alone, memoryless, from the tables' a3", iip3, "dBm", "tables", row="iip3")

    # IIP2
    loss = SWITCHING_LOSS_DB + TRIODE_DB
    leakage = numbers["switch_leakage"]
    load = numbers["load_sigma"]
    combined = math.hypot(leakage, load)
    add("iip2", "self-mixing", SELF_MIXING_DBM, "dBm", "carried")
    add("iip2", f"direct switch leakage sigma {leakage:.3%}", iip2_at_imbalance(numbers, loss, h_divider, leakage),
        "dBm", "tables")
    add("iip2", f"load mismatch sigma {load:.3%}", iip2_at_imbalance(numbers, loss, h_divider, load), "dBm", "tables")
    untrimmed = in_phase(SELF_MIXING_DBM, iip2_at_imbalance(numbers, loss, h_divider, combined))
    add("iip2", f"untrimmed at 1 sigma ({combined:.3%}), with self-mixing in phase", untrimmed, "dBm")
    add("iip2", f"trim span over the combined sigma (+{numbers['span_pos']:.2%})", numbers["span_pos"] / combined,
        "sigma")
    quantization = iip2_at_imbalance(numbers, loss, h_divider, numbers["step_max"] / 2)
    add("iip2", f"quantization, half the largest step ({numbers['step_max']:.4%})", quantization, "dBm", "tables")
    add("iip2", "numerical floor of the bench", FLOOR_DBM, "dBm", "carried")
    add("iip2", "LO-leakage term across the trim's direction, make selfmix", LO_LEAKAGE_ACROSS_DBM, "dBm", "carried")
    for name, target in (("limit", IIP2_LIMIT_DBM), ("design point", IIP2_DESIGN_DBM)):
        residual = in_phase_remainder(target, SELF_MIXING_DBM)
        out_of_phase = power_remainder(residual, quantization, FLOOR_DBM)
        add("iip2", f"residual needed in phase with self-mixing, {name} {target:g} dBm", residual, "dBm")
        add("iip2", f"out-of-phase residual needed, {name}", out_of_phase, "dBm")
    design_residual = in_phase_remainder(IIP2_DESIGN_DBM, SELF_MIXING_DBM)
    add("iip2", "total with that residual", in_phase(SELF_MIXING_DBM, design_residual), "dBm",
        row="iip2_trimmed")

    # TRIM
    add("trim", "span each way", numbers["span_pos"] * 100, "%", "tables", row="trim_span_pos", where="tt", digits=3)
    add("trim", "largest step", numbers["step_max"] * 100, "%", "tables", row="trim_step", where="tt", digits=4)
    return lines


def pair_iip3(numbers, h_divider):
    """Two-tone IIP3 of the pair alone, gate amplitude sqrt(4/3 a1/a3) per side, referred to the source."""
    if numbers["pair_a3"] == 0:
        return math.inf
    gate = math.sqrt(4 / 3 * abs(numbers["pair_gm"] / numbers["pair_a3"]))
    source = 2 * gate / h_divider
    return 10 * math.log10(source ** 2 / (8 * numbers["source_ohm"]) / 1e-3)


def report(lines, values):
    width = max(len(line.term) for line in lines) + 2
    out = []
    section = None
    for line in lines:
        if line.section != section:
            section = line.section
            out.append("")
            out.append(section.upper())
        label = f"[{line.source}]" if line.source else ""
        check = bench(values, line.row, line.where) if line.row else ""
        out.append(f"  {line.term:<{width}}{line.value:>9.{line.digits}f} {line.unit:<5}{label:<11}{check}".rstrip())
    return out[1:]


def main():
    parser = argparse.ArgumentParser(description="Gain, power, headroom and IIP2 budgets from the sizes.")
    parser.add_argument("--values", help="signoff values CSV (row,where,value,unit,netlist), "
                        "in place of those found in build/")
    parser.add_argument("--targets", default=str(size.DEFAULT_TARGETS))
    parser.add_argument("--tables", default=str(size.DEFAULT_TABLES))
    arguments = parser.parse_args()
    try:
        if arguments.values:
            values, paths = read_values(arguments.values), [arguments.values]
        else:
            values, paths = found_values()
        sizing = size.run(arguments.targets, arguments.tables)
        lines = budgets(sizing)
    except (BudgetError, size.SizingError, tables.TableError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    if values is None:
        print("bench figures: none, no signoff values.csv in build/ (make check or make typical writes one)")
    else:
        print("bench figures: " + ", ".join(str(path) for path in paths))
    print()
    print("\n".join(report(lines, values)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
