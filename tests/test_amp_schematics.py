"""The amplifier schematics are the generator's output, and the divider is whole."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "xschem"))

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


def terminals(sheet):
    """Net on each terminal of each transistor, from the labels at the pin offsets."""
    labels = {}
    for x, y, net in re.findall(r"^C \{lab_pin\.sym\} (\S+) (\S+) .*lab=(\S+)\}", text(sheet), re.M):
        labels[(float(x), float(y))] = net
    found = {}
    for symbol, x, y, name in re.findall(r"^C \{sky130_fd_pr/(\w+)\.sym\} (\S+) (\S+) 0 0 \{name=(\S+) ", text(sheet), re.M):
        if symbol.startswith(("nfet", "pfet")):
            kind = "nfet" if symbol.startswith("nfet") else "pfet"
            found[name] = {terminal: labels.get((float(x) + dx, float(y) + dy))
                           for terminal, (dx, dy) in amp_schematics.PIN_OFFSETS[kind].items()}
    return found


def test_mirror_is_the_folding_sinks_on_cascode_a():
    devices = terminals(amp_schematics.amplifier())
    sinks = {name: pins for name, pins in devices.items() if name.startswith("MSINK")}
    assert len(sinks) == 20
    assert all(pins["G"] == "diode" for pins in sinks.values())
    assert devices["MCASNA"]["D"] == "diode" and devices["MCASNB"]["D"] == "out"
    assert devices["MCASPA"]["D"] == "diode" and devices["MCASPB"]["D"] == "out"


def test_top_sources_are_four_bias_units_a_side():
    devices = terminals(amp_schematics.amplifier())
    for side in ("sourcea", "sourceb"):
        units = [pins for name, pins in devices.items() if name.startswith("MTOP") and pins["D"] == side]
        assert len(units) == 4 and all(pins["G"] == "topgate" for pins in units)
    assert devices["MTOPDIODE"]["D"] == devices["MTOPDIODE"]["G"] == "topgate"


def test_drawn_core_has_no_capacitors():
    assert "capa.sym" not in text(amp_schematics.amplifier())
    assert "cap_mim" not in text(amp_schematics.amplifier())
