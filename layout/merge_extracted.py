#!/usr/bin/env python3
"""Merge parallel fingers of an extracted netlist"""

import argparse
import re
import sys
from pathlib import Path

SUMMED = ("w", "nf", "ad", "as", "pd", "ps")
MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

# Series resistance at the switch's terminals, from the figures of layout/navec_core.py --report.
# Each entry moves one terminal of a device (model, gate net) onto an inner node behind a resistor.
# The extracted capacitance stays on the bus or plate net, and the device sits behind the wire.
SERIES = [
    ("sky130_fd_pr__nfet_01v8", "g1", "g1", "g1_m1", "m1_gate_mohm", "Rg1_m1"),
    ("sky130_fd_pr__nfet_01v8", "g1", "vss", "vss_m1", "vss_path_mohm", "Rvss_m1"),
    ("sky130_fd_pr__nfet_01v8", "g1", "s2", "s2_m1", "m1_drain_mohm", "Rs2_m1"),
    ("sky130_fd_pr__nfet_g5v0d10v5", "vcas", "vcas", "vcas_m2", "m2_gate_mohm", "Rvcas_m2"),
    ("sky130_fd_pr__nfet_g5v0d10v5", "vcas", "s2", "s2_m2", "m2_source_mohm", "Rs2_m2"),
    ("sky130_fd_pr__nfet_g5v0d10v5", "vcas", "rfout", "rfout_m2", "rfout_path_mohm", "Rrfout_m2"),
]


class NetlistError(Exception):
    pass


def parse_value(text, number):
    if not NUMBER.match(text):
        raise NetlistError(f"line {number}: {text!r} is no plain number")
    return float(text)


def parse_mosfet(words, number):
    name, drain, gate, source, body, model, *pairs = words
    values = {}
    for pair in pairs:
        key, equals, text = pair.partition("=")
        if not equals or not key:
            raise NetlistError(f"line {number}: {pair!r} is no key=value pair")
        values[key.lower()] = parse_value(text, number)
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"line {number}: {name} has no {key}")
    if "m" in values and values["m"] != 1:
        raise NetlistError(f"line {number}: {name} has m={values['m']:g}, which this script does not merge")
    values.setdefault("nf", 1.0)
    return {"name": name, "nets": (drain, gate, source, body), "model": model, "values": values}


def check_other(words, number):
    pairs = [index for index, word in enumerate(words) if "=" in word]
    first = pairs[0] if pairs else len(words)
    model = words[first - 1]
    if first < 3 or not model.startswith("sky130_fd_pr__") or MOSFET.match(model):
        raise NetlistError(f"line {number}: cannot read {' '.join(words)!r}")
    for word in words[first:]:
        key, equals, text = word.partition("=")
        if not equals or not key:
            raise NetlistError(f"line {number}: {word!r} is no key=value pair")
        parse_value(text, number)


def canonical(device):
    drain, gate, source, body = device["nets"]
    if drain > source:
        values = device["values"]
        for first, second in (("ad", "as"), ("pd", "ps")):
            values[first], values[second] = values.get(second), values.get(first)
            for key in (first, second):
                if values[key] is None:
                    del values[key]
        device["nets"] = (source, gate, drain, body)
    return device


def key_of(device, summed):
    drain, gate, source, body = device["nets"]
    loose = set(SUMMED) if summed else set()
    fixed = tuple(sorted((key, value) for key, value in device["values"].items() if key not in loose))
    return (device["model"], drain, gate, source, body, fixed)


def format_value(value):
    return f"{value:.6g}"


def format_mosfet(device):
    values = device["values"]
    order = [key for key in ("ad", "pd", "as", "ps", "w", "l", "nf", "m") if key in values]
    order += [key for key in values if key not in order]
    pairs = " ".join(f"{key}={format_value(values[key])}" for key in order)
    return f"{device['name']} {' '.join(device['nets'])} {device['model']} {pairs}"


def read_lines(path):
    lines = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        if raw.startswith("+"):
            raise NetlistError(f"line {number}: continuation lines are not read")
        lines.append((number, raw))
    return lines


def merge(lines, summed=False):
    header, body, footer = [], [], []
    groups, order = {}, []
    subcircuit = None
    for number, raw in lines:
        text = raw.strip()
        words = text.split()
        if not text or text.startswith("*"):
            (footer if subcircuit == "closed" else header if subcircuit is None else body).append(("text", raw))
            continue
        head = words[0].lower()
        if head == ".subckt":
            if subcircuit is not None:
                raise NetlistError(f"line {number}: a second .subckt is not read")
            if len(words) < 2:
                raise NetlistError(f"line {number}: .subckt has no name")
            subcircuit = words[1]
            header.append(("text", raw))
            continue
        if head == ".ends":
            if subcircuit in (None, "closed"):
                raise NetlistError(f"line {number}: .ends without .subckt")
            subcircuit = "closed"
            footer.append(("text", raw))
            continue
        if subcircuit is None or subcircuit == "closed":
            if head.startswith("."):
                (header if subcircuit is None else footer).append(("text", raw))
                continue
            raise NetlistError(f"line {number}: element outside the subcircuit: {text!r}")

        # keep capacitors, resistors and other cards unchanged
        if head[0] in "cr" and len(words) == 4:
            parse_value(words[3], number)
            body.append(("text", raw))
            continue
        if head[0] != "x" or len(words) < 3:
            raise NetlistError(f"line {number}: cannot read {text!r}")
        if not (len(words) >= 6 and MOSFET.match(words[5])):
            check_other(words, number)
            body.append(("text", raw))
            continue

        # group the MOSFETs that are exactly parallel
        device = canonical(parse_mosfet(words, number))
        key = key_of(device, summed)
        if key in groups:
            kept = groups[key]
            for name in SUMMED if summed else ():
                if name in device["values"] or name in kept["values"]:
                    kept["values"][name] = kept["values"].get(name, 0.0) + device["values"].get(name, 0.0)
            kept["count"] += 1
        else:
            device["count"] = 1
            groups[key] = device
            order.append(key)
            body.append(("mosfet", key))

    if subcircuit != "closed":
        raise NetlistError("the netlist has no complete .subckt")
    out = [text for kind, text in header if kind == "text"]
    # Write m rather than summed nf by default. The kit's BSIM4 cards use rbodymod = 1, whose
    # 50 ohm body resistors do not scale with nf, so a summed device loses power at 1.95 GHz.
    if not summed:
        for device in groups.values():
            device["values"]["m"] = float(device["count"])
    out += [format_mosfet(groups[entry]) if kind == "mosfet" else entry for kind, entry in body]
    out += [text for kind, text in footer]
    fingers = sum(device["count"] for device in groups.values())
    return out, fingers, len(groups)


def read_resistance(path):
    """Figures of the layout script's report, in mohm, keyed by name; every one that SERIES uses must be there."""
    values = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the resistances: {error}")
    for number, raw in enumerate(text.splitlines(), 1):
        if not raw.strip():
            continue
        name, equals, value = raw.partition("=")
        name, value = name.strip(), value.strip()
        if not equals or not name or not NUMBER.match(value):
            raise NetlistError(f"{path} line {number}: {raw!r} is no 'name = number'")
        values[name] = float(value)
    for *_, key, _ in SERIES:
        if key not in values:
            raise NetlistError(f"{path}: no {key}")
        if not 0 < values[key] < 1e4:
            raise NetlistError(f"{path}: {key} = {values[key]:g} mohm is out of range")
    return values


def series_resistors(values):
    """(element name, outer net, inner net, ohm) of every series resistor."""
    return [(element, outer, inner, values[key] / 1e3) for _, _, outer, inner, key, element in SERIES]


def add_series(out, values):
    """Move the switch's terminals behind their resistors and add the resistors before .ends."""
    # refuse a netlist that already uses an inner name
    words_seen = {word.lower() for line in out if not line.startswith("*") for word in line.split()}
    for *_, inner, _, element in SERIES:
        if inner in words_seen:
            raise NetlistError(f"the netlist already has a net {inner}")

    found, spelling = {}, {}
    for index, line in enumerate(out):
        words = line.split()
        if len(words) < 6 or not MOSFET.match(words[5]):
            continue
        model_of, gate_of = words[5], words[2].lower()
        for model, gate, outer, inner, key, element in SERIES:
            if model_of != model or gate_of != gate:
                continue
            for pin in (1, 2, 3):
                if words[pin].lower() == outer:
                    spelling[element] = words[pin]
                    words[pin] = inner
                    found[element] = found.get(element, 0) + 1
        out[index] = " ".join(words)
    for _, _, outer, inner, key, element in SERIES:
        if not found.get(element):
            raise NetlistError(f"no device has a terminal on {outer} for {element}")
    end = max(index for index, line in enumerate(out) if line.lower().startswith(".ends"))
    added = ["* wire resistance of the drawn switch, computed by layout/navec_core.py from its geometry"]
    added += [f"{element} {spelling[element]} {inner} {ohm:.6g}" for element, _, inner, ohm in series_resistors(values)]
    out[end:end] = added
    return len(added) - 1


def main():
    parser = argparse.ArgumentParser(description="merge exactly parallel MOSFETs of a flat extracted subcircuit")
    parser.add_argument("source", nargs="?", default="build/extracted/navec_core.spice")
    parser.add_argument("target", nargs="?", default="build/extracted/navec_core_merged.spice")
    parser.add_argument("--summed", action="store_true",
                        help="one instance with summed w, nf, ad, as, pd and ps in place of m")
    parser.add_argument("--resistance", help="figures of layout/navec_core.py --report, put in series at the switch")
    args = parser.parse_args()

    # read and merge
    print(f"merge_extracted: reading {args.source}")
    try:
        lines = read_lines(args.source)
        out, fingers, devices = merge(lines, args.summed)
        if args.resistance:
            print(f"merge_extracted: reading {args.resistance}")
            added = add_series(out, read_resistance(args.resistance))
            print(f"merge_extracted: {added} series resistors at the switch's terminals")
    except NetlistError as error:
        sys.exit(f"merge_extracted: {args.source}: {error}")

    # write with a generated header
    title = f"* generated by layout/merge_extracted.py from {args.source}, parallel fingers merged"
    if args.resistance:
        title += f", resistance from {args.resistance}"
    kept = [line for line in out if not line.startswith("* ") or "extracted by" not in line]
    Path(args.target).write_text("\n".join([title, *kept, ""]))
    print(f"merge_extracted: {fingers} MOSFETs into {devices}, wrote {args.target}")


if __name__ == "__main__":
    main()
