#!/usr/bin/env python3
"""Period means of a tone deck at candidate simulator options, against a tight-tolerance reference."""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import command_deck  # noqa: E402
from spectrum import window_means  # noqa: E402
from wavefile import MeasureError, check_time, read_columns  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 25e-9
LSB = 0.78e-3


def period_means(time, value, start, count, phases):
    """Means over count whole periods from start, for each of phases window offsets within a period."""
    offsets = start + np.arange(phases) * PERIOD / phases
    return np.array([window_means(time, value, offset + np.arange(count + 1) * PERIOD) for offset in offsets])


def distance(candidate, reference, start, stop, phases=10, lsb=LSB):
    """(worst, best) rms difference in LSB of the period means over the window phases.

    Each argument is a (time, value) pair. Every phase uses the same number of whole periods,
    the most that fit from start to stop with the last phase's offset.
    """
    count = int(math.floor((stop - start) / PERIOD + 1e-9)) - 1
    if count < 2:
        raise MeasureError(f"{start:.4g} to {stop:.4g} s holds fewer than three periods")
    means = [period_means(time, value, start, count, phases) for time, value in (candidate, reference)]
    rms = np.sqrt(np.mean((means[0] - means[1]) ** 2, axis=1)) / lsb
    return float(np.max(rms)), float(np.min(rms))


def read_waveform(path):
    data = check_time(read_columns(path, 2, exact=True), path)
    return data[:, 0], data[:, 1]


def header_with(header, options):
    """signoff's header with its .option line carrying these options in place of the configuration's."""
    lines = Path(header).read_text().splitlines()
    found = [k for k, line in enumerate(lines) if line.lower().startswith(".option seed=")]
    if len(found) != 1:
        raise MeasureError(f"{header}: expected one '.option seed=' line, found {len(found)}")
    seed = lines[found[0]].split()[1]
    lines[found[0]] = f".option {seed} {options}"
    return "\n".join(lines) + "\n"


def deck_text(deck, header, netlist, folder, stop):
    """The deck built for folder, its transient cut at stop and its .meas lines dropped."""
    text = command_deck.build(deck, header, netlist, folder, ROOT)
    lines = [line for line in text.splitlines() if not line.lower().startswith(".meas")]
    tran = [k for k, line in enumerate(lines) if line.lower().startswith(".tran")]
    if len(tran) != 1:
        raise MeasureError(f"{deck}: expected one .tran line, found {len(tran)}")
    words = lines[tran[0]].split()
    lines[tran[0]] = f"{words[0]} {words[1]} {stop:g}"
    return "\n".join(lines) + "\n"


def log_figures(text, name):
    """(transient CPU seconds, time points) from ngspice's rusage lines."""
    cpu = re.findall(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", text)
    points = re.findall(r"Transient (?:time ?points|timepoints)\s*=\s*(\d+)", text)
    if not cpu or not points:
        raise MeasureError(f"{name}: no transient time or time-point count in the log")
    return float(cpu[-1]), int(points[-1])


def simulate(label, options, args, header, netlist):
    folder = Path(os.environ["SIGNOFF_DIR"]) / label
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_with(header, options))
    text = deck_text(args.deck, folder / "header.spice", netlist, folder, args.stop)
    log = command_deck.run(text, folder, "run")
    cpu, points = log_figures(log, label)
    return read_waveform(folder / "vout.txt"), cpu, points


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", default=str(ROOT / "benches/tone_off.sp"))
    parser.add_argument("--start", type=float, required=True, help="first period's start in seconds")
    parser.add_argument("--stop", type=float, required=True, help="end of each run in seconds")
    parser.add_argument("--reference", required=True, help="options of the reference run")
    parser.add_argument("--candidate", action="append", required=True, help="options of a candidate run")
    parser.add_argument("--phases", type=int, default=10)
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    args = parser.parse_args(argv)
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        print(f"convergence: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    runs = {"reference": args.reference}
    runs.update({f"c{k}": options for k, options in enumerate(args.candidate, 1)})
    try:
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            futures = {label: pool.submit(simulate, label, options, args, header, netlist)
                       for label, options in runs.items()}
            results = {label: future.result() for label, future in futures.items()}
        reference, reference_cpu, reference_points = results["reference"]
        print(f"* reference: {args.reference}")
        print(f"reference_cpu_s = {reference_cpu:.1f}")
        print(f"reference_points = {reference_points}")
        for label, options in runs.items():
            if label == "reference":
                continue
            waveform, cpu, points = results[label]
            worst, best = distance(waveform, reference, args.start, args.stop, args.phases)
            print(f"* {label}: {options}")
            print(f"{label}_worst_lsb = {worst:.4f}")
            print(f"{label}_best_lsb = {best:.4f}")
            print(f"{label}_cpu_s = {cpu:.1f}")
            print(f"{label}_points = {points}")
    except MeasureError as error:
        print(f"convergence: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
