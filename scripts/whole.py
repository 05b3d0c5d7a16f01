#!/usr/bin/env python3
"""whole: the tone through the whole circuit (DEM, ADC and correction DAC on), run as joined segments."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import segments  # noqa: E402
from spectrum import tone_figures, waveform_figures  # noqa: E402
from wavefile import MeasureError, read_columns  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def supply_power(parts, vdd):
    """Power in mW from the analog and driver supplies over the joined record."""
    currents = []
    for part in parts:
        data = read_columns(Path(part.folder) / "supply.txt", 3, exact=True, header=True)
        total = data[:, 1] + data[:, 2]
        currents.append(segments.record_mean(data[:, 0], total, part))
    lengths = [part.periods for part in parts]
    return -float(np.average(currents, weights=lengths)) * vdd * 1000


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", default=str(ROOT / "benches/whole.sp"))
    segments.add_arguments(parser)
    args = parser.parse_args(argv)
    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        print(f"whole: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    if args.periods != 128 and not args.record_only:
        print("whole: the tone's figures need 128 samples (--record-only joins other records)", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        parts = segments.joined_record(args.deck, folder, args)
        codes = segments.join_codes([read_columns(Path(part.folder) / "r.txt", 1)[:, 0] for part in parts], parts)
        segments.write_codes(folder / "r.txt", codes)
        power = supply_power(parts, float(os.environ["SIGNOFF_VDD"]))
        if not args.record_only:
            sndr, sfdr = waveform_figures(folder / "vout.txt", args.start)
            adc_sndr, _ = tone_figures(codes, 128, 17, 53)
            print(f"sndr_db = {sndr:.3f}")
            print(f"sfdr_db = {sfdr:.3f}")
            print(f"adc_sndr_db = {adc_sndr:.3f}")
        print(f"power_mw = {power:.4f}")
        segments.print_cpu(parts)
    except MeasureError as error:
        print(f"whole: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
