#!/usr/bin/env python3
import argparse
import inspect
import sys
from dataclasses import dataclass

import numpy as np

START_FRACTION = 0.25
END_FRACTION = 0.1
SIDE_CHANGES = 20
VISITS = 20
PERIODS = range(1, 9)
SIDE_HYSTERESIS = 0.5
TURN_HYSTERESIS = 0.05
MIN_SAMPLES = 200

STATUS = {
    "unreadable": 3,
    "empty": 4,
    "columns": 5,
    "not a number": 6,
    "not finite": 7,
    "not increasing": 8,
    "too short": 9,
    "breakpoint": 10,
}


class TraceError(ValueError):
    def __init__(self, kind, message):
        super().__init__(message)
        self.kind = kind


@dataclass(frozen=True)
class Verdict:
    double_scroll: bool
    side_changes: int
    complete_visits: int
    last_tenth: int
    turns: tuple
    period: int | None
    reason: str


def check(time, value, breakpoint):
    if not (np.isfinite(breakpoint) and breakpoint > 0):
        raise TraceError("breakpoint", f"breakpoint {breakpoint} is not a positive number")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise TraceError("shape", f"time {time.shape} and value {value.shape} are not one trace")
    bad = ~(np.isfinite(time) & np.isfinite(value))
    if bad.any():
        raise TraceError("not finite", f"sample {np.argmax(bad)} is not finite")
    steps = np.diff(time)
    if (steps <= 0).any():
        raise TraceError("not increasing", f"time does not increase at sample {np.argmax(steps <= 0) + 1}")
    if time.size < MIN_SAMPLES:
        raise TraceError("too short", f"{time.size} samples, at least {MIN_SAMPLES} needed")
    return time, value


def sides(value, threshold):
    """side of every sample with hysteresis from the first sample, 0 until the first threshold is passed"""
    marks = np.where(value > threshold, 1, np.where(value < -threshold, -1, 0))
    last = np.maximum.accumulate(np.where(marks != 0, np.arange(marks.size), 0))
    return marks[last]


def play(distance, width, starts):
    """play operator of the given width, set to the bottom of its band at every index in starts

    Each sample maps the output through a clamp to [distance - width/2, distance + width/2]. Clamps compose
    into clamps, so the output is a prefix scan, done in log2(n) vector steps instead of a loop over samples.
    """
    low = distance - width / 2
    high = distance + width / 2
    high[starts] = low[starts]
    step = 1
    while step < distance.size:
        later_low = np.clip(low[:-step], low[step:], high[step:])
        high[step:] = np.clip(high[:-step], low[step:], high[step:])
        low[step:] = later_low
        step *= 2
    return low


def visit_turns(value, changes, side, width):
    """turns of each visit between consecutive changes, the closing change sample taken on the visit's side"""
    if changes.size < 2:
        return np.zeros(0, dtype=int)
    lengths = changes[1:] - changes[:-1] + 1
    visit = np.repeat(np.arange(lengths.size), lengths)
    firsts = np.concatenate(([0], np.cumsum(lengths)[:-1]))
    index = np.arange(visit.size) - np.repeat(firsts, lengths) + np.repeat(changes[:-1], lengths)
    distance = value[index] * np.repeat(side[changes[:-1]], lengths)
    output = play(distance, width, firsts)

    # a turn is a fall of the output after a rise, and every visit starts rising
    direction = np.sign(np.diff(output, prepend=0.0))
    direction[firsts] = 1
    moving = np.flatnonzero(direction)
    falls = moving[1:][(direction[moving[1:]] < 0) & (direction[moving[:-1]] > 0)]
    return np.bincount(visit[falls], minlength=lengths.size)


def period(sequence):
    """smallest period in PERIODS with at least one pair to compare, or None"""
    sequence = np.asarray(sequence)
    for candidate in PERIODS:
        if candidate < sequence.size and (sequence[candidate:] == sequence[:-candidate]).all():
            return candidate
    return None


def classify(time, value, breakpoint):
    """verdict on samples of v1 - vgnd against time, breakpoint in the unit of value"""
    time, value = check(time, value, breakpoint)
    side = sides(value, SIDE_HYSTERESIS * breakpoint)
    changes = np.flatnonzero((side[1:] != side[:-1]) & (side[:-1] != 0)) + 1

    span = time[-1] - time[0]
    changes = changes[time[changes] >= time[0] + START_FRACTION * span]
    last_tenth = int(np.count_nonzero(time[changes] >= time[-1] - END_FRACTION * span))
    complete_visits = max(changes.size - 1, 0)

    # twenty changes leave nineteen complete visits, so the sequence is then one visit shorter than VISITS
    judged = changes[-(VISITS + 1):]
    turns = tuple(int(count) for count in visit_turns(value, judged, side, TURN_HYSTERESIS * breakpoint))
    repeat = period(turns)

    if changes.size < SIDE_CHANGES:
        reason = f"{changes.size} side changes after the start-up allowance, {SIDE_CHANGES} needed"
    elif last_tenth == 0:
        reason = "no side change in the last tenth of the run"
    elif repeat is not None:
        reason = f"turns per visit repeat with a period of {repeat} visits"
    else:
        reason = ""
    return Verdict(not reason, int(changes.size), complete_visits, last_tenth, turns, repeat, reason)


def read_trace(path):
    try:
        with open(path, encoding="utf-8") as stream:
            lines = stream.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TraceError("unreadable", f"cannot read {path}: {error}") from None
    rows = [(number, line) for number, line in enumerate(lines[1:], start=2) if line.strip()]
    if not rows:
        raise TraceError("empty", f"{path}: no samples after the header line")

    values = np.empty((len(rows), 2))
    for row, (number, line) in enumerate(rows):
        fields = line.split(",") if "," in line else line.split()
        if len(fields) != 2:
            raise TraceError("columns", f"{path}:{number}: {len(fields)} columns, 2 expected")
        try:
            values[row] = [float(field) for field in fields]
        except ValueError:
            raise TraceError("not a number", f"{path}:{number}: not a number: {line.strip()}") from None
        if not np.isfinite(values[row]).all():
            raise TraceError("not finite", f"{path}:{number}: not finite: {line.strip()}")
    return values[:, 0], values[:, 1]


def main(argv=None):
    """exit status:

    | status | meaning |
    |---|---|
    | 0 | verdict printed, double scroll or not |
    | 2 | wrong arguments |
    | 3 | file missing or unreadable |
    | 4 | no samples after the header line |
    | 5 | a row without exactly two columns |
    | 6 | a value that is not a number |
    | 7 | a value that is not finite |
    | 8 | time not strictly increasing |
    | 9 | fewer than 200 samples (MIN_SAMPLES) |
    | 10 | breakpoint not a positive number |
    """
    parser = argparse.ArgumentParser(description="double-scroll verdict on an orbit of v1 - vgnd",
                                     epilog=inspect.cleandoc(main.__doc__),
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("trace", help="time and v1 - vgnd, comma or space separated, one header line")
    parser.add_argument("--breakpoint", type=float, required=True, help="design breakpoint E, unit of v1 - vgnd")
    args = parser.parse_args(argv)
    try:
        verdict = classify(*read_trace(args.trace), args.breakpoint)
    except TraceError as error:
        print(f"classify: {error}", file=sys.stderr)
        return STATUS[error.kind]

    print(f"side_changes = {verdict.side_changes}")
    print(f"complete_visits = {verdict.complete_visits}")
    print(f"last_tenth = {verdict.last_tenth}")
    print(f"turns = {' '.join(str(count) for count in verdict.turns) or 'none'}")
    print(f"period = {verdict.period or 'none'}")
    print(f"double_scroll = {int(verdict.double_scroll)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
