import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import model_bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CHAIN = {"alow": 15e-3, "ahigh": 42e-3}


def detector_log():
    return (CASES / "model_detector_log.txt").read_text()


# staircase law

def test_law_reads_the_staircase_with_the_offset_first():
    points = model_bench.law(detector_log())
    assert points[0] == (0.0, 0.0, -6.0)
    assert points[3] == (30.0, 6.0, 0.0)
    assert len(points) == 5


def test_law_without_offset_fails():
    text = detector_log().replace("offset_mv", "offset")
    with pytest.raises(model_bench.ModelError):
        model_bench.law(text)


def test_law_with_garbled_steps_fails():
    text = "\n".join(line.replace("rise", "rose") for line in detector_log().splitlines())
    with pytest.raises(model_bench.ModelError):
        model_bench.law(text)


def test_law_that_never_crosses_fails():
    text = detector_log().replace("vdm - vdr 4 mV", "vdm - vdr -1 mV").replace("vdm - vdr 0 mV", "vdm - vdr -2 mV")
    with pytest.raises(model_bench.ModelError):
        model_bench.law(text)


# threshold amplitude, in amplitude squared

def test_threshold_amplitude_interpolates_in_the_square():
    points = [(0.0, 0.0, -6.0), (20.0, 8.0, 6.0)]
    assert model_bench.threshold_amplitude(points) == pytest.approx(math.sqrt(200.0), rel=1e-9)


def test_threshold_amplitude_takes_the_first_zero():
    points = [(0.0, 0.0, -3.0), (10.0, 1.0, 3.0), (20.0, 4.0, -3.0), (30.0, 9.0, 3.0)]
    assert model_bench.threshold_amplitude(points) == pytest.approx(math.sqrt(50.0), rel=1e-9)


def test_ramp_scales_the_sign_off_share_to_the_centre():
    share = (42.0 ** 2 - 15.0 ** 2) / (42.0 ** 2 + 15.0 ** 2)
    for centre in (24.0, 36.0):
        low, high = model_bench.ramp_limits(centre, CHAIN)
        assert (low * low + high * high) / 2 == pytest.approx(centre * centre, rel=1e-9)
        assert (high * high - low * low) / 2 == pytest.approx(share * centre * centre, rel=1e-9)
    # the sign-off deck's own centre gives its own ramp
    low, high = model_bench.ramp_limits(math.sqrt((42.0 ** 2 + 15.0 ** 2) / 2), CHAIN)
    assert (low, high) == (pytest.approx(15.0), pytest.approx(42.0))


def test_ramp_without_a_centre_fails():
    with pytest.raises(model_bench.ModelError):
        model_bench.ramp_limits(0.0, CHAIN)
    with pytest.raises(model_bench.ModelError):
        model_bench.ramp_limits(30.0, {"alow": 42e-3, "ahigh": 15e-3})


# threshold codes

def test_code_shifts_are_taken_from_code_01():
    shifts = model_bench.code_shifts(detector_log())
    assert shifts == {"00": pytest.approx(3.0), "01": 0.0, "10": pytest.approx(-3.5), "11": pytest.approx(-7.0)}


def test_shifted_law_moves_the_threshold_both_ways():
    points = model_bench.law(detector_log())
    shifts = model_bench.code_shifts(detector_log())
    low = model_bench.threshold_amplitude(model_bench.shifted(points, shifts["00"]))
    assert low == pytest.approx(math.sqrt(525.0), rel=1e-9)
    high = model_bench.threshold_amplitude(model_bench.shifted(points, shifts["10"]))
    assert high == pytest.approx(math.sqrt(900.0 + 3.5 / 4.0 * 700.0), rel=1e-9)
    assert low < model_bench.threshold_amplitude(points) < high


def test_code_shifts_need_every_code():
    text = detector_log().replace("offset_11_mv", "offset_eleven")
    with pytest.raises(model_bench.ModelError):
        model_bench.code_shifts(text)


def test_code_lines_set_both_pins():
    (old, new), = model_bench.code_lines("10").items()
    assert "vthr1 thr1_source 0 0\n" in old and "vthr0 thr0_source 0 {vdd}\n" in old
    assert "vthr1 thr1_source 0 {vdd}\n" in new and "vthr0 thr0_source 0 0\n" in new
    with pytest.raises(model_bench.ModelError):
        model_bench.code_lines("2")


def test_code_lines_match_the_threshold_deck():
    (old, _), = model_bench.code_lines("11").items()
    assert old in model_bench.inline(model_bench.ROOT / "benches/threshold.sp")


# figures and parameters

def test_figures_take_the_last_value():
    text = "gain = 1.0\nother = 3\ngain = 2.5e+01\n"
    assert model_bench.figures(text, ["gain"], "offset") == {"gain": 25.0}


def test_missing_or_unparsed_figure_fails():
    with pytest.raises(model_bench.ModelError):
        model_bench.figures("gain = 18.6\n", ["bw_khz"], "loop")
    with pytest.raises(model_bench.ModelError):
        model_bench.figures("bw_khz = nan\n", ["bw_khz"], "loop")


def test_noise_is_referred_to_the_input_by_the_gain():
    values = {"gain": 20.0, "sampled_c1_uv": 3.0, "sampled_c2_uv": -2.0, "bw_khz": 50.0,
              "latch_noise_uv": 400.0, "offset_mv": 0.5}
    shifts = {"00": 3.0, "01": 0.0, "10": -3.5, "11": -7.0}
    text = model_bench.parameters_text([(0.0, 0.0, -6.0), (30.0, 6.0, 0.0)], values, shifts)
    assert "NOISE_SIGMA_V = 2e-05;" in text
    assert "SAMPLED_C2_V  = -2e-06;" in text
    assert "LATCH_TRIP_V  = 0.0005;" in text
    assert "law_square[1] = 900;" in text
    assert "SHIFT_00_MV   = 3;" in text
    assert "SHIFT_11_MV   = -7;" in text


def test_correlation_of_a_first_order_band():
    assert model_bench.correlation(50e3) == pytest.approx(math.exp(-0.2 * math.pi), rel=1e-9)
    with pytest.raises(model_bench.ModelError):
        model_bench.correlation(0.0)


# decks

def test_compose_puts_header_and_cells_after_the_title(tmp_path):
    (tmp_path / "part.spice").write_text("r1 a 0 1k\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.include part.spice\n.param alow=1 ahigh=2\n.end\n")
    text = model_bench.compose(deck, "/h.spice", "/n.spice", {".param alow=1 ahigh=2": ".param alow=3 ahigh=4"})
    assert text.splitlines()[:4] == ["title line", ".include /h.spice", ".include /n.spice", "r1 a 0 1k"]
    assert ".param alow=3 ahigh=4" in text


def test_compose_with_a_missing_include_or_line_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.include absent.spice\n")
    with pytest.raises(model_bench.ModelError):
        model_bench.compose(deck, "/h.spice", "/n.spice")
    deck.write_text("title line\n.end\n")
    with pytest.raises(model_bench.ModelError):
        model_bench.compose(deck, "/h.spice", "/n.spice", {".param alow=1": "x"})


# the model's threshold, by the chain's method

def write_model_run(folder, up_bit_change, down_bit_change):
    """A vdm rise of 1 mV per us from 28 us up to 68 us and back, and decisions
    every 2 us from 3 us that turn high at up_bit_change and low after down_bit_change."""
    rows = ["time vdm"]
    for k in range(0, 1101):
        t = k * 1e-7
        rise = 0.0 if t <= 28e-6 else (t - 28e-6 if t <= 68e-6 else max(108e-6 - t, 0.0)) * 1e3
        rows.append(f"{t:e} {rise:e}")
    (folder / "model_vdm.txt").write_text("\n".join(rows) + "\n")
    rows = ["time dec"]
    for k in range(54):
        t = 3e-6 + 2e-6 * k
        rows.append(f"{t:e} {int(up_bit_change <= t <= down_bit_change)}")
    (folder / "model_decisions.txt").write_text("\n".join(rows) + "\n")


TIMES = {"rest0": 22e-6, "rest1": 28e-6, "up0": 28e-6, "up1": 68e-6, "down0": 68e-6, "down1": 108e-6}


def test_model_threshold_by_the_chain_method(tmp_path):
    # phase 0 at 3, 7, 11 us and phase 1 at 5, 9, 13 us; both high from 39 us to 97 us
    write_model_run(tmp_path, 39e-6, 97e-6)
    threshold = model_bench.model_threshold(tmp_path, TIMES)
    # up straddles 35/39 us (phase 0) and 37/41 us (phase 1), down 97/101 and 95/99 us,
    # each rise the mean over the microsecond before the decision
    assert threshold == pytest.approx(10.0, abs=0.05)


def test_model_threshold_without_a_change_fails(tmp_path):
    write_model_run(tmp_path, 1.0, 2.0)
    with pytest.raises(model_bench.decisions.MeasureError):
        model_bench.model_threshold(tmp_path, TIMES)


def test_model_threshold_with_a_missing_file_fails(tmp_path):
    with pytest.raises(model_bench.decisions.MeasureError):
        model_bench.model_threshold(tmp_path, TIMES)


# long records

import false_wake  # noqa: E402


def test_wakes_per_hour():
    # 1e6 decisions of 2 us are 2 s, so one wake is 1800 an hour
    assert false_wake.per_hour(1, 1000000) == pytest.approx(1800.0, rel=1e-9)
    assert false_wake.per_hour(0, 1000000) == 0.0
    with pytest.raises(model_bench.ModelError):
        false_wake.per_hour(1, 0)


def test_records_need_the_parameter_file(tmp_path):
    with pytest.raises(model_bench.ModelError):
        false_wake.load(tmp_path)
    (tmp_path / "model_parameters.json").write_text("{\"law\": [[0, 0]]")
    with pytest.raises(model_bench.ModelError):
        false_wake.load(tmp_path)


def test_records_take_each_code_threshold_from_the_law(tmp_path):
    (tmp_path / "model_parameters.json").write_text(
        '{"law": [[0, 0, -6], [20, 8, 6]], "values": {}, "shifts": {"00": 3, "01": 0, "10": -3, "11": -6}}')
    _, thresholds = false_wake.load(tmp_path)
    assert thresholds["01"] == pytest.approx(200.0 ** 0.5, rel=1e-9)
    assert thresholds["00"] == pytest.approx(100.0 ** 0.5, rel=1e-9)
    assert thresholds["10"] == pytest.approx(300.0 ** 0.5, rel=1e-9)
    assert thresholds["11"] == pytest.approx(400.0 ** 0.5, rel=1e-9)


def test_records_without_the_codes_fail(tmp_path):
    (tmp_path / "model_parameters.json").write_text('{"law": [[0, 0, -6], [20, 8, 6]], "values": {}}')
    with pytest.raises(model_bench.ModelError):
        false_wake.load(tmp_path)


def test_post_times_read_a_bench_and_fail_on_a_missing_name():
    times = model_bench.post_times("detect", ("t15on", "t50on"))
    assert times["t50on"] > times["t15on"] > 0
    with pytest.raises(model_bench.ModelError):
        model_bench.post_times("detect", ("t99on",))
    with pytest.raises(model_bench.ModelError):
        model_bench.post_times("absent", ())
