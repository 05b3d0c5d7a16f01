#!/usr/bin/env python3
"""tone_off: the transistor tone with DEM and MNC off as joined segments, then the loop model on the same record."""

import argparse
import json
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import block_params  # noqa: E402
import model_agree  # noqa: E402
import segments  # noqa: E402
import slots  # noqa: E402
from model_params import ParamError  # noqa: E402
from spectrum import waveform_figures  # noqa: E402
from wavefile import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# The block runs and the model take minutes, so they ask for a slot after every longer run.
SHORT_RUNS = 1


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", default=str(ROOT / "benches/tone_off.sp"))
    parser.add_argument("--model", default=str(model_agree.MODEL))
    segments.add_arguments(parser)
    args = parser.parse_args(argv)
    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        print(f"tone_off: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    seed = os.environ.get("SIGNOFF_SEED")
    if args.periods != 128 and not args.record_only:
        print("tone_off: the tone's figures need 128 samples (--record-only joins other records)", file=sys.stderr)
        return 1
    try:
        parts = segments.joined_record(args.deck, folder, args)
        segments.print_cpu(parts)
        if args.record_only:
            return 0
        sndr, sfdr = waveform_figures(folder / "vout.txt", args.start)
        print(f"sndr_db = {sndr:.3f}")
        print(f"sfdr_db = {sfdr:.3f}")
        sys.stdout.flush()
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        with slots.slot(SHORT_RUNS):
            params = block_params.collect(folder / "blocks", header, netlist, os.environ["SIGNOFF_CORNER"],
                                          int(seed) if seed else None)
        (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")
        blocks = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        with slots.slot(SHORT_RUNS):
            model_sndr, _ = model_agree.figures(args.model, folder / "params.json", folder / "model", args.start)
        print(f"block_cpu_s = {blocks - before:.1f}")
        print(f"model_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - blocks:.1f}")
        print(f"model_sndr_db = {model_sndr:.3f}")
        print(f"agree_db = {abs(model_sndr - sndr):.3f}")
    except (MeasureError, ParamError, slots.SlotError) as error:
        print(f"tone_off: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
