#!/usr/bin/env python3
"""Merge the parallel unit transistors of an extracted netlist into one device each."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

AREAS = ("ad", "as", "pd", "ps")
COUNTS = ("m", "mult")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def number(text, where):
    """A SPICE number, with its scale suffix."""
    word = text.lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if word.endswith(suffix):
            try:
                return float(word[: -len(suffix)]) * SUFFIXES[suffix]
            except ValueError:
                break
    try:
        return float(word)
    except ValueError:
        raise NetlistError(f"{where}: '{text}' is not a number") from None


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any element")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse(text):
    """The subcircuit line, its transistors, capacitors and other elements."""
    subckt, ended = None, False
    transistors, capacitors, others = [], [], []
    for line in logical_lines(text):
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if subckt is not None:
                raise NetlistError("more than one .subckt")
            subckt = line
        elif head == ".ends":
            ended = True
        elif head.startswith("."):
            raise NetlistError(f"unexpected control line '{line}'")
        elif subckt is None or ended:
            raise NetlistError(f"element outside the subcircuit: '{line}'")
        elif head.startswith("x"):
            transistors.append(transistor(words, line))
        elif head.startswith("c"):
            if len(words) != 4:
                raise NetlistError(f"capacitor needs two nodes and a value: '{line}'")
            capacitors.append((words[1], words[2], number(words[3], words[0])))
        elif head.startswith("r"):
            others.append(line)
        else:
            raise NetlistError(f"unknown element '{line}'")
    if subckt is None or not ended:
        raise NetlistError("no complete .subckt ... .ends")
    if not transistors:
        raise NetlistError("no transistors")
    return subckt, transistors, capacitors, others


def transistor(words, line):
    plain = [word for word in words[1:] if "=" not in word]
    pairs = [word.split("=", 1) for word in words[1:] if "=" in word]
    if len(plain) != 5 or words[1:6] != plain:
        raise NetlistError(f"expected four nodes and a model before the parameters: '{line}'")
    values = {key.lower(): number(value, words[0]) for key, value in pairs}
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"{words[0]} has no {key}")
    units = values.get("m", 1.0)
    if "mult" in values and values["mult"] != units:
        raise NetlistError(f"{words[0]} has m={units:g} but mult={values['mult']:g}")
    if units != int(units) or units < 1:
        raise NetlistError(f"{words[0]} has a unit count of {units:g}")
    drain, gate, source, bulk, model = plain
    return {"name": words[0], "nodes": [drain, gate, source, bulk], "model": model, "values": values, "units": int(units)}


def merge_transistors(transistors):
    """One device for each model, gate, bulk, drain-source pair and size."""
    groups = {}
    for device in transistors:
        drain, gate, source, bulk = device["nodes"]
        sizes = tuple(sorted((key, round(value, 6)) for key, value in device["values"].items()
                             if key not in AREAS and key not in COUNTS))
        key = (device["model"], gate, bulk, tuple(sorted((drain, source))), sizes)
        groups.setdefault(key, []).append(device)

    merged = []
    for members in groups.values():
        first = members[0]
        drain = first["nodes"][0]
        units = sum(device["units"] for device in members)
        areas = dict.fromkeys(AREAS, 0.0)
        for device in members:
            # A member written the other way round gives its source areas to the drain.
            flip = device["nodes"][0] != drain
            for key in AREAS:
                side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key] if flip else key
                areas[key] += device["values"].get(side, 0.0) * device["units"]
        values = {key: value for key, value in first["values"].items() if key not in AREAS and key not in COUNTS}
        values.update({key: areas[key] / units for key in AREAS})
        values.update(m=units, mult=units)
        merged.append({"name": first["name"], "nodes": first["nodes"], "model": first["model"], "values": values})
    return merged


def merge_capacitors(capacitors, ground, below):
    """Sum capacitors between the same two nets. Couplings under the threshold go to ground at both ends."""
    total = defaultdict(float)
    for one, other, value in capacitors:
        if one == other:
            continue
        if value < below and ground not in (one, other):
            total[tuple(sorted((one, ground)))] += value
            total[tuple(sorted((other, ground)))] += value
        else:
            total[tuple(sorted((one, other)))] += value
    return total


def format_value(value):
    return f"{value:.6g}"


def write(subckt, transistors, capacitors, others):
    lines = ["* merged from Magic's extraction: parallel units as one device with m and mult", subckt]
    for device in transistors:
        words = [device["name"], *device["nodes"], device["model"]]
        for key, value in device["values"].items():
            words.append(f"{key}={int(value) if key in COUNTS else format_value(value)}")
        lines.append(" ".join(words))
    for index, ((one, other), value) in enumerate(sorted(capacitors.items())):
        lines.append(f"Cm{index} {one} {other} {format_value(value)}")
    lines.extend(others)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--ground", default="VSS", help="net that small couplings are moved to")
    parser.add_argument("--ground-below", type=float, default=1e-15,
                        help="couplings under this (F) between two other nets go to ground")
    args = parser.parse_args(argv)

    try:
        subckt, transistors, capacitors, others = parse(args.netlist.read_text())
    except (OSError, NetlistError) as error:
        print(f"merge_units: {args.netlist}: {error}", file=sys.stderr)
        return 1
    if args.ground not in subckt.split()[2:]:
        print(f"merge_units: {args.ground} is not a port of the subcircuit", file=sys.stderr)
        return 1

    merged = merge_transistors(transistors)
    summed = merge_capacitors(capacitors, args.ground, args.ground_below)
    args.output.write_text(write(subckt, merged, summed, others))

    units = sum(device["units"] for device in transistors)
    print(f"transistors = {len(transistors)} ({units} units)")
    print(f"merged_transistors = {len(merged)}")
    print(f"capacitors = {len(capacitors)}, merged {len(summed)}")
    print(f"capacitance_pf = {1e12 * sum(value for *_, value in capacitors):.4g}, merged {1e12 * sum(summed.values()):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
