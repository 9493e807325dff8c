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


def connections(sheet):
    """The net at a point: the one name that labels and pins give the wires joined there."""
    source = text(sheet)
    names = [((float(x), float(y)), net) for x, y, net in
             re.findall(r"^C \{(?:lab_pin|ipin|opin|iopin)\.sym\} (\S+) (\S+) .*lab=(\S+)\}", source, re.M)]
    wires = [tuple(map(float, found)) for found in re.findall(r"^N (\S+) (\S+) (\S+) (\S+) ", source, re.M)]
    group = list(range(len(wires)))

    def root(index):
        while group[index] != index:
            index = group[index]
        return index

    def touches(point, wire):
        x, y = point
        x1, y1, x2, y2 = wire
        inside = min(x1, x2) <= x <= max(x1, x2) and min(y1, y2) <= y <= max(y1, y2)
        return inside and (x2 - x1) * (y - y1) == (y2 - y1) * (x - x1)

    # a wire joins another where one of its ends lies on it
    for i, first in enumerate(wires):
        for j, second in enumerate(wires):
            if i != j and (touches(first[:2], second) or touches(first[2:], second)):
                group[root(i)] = root(j)
    labelled = {}
    for point, net in names:
        for index, wire in enumerate(wires):
            if touches(point, wire):
                labelled.setdefault(root(index), set()).add(net)

    def net(point):
        found = {net for at, net in names if at == point}
        for index, wire in enumerate(wires):
            if touches(point, wire):
                found |= labelled.get(root(index), set())
        return found.pop() if len(found) == 1 else None

    return net


def test_wires_carry_the_names_of_their_labels():
    for sheet in (amp_schematics.feedback(), amp_schematics.amplifier()):
        net = connections(sheet)
        for x1, y1, x2, y2, name in re.findall(r"^N (\S+) (\S+) (\S+) (\S+) \{lab=(\S+)\}", text(sheet), re.M):
            assert net((float(x1), float(y1))) == name and net((float(x2), float(y2))) == name


def test_committed_schematics_are_generated():
    assert (ROOT / "xschem" / "tw_fb.sch").read_text() == text(amp_schematics.feedback())
    assert (ROOT / "xschem" / "tw_ota.sch").read_text() == text(amp_schematics.amplifier())


def test_divider_has_twenty_equal_units():
    units = resistors(amp_schematics.feedback())
    assert len(units) == 20
    assert len({(width, length) for _, _, _, width, length in units}) == 1


def test_divider_runs_from_out_to_vdr_through_fb():
    sheet = amp_schematics.feedback()
    net = connections(sheet)
    # each unit's two ends, in drawing order
    ends = []
    for x, y, _, _, _ in resistors(sheet):
        top = net((float(x), float(y) - 30))
        bottom = net((float(x), float(y) + 30))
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
    """Net on each terminal of each transistor, through the wires and labels at the pin points."""
    net = connections(sheet)
    found = {}
    pattern = r"^C \{sky130_fd_pr/(\w+)\.sym\} (\S+) (\S+) ([0-3]) ([01]) \{name=(\S+) "
    for symbol, x, y, rotation, flip, name in re.findall(pattern, text(sheet), re.M):
        if symbol.startswith(("nfet", "pfet")):
            kind = "nfet" if symbol.startswith("nfet") else "pfet"
            found[name] = {}
            for terminal, (dx, dy) in amp_schematics.PIN_OFFSETS[kind].items():
                # xschem mirrors first, then turns clockwise a quarter at a time
                dx = -dx if flip == "1" else dx
                for _ in range(int(rotation)):
                    dx, dy = -dy, dx
                found[name][terminal] = net((float(x) + dx, float(y) + dy))
    return found


def test_terminals_follow_rotation_and_flip():
    class Turned:
        lines = ["C {sky130_fd_pr/nfet_01v8.sym} 0 0 2 1 {name=MX L=1 W=1}",
                 "C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=top}",
                 "C {lab_pin.sym} 20 30 0 0 {name=l2 lab=bottom}"]
    assert terminals(Turned)["MX"]["S"] == "top" and terminals(Turned)["MX"]["D"] == "bottom"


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
