"""The amplifier schematics are the generator's output, and the divider is whole."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import amp_schematics  # noqa: E402


def text(sheet):
    return "\n".join(sheet.lines) + "\n"


def resistors(sheet):
    return re.findall(r"^C \{sky130_fd_pr/res_high_po\.sym\} (\S+) (\S+) .*\{name=(\S+) W=(\S+) L=(\S+) ", text(sheet), re.M)


def test_committed_schematics_are_generated():
    assert (ROOT / "xschem" / "tw_fb.sch").read_text() == text(amp_schematics.feedback())
    assert (ROOT / "xschem" / "tw_ota.sch").read_text() == text(amp_schematics.amplifier())


def test_divider_has_twenty_equal_units():
    units = resistors(amp_schematics.feedback())
    assert len(units) == 20
    assert len({(width, length) for _, _, _, width, length in units}) == 1


def test_divider_runs_from_out_to_vdr_through_fb():
    sheet = text(amp_schematics.feedback())
    labels = re.findall(r"^C \{lab_pin\.sym\} (\S+) (\S+) .*lab=(\S+)\}", sheet, re.M)
    at = {}
    for x, y, net in labels:
        at.setdefault((float(x), float(y)), []).append(net)
    # each unit's two ends, in drawing order
    ends = []
    for x, y, _, _, _ in resistors(amp_schematics.feedback()):
        top = at[(float(x), float(y) - 30)][0]
        bottom = at[(float(x), float(y) + 30)][0]
        ends.append((top, bottom))
    between = [pair for pair in ends if "vdr" not in pair]
    assert ("fb", "vdr") in ends
    # 19 units chain out to fb: every inner tap joins exactly two units
    nets = [net for pair in between for net in pair]
    assert nets.count("out") == 1 and nets.count("fb") == 1
    assert all(nets.count(f"tap{index}") == 2 for index in range(1, 19))


def test_a_garbled_sheet_finds_no_divider():
    class Garbled:
        lines = ["C {sky130_fd_pr/res_high_po.sym} x y 0 0 {name=R1}"]
    assert resistors(Garbled) == []
