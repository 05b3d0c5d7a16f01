#!/usr/bin/env python3
"""A machine-wide pool of simulator slots, one lock file each, in the folder that ZINMNC_SLOTS names."""

import argparse
import fcntl
import itertools
import os
import sys
from contextlib import contextmanager
from pathlib import Path

VARIABLE = "ZINMNC_SLOTS"

_turn = itertools.count()


class SlotError(Exception):
    pass


def pool():
    """The slot files, or None when no pool is set (a run by hand)."""
    folder = os.environ.get(VARIABLE)
    if not folder:
        return None
    files = sorted(Path(folder).glob("slot*"))
    if not files:
        raise SlotError(f"{VARIABLE} names {folder}, which holds no slot files")
    return files


def make(folder, count):
    if count < 1:
        raise SlotError("a pool needs at least one slot")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("slot*"):
        old.unlink()
    for number in range(count):
        (folder / f"slot{number}").touch()


def try_take(files):
    """An open, locked slot file, or None if every slot is held."""
    for path in files:
        stream = open(path, "a")
        try:
            fcntl.flock(stream, fcntl.LOCK_EX | fcntl.LOCK_NB)
            return stream
        except BlockingIOError:
            stream.close()
    return None


@contextmanager
def slot():
    """Holds one slot of the pool while the block runs, and nothing without a pool."""
    files = pool()
    if files is None:
        yield None
        return
    stream = try_take(files)
    if stream is None:
        # Every slot is held, so wait on one of them, taken in turn. Waiting on one file can leave
        # another slot idle for a while, which costs less than a polling loop.
        stream = open(files[(os.getpid() + next(_turn)) % len(files)], "a")
        fcntl.flock(stream, fcntl.LOCK_EX)
    try:
        yield stream.name
    finally:
        fcntl.flock(stream, fcntl.LOCK_UN)
        stream.close()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("count", type=int)
    args = parser.parse_args(argv)
    try:
        make(args.folder, args.count)
    except (SlotError, OSError) as error:
        print(f"slots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
