#!/usr/bin/env python3
"""Checks a block-parameter file and writes it in the loop model's own flat form."""

import argparse
import json
import math
import sys
from pathlib import Path

WEIGHTS = [1, 1, 2, 2, 4, 4, 8, 8, 16, 16, 32, 32] + [64] * 16
ELEMENTS = len(WEIGHTS)
CLK_PERIOD_S = 5e-9


class ParamError(Exception):
    pass


def numbers(value, count, name, positive=False):
    """value as a list of count finite floats."""
    if not isinstance(value, list) or len(value) != count:
        raise ParamError(f"{name}: expected a list of {count} numbers")
    result = []
    for item in value:
        if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
            raise ParamError(f"{name}: {item!r} is not a finite number")
        if positive and item <= 0:
            raise ParamError(f"{name}: {item!r} is not positive")
        result.append(float(item))
    return result


def load(path):
    """The parameters of one corner and sample, checked."""
    try:
        raw = json.loads(Path(path).read_text())
    except OSError as error:
        raise ParamError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ParamError(f"{path}: not JSON ({error})") from None
    if not isinstance(raw, dict):
        raise ParamError(f"{path}: not an object")
    needed = ["corner", "vdda_v", "weights", "sources_a", "load_ohm", "load_cap_f", "corr_levels_a",
              "data_delay_s", "reset_delay_s", "ring_hz"]
    missing = [key for key in needed if key not in raw]
    if missing:
        raise ParamError(f"{path}: no {', '.join(missing)}")

    params = {"corner": str(raw["corner"]), "seed": raw.get("seed")}
    params["vdda_v"] = numbers([raw["vdda_v"]], 1, "vdda_v", positive=True)[0]
    if raw["weights"] != WEIGHTS:
        raise ParamError(f"weights: expected {WEIGHTS}")
    if not isinstance(raw["sources_a"], list) or len(raw["sources_a"]) != ELEMENTS:
        raise ParamError(f"sources_a: expected {ELEMENTS} elements")
    params["sources_a"] = [numbers(element, 4, f"sources_a[{k}]", positive=True)
                           for k, element in enumerate(raw["sources_a"])]
    params["load_ohm"] = numbers(raw["load_ohm"], 2, "load_ohm", positive=True)
    params["load_cap_f"] = numbers(raw["load_cap_f"], 2, "load_cap_f", positive=True)
    params["corr_levels_a"] = numbers(raw["corr_levels_a"], 64, "corr_levels_a")
    for key in ("data_delay_s", "reset_delay_s"):
        if not isinstance(raw[key], list) or len(raw[key]) != ELEMENTS:
            raise ParamError(f"{key}: expected {ELEMENTS} elements")
        params[key] = [numbers(element, 2, f"{key}[{k}]") for k, element in enumerate(raw[key])]
        if any(abs(delay) >= CLK_PERIOD_S / 2 for element in params[key] for delay in element):
            raise ParamError(f"{key}: a delay of half a clk period or more")

    ring = raw["ring_hz"]
    if not isinstance(ring, dict) or any(key not in ring for key in ("vdiff_v", "a", "b")):
        raise ParamError("ring_hz: expected vdiff_v, a and b")
    count = len(ring["vdiff_v"]) if isinstance(ring["vdiff_v"], list) else 0
    if count < 2:
        raise ParamError("ring_hz: fewer than 2 points")
    vdiff = numbers(ring["vdiff_v"], count, "ring_hz.vdiff_v")
    if any(b <= a for a, b in zip(vdiff, vdiff[1:])):
        raise ParamError("ring_hz.vdiff_v does not rise")
    params["ring_hz"] = {
        "vdiff_v": vdiff,
        "a": numbers(ring["a"], count, "ring_hz.a", positive=True),
        "b": numbers(ring["b"], count, "ring_hz.b", positive=True),
    }
    return params


def flat_lines(params):
    """Lines of 'name value' in the order that the model reads them."""
    lines = [f"vdda_v {params['vdda_v']!r}"]
    for k in range(ELEMENTS):
        lines.append(f"weight_{k} {WEIGHTS[k]}")
        for name, value in zip(("a1", "a2", "b1", "b2"), params["sources_a"][k]):
            lines.append(f"source_{k}_{name} {value!r}")
        lines.append(f"delay_{k}_a {params['data_delay_s'][k][0]!r}")
        lines.append(f"delay_{k}_b {params['data_delay_s'][k][1]!r}")
        lines.append(f"reset_delay_{k}_a {params['reset_delay_s'][k][0]!r}")
        lines.append(f"reset_delay_{k}_b {params['reset_delay_s'][k][1]!r}")
    lines.append(f"load_p_ohm {params['load_ohm'][0]!r}")
    lines.append(f"load_n_ohm {params['load_ohm'][1]!r}")
    lines.append(f"cap_p_f {params['load_cap_f'][0]!r}")
    lines.append(f"cap_n_f {params['load_cap_f'][1]!r}")
    for code, level in enumerate(params["corr_levels_a"]):
        lines.append(f"corr_level_{code} {level!r}")
    ring = params["ring_hz"]
    lines.append(f"ring_points {len(ring['vdiff_v'])}")
    for i, (vdiff, a, b) in enumerate(zip(ring["vdiff_v"], ring["a"], ring["b"])):
        lines.append(f"ring_vdiff_{i} {vdiff!r}")
        lines.append(f"ring_a_{i} {a!r}")
        lines.append(f"ring_b_{i} {b!r}")
    lines.append("end 0")
    return lines


def write_flat(params, path):
    Path(path).write_text("\n".join(flat_lines(params)) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="block parameters of one corner and sample")
    parser.add_argument("flat", help="the model's parameter file to write")
    args = parser.parse_args(argv)
    try:
        write_flat(load(args.json), args.flat)
    except ParamError as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
