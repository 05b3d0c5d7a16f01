#!/usr/bin/env python3
"""Block runs that give the loop model its parameters at one corner and mismatch sample."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from command_deck import run, subcircuits, without_supply_params  # noqa: E402
from ring_freq import rising_crossings as ring_crossings  # noqa: E402
from wavefile import MeasureError, read_columns, read_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
WEIGHTS = [1, 1, 2, 2, 4, 4, 8, 8, 16, 16, 32, 32] + [64] * 16
SOURCES = ("a1", "a2", "b1", "b2")

# ring run: the array stand-in's code steps through RING_CODES, each held RING_HOLD, and
# each ring is timed over the last RING_WINDOW of a step
RING_CODES = (0.0, 0.5, 1.0)
RING_HOLD = 90e-9
RING_WINDOW = 75e-9
RING_MIN_PERIODS = 3

# edge run: PD leaves at 10.1 ns and the bits toggle every period from then on
EDGE_STOP = 185e-9
EDGE_FIRST = 60e-9
PERIOD = 25e-9
LOAD_SINK_A = 0.5625e-3
CAP_HZ = 100e6


def circuit(deck):
    """A bench's circuit lines, without its title, includes, supply parameters or control."""
    lines = Path(deck).read_text().splitlines()[1:]
    body = []
    for line in lines:
        word = line.strip().lower()
        if word.startswith(".control"):
            break
        if word.startswith((".include", ".end")):
            continue
        body.append(line)
    return without_supply_params(body)


def run_deck(name, body, control, folder, header, netlist):
    text = [f"zinmnc loop model parameters, {name} run", f".include {header}", f".include {netlist}"]
    text += body + [".control", "set num_threads=1"] + control + ["quit", ".endc", ".end", ""]
    return run("\n".join(text), folder, name)


def printed(text, names):
    """Values that ngspice's print wrote as 'name = value', one for each name."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([\w().#]+)\s*=\s*(\S+)\s*$", line)
        if match:
            values[match.group(1).lower()] = match.group(2)
    result = []
    for name in names:
        if name.lower() not in values:
            raise MeasureError(f"no printed value of {name}")
        try:
            result.append(float(values[name.lower()]))
        except ValueError:
            raise MeasureError(f"{name} = {values[name.lower()]!r} is not a number") from None
    return result


# element sources
def source_currents(folder, header, netlist):
    names = [f"i(vm{k}{source})" for k in range(28) for source in SOURCES]
    control = ["op"] + [f"print {name}" for name in names]
    text = run_deck("core", circuit(ROOT / "benches/core_dc.sp"), control, folder, header, netlist)
    currents = np.array(printed(text, names)).reshape(28, 4)
    # The ammeters run from the common node into the drains, so a sunk current reads positive.
    if np.any(currents <= 0):
        raise MeasureError("a source current is not positive")
    return currents


# correction DAC levels
def correction_levels(folder, header, netlist):
    control = ["dc vcode 0 63 1", "let sunk = i(vmn) - i(vmp)", "wrdata corr.txt sunk"]
    run_deck("corr", circuit(ROOT / "benches/corr_dc.sp"), control, folder, header, netlist)
    data = read_columns(folder / "corr.txt", 2, exact=True)
    if len(data) != 64 or np.any(np.abs(data[:, 0] - np.arange(64)) > 1e-6):
        raise MeasureError("corr.txt does not hold codes 0 to 63")
    return data[:, 1]


# loads
def load_resistance(folder, header, netlist):
    body = [
        "vdda vdda 0 {vdd}",
        f"isp outp 0 {LOAD_SINK_A}",
        f"isn outn 0 {LOAD_SINK_A}",
        "xload outp outn vdda 0 dac_load",
    ]
    control = ["op", f"let rp = (v(vdda) - v(outp)) / {LOAD_SINK_A}", f"let rn = (v(vdda) - v(outn)) / {LOAD_SINK_A}", "print rp rn"]
    text = run_deck("load", body, control, folder, header, netlist)
    return printed(text, ["rp", "rn"])


# V/I and rings
def mean_frequency(time, difference, start, stop):
    """Mean frequency from the rising crossings inside [start, stop]."""
    crossings = [t for t in ring_crossings(time, difference) if start <= t <= stop]
    periods = len(crossings) - 1
    if periods < RING_MIN_PERIODS:
        raise MeasureError(f"{max(periods, 0)} ring periods from {start:g} to {stop:g} s, at least {RING_MIN_PERIODS} needed")
    return periods / (crossings[-1] - crossings[0])


def ring_points(time, ring_a, ring_b, outp, outn):
    """(differential output, ring A and ring B frequency) for each step of the code."""
    points = []
    for step in range(len(RING_CODES)):
        stop = (step + 1) * RING_HOLD
        start = stop - RING_WINDOW
        window = (time >= start) & (time < stop)
        if time[-1] < stop or not np.any(window):
            raise MeasureError(f"the ring record ends before {stop:g} s")
        vdiff = float(np.mean(outp[window] - outn[window]))
        points.append((vdiff, mean_frequency(time, ring_a, start, stop), mean_frequency(time, ring_b, start, stop)))
    return sorted(points)


def ring_table(folder, header, netlist):
    steps = []
    for step, code in enumerate(RING_CODES):
        if step:
            steps.append(f"{step * RING_HOLD * 1e9:g}n {RING_CODES[step - 1]}")
        steps.append(f"{step * RING_HOLD * 1e9 + 0.1:g}n {code}" if step else f"0 {code}")
    body = [line for line in circuit(ROOT / "benches/vi_range.sp") if not line.lower().startswith("vcode ")]
    body.append(f"vcode code 0 pwl({' '.join(steps)})")
    stop = len(RING_CODES) * RING_HOLD
    control = ["set wr_singlescale", "set wr_vecnames", "save v(pa0) v(na0) v(pb0) v(nb0) v(outp) v(outn)",
               f"tran 50p {stop * 1e9:g}n", "wrdata ring.txt v(pa0)-v(na0) v(pb0)-v(nb0) v(outp) v(outn)"]
    run_deck("ring", body, control, folder, header, netlist)
    columns = list(read_table(folder / "ring.txt").values())
    if len(columns) != 5:
        raise MeasureError("ring.txt: expected 5 columns")
    points = ring_points(*columns)
    return {
        "vdiff_v": [point[0] for point in points],
        "a": [point[1] for point in points],
        "b": [point[2] for point in points],
    }


# output node capacitance
def capacitance_deck():
    """Both outputs with everything that hangs on them, the array held in a data phase."""
    body = subcircuits(ROOT / "spice/dac_array.sp", ["dac_array", "dac_foot_delay"]) + [
        "vdda vdda 0 {vdd}",
        "vdrv vdddrv 0 {vdd}",
        "iref vdda irefs 50u",
        "rref irefs iref 1k",
        "vpds pds 0 0",
        "vpdsb pdsb 0 {vdd}",
        "vfc fc 0 0",
        "vph0 ph0 0 0",
        "vph1 ph1 0 {vdd}",
        "vct ct 0 {vddd}",
        "vcf cf 0 0",
        "vx0 x0 0 0",
        "vx5 x5 0 {vddd}",
        "vpd pd 0 0",
        # The rings hold their supply nodes near 0.7 V, so the V/I's outputs sit there.
        "vra ra 0 0.7",
        "vrb rb 0 0.7",
        "xbias iref vbn vbnc vh pds pdsb fc vdda vdddrv 0 bias",
        "xarray outp outn " + " ".join("ct" if k % 2 == 0 else "cf" for k in range(28)),
        "+ ph0 ph1 vbn vbnc vh vdddrv 0 dac_array",
        "xcorr outp outn x0 x0 x0 x0 x0 x5 ph0 vbn vbnc vh pd vdddrv 0 corr_dac",
        "xvi outp outn ra rb vbn pd vdda 0 vi_conv",
        "xload outp outn vdda 0 dac_load",
        # the next stage, as in the tone benches
        "cloadp outp 0 0.5p",
        "cloadn outn 0 0.5p",
        "iacp 0 outp dc 0 ac 1",
        "iacn 0 outn dc 0 ac 0",
    ]
    control = [
        f"ac lin 1 {CAP_HZ:g} {CAP_HZ:g}",
        f"let cp = imag(1 / v(outp)) / (2 * pi * {CAP_HZ:g})",
        "print cp",
        "alter iacp acmag=0",
        "alter iacn acmag=1",
        f"ac lin 1 {CAP_HZ:g} {CAP_HZ:g}",
        f"let cn = imag(1 / v(outn)) / (2 * pi * {CAP_HZ:g})",
        "print cn",
    ]
    return body, control


def load_capacitance(folder, header, netlist):
    body, control = capacitance_deck()
    text = run_deck("cap", body, control, folder, header, netlist)
    values = printed(text, ["cp", "cn"])
    if not all(0 < value < 1e-10 for value in values):
        raise MeasureError(f"output capacitance {values} F is out of any sense")
    return values


# data edges of every sub-DAC
def edge_deck():
    body = subcircuits(ROOT / "spice/dac_array.sp", ["dac_array", "dac_foot_delay"]) + [
        "vdda vdda 0 {vdd}",
        "vdrv vdddrv 0 {vdd}",
        "vdig vddd 0 {vddd}",
        "iref vdda irefs 50u",
        "rref irefs iref 1k",
        "vclk clk_s 0 pulse(0 {vdd} 2.5n 150p 150p 2.35n 5n)",
        "rclk clk_s clk 50",
        "vpd pd_s 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)",
        "rpd pd_s pd 1k",
        "vpds pds_s 0 0",
        "rpds pds_s pds 1k",
        "vpdsb pdsb_s 0 {vdd}",
        "rpdsb pdsb_s pdsb 1k",
        "vfc fc_s 0 0",
        "rfc fc_s fc 1k",
        # The bits change as PH4 starts (CLK40 falling), as the logic launches them, and
        # alternate elements take opposite bits so the output moves as little as in normal use.
        "vct ct_s 0 pulse(0 {vddd} 42.6n 150p 150p 24.85n 50n)",
        "rct ct_s ct 100",
        "vcf cf_s 0 pulse({vddd} 0 42.6n 150p 150p 24.85n 50n)",
        "rcf cf_s cf 100",
        "xclk clk pd ph0 ph1 ph2 ph3 ph4 clk40 clko pdsx pdsbx fcx vdddrv 0 clk_gen",
        "xbias iref vbn vbnc vh pds pdsb fc vdda vdddrv 0 bias",
        "xarray outp outn " + " ".join("ct" if k % 2 == 0 else "cf" for k in range(28)),
        "+ ph0 ph1 vbn vbnc vh vdddrv 0 dac_array",
        "xload outp outn vdda 0 dac_load",
        "cph2 ph2 0 5f",
        "cph3 ph3 0 5f",
        "cph4 ph4 0 5f",
        "cclk40 clk40 0 50f",
        "cclko clko 0 50f",
        "cpdsx pdsx 0 30f",
        "cpdsbx pdsbx 0 30f",
        "cfcx fcx 0 20f",
    ]
    nodes = ["v(ph0)", "v(ph1)", "v(ph2)"] + [f"v(xarray.{gate}{k})" for k in range(28) for gate in ("ga1p", "ga2n", "gb1p", "gb2n")]
    control = ["set wr_singlescale", "set wr_vecnames", "save " + " ".join(nodes), f"tran 50p {EDGE_STOP} 0 0.5n",
               "wrdata edges.txt " + " ".join(nodes)]
    return body, control


def falling_edges(time, value, level):
    below = value < level
    index = np.nonzero(~below[:-1] & below[1:])[0]
    fraction = (value[index] - level) / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def rising_edges(time, value, level):
    return falling_edges(time, -value, -level)


def edge_times(time, phase, sides, level, first, falling):
    """Delay of the one side that moves after each rise of phase, in the following fifth of a period."""
    starts = [t for t in rising_edges(time, phase, level) if t >= first]
    if len(starts) < 3:
        raise MeasureError(f"only {len(starts)} phase edges after {first:g} s")
    swing = max(np.max(side) for side in sides)
    find = falling_edges if falling else rising_edges
    moves = np.sort(np.concatenate([find(time, side, swing / 2) for side in sides]))
    delays = []
    for start in starts[:-1]:
        after = moves[(moves > start) & (moves < start + PERIOD / 5)]
        if len(after) != 1:
            raise MeasureError(f"{len(after)} sides moved after the phase edge at {start:g} s")
        delays.append(after[0] - start)
    return float(np.mean(delays))


def switch_delays(columns, first=EDGE_FIRST):
    """Data and reset edges of every sub-DAC after the phase that starts each.

    columns holds time, PH0, PH1, PH2 and then GA1P, GA2N, GB1P, GB2N of every element. In the
    data phase (PH1 for A, PH2 for B) exactly one of a latch's two precharged sides falls, and
    in its reset phase (PH0 for A, PH1 for B) that side rises again. The mean data delay of each
    sub-DAC over the elements is taken off both edges, so each element's pulse width is kept.
    """
    time, ph0, ph1, ph2 = columns[:4]
    level = max(np.max(ph0), np.max(ph1), np.max(ph2)) / 2
    data, reset = np.zeros((28, 2)), np.zeros((28, 2))
    for half, (data_phase, reset_phase) in enumerate(((ph1, ph0), (ph2, ph1))):
        for k in range(28):
            sides = columns[4 + 4 * k + 2 * half: 6 + 4 * k + 2 * half]
            try:
                data[k, half] = edge_times(time, data_phase, sides, level, first, True)
                reset[k, half] = edge_times(time, reset_phase, sides, level, first, False)
            except MeasureError as error:
                raise MeasureError(f"element {k}, sub-DAC {'AB'[half]}: {error}") from None
    mean = np.mean(data, axis=0)
    return data - mean, reset - mean


def edge_delays(folder, header, netlist):
    body, control = edge_deck()
    run_deck("edges", body, control, folder, header, netlist)
    data = read_table(folder / "edges.txt")
    columns = list(data.values())
    if len(columns) != 4 + 4 * 28:
        raise MeasureError(f"edges.txt: expected {4 + 4 * 28} columns, found {len(columns)}")
    return switch_delays(columns)


def collect(folder, header, netlist, corner, seed):
    folder.mkdir(parents=True, exist_ok=True)
    sources = source_currents(folder, header, netlist)
    data_delay, reset_delay = edge_delays(folder, header, netlist)
    return {
        "about": "block runs of this corner and sample (scripts/block_params.py); currents in A are sunk from the outputs",
        "corner": corner,
        "seed": seed,
        "vdda_v": float(os.environ.get("SIGNOFF_VDD", "nan")),
        "weights": WEIGHTS,
        "unit_a": float(np.sum(sources) / (4 * sum(WEIGHTS))),
        "sources_a": sources.tolist(),
        "load_ohm": load_resistance(folder, header, netlist),
        "load_cap_f": load_capacitance(folder, header, netlist),
        "corr_levels_a": correction_levels(folder, header, netlist).tolist(),
        "data_delay_s": data_delay.tolist(),
        "reset_delay_s": reset_delay.tolist(),
        "ring_hz": ring_table(folder, header, netlist),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="JSON file of the parameters")
    parser.add_argument("--folder", help="run folder (default: blocks/ beside the JSON file)")
    parser.add_argument("--print", action="store_true", help="print a few figures as name = value")
    args = parser.parse_args(argv)
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        print(f"block_params: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    out = Path(args.out).resolve()
    folder = Path(args.folder).resolve() if args.folder else out.parent / "blocks"
    seed = os.environ.get("SIGNOFF_SEED")
    try:
        params = collect(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                         os.environ["SIGNOFF_CORNER"], int(seed) if seed else None)
    except MeasureError as error:
        print(f"block_params: {error}", file=sys.stderr)
        return 1
    out.write_text(json.dumps(params, indent=1) + "\n")
    if args.print:
        print(f"unit_ua = {params['unit_a'] * 1e6:.5f}")
        print(f"corr_step_ua = {(params['corr_levels_a'][63] - params['corr_levels_a'][0]) / 63 * 1e6:.5f}")
        print(f"load_ohm = {params['load_ohm'][0]:.2f}")
        print(f"load_cap_pf = {params['load_cap_f'][0] * 1e12:.4f}")
        print(f"ring_a_low_mhz = {params['ring_hz']['a'][0] / 1e6:.3f}")
        width = np.array(params["reset_delay_s"]) - np.array(params["data_delay_s"])
        print(f"edge_spread_ps = {(np.max(params['data_delay_s']) - np.min(params['data_delay_s'])) * 1e12:.1f}")
        print(f"width_spread_ps = {(np.max(width) - np.min(width)) * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
