#!/usr/bin/env python3
"""A bench deck run as a command bench in one slot of the pool, then measured by its own script.

    python3 scripts/pooled.py DECK --writes FILE ... -- MEASUREMENT COMMAND
"""

import argparse
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import slots  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def split(argv):
    if "--" not in argv:
        return argv, []
    at = argv.index("--")
    return argv[:at], argv[at + 1:]


def main(argv=None):
    own, measurement = split(sys.argv[1:] if argv is None else list(argv))
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("deck", help="plain bench deck")
    parser.add_argument("--writes", action="append", default=[], help="file the deck must write in the run folder")
    parser.add_argument("--priority", type=float, default=slots.DEFAULT, help="slot priority, higher for a longer run")
    args = parser.parse_args(own)
    if not measurement:
        print("pooled: no measurement command after --", file=sys.stderr)
        return 1
    # Up to 90 runs can wait for a slot at once, so the deck tools and NumPy load only once the
    # slot is held.
    try:
        with slots.slot(args.priority):
            import command_deck
            from wavefile import MeasureError
            try:
                seconds = command_deck.run_in_slot(args.deck, args.writes, take=False)
            except MeasureError as error:
                print(f"pooled: {error}", file=sys.stderr)
                return 1
    except slots.SlotError as error:
        print(f"pooled: {error}", file=sys.stderr)
        return 1

    sys.stdout.flush()
    status = subprocess.run(measurement, cwd=ROOT).returncode
    if status != 0:
        print(f"pooled: {' '.join(measurement[:2])} failed (exit {status})", file=sys.stderr)
        return 1
    print(f"tran_cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
