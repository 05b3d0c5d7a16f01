#!/usr/bin/env python3
"""A tone record run as segments side by side, each from reset, and joined into one record."""

import argparse
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import command_deck  # noqa: E402
import slots  # noqa: E402
from spectrum import window_means  # noqa: E402
from wavefile import MeasureError, read_columns  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FS = 40e6

# The transient runs a little past the record, so its last point never falls short of the
# record's end by rounding. No clk40 edge lies this close after a period boundary.
TAIL = 1e-9

OUTPUTS = ["vout.txt", "supply.txt", "r.txt", "tone_start.txt", "tone_shift.txt", "run.log"]


class SegmentError(MeasureError):
    pass


@dataclass
class Segment:
    index: int
    shift: int
    first: float
    periods: int
    folder: str

    def end(self, fs=FS):
        return self.first + self.periods / fs


def plan(folder, start, periods, count, warmup, fs=FS):
    """The segments of a record of periods samples from start.

    Each segment runs from reset and plays the tone and the DEM's choices shift samples ahead of
    a single run. Every segment after the first has warmup samples of its predecessor's tone
    before its own record, so that its record starts with the history the single run has.
    """
    if not 1 <= count <= periods:
        raise SegmentError(f"{periods} periods do not split into {count} segments")
    # The first periods % count segments take one period more.
    length, extra = divmod(periods, count)
    if not 0 <= warmup <= length:
        raise SegmentError(f"a warm-up of {warmup} samples does not fit segments of {length}")
    segments, offset = [], 0
    for index in range(count):
        lead = warmup if index else 0
        own = length + (index < extra)
        segments.append(Segment(index, offset - lead, start + lead / fs, own,
                                str(Path(folder) / f"segment{index}")))
        offset += own
    return segments


def with_stop(text, stop):
    """Deck text with its one .tran line ending at stop."""
    lines = text.splitlines()
    found = [number for number, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == ".tran"]
    if len(found) != 1:
        raise SegmentError(f"the deck holds {len(found)} .tran lines, not one")
    words = lines[found[0]].split()
    if len(words) < 3:
        raise SegmentError(f"no stop time in {lines[found[0]]!r}")
    words[2] = f"{stop * 1e9:.6f}n"
    lines[found[0]] = " ".join(words)
    return "\n".join(lines) + "\n"


def prepare(segment, text, fs=FS):
    """The segment's deck text, once its folder is cleared of an earlier run's output."""
    folder = Path(segment.folder)
    for name in OUTPUTS:
        (folder / name).unlink(missing_ok=True)
    (folder / "tone_start.txt").write_text(f"{segment.shift}\n")
    return with_stop(text, segment.end(fs) + TAIL)


def run_one(segment, text, priority):
    with slots.slot(priority):
        return command_deck.run(text, segment.folder, "run")


def run(deck, header, netlist, segments, jobs, fs=FS, priority=slots.DEFAULT):
    """Runs every segment, at most jobs at once by hand, or as the slot pool allows in CI."""
    texts = []
    for segment in segments:
        Path(segment.folder).mkdir(parents=True, exist_ok=True)
        texts.append(prepare(segment, command_deck.build(deck, header, netlist, segment.folder, ROOT), fs))
    workers = len(segments) if slots.active() else max(1, min(jobs, len(segments)))
    errors = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_one, segment, text, priority) for segment, text in zip(segments, texts)]
        for future in futures:
            try:
                future.result()
            except (MeasureError, slots.SlotError) as error:
                errors.append(str(error))
    if errors:
        raise SegmentError("\n".join(errors))
    for segment in segments:
        check_shift(segment)
    Path(segments[0].folder).parent.joinpath("plan.json").write_text(
        json.dumps([asdict(segment) for segment in segments], indent=1) + "\n")


def add_arguments(parser):
    parser.add_argument("--start", type=float, required=True, help="start of the record in seconds")
    parser.add_argument("--segments", type=int, default=4, help="runs side by side that share the record")
    parser.add_argument("--warmup", type=int, default=4, help="samples a later segment plays before its own")
    parser.add_argument("--periods", type=int, default=128, help="samples in the record")
    parser.add_argument("--jobs", type=int, default=4, help="runs at once without a slot pool")
    parser.add_argument("--priority", type=float, default=slots.DEFAULT, help="slot priority, higher for a longer run")
    parser.add_argument("--record-only", action="store_true",
                        help="join the record and print CPU time only, for records other than the 128-sample tone")


def record(deck, folder, args, fs=FS):
    """The segments of the record, run from the deck in their own folders under folder."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    segments = plan(folder, args.start, args.periods, args.segments, args.warmup, fs)
    run(deck, header, netlist, segments, args.jobs, fs, args.priority)
    return segments


def joined_record(deck, folder, args, fs=FS):
    """The segments' record, run and joined into vout.txt in folder; returns the segments."""
    parts = record(deck, folder, args, fs)
    time, value = joined_waveform(parts, args.start, fs)
    write_waveform(Path(folder) / "vout.txt", time, value)
    return parts


def print_cpu(segments):
    total = 0.0
    for segment in segments:
        seconds = cpu_seconds(segment)
        total += seconds
        print(f"tran_cpu_s_{segment.index} = {seconds:.1f}")
    print(f"tran_cpu_s = {total:.1f}")


def check_shift(segment):
    """The logic must report the shift it took, or the segment played the wrong samples."""
    path = Path(segment.folder) / "tone_shift.txt"
    try:
        words = path.read_text().split()
    except OSError:
        raise SegmentError(f"{path} is missing, so the logic took no shift") from None
    if not words or words[0] != str(segment.shift):
        raise SegmentError(f"{path}: the logic took {words[:1]}, not {segment.shift}")


def load_plan(folder):
    path = Path(folder) / "plan.json"
    try:
        return [Segment(**entry) for entry in json.loads(path.read_text())]
    except (OSError, ValueError, TypeError) as error:
        raise SegmentError(f"cannot read {path}: {error}") from None


def cpu_seconds(segment):
    """Transient CPU seconds from the segment's ngspice log."""
    path = Path(segment.folder) / "run.log"
    try:
        return command_deck.transient_seconds(path.read_text(), path)
    except OSError as error:
        raise SegmentError(f"cannot read {path}: {error.strerror}") from None


def piece(time, value, first, last):
    """The waveform from first to last, its ends interpolated so its integral is exact."""
    if first < time[0] or last > time[-1]:
        raise SegmentError(f"the run covers {time[0]:.6g} to {time[-1]:.6g} s, not {first:.6g} to {last:.6g} s")
    inside = (time > first) & (time < last)
    ends = np.interp([first, last], time, value)
    return (np.concatenate([[first], time[inside], [last]]),
            np.concatenate([[ends[0]], value[inside], [ends[1]]]))


def join_waveforms(pieces, segments, start, fs=FS):
    """One record on the single run's time axis, from each segment's (time, value) in order.

    Two pieces meet at one instant with two values, which the exact window means take as a
    step of zero width.
    """
    times, values = [], []
    offset = 0
    for (time, value), segment in zip(pieces, segments):
        if np.any(np.diff(time) < 0):
            raise SegmentError(f"segment {segment.index}: time does not increase")
        time, value = piece(time, value, segment.first, segment.end(fs))
        time = time - segment.first + start + offset / fs
        # ends written exactly as the spectrum's window edges are, so rounding cannot cut the record short
        time[0], time[-1] = start + offset / fs, start + (offset + segment.periods) / fs
        times.append(time)
        values.append(value)
        offset += segment.periods
    return np.concatenate(times), np.concatenate(values)


def join_codes(code_lists, segments):
    """The ADC codes of each segment's own samples, the last ones of its run, in order."""
    joined = []
    for codes, segment in zip(code_lists, segments):
        if len(codes) < segment.periods:
            raise SegmentError(f"segment {segment.index} wrote {len(codes)} codes, fewer than {segment.periods}")
        joined.append(codes[-segment.periods:])
    return np.concatenate(joined)


def record_mean(time, value, segment, fs=FS):
    return float(window_means(time, value, np.array([segment.first, segment.end(fs)]))[0])


def waveform(segment, name="vout.txt"):
    data = read_columns(Path(segment.folder) / name)
    return data[:, 0], data[:, 1]


def joined_waveform(segments, start, fs=FS):
    return join_waveforms([waveform(segment) for segment in segments], segments, start, fs)


def write_waveform(path, time, value):
    np.savetxt(path, np.column_stack([time, value]), fmt="%.16e")


def write_codes(path, codes):
    np.savetxt(path, codes, fmt="%d")


def period_means(folder, fs=FS):
    """Exact means over every period of a run's record, from the segments in its plan."""
    segments = load_plan(folder)
    start = segments[0].first
    time, value = joined_waveform(segments, start, fs)
    periods = sum(segment.periods for segment in segments)
    return window_means(time, value, start + np.arange(periods + 1) / fs)


def compare(args):
    single = period_means(args.single)
    joined = period_means(args.joined)
    if len(single) != len(joined):
        raise SegmentError(f"{len(single)} periods against {len(joined)}")
    difference = (joined - single) / args.lsb
    print(f"periods = {len(single)}")
    print(f"rms_lsb = {math.sqrt(np.mean(difference ** 2)):.4f}")
    print(f"max_lsb = {np.max(np.abs(difference)):.4f}")
    first = 0
    for segment in load_plan(args.joined):
        part = difference[first:first + segment.periods]
        print(f"rms_lsb_{segment.index} = {math.sqrt(np.mean(part ** 2)):.4f}")
        first += segment.periods


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    both = commands.add_parser("compare", help="period means of a joined record against a single run's")
    both.add_argument("--single", required=True, help="run folder of the single run")
    both.add_argument("--joined", required=True, help="run folder of the segmented run")
    both.add_argument("--lsb", type=float, default=0.78e-3, help="one LSB of differential output in volts")
    both.set_defaults(act=compare)
    args = parser.parse_args(argv)
    try:
        args.act(args)
    except MeasureError as error:
        print(f"segments: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
