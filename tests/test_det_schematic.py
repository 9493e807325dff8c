"""The detector schematic is the generator's output, with its matched devices intact."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "xschem"))

import det_schematic  # noqa: E402


def devices(text):
    found = {}
    for name, fields in re.findall(r"^C \{sky130_fd_pr/\S+\.sym\} \S+ \S+ [0-3] [01] \{name=(\S+) (.*)\}$", text, re.M):
        found[name] = dict(re.findall(r"(\w+)=(\S+)", fields))
    return found


def test_committed_schematic_is_generated():
    assert (ROOT / "xschem" / "tw_det.sch").read_text() == det_schematic.build()


def test_sinks_are_ten_and_nine_equal_units():
    parts = devices(det_schematic.build())
    detector = [v for k, v in parts.items() if k.startswith("MKD")]
    replica = [v for k, v in parts.items() if k.startswith("MKR")]
    assert len(detector) == 10 and len(replica) == 9
    assert all(unit == detector[0] for unit in detector + replica)


def test_select_removes_one_unit_for_thr0_and_two_for_thr1():
    from collections import Counter
    text = det_schematic.build()
    gates = Counter()
    for name in [f"MKR{n}" for n in range(1, 10)]:
        match = re.search(rf"^C \{{sky130_fd_pr/nfet_01v8\.sym\}} (\S+) (\S+) 0 0 \{{name={name} ", text, re.M)
        x, y = int(match.group(1)), int(match.group(2))
        gate = re.search(rf"^N {x - 20} {y} {x - 20} \S+ \{{lab=(\w+)\}}$", text, re.M)
        gates[gate.group(1)] += 1
    assert gates == Counter({"vbn": 6, "select0": 1, "select1": 2})


def test_detector_and_replica_match():
    parts = devices(det_schematic.build())
    assert parts["MD"] == parts["MR"]
    detector = [v for k, v in parts.items() if k.startswith("CD")]
    replica = [v for k, v in parts.items() if k.startswith("CR")]
    assert len(detector) == len(replica) == 8
    assert all(unit == detector[0] for unit in detector + replica)
    assert sum(float(u["W"]) * float(u["L"]) for u in detector) == pytest.approx(75 * 75)
    assert float(parts["MD"]["W"]) / float(parts["MD"]["L"]) == pytest.approx(100, rel=0.05)


def test_devices_carry_junctions():
    for name, fields in devices(det_schematic.build()).items():
        if fields.get("model", "").startswith(("nfet", "pfet")):
            assert {"ad", "as", "pd", "ps"} <= fields.keys(), name


def test_garbled_sheet_finds_no_devices():
    assert devices("C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MD W=1") == {}


def test_level_sense_copies_the_level_stack():
    parts = devices(det_schematic.build())
    assert parts["MS"] == parts["MGL"]
    level = sorted(v["L"] for k, v in parts.items() if k.startswith("RGL"))
    sense = sorted(v["L"] for k, v in parts.items() if k.startswith("RS"))
    assert level == sense and len(level) == 8
