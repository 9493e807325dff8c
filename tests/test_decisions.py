import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import decisions  # noqa: E402

VDD = 1.8
PERIOD = 2e-6


def clock_and_bits(bits, start=0.0, step=1e-8):
    """A 500 kHz clock from start and a decision output that takes bit n 100 ns
    after rising edge n and holds it, as the latch does."""
    end = start + PERIOD * (len(bits) + 0.5)
    time = np.arange(0, end, step)
    phase = ((time - start) % PERIOD) / PERIOD
    clock = np.where((time >= start) & (phase < 0.5), VDD, 0.0)
    output = np.zeros_like(time)
    for n, bit in enumerate(bits):
        output[time >= start + n * PERIOD + 1e-7] = VDD * bit
    return time, clock, output


def value(lines, name):
    for line in lines:
        key, _, number = line.partition(" = ")
        if key == name:
            return float(number)
    raise KeyError(name)


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def test_decisions_read_each_bit_at_its_own_edge():
    bits = [0, 1, 1, 0, 1]
    time, clock, output = clock_and_bits(bits, start=1e-6)
    found = decisions.decisions(time, clock, output, VDD / 2)
    assert [bit for _, bit in found] == bits
    assert found[1][0] == pytest.approx(1e-6 + PERIOD, abs=2e-8)


def test_nth_in_a_row_counts_from_start():
    found = [(n * PERIOD, 1) for n in range(40)]
    assert decisions.nth_in_a_row(found, 0.0, 32) == pytest.approx(31 * PERIOD)
    assert decisions.nth_in_a_row(found, 4 * PERIOD, 32) == pytest.approx(31 * PERIOD)


def test_nth_in_a_row_restarts_after_a_miss():
    found = [(n * PERIOD, 0 if n == 10 else 1) for n in range(60)]
    assert decisions.nth_in_a_row(found, 0.0, 32) == pytest.approx(42 * PERIOD)
    assert math.isnan(decisions.nth_in_a_row(found[:40], 0.0, 32))


def test_count_takes_the_window_and_the_bit():
    found = [(n * PERIOD, n % 2) for n in range(10)]
    assert decisions.count(found, 0.0, 9 * PERIOD) == 5
    assert decisions.count(found, 0.0, 9 * PERIOD, bit=0) == 5
    assert decisions.count(found, 2 * PERIOD, 4 * PERIOD) == 1


def test_settle_finds_the_last_wrong_decision():
    bits = [1, 1, 0, 0, 1, 0, 1, 1, 1, 1]
    found = [(n * PERIOD, bit) for n, bit in enumerate(bits)]
    assert decisions.settle(found, 0.0) == pytest.approx(6 * PERIOD)
    assert decisions.settle(found, 0.0, bit=0) != decisions.settle(found, 0.0)
    assert math.isnan(decisions.settle(found[:6], 0.0))


def test_mean_over_a_known_ramp():
    time = np.linspace(0, 1, 101)
    assert decisions.mean_over(time, 2 * time, 0.2, 0.6) == pytest.approx(0.8)
    with pytest.raises(decisions.MeasureError):
        decisions.mean_over(time, time, 0.5, 1.5)


def test_ramp_threshold_cancels_the_lag():
    # output ramps 0 to 10 mV and back; the decision follows the output 3 mV late
    # on the way up and early on the way down, by a lag of 1 mV in each sense
    step = 1e-8
    time = np.arange(0, 400e-6, step)
    output = np.interp(time, [0, 40e-6, 200e-6, 360e-6, 400e-6], [0, 0, 10e-3, 0, 0])
    lagged = np.interp(time, [0, 40e-6, 200e-6, 360e-6, 400e-6], [0, 0, 10e-3, 0, 0])
    lagged = np.interp(time - 16e-6, time, lagged)
    phase = (time % PERIOD) / PERIOD
    clock = np.where(phase < 0.5, VDD, 0.0)
    bit = np.zeros_like(time)
    for rise in np.arange(0, 400e-6, PERIOD):
        bit[time >= rise + 1e-7] = VDD * (np.interp(rise, time, lagged) > 6e-3)
    found = decisions.decisions(time, clock, bit, VDD / 2)
    phases = decisions.ramp_threshold(time, output, found, (10e-6, 30e-6), (40e-6, 200e-6), (200e-6, 400e-6), window=1e-7)
    for up, down in phases.values():
        assert up > 6e-3 > down
        assert (up + down) / 2 == pytest.approx(6e-3, abs=0.15e-3)


def power_down(time, releases, sleeps):
    """pd high except from each release to the sleep after it."""
    pd = np.full_like(time, VDD)
    for release, sleep in zip(releases, sleeps):
        pd[(time >= release) & (time < sleep)] = 0.0
    return pd


def test_wakeup_takes_the_worse_release(tmp_path):
    # the worse case comes first in one order and last in the other
    early, late = [1, 0, 0, 1, 1, 1, 1, 1, 1, 1], [0, 0, 0, 0, 0, 1, 1, 1, 1, 1]
    for bits, worst_first in ((early + late, False), (late + early, True)):
        folder = tmp_path / str(worst_first)
        folder.mkdir()
        time, clock, output = clock_and_bits(bits, start=1e-6)
        pd = power_down(time, (0.5e-6, 20.5e-6), (20.2e-6, time[-1] + 1))
        write_table(folder / "wakeup.txt", {"time": time, "v(clkg)": clock, "v(dec)": output, "v(wake)": 0 * time, "v(pd)": pd})
        lines = decisions.wakeup(folder, VDD / 2, {"ignored": 8, "cases": ["field50_first", "field50_second"]})
        assert value(lines, "settle_us") == pytest.approx(0.5 + 5 * PERIOD * 1e6, abs=0.02)
        settles = [value(lines, f"settle_{name}_us") for name in ("field50_first", "field50_second")]
        assert min(settles) == pytest.approx(0.5 + 3 * PERIOD * 1e6, abs=0.02)
        assert (settles[0] > settles[1]) == worst_first


def test_wakeup_counts_false_decisions_after_the_ignored_ones(tmp_path):
    bits = [1] * 8 + [0, 0, 1, 0] + [0] * 3 + [1] * 12
    time, clock, output = clock_and_bits(bits)
    wake = np.where((time > 20e-6) & (time < 21e-6), VDD, 0.0)
    pd = power_down(time, (1e-9, 24.5e-6), (24.2e-6, time[-1] + 1))
    write_table(tmp_path / "wakeup.txt", {"time": time, "v(clkg)": clock, "v(dec)": output, "v(wake)": wake, "v(pd)": pd})
    lines = decisions.wakeup(tmp_path, VDD / 2, {"ignored": 8, "cases": ["nofield", "field50"]})
    assert "above_nofield = 1" in lines
    assert "wake_nofield = 1" in lines
    assert value(lines, "settle_us") == pytest.approx(3 * PERIOD * 1e6 - 0.5, abs=0.02)


def test_wakeup_fails_without_a_settled_case(tmp_path):
    bits = [1] * 8 + [0] * 4
    time, clock, output = clock_and_bits(bits)
    pd = power_down(time, (1e-9,), (time[-1] + 1,))
    write_table(tmp_path / "wakeup.txt", {"time": time, "v(clkg)": clock, "v(dec)": output, "v(wake)": 0 * time, "v(pd)": pd})
    assert decisions.wakeup(tmp_path, VDD / 2, {"ignored": 8, "cases": ["field50"]})[0] == "settle_us = failed"


def test_detect_figures(tmp_path):
    bits = [0] * 10 + [1] * 40
    time, clock, output = clock_and_bits(bits)
    wake = np.where(time > 90e-6, VDD, 0.0)
    write_table(tmp_path / "detect.txt", {"time": time, "v(clkg)": clock, "v(dec)": output, "v(wake)": wake})
    lines = decisions.detect(tmp_path, VDD / 2, {"t15on": 0.0, "t15off": 18e-6, "t50on": 19e-6})
    assert value(lines, "t32_us") == pytest.approx((41 * PERIOD - 19e-6) * 1e6, abs=0.02)
    assert value(lines, "hits15") == 0
    assert value(lines, "wake_us") == pytest.approx((90e-6 - 19e-6) * 1e6, abs=0.02)
    assert value(lines, "wake_early") == 0


def test_detect_fails_when_the_record_ends_first(tmp_path):
    # the record ends after 20 highs and before wake, as a run cut short of a slow detection
    bits = [0] * 10 + [1] * 20
    time, clock, output = clock_and_bits(bits)
    write_table(tmp_path / "detect.txt", {"time": time, "v(clkg)": clock, "v(dec)": output, "v(wake)": 0 * time})
    lines = decisions.detect(tmp_path, VDD / 2, {"t15on": 0.0, "t15off": 18e-6, "t50on": 19e-6})
    assert "t32_us = failed" in lines
    assert "wake_us = failed" in lines


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(decisions.MeasureError):
        decisions.read_table(tmp_path / "absent.txt")
    (tmp_path / "bad.txt").write_text("time v(dec)\n0 1\n1e-9 x\n2e-9 0\n")
    with pytest.raises(decisions.MeasureError):
        decisions.read_table(tmp_path / "bad.txt")
    (tmp_path / "short.txt").write_text("time v(dec)\n0 1 5\n1e-9 0 4\n")
    with pytest.raises(decisions.MeasureError):
        decisions.read_table(tmp_path / "short.txt")
    with pytest.raises(decisions.MeasureError):
        decisions.wakeup(tmp_path, VDD / 2, {"ignored": 8, "cases": ["field50"]})
    # pd never falls, so the case has no release
    time, clock, output = clock_and_bits([1, 1])
    write_table(tmp_path / "wakeup.txt", {"time": time, "v(clkg)": clock, "v(dec)": output, "v(wake)": 0 * time,
                                          "v(pd)": VDD + 0 * time})
    with pytest.raises(decisions.MeasureError):
        decisions.wakeup(tmp_path, VDD / 2, {"ignored": 8, "cases": ["field50"]})


def test_main_fails_on_an_unknown_bench(tmp_path):
    with pytest.raises(decisions.MeasureError):
        decisions.main(["nobench", str(tmp_path), "1.8"])


def test_phase_extremes_in_either_order():
    assert decisions.phase_extremes({0: (6e-3, 6.2e-3), 1: (5e-3, 5.4e-3)}) == pytest.approx((6.1e-3, 5.2e-3))
    assert decisions.phase_extremes({0: (5e-3, 5.4e-3), 1: (6e-3, 6.2e-3)}) == pytest.approx((6.1e-3, 5.2e-3))


def test_phase_extremes_needs_two_phases():
    with pytest.raises(decisions.MeasureError):
        decisions.phase_extremes({0: (6e-3, 6.2e-3)})


def select_table(path, first, second, wake_times):
    """Two releases of 20 decisions each, pd high for the 21st, and wake high from
    each of wake_times for two microseconds."""
    time, clock, output = clock_and_bits(first + [0] + second, start=1e-6)
    sleep, release = 1e-6 + 19.5 * PERIOD, 1e-6 + 20.5 * PERIOD
    pd = power_down(time, (0.2e-6, release), (sleep, time[-1] + 1))
    wake = np.zeros_like(time)
    for when in wake_times:
        wake[(time > when) & (time < when + 2e-6)] = VDD
    write_table(path / "select.txt", {"time": time, "v(clkg)": clock, "v(dec)": output, "v(wake)": wake, "v(pd)": pd})
    return release


OPTIONS = {"ignored": 8, "t11step": 1e-6 + 11.5 * PERIOD}


def code00(release, off=4, on=6, step=9):
    """Code 00's windows, so many decisions after its release."""
    return {"t00off": release + off * PERIOD, "t00on": release + on * PERIOD, "t00step": release + step * PERIOD}


def test_select_figures(tmp_path):
    # code 11: one above before its step; code 00: one right after the ignored ones, one in its burst
    second = [0] * 8 + [1, 0, 0, 0, 0, 0, 0, 1, 0, 0] + [0] * 2
    release = select_table(tmp_path, [0] * 10 + [1, 0] + [1] * 8, second, (35e-6, 80e-6))
    options = dict(OPTIONS, **code00(release, off=9.5, on=12.5, step=15.5))
    lines = decisions.select(tmp_path, VDD / 2, options)
    assert value(lines, "above11") == 1
    assert value(lines, "above00_release") == 1
    assert value(lines, "above00") == 1
    assert value(lines, "wake11_us") == pytest.approx((35e-6 - options["t11step"]) * 1e6, abs=0.02)
    assert value(lines, "wake00_us") == pytest.approx((80e-6 - options["t00step"]) * 1e6, abs=0.02)


def test_select_counts_each_window_alone(tmp_path):
    # the same above bit falls in the release window in one order and in the burst in the other
    second = [0] * 8 + [0, 1] + [0] * 10
    release = select_table(tmp_path, [0] * 20, second, ())
    early = decisions.select(tmp_path, VDD / 2, dict(OPTIONS, **code00(release, off=10, on=10.2, step=15.5)))
    late = decisions.select(tmp_path, VDD / 2, dict(OPTIONS, **code00(release, off=9.2, on=9.3, step=15.5)))
    assert (value(early, "above00_release"), value(early, "above00")) == (1, 0)
    assert (value(late, "above00_release"), value(late, "above00")) == (0, 1)


def test_select_takes_each_wake_after_its_own_step(tmp_path):
    # a wake in the first release only, so code 00 fails however early code 11 woke
    release = select_table(tmp_path, [0] * 20, [0] * 20, (30e-6,))
    lines = decisions.select(tmp_path, VDD / 2, dict(OPTIONS, **code00(release, off=9.5, on=12.5, step=15.5)))
    assert value(lines, "wake11_us") > 0
    assert "wake00_us = failed" in lines


def test_select_needs_two_releases_and_windows_inside_them(tmp_path):
    with pytest.raises(decisions.MeasureError):
        decisions.select(tmp_path, VDD / 2, dict(OPTIONS, **code00(60e-6)))
    release = select_table(tmp_path, [0] * 20, [0] * 20, ())
    with pytest.raises(decisions.MeasureError):
        decisions.select(tmp_path, VDD / 2, dict(OPTIONS, **code00(release, step=40)))
    with pytest.raises(decisions.MeasureError):
        decisions.select(tmp_path, VDD / 2, dict(OPTIONS, **code00(release, off=2, on=3, step=9)))
    time, clock, output = clock_and_bits([1] * 12)
    pd = power_down(time, (1e-9,), (time[-1] + 1,))
    write_table(tmp_path / "select.txt", {"time": time, "v(clkg)": clock, "v(dec)": output, "v(wake)": 0 * time, "v(pd)": pd})
    with pytest.raises(decisions.MeasureError):
        decisions.select(tmp_path, VDD / 2, dict(OPTIONS, **code00(1e-6)))
