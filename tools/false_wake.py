"""Long noisy records of the model at each threshold code: false wakes per
hour and detection probability against field amplitude, with the noise scaled
up until wakes appear. It takes the parameters of one corner from a model
bench's folder.

    false_wake.py PARAMETERS_FOLDER OUTPUT_FOLDER [DECISIONS [JOBS]]
"""

import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402

# latch decisions per hour
PER_HOUR = 3600.0 / model_bench.PERIOD_S
SHARES = [0.0, 0.5, 0.8, 0.9, 0.95]
SCALES = [1, 10, 30, 100]
DETECT_SHARES = [0.85, 0.95, 1.0, 1.05, 1.1, 1.25, 1.4]
BURST_DECISIONS = 58


def per_hour(wakes, decisions):
    """False wakes per hour of operation from a record of so many decisions."""
    if decisions <= 0:
        raise model_bench.ModelError("a record of no decisions")
    return wakes * PER_HOUR / decisions


def load(folder):
    """Law and each code's threshold amplitude from a model bench's parameter file."""
    path = Path(folder) / "model_parameters.json"
    if not path.is_file():
        raise model_bench.ModelError(f"{path}: no such file")
    try:
        data = json.loads(path.read_text())
        points = [tuple(float(value) for value in point) for point in data["law"]]
        shifts = {code: float(data["shifts"][code]) for code in model_bench.CODES}
    except (ValueError, KeyError, TypeError) as error:
        raise model_bench.ModelError(f"{path}: {error}") from None
    return points, {code: model_bench.threshold_amplitude(model_bench.shifted(points, shift))
                    for code, shift in shifts.items()}


def records(parameters, output, decisions=1000000, jobs=4):
    """Runs every record and returns the table lines."""
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    (output / "model_parameters.svh").write_text((Path(parameters) / "model_parameters.svh").read_text())
    _, thresholds = load(parameters)
    binary = model_bench.compile_model(output, "false_wake_tb")
    cases = []
    for code, threshold in thresholds.items():
        for scale in SCALES:
            for share in SHARES:
                cases.append((code, "rate", share * threshold, scale, decisions))
            for share in DETECT_SHARES:
                cases.append((code, "detect", share * threshold, scale, max(decisions // 10, 10 * BURST_DECISIONS)))

    def run(numbered):
        seed, case = numbered
        code, mode, amplitude, scale, count = case
        text = model_bench.run_model(binary, [f"+code={code}", f"+mode={mode}", f"+amplitude={amplitude:.6g}",
                                              f"+scale={scale}", f"+decisions={count}", f"+seed={seed}"], output)
        names = ["decisions", "wakes"] if mode == "rate" else ["bursts", "detected"]
        return case, model_bench.figures(text, names, "false_wake_tb")

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(run, enumerate(cases, start=1000)))
    lines = [f"threshold amplitude at code {code} {threshold:.4g} mV" for code, threshold in thresholds.items()]
    lines.append(f"{decisions} decisions a rate record")
    for (code, mode, amplitude, scale, count), found in results:
        if mode == "rate":
            lines.append(f"rate code {code} amplitude {amplitude:.4g} mV scale {scale}: {int(found['wakes'])} wakes in "
                         f"{int(found['decisions'])} decisions, {per_hour(found['wakes'], found['decisions']):.4g} per hour")
        else:
            share = found["detected"] / found["bursts"]
            lines.append(f"detect code {code} amplitude {amplitude:.4g} mV scale {scale}: {int(found['detected'])} of "
                         f"{int(found['bursts'])} bursts, probability {share:.4g}")
    return lines


def main(argv):
    if len(argv) < 2:
        raise model_bench.ModelError("usage: false_wake.py PARAMETERS_FOLDER OUTPUT_FOLDER [DECISIONS [JOBS]]")
    decisions = int(argv[2]) if len(argv) > 2 else 1000000
    jobs = int(argv[3]) if len(argv) > 3 else 4
    for line in records(argv[0], argv[1], decisions, jobs):
        print(line)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (model_bench.ModelError, OSError, ValueError) as error:
        print(f"Error: false_wake.py: {error}")
        sys.exit(1)
