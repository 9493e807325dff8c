"""The model bench: block parameters from the transistors, the model's threshold
in Icarus, and a transistor threshold run of its own, at one corner.

Run by the sign-off as a command bench. It works in $SIGNOFF_DIR, builds each
deck from the corner's header and netlist, and prints "name = number" lines.
Benches share no results, so every parameter comes from a run made here.
"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decisions  # noqa: E402


class ModelError(Exception):
    pass


ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$")
STEP = re.compile(rf"^step ({NUMBER}) mV: rise ({NUMBER}) mV, vdm - vdr ({NUMBER}) mV$")
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)

# latch clock period
PERIOD_S = 2e-6

# threshold codes; the specification's rows hold at 01
CODES = ("00", "01", "10", "11")


# Decks

def inline(path, seen=()):
    """Deck text with every .include replaced by the file's own text, resolved
    from the including file's folder, and $ROOT by the project's root."""
    path = Path(path).resolve()
    if path in seen:
        raise ModelError(f"{path}: includes itself")
    if not path.is_file():
        raise ModelError(f"{path}: no such deck")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match and not match.group(1).startswith("/"):
            lines.extend(inline(path.parent / match.group(1), seen + (path,)).splitlines())
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines) + "\n"


def compose(deck, header, netlist, replace=None):
    """The deck with the corner's header and cells after its title line."""
    text = inline(deck)
    for old, new in (replace or {}).items():
        if old not in text:
            raise ModelError(f"{deck}: no line {old!r} to replace")
        text = text.replace(old, new)
    title, _, body = text.partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def run_deck(name, text, folder):
    """Runs one deck in its own folder under folder and returns its output."""
    where = Path(folder) / name
    where.mkdir(parents=True, exist_ok=True)
    (where / "run.sp").write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=where, env=environment,
                            capture_output=True, text=True, timeout=3600)
    output = result.stdout + result.stderr
    (where / "run.log").write_text(output)
    if result.returncode != 0:
        raise ModelError(f"{name}: ngspice exited {result.returncode}, see {where / 'run.log'}")
    return output


# Reading

def figures(text, names, deck):
    """The last value printed under each name; a missing or unfinite one fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    result = {}
    for name in names:
        if name not in found:
            raise ModelError(f"{deck}: printed no {name}")
        if not math.isfinite(found[name]):
            raise ModelError(f"{deck}: {name} is not finite")
        result[name] = found[name]
    return result


def law(text):
    """The detector staircase as (amplitude, rise, vdm - vdr) in mV, with the
    no-carrier point first. Amplitudes must rise, and vdm - vdr must cross zero."""
    offset = figures(text, ["offset_mv"], "detector")["offset_mv"]
    points = [(0.0, 0.0, offset)]
    for line in text.splitlines():
        match = STEP.match(line.strip())
        if match:
            points.append(tuple(float(value) for value in match.groups()))
    if len(points) < 4:
        raise ModelError(f"detector: {len(points) - 1} staircase steps, too few for a law")
    if len(points) > 32:
        raise ModelError(f"detector: {len(points)} law points, more than the model holds")
    amplitudes = [point[0] for point in points]
    if any(b <= a for a, b in zip(amplitudes, amplitudes[1:])):
        raise ModelError("detector: the staircase's amplitudes do not rise")
    differences = [point[2] for point in points]
    if not (differences[0] < 0 < max(differences)):
        raise ModelError("detector: vdm - vdr does not change sign on the staircase")
    return points


def code_shifts(text):
    """Change of the no-field offset from code 01's at each code, in mV, from the
    detector bench's figures."""
    offsets = figures(text, [f"offset_{code}_mv" for code in CODES], "detector")
    return {code: offsets[f"offset_{code}_mv"] - offsets["offset_01_mv"] for code in CODES}


def shifted(points, shift):
    """The staircase law at another code: vdm - vdr moved by the code's shift."""
    return [(amplitude, rise, difference + shift) for amplitude, rise, difference in points]


def threshold_amplitude(points):
    """Peak at which vdm - vdr crosses zero, interpolated in amplitude squared."""
    for (a0, _, d0), (a1, _, d1) in zip(points, points[1:]):
        if d0 < 0 <= d1:
            share = -d0 / (d1 - d0)
            return math.sqrt(a0 * a0 + share * (a1 * a1 - a0 * a0))
    raise ModelError("detector: no zero of vdm - vdr")


def ramp_limits(centre_mv, chain):
    """alow and ahigh in mV, centred on centre_mv in amplitude squared, with the
    sign-off threshold deck's half-span over its centre (77 percent), so that the
    crossing falls mid-ramp at every corner and code."""
    low, high = chain["alow"] * 1e3, chain["ahigh"] * 1e3
    share = (high * high - low * low) / (high * high + low * low)
    if not 0 < share < 1 or centre_mv <= 0:
        raise ModelError(f"no ramp around {centre_mv:.3g} mV from alow {low:.3g} and ahigh {high:.3g} mV")
    square = centre_mv * centre_mv
    return math.sqrt(square * (1 - share)), math.sqrt(square * (1 + share))


def code_lines(code):
    """Replacements that set the threshold deck's thr sources to a code."""
    if code not in CODES:
        raise ModelError(f"no threshold code {code}")
    levels = ["{vdd}" if bit == "1" else "0" for bit in code]
    return {"* threshold select code 01\nvthr1 thr1_source 0 0\nvthr0 thr0_source 0 {vdd}\n":
            f"* threshold select code {code}\nvthr1 thr1_source 0 {levels[0]}\nvthr0 thr0_source 0 {levels[1]}\n"}


def post_times(bench_name, names):
    """The NAME=SECONDS words of a chain bench's post line in the sign-off configuration."""
    configuration = tomllib.loads((ROOT / "signoff/benches/chain.toml").read_text())
    bench = [item for item in configuration["bench"] if item["name"] == bench_name]
    if len(bench) != 1:
        raise ModelError(f"chain.toml: no single {bench_name} bench")
    times = {}
    for word in bench[0]["post"].split():
        name, equal, value = word.partition("=")
        if equal:
            try:
                times[name] = float(value)
            except ValueError:
                continue
    for name in names:
        if name not in times:
            raise ModelError(f"chain.toml: the {bench_name} bench gives no {name}")
    return times


def chain_settings():
    """The threshold bench's deck, its ramp and its windows, from the sign-off configuration."""
    times = post_times("threshold", ("rest0", "rest1", "up0", "up1", "down0", "down1"))
    deck = (ROOT / "benches/threshold.sp").read_text()
    match = re.search(rf"^\.param alow=({NUMBER}) ahigh=({NUMBER})$", deck, re.MULTILINE)
    if not match:
        raise ModelError("threshold.sp: no alow and ahigh line")
    return {"times": times, "ramp_line": match.group(0),
            "alow": float(match.group(1)), "ahigh": float(match.group(2))}


def correlation(bandwidth_hz):
    """Noise correlation between decisions one period apart, for a first-order band."""
    if bandwidth_hz <= 0:
        raise ModelError("bandwidth not positive")
    return math.exp(-2 * math.pi * bandwidth_hz * PERIOD_S)


def model_threshold(folder, times):
    """Threshold of the model's decisions, by the transistor bench's own method."""
    wave = decisions.read_table(Path(folder) / "model_vdm.txt")
    table = decisions.read_table(Path(folder) / "model_decisions.txt")
    found = [(float(when), int(bit)) for when, bit in zip(table["time"], table["dec"])]
    phases = decisions.ramp_threshold(wave["time"], wave["vdm"], found,
                                      (times["rest0"], times["rest1"]), (times["up0"], times["up1"]),
                                      (times["down0"], times["down1"]))
    return 1e3 * float(np.mean([value for pair in phases.values() for value in pair]))


def parameters_text(points, values, shifts):
    """model_parameters.svh, generated for one corner."""
    lines = [
        "// Generated by tools/model_bench.py from the block benches of one corner. Do not edit.",
        f"localparam int  LAW_POINTS    = {len(points)};",
        f"localparam real GAIN          = {values['gain']:.9g};",
        f"localparam real SAMPLED_C1_V  = {values['sampled_c1_uv'] * 1e-6:.9g};",
        f"localparam real SAMPLED_C2_V  = {values['sampled_c2_uv'] * 1e-6:.9g};",
        f"localparam real BANDWIDTH_HZ  = {values['bw_khz'] * 1e3:.9g};",
        f"localparam real NOISE_SIGMA_V = {values['latch_noise_uv'] * 1e-6 / values['gain']:.9g};",
        f"localparam real LATCH_TRIP_V  = {values['offset_mv'] * 1e-3:.9g};",
        f"localparam real PERIOD_S      = {PERIOD_S:.9g};",
        f"localparam real SHIFT_00_MV   = {shifts['00']:.9g};",
        f"localparam real SHIFT_10_MV   = {shifts['10']:.9g};",
        f"localparam real SHIFT_11_MV   = {shifts['11']:.9g};",
        "",
        "task automatic load_law;",
    ]
    for k, (amplitude, rise, difference) in enumerate(points):
        lines.append(f"    law_square[{k}] = {amplitude * amplitude:.9g}; "
                     f"law_difference[{k}] = {difference:.9g}; law_rise[{k}] = {rise:.9g};")
    lines.append("endtask")
    return "\n".join(lines) + "\n"


def compile_model(folder, top):
    """Compiles the model with one of its benches into folder; returns the binary."""
    folder = Path(folder).resolve()
    binary = folder / f"{top}.vvp"
    sources = [ROOT / "model/teawake.sv", ROOT / f"model/{top}.sv", ROOT / "rtl/qualifier.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-s", top, "-o", str(binary)]
                           + [str(source) for source in sources], capture_output=True, text=True)
    if build.returncode != 0:
        raise ModelError(f"iverilog: {build.stdout}{build.stderr}")
    return binary


def run_model(binary, arguments, folder, timeout=3600):
    """Runs a compiled model bench in folder; returns its output."""
    result = subprocess.run(["vvp", "-n", str(binary)] + arguments, cwd=folder,
                            capture_output=True, text=True, timeout=timeout)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise ModelError(f"vvp {Path(binary).name}: {result.stdout}{result.stderr}")
    return result.stdout


def icarus(folder, top, arguments, timeout=3600):
    """Compiles the model with one bench and runs it in folder; returns its output."""
    return run_model(compile_model(folder, top), arguments, folder, timeout)


def short_records(folder, threshold_amp_mv):
    """CI's short false-wake and detection records, their figures as lines."""
    below = 0.8 * threshold_amp_mv
    rate = figures(icarus(folder, "false_wake_tb", ["+mode=rate", f"+amplitude={below:.6g}", "+scale=1",
                                                    "+decisions=100000", "+seed=11"]),
                   ["decisions", "wakes"], "false_wake_tb")
    detect = figures(icarus(folder, "false_wake_tb", ["+mode=detect", "+amplitude=50", "+scale=1",
                                                      "+decisions=2900", "+seed=12"]),
                     ["bursts", "detected"], "false_wake_tb")
    if rate["decisions"] != 100000 or detect["bursts"] < 1:
        raise ModelError("false_wake_tb: the records are short")
    return [f"short_wakes_at_80_percent = {int(rate['wakes'])}",
            f"short_detected_50mv = {detect['detected'] / detect['bursts']:.6g}"]


def code_threshold(folder, header, netlist, chain, points, code, vdd):
    """Model and transistor thresholds at one code, on the same ramp; returns
    (centre, alow, ahigh, model, transistors) in mV."""
    centre = threshold_amplitude(points)
    alow, ahigh = ramp_limits(centre, chain)
    icarus(folder, "threshold_tb", [f"+alow={alow:.6g}", f"+ahigh={ahigh:.6g}", f"+code={code}"])
    model = model_threshold(folder, chain["times"])
    replace = {chain["ramp_line"]: f".param alow={alow * 1e-3:.6g} ahigh={ahigh * 1e-3:.6g}"}
    if code != "01":
        replace.update(code_lines(code))
    name = "threshold" if code == "01" else f"threshold_{code}"
    run_deck(name, compose(ROOT / "benches/threshold.sp", header, netlist, replace), folder)
    lines = decisions.threshold(folder / name, vdd / 2, chain["times"])
    transistors = figures("\n".join(lines), ["threshold_mv"], "threshold")["threshold_mv"]
    return centre, alow, ahigh, model, transistors


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    chain = chain_settings()

    # block benches
    detector_text = run_deck("detector", compose(ROOT / "benches/detector.sp", header, netlist), folder)
    points = law(detector_text)
    shifts = code_shifts(detector_text)
    values = {}
    values.update(figures(run_deck("offset", compose(ROOT / "benches/offset.sp", header, netlist), folder),
                          ["gain", "sampled_c1_uv", "sampled_c2_uv", "residual_uv"], "offset"))
    values.update(figures(run_deck("loop", compose(ROOT / "benches/loop.sp", header, netlist), folder),
                          ["bw_khz"], "loop"))
    values.update(figures(run_deck("latch", compose(ROOT / "benches/latch_offset.sp", header, netlist), folder),
                          ["offset_mv"], "latch_offset"))
    values.update(figures(run_deck("noise", compose(ROOT / "model/noise.sp", header, netlist), folder),
                          ["latch_noise_uv", "detector_noise_uv"], "noise"))
    (folder / "model_parameters.svh").write_text(parameters_text(points, values, shifts))
    (folder / "model_parameters.json").write_text(json.dumps({"law": points, "values": values, "shifts": shifts},
                                                             indent=1))

    # the model's threshold and the transistors', on one ramp a code; codes
    # other than 01 at the typical corner alone
    codes = CODES if corner == "typical" else ("01",)
    results = {code: code_threshold(folder, header, netlist, chain, shifted(points, shifts[code]), code, vdd)
               for code in codes}
    centre, alow, ahigh, model, transistors = results["01"]

    for name in ("gain", "sampled_c1_uv", "sampled_c2_uv", "bw_khz", "latch_noise_uv", "detector_noise_uv"):
        print(f"{name} = {values[name]:.6g}")
    print(f"latch_trip_mv = {values['offset_mv']:.6g}")
    print(f"detector_offset_mv = {points[0][2]:.6g}")
    print(f"noise_correlation = {correlation(values['bw_khz'] * 1e3):.6g}")
    print(f"threshold_amplitude_mv = {centre:.6g}")
    print(f"ramp_low_mv = {alow:.6g}")
    print(f"ramp_high_mv = {ahigh:.6g}")
    print(f"model_threshold_mv = {model:.6g}")
    print(f"transistor_threshold_mv = {transistors:.6g}")
    for line in short_records(folder, centre):
        print(line)
    print(f"threshold_error_mv = {model - transistors:.6g}")
    for code in codes:
        if code != "01":
            code_centre, _, _, code_model, code_transistors = results[code]
            print(f"threshold_amplitude_{code}_mv = {code_centre:.6g}")
            print(f"model_threshold_{code}_mv = {code_model:.6g}")
            print(f"transistor_threshold_{code}_mv = {code_transistors:.6g}")
            print(f"threshold_error_{code}_mv = {code_model - code_transistors:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, decisions.MeasureError, KeyError, ValueError, OSError,
            subprocess.TimeoutExpired) as error:
        print(f"Error: model_bench.py: {error}")
        sys.exit(1)
