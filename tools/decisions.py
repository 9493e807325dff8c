"""Latch decisions and the chain figures taken from them, for the chain benches."""

import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# Reading

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: too short")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the header {names}")
    if np.any(np.diff(rows[:, 0]) < 0) or not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: time runs backwards or a value is not finite")
    return {name.lower(): rows[:, n] for n, name in enumerate(names)}


def column(table, name):
    for key, values in table.items():
        if key == name or key.endswith("." + name) or key == f"v({name})" or key.endswith(f".{name})"):
            return values
    raise MeasureError(f"no column {name} among {sorted(table)}")


# Edges and decisions

def crossings(time, value, level, rising):
    """Times at which value crosses level in the given sense, by linear interpolation."""
    above = value > level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, when):
    return np.interp(when, time, value)


def decisions(time, clock, decision, level):
    """(evaluation time, bit) of every latch decision: the latch evaluates on the
    rising clock edge, and its output is read just before the next falling edge,
    where the qualifier registers it."""
    rises = crossings(time, clock, level, True)
    falls = crossings(time, clock, level, False)
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if not len(later):
            break
        bit = sample(time, decision, later[0] - 5e-9) > level
        found.append((float(rise), int(bit)))
    if not found:
        raise MeasureError("the clock made no whole decision")
    return found


def nth_in_a_row(found, start, count=32, bit=1):
    """Time from start to the count-th consecutive decision equal to bit, all at or after start."""
    run = 0
    for when, value in found:
        if when < start:
            continue
        run = run + 1 if value == bit else 0
        if run == count:
            return when - start
    return math.nan


def count(found, begin, end, bit=1):
    return sum(1 for when, value in found if begin <= when <= end and value == bit)


def settle(found, release, bit=1, end=math.inf):
    """Time from release to the first decision after which every decision up to end equals bit."""
    inside = [(when, value) for when, value in found if release <= when <= end]
    if not inside or inside[-1][1] != bit:
        return math.nan
    first = len(inside) - 1
    while first > 0 and inside[first - 1][1] == bit:
        first -= 1
    return inside[first][0] - release


def mean_over(time, value, begin, end):
    """Time-weighted mean of value from begin to end."""
    if not time[0] <= begin < end <= time[-1]:
        raise MeasureError(f"the window {begin:g} to {end:g} s is outside the run")
    grid = np.concatenate(([begin], time[(time > begin) & (time < end)], [end]))
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (end - begin))


def first_rise(time, value, level, after):
    times = crossings(time, value, level, True)
    times = times[times >= after]
    return float(times[0] - after) if len(times) else math.nan


def transitions(found, begin, end, upward):
    """Pairs of straddling decisions where the bit changes in the given sense, within a window."""
    inside = [(when, value) for when, value in found if begin <= when <= end]
    want = (0, 1) if upward else (1, 0)
    return [(inside[n][0], inside[n + 1][0]) for n in range(len(inside) - 1) if (inside[n][1], inside[n + 1][1]) == want]


def ramp_threshold(time, output, found, rest, up, down, window=1e-6):
    """Rise of output above its value at rest where the decisions change, for
    each chopper phase on the up and the down ramp. rest, up and down are
    (begin, end) windows. Returns {phase: [up rise, down rise]}. The first
    change on the way up and the last on the way down are taken, each as the
    mean of the two straddling decisions."""
    base = mean_over(time, output, *rest)

    def rise(when):
        return mean_over(time, output, when - window, when) - base

    result = {}
    for phase in (0, 1):
        mine = found[phase::2]
        ups, downs = transitions(mine, *up, True), transitions(mine, *down, False)
        if not ups or not downs:
            raise MeasureError(f"phase {phase}: the decisions did not change on both ramps")
        result[phase] = [(rise(ups[0][0]) + rise(ups[0][1])) / 2, (rise(downs[-1][0]) + rise(downs[-1][1])) / 2]
    return result


# Bench figures

def figure(name, value, scale=1.0):
    return f"{name} = {value * scale:.6g}" if math.isfinite(value) else f"{name} = failed"


def detect(folder, level, times):
    table = read_table(Path(folder) / "detect.txt")
    time = column(table, "time")
    found = decisions(time, column(table, "clkg"), column(table, "dec"), level)
    lines = [
        figure("t32_us", nth_in_a_row(found, times["t50on"]), 1e6),
        f"hits15 = {count(found, times['t15on'], times['t15off'])}",
        figure("wake_us", first_rise(time, column(table, "wake"), level, times["t50on"]), 1e6),
        f"wake_early = {int(np.any(column(table, 'wake')[time < times['t50on']] > level))}",
    ]
    return lines


def phase_extremes(phases):
    """Higher and lower of the chopper phases' thresholds: the higher one sets the 50 mV
    margin and the lower one the 15 mV margin."""
    means = [float(np.mean(pair)) for pair in phases.values()]
    if len(means) != 2:
        raise MeasureError(f"{len(means)} chopper phases, not 2")
    return max(means), min(means)


def threshold(folder, level, times):
    table = read_table(Path(folder) / "threshold.txt")
    time = column(table, "time")
    found = decisions(time, column(table, "clkg"), column(table, "dec"), level)
    phases = ramp_threshold(time, column(table, "vdm"), found, (times["rest0"], times["rest1"]),
                            (times["up0"], times["up1"]), (times["down0"], times["down1"]))
    both = [value for pair in phases.values() for value in pair]
    return [
        figure("threshold_mv", float(np.mean(both)), 1e3),
        figure("threshold_phase0_mv", float(np.mean(phases[0])), 1e3),
        figure("threshold_phase1_mv", float(np.mean(phases[1])), 1e3),
        figure("threshold_high_mv", phase_extremes(phases)[0], 1e3),
        figure("threshold_low_mv", phase_extremes(phases)[1], 1e3),
        figure("ramp_lag_mv", float(np.mean([pair[0] - pair[1] for pair in phases.values()]) / 2), 1e3),
    ]


def wakeup(folder, level, options):
    """wakeup.txt holds one release after another. Each fall of pd starts a case,
    named in order by options["cases"], which lasts until pd rises again. Cases
    named field50* give settle times; the others must raise no above-threshold
    decision after the ignored ones, and no wake."""
    table = read_table(Path(folder) / "wakeup.txt")
    time, pd, wake = column(table, "time"), column(table, "pd"), column(table, "wake")
    releases = crossings(time, pd, level, False)
    sleeps = crossings(time, pd, level, True)
    cases = options["cases"]
    if len(releases) != len(cases):
        raise MeasureError(f"pd fell {len(releases)} times for {len(cases)} cases")
    found = decisions(time, column(table, "clkg"), column(table, "dec"), level)
    settles, lines = [], []
    for case, release in zip(cases, releases):
        later = sleeps[sleeps > release]
        end = float(later[0]) if len(later) else float(time[-1])
        inside = [item for item in found if release <= item[0] < end]
        if case.startswith("field50"):
            settles.append(settle(inside, release))
            lines.append(figure(f"settle_{case}_us", settles[-1], 1e6))
        else:
            counted = inside[options["ignored"]:]
            if not counted:
                raise MeasureError(f"{case}: no decision after the ignored ones")
            lines.append(f"above_{case} = {count(counted, release, end)}")
            lines.append(f"wake_{case} = {int(np.any(wake[(time >= release) & (time < end)] > level))}")
    if not settles:
        raise MeasureError("no field50 case")
    worst = max(settles) if all(map(math.isfinite, settles)) else math.nan
    return [figure("settle_us", worst, 1e6)] + lines


def select(folder, level, options):
    """select.txt holds two releases, code 11 and then code 00, each into a field
    below its threshold. Code 11's steps above it at options["t11step"]. Code
    00's goes off at t00off, comes back below the threshold at t00on and steps
    above it at t00step. No decision may read above after the ignored ones while
    the field is below (above11, above00_release up to t00off, above00 from
    t00on), and wake must rise after each step before pd does or the run ends."""
    table = read_table(Path(folder) / "select.txt")
    time, pd, wake = column(table, "time"), column(table, "pd"), column(table, "wake")
    releases = crossings(time, pd, level, False)
    sleeps = crossings(time, pd, level, True)
    if len(releases) != 2:
        raise MeasureError(f"pd fell {len(releases)} times, not twice")
    found = decisions(time, column(table, "clkg"), column(table, "dec"), level)
    rises = crossings(time, wake, level, True)
    lines = []
    for code, release in zip(("11", "00"), releases):
        later = sleeps[sleeps > release]
        end = float(later[0]) if len(later) else float(time[-1])
        step = options[f"t{code}step"]
        windows = {code: (release, step)} if code == "11" else \
            {"00_release": (release, options["t00off"]), "00": (options["t00on"], step)}
        if not all(release <= begin < close < end for begin, close in windows.values()) or step >= end:
            raise MeasureError(f"code {code}: a window or the step lies outside its release")
        counted = [item for item in found if release <= item[0] < end][options["ignored"]:]
        for name, (begin, close) in windows.items():
            if not [item for item in counted if begin <= item[0] < close]:
                raise MeasureError(f"code {code}: no decision after the ignored ones from {begin:g} to {close:g} s")
            lines.append(f"above{name} = {count(counted, begin, close)}")
        after = rises[(rises >= step) & (rises < end)]
        lines.append(figure(f"wake{code}_us", float(after[0] - step) if len(after) else math.nan, 1e6))
    return lines


BENCHES = {"detect": detect, "threshold": threshold, "wakeup": wakeup, "select": select}


def main(argv):
    """decisions.py BENCH FOLDER VDD NAME=SECONDS ..."""
    if len(argv) < 3 or argv[0] not in BENCHES:
        raise MeasureError("usage: decisions.py detect|threshold|wakeup|select FOLDER VDD NAME=SECONDS ...")
    times = {}
    for word in argv[3:]:
        name, _, value = word.partition("=")
        if name == "cases":
            times[name] = value.split(",")
        elif name == "ignored":
            times[name] = int(value)
        else:
            times[name] = float(value)
    for line in BENCHES[argv[0]](argv[1], float(argv[2]) / 2, times):
        print(line)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, KeyError, ValueError) as error:
        print(f"Error: decisions.py: {error}", file=sys.stdout)
        sys.exit(1)
