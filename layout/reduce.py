"""Reduce Magic's flat extraction of a drawn block to a netlist that simulates in step with the schematic.

Parallel fingers and resistor units on the same nets and sizes become one instance with m. A dummy
MOS whose four terminals are one net carries no current and no charge, so it is dropped. A coupling
capacitor stays as drawn when both its nets carry RF, LO, CS or IF, or when one does and it holds
0.5 fF or more; every other coupling is lumped to ground on both sides, so each net keeps its total
capacitance. Nets that no device or port reaches (Magic's pieces over the resistor bodies, each held
by an Rfloat) are dropped, and their capacitors go to ground at the other net. The output is
generated and never committed; `make extracted` writes it from the extraction.
"""
import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTOR_MODELS = ("rppd",)
OTHER_MODELS = ("cap_cmim",)
AREA_KEYS = ("ad", "as", "pd", "ps")
GROUND = ("VSS", "0")

# nets whose couplings stay as drawn: RF, LO, the nodes between C_lo and R_lo, the gate nets, CS and IF
COUPLED_NETS = ("RFP", "RFN", "LOP", "LON", "xquad_lcp", "xquad_lcn", "xgm_gp", "xgm_gn", "xquad_glp",
                "xquad_gln", "csp", "csn", "IFP", "IFN")
KEEP_FF = 0.5  # couplings from an RF, LO, CS or IF net at or above this stay as drawn

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([fpnum]?)$")


class NetlistError(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def params(fields, where):
    out = OrderedDict()
    for field in fields:
        if "=" not in field:
            raise NetlistError(f"{where}: expected name=value, got {field!r}")
        name, text = field.split("=", 1)
        out[name] = text
    return out


def reduce(lines):
    """Return the reduced lines and a summary dict."""
    header, footer = [], []
    mos = OrderedDict()
    others, resistors = [], []
    units = OrderedDict()
    ground = OrderedDict()
    coupling = OrderedDict()
    total_in = 0.0
    count_in = {"mos": 0, "dummy": 0, "cap": 0, "resistor": 0}
    inside = False
    connected = set(GROUND)
    capacitors = []
    floating_resistors = []
    for number, raw in enumerate(lines, 1):
        line = raw.rstrip("\n")
        where = f"line {number}"
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            (footer if inside and mos else header).append(line)
            continue
        if stripped.startswith("+"):
            raise NetlistError(f"{where}: continuation lines are not expected in this extraction")
        lower = stripped.lower()
        if lower.startswith(".subckt"):
            if inside:
                raise NetlistError(f"{where}: nested .subckt")
            inside = True
            connected.update(stripped.split()[2:])
            header.append(line)
            continue
        if lower.startswith(".ends"):
            if not inside:
                raise NetlistError(f"{where}: .ends without .subckt")
            inside = False
            footer.append(line)
            continue
        if not inside:
            raise NetlistError(f"{where}: element outside the subcircuit: {stripped!r}")
        fields = stripped.split()
        kind = fields[0][0].upper()
        if kind == "X":
            known = MOS_MODELS + RESISTOR_MODELS + OTHER_MODELS
            model_index = next((i for i, f in enumerate(fields) if f in known), None)
            if model_index is None:
                raise NetlistError(f"{where}: unknown device {stripped!r}")
            model = fields[model_index]
            nodes = fields[1:model_index]
            connected.update(nodes)
            values = params(fields[model_index + 1:], where)
            if model in OTHER_MODELS:
                others.append(line)
                continue
            if model in RESISTOR_MODELS:
                if len(nodes) != 3:
                    raise NetlistError(f"{where}: a resistor needs three nodes")
                multiplier = value(values.pop("m", "1"), where)
                first, second = sorted(nodes[:2])
                key = (model, first, second, nodes[2], tuple(values.items()))
                units[key] = units.get(key, 0.0) + multiplier
                count_in["resistor"] += 1
                continue
            if len(nodes) != 4:
                raise NetlistError(f"{where}: a MOS needs four nodes")
            count_in["mos"] += 1
            drain, gate, source, bulk = nodes
            if drain == gate == source == bulk:
                count_in["dummy"] += 1
                continue
            if source < drain:
                drain, source = source, drain
                values["ad"], values["as"] = values.get("as", "0"), values.get("ad", "0")
                values["pd"], values["ps"] = values.get("ps", "0"), values.get("pd", "0")
            multiplier = value(values.pop("m", "1"), where)
            areas = {k: value(values.pop(k, "0"), where) for k in AREA_KEYS}
            key = (model, drain, gate, source, bulk, tuple(values.items()))
            entry = mos.setdefault(key, {"m": 0.0, **{k: 0.0 for k in AREA_KEYS}})
            entry["m"] += multiplier
            for k in AREA_KEYS:
                entry[k] += areas[k] * multiplier
        elif kind == "C":
            if len(fields) != 4:
                raise NetlistError(f"{where}: a capacitor needs two nodes and a value")
            _, first, second, text = fields
            farads = value(text, where)
            if farads < 0:
                raise NetlistError(f"{where}: negative capacitance")
            count_in["cap"] += 1
            capacitors.append((first, second, farads))
        elif kind == "R":
            if len(fields) != 4:
                raise NetlistError(f"{where}: a resistor needs two nodes and a value")
            if fields[0].lower().startswith("rfloat"):
                floating_resistors.append((fields[1], line))
            else:
                resistors.append(line)
                connected.update(fields[1:3])
        else:
            raise NetlistError(f"{where}: unexpected element {stripped!r}")
    if inside:
        raise NetlistError("the subcircuit has no .ends")
    if not mos:
        raise NetlistError("no MOS device found")

    floating = set()
    for net, line in floating_resistors:
        if net in connected:
            resistors.append(line)
        else:
            floating.add(net)
    for first, second, farads in capacitors:
        live = [net for net in (first, second) if net not in GROUND and net not in floating]
        for net in (first, second):
            if net not in GROUND and net not in floating and net not in connected:
                raise NetlistError(f"net {net} has capacitors but no device, port or Rfloat")
        total_in += farads * len(live)
        if len(live) == 1:
            ground[live[0]] = ground.get(live[0], 0.0) + farads
        elif len(live) == 2:
            pair = tuple(sorted(live))
            coupling[pair] = coupling.get(pair, 0.0) + farads

    kept = OrderedDict()
    for (first, second), farads in coupling.items():
        coupled = (first in COUPLED_NETS) + (second in COUPLED_NETS)
        if coupled == 2 or (coupled == 1 and farads >= KEEP_FF * 1e-15):
            kept[(first, second)] = farads
        else:
            ground[first] = ground.get(first, 0.0) + farads
            ground[second] = ground.get(second, 0.0) + farads

    body = []
    for index, (key, entry) in enumerate(mos.items()):
        model, drain, gate, source, bulk, rest = key
        multiplier = entry["m"]
        sizes = " ".join(f"{name}={text}" for name, text in rest)
        areas = " ".join(f"{k}={entry[k] / multiplier:.6g}" for k in AREA_KEYS)
        count = int(round(multiplier))
        m_text = str(count) if abs(multiplier - count) < 1e-9 else f"{multiplier:.6g}"
        body.append(f"XM{index} {drain} {gate} {source} {bulk} {model} {sizes} {areas} m={m_text}")
    for index, (key, multiplier) in enumerate(units.items()):
        model, first, second, bulk, rest = key
        sizes = " ".join(f"{name}={text}" for name, text in rest)
        body.append(f"XR{index} {first} {second} {bulk} {model} {sizes} m={multiplier:g}")
    body.extend(others)
    body.extend(resistors)
    for index, ((first, second), farads) in enumerate(kept.items()):
        body.append(f"CK{index} {first} {second} {farads:.6g}")
    for index, (net, farads) in enumerate(ground.items()):
        body.append(f"CG{index} {net} VSS {farads:.6g}")

    total_out = 2 * sum(kept.values()) + sum(ground.values())
    summary = {"mos_in": count_in["mos"], "mos_out": len(mos), "dummies": count_in["dummy"], "cap_in": count_in["cap"],
               "floating": len(floating), "resistor_in": count_in["resistor"], "resistor_out": len(units),
               "coupling_kept": len(kept), "ground_caps": len(ground),
               "total_in_fF": total_in * 1e15, "total_out_fF": total_out * 1e15}
    return header + body + footer, summary


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", type=Path, help="Magic's flat extraction")
    parser.add_argument("out", type=Path, help="reduced netlist")
    args = parser.parse_args(argv)
    if not args.source.is_file():
        print(f"reduce: {args.source} not found", file=sys.stderr)
        return 1
    try:
        lines, summary = reduce(args.source.read_text().splitlines())
    except NetlistError as error:
        print(f"reduce: {args.source}: {error}", file=sys.stderr)
        return 1
    text = ("* Generated by layout/reduce.py from " + args.source.name + "\n" + "\n".join(lines) + "\n")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    temporary = args.out.with_suffix(".tmp")
    temporary.write_text(text)
    temporary.replace(args.out)
    print("reduce: {mos_in} MOS fingers into {mos_out} instances with {dummies} dummy fingers dropped, {resistor_in} resistor units into "
          "{resistor_out}, {floating} floating nets dropped, "
          "{cap_in} capacitors into "
          "{coupling_kept} couplings and {ground_caps} to ground, net capacitance {total_in_fF:.1f} fF "
          "kept as {total_out_fF:.1f} fF".format(**summary))
    return 0


if __name__ == "__main__":
    sys.exit(main())
