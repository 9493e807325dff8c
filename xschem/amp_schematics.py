#!/usr/bin/env python3
"""Types out the amplifier leaf schematics xschem/tw_ota.sch and xschem/tw_fb.sch."""

import sys
from pathlib import Path

import schematic_sheet

PIN_OFFSETS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "cap": {"c0": (0, -30), "c1": (0, 30)},
}

SYMBOLS = {
    "nfet_01v8": ("sky130_fd_pr/nfet_01v8.sym", "nfet"),
    "pfet_01v8": ("sky130_fd_pr/pfet_01v8.sym", "pfet"),
    "pfet_01v8_lvt": ("sky130_fd_pr/pfet_01v8_lvt.sym", "pfet"),
    "nfet_01v8_lvt": ("sky130_fd_pr/nfet_01v8_lvt.sym", "nfet"),
}


def junctions(width, fingers):
    """Drain and source areas and perimeters of a fingered device, 0.29 um diffusions."""
    finger = width / fingers
    drains = (fingers + 1) // 2
    sources = (fingers + 2) // 2
    return {
        "ad": round(drains * finger * 0.29, 4),
        "as": round(sources * finger * 0.29, 4),
        "pd": round(2 * drains * (finger + 0.29), 4),
        "ps": round(2 * sources * (finger + 0.29), 4),
    }


def pin_point(kind, terminal, x, y, rotation=0, flip=0):
    """Where a terminal lands, xschem's order: mirror in x first, then quarter turns clockwise."""
    dx, dy = PIN_OFFSETS[kind][terminal]
    if flip:
        dx = -dx
    for _ in range(rotation):
        dx, dy = -dy, dx
    return x + dx, y + dy


class Sheet(schematic_sheet.Sheet):
    def pins(self, ports, places):
        # ports in subcircuit order, each at its own place or else in a list at the left
        spare = 0
        for index, (kind, net) in enumerate(ports):
            symbol = {"io": "iopin.sym", "in": "ipin.sym", "out": "opin.sym"}[kind]
            if net in places:
                x, y, flip = places[net]
            else:
                x, y, flip = -2600, spare * 40 - 800, 0
                spare += 1
            self.lines.append(f"C {{{symbol}}} {x} {y} 0 {flip} {{name=p{index + 1} lab={net}}}")

    def tag(self, point, net, right):
        # a label whose text reads away from the device
        self.label(point[0], point[1], net, 1 if right else 0)

    def mos(self, name, model, x, y, width, length, nets, fingers=1, reason=None, rotation=0, flip=0,
            labels="DGSB", note=None):
        """Places a transistor and labels the terminals named in labels; a body on its source is tied by a wire."""
        symbol, kind = SYMBOLS[model]
        area = junctions(width, fingers)
        self.lines.append(
            f"C {{{symbol}}} {x} {y} {rotation} {flip} {{name={name} L={length} W={width} nf={fingers} mult=1 "
            f"ad={area['ad']} pd={area['pd']} as={area['as']} ps={area['ps']} "
            f"nrd=0 nrs=0 sa=0 sb=0 sd=0 model={model} spiceprefix=X}}"
        )
        points = {terminal: pin_point(kind, terminal, x, y, rotation, flip) for terminal in "DGSB"}
        net = dict(zip("DGSB", nets))
        if net["B"] == net["S"] and "B" not in labels:
            self.wire(net["B"], points["B"], points["S"])
        for terminal in labels:
            point = points[terminal]
            self.tag(point, net[terminal], point[0] > x or (point[0] == x and terminal != "G"))
        if reason:
            tx, ty = note if note else (x - 20, y + 50)
            self.text(tx, ty, reason, 0.15)
        return points

    def resistor(self, name, x, y, width, length, plus, minus, body, reason=None, flip=0, labels="PMB",
                 note=None):
        self.lines.append(
            f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 {flip} {{name={name} W={width} L={length} "
            f"model=res_high_po spiceprefix=X mult=1}}"
        )
        points = {terminal: pin_point("res", terminal, x, y, 0, flip) for terminal in "PMB"}
        for terminal, net in (("P", plus), ("M", minus), ("B", body)):
            if terminal in labels:
                self.tag(points[terminal], net, points[terminal][0] > x)
        if reason:
            tx, ty = note if note else (x - 20, y + 50)
            self.text(tx, ty, reason, 0.15)
        return points

    def mim(self, name, x, y, width, length, top, bottom, reason=None, labels="", note=None):
        self.lines.append(
            f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 "
            f"W={width} L={length} MF=1 spiceprefix=X}}"
        )
        points = {terminal: pin_point("cap", terminal, x, y) for terminal in ("c0", "c1")}
        for terminal, net in (("c0", top), ("c1", bottom)):
            if terminal in labels:
                self.tag(points[terminal], net, False)
        if reason:
            tx, ty = note if note else (x - 20, y + 50)
            self.text(tx, ty, reason, 0.15)
        return points


def feedback():
    sheet = Sheet()
    # xschem fits the figure to devices and wires only, so the texts sit inside the drawing
    sheet.text(0, -60, "tw_fb: gain-of-20 feedback divider, generated by xschem/amp_schematics.py", 0.3)
    sheet.text(0, -10, "20 equal units, 19 from out to fb and one from fb to vdr. The vdr unit sits in the\n"
               "middle of the row so that the units share one centroid. The lead capacitor across the\n"
               "upper string cancels the pole of the string with the 11.3 pF from fb to vdr.")
    pitch, column = 80, 1520
    body, lead_x, right = column - 60, column + 700, column + 850
    row = 20 * pitch + 200
    fb_y, vdr_y = 18 * pitch + 40, 19 * pitch + 40
    sheet.pins([("io", "out"), ("io", "fb"), ("io", "vdr"), ("io", "vss")],
               {"out": (right, -60, 0), "fb": (right, fb_y, 0), "vdr": (right, vdr_y, 0),
                "vss": (-100, row + 30, 1)})
    # drawn as the chain it is; the layout row order is kept in the device order
    order = list(range(1, 10)) + [0] + list(range(10, 20))
    chain = ["out"] + [f"tap{i}" for i in range(1, 19)] + ["fb"]
    for position, unit in enumerate(order):
        if unit == 0:
            plus, minus, step = "fb", "vdr", 19
        else:
            plus, minus, step = chain[unit - 1], chain[unit], unit - 1
        y = step * pitch
        reason = ("500 kOhm unit, 10 MOhm in all, so that gm R_div\n"
                  "gives a loop gain near 15 at every corner") if position == 0 else None
        ends = sheet.resistor(f"R{position + 1}", column, y, 0.35, 500, plus, minus, "vss", reason, labels="",
                              note=(column + 200, 30))
        sheet.wire("vss", ends["B"], (body, y))
        if unit == 0:
            sheet.wire("vdr", ends["M"], (column, vdr_y), (right, vdr_y))
        else:
            sheet.wire(minus, ends["M"], (column, y + 40), (column, y + 50))
            if minus != "fb":
                sheet.label(column, y + 40, minus, 1)
    sheet.wire("out", (column, -30), (column, -60), (right, -60))
    sheet.wire("fb", (column, fb_y), (right, fb_y))
    sheet.wire("vss", (body, 0), (body, row + 30))

    lead = sheet.mim("CLEAD", lead_x, 9 * pitch, 17.5, 17.5, "out", "fb",
                     "0.6 pF against 11.3 pF / 19, sized with the string's 1.3 pF to the substrate;\n"
                     "the feedback factor stays within 6 percent of its DC value to 100 kHz",
                     note=(column + 200, 9 * pitch - 20))
    sheet.wire("out", (lead_x, -60), lead["c0"])
    sheet.wire("fb", lead["c1"], (lead_x, fb_y))

    sheet.text(0, row - 90, "wire loads")
    for index in range(1, 19):
        sheet.wire_load(f"CW{index}", (index - 1) * 120, row, f"tap{index}", "2f")
    sheet.wire_load("CW19", 18 * 120, row, "fb", "3f")
    sheet.wire_load("CW20", 19 * 120, row, "out", "5f")
    sheet.wire("vss", (-100, row + 30), *[(index * 120, row + 30) for index in range(20)])
    return sheet


def unit_row(sheet, devices, gate_bus, drain_bus, gate, drain):
    """Bias units in a row: gates down to one shared wire, drains down past it to a bus."""
    gates = [points["G"] for points in devices]
    drains = [points["D"] for points in devices]
    for x, y in gates:
        sheet.wire(gate, (x, y), (x, gate_bus))
    for x, y in drains:
        sheet.wire(drain, (x, y), (x, drain_bus))
    return gates, drains


def amplifier():
    sheet = Sheet()
    # xschem fits the figure to devices and wires only, so the texts sit inside the drawing
    sheet.text(-2600, -1000, "tw_ota: chopped folded-cascode OTA, generated by xschem/amp_schematics.py", 0.3)
    sheet.text(-2600, -950, "Three choppers on c1 and c2: input (NMOS), demodulator at the folding nodes ahead of\n"
               "the unswitched NMOS cascodes, and a PMOS chopper that exchanges the two top current sources\n"
               "ahead of the unswitched PMOS cascodes. The mirror is the folding sinks, whose gates sit on\n"
               "the drain of cascode a (diode), so the demodulator exchanges the mirror halves too. In\n"
               "phase c1 inp drives side a and side a is the diode, so out is the drain of cascode b.")

    # rails and columns: side a at XA, side b mirrored at XB about AXIS
    rail, top, gate_bus, drain_bus = -830, -800, -745, -720
    ground = 300
    side_a, side_b, axis = -50, 1150, 550
    pair_y, pair_a, pair_b = -400, -1250, -950
    sheet.pins([("io", "vdd"), ("io", "vss"), ("in", "pd"), ("in", "pdb"), ("in", "vbn"), ("in", "vbp"),
                ("in", "vbnc"), ("in", "vbpc"), ("in", "c1"), ("in", "c1b"), ("in", "c2"), ("in", "c2b"),
                ("in", "inp"), ("in", "inn"), ("out", "out")],
               {"vdd": (-1800, rail, 1), "vss": (-700, ground, 1), "vbn": (450, -660, 0),
                "vbp": (-1760, gate_bus, 0), "vbnc": (-200, -290, 0), "vbpc": (-200, -440, 0),
                "inp": (-2150, -620, 0), "inn": (-2150, -570, 0), "out": (1750, -365, 0)})
    supply = []

    sheet.text(-1700, -700, "tail and input pair; bias units are repeated as separate devices, because\n"
               "the kit's binned models do not scale a fingered device with its unit")
    tails = []
    for index in range(12):
        reason = "12 units of the vbp diode, 3 uA" if index == 0 else None
        x = index * 100 - 1650
        tails.append(sheet.mos(f"MTAIL{index + 1}", "pfet_01v8", x, top, 4, 4, ["tail", "vbp", "vdd", "vdd"], 1,
                               reason, labels="", note=(-1700, -880)))
        supply.append(tails[-1]["S"])
    gates, drains = unit_row(sheet, tails, gate_bus, drain_bus, "vbp", "tail")
    sheet.wire("vbp", (-1760, gate_bus), (gates[-1][0], gate_bus))
    sheet.wire("tail", (drains[0][0], drain_bus), (drains[-1][0], drain_bus))
    mina = sheet.mos("MINA", "pfet_01v8_lvt", pair_a, pair_y, 160, 1.5, ["folda", "gatea", "tail", "tail"], 16,
                     "lvt for tail headroom at 1.5 V; W/L 107 for weak inversion;\n"
                     "L 1.5 because its drain conductance turns cascode mismatch into offset",
                     labels="", note=(-1700, -370))
    minb = sheet.mos("MINB", "pfet_01v8_lvt", pair_b, pair_y, 160, 1.5, ["foldb", "gateb", "tail", "tail"], 16,
                     "matched to MINA", flip=1, labels="", note=(-1010, -340))
    joint = (pair_a + pair_b) // 2
    sheet.wire("tail", (joint, drain_bus), (joint, -480))
    sheet.wire("tail", mina["S"], (mina["S"][0], -480), (minb["S"][0], -480), minb["S"])

    sheet.text(-1150, 150, "folding sinks and mirror: 10 units a side, each side degenerated by two parallel\n"
               "75 kOhm units (gm R about 2, which cuts the sinks' noise). lvt so that the diode node,\n"
               "a gate-source voltage plus the PTAT degeneration drop, sits near 0.59 V at every corner,\n"
               "where the detector puts vdm and vdr, so the two cascodes see equal drain voltages.")
    sink_y, sink_drains, sink_gates, sink_sources = 60, 0, 110, 130
    for side, net, source, flip in (("A", "folda", "sinksourcea", 0), ("B", "foldb", "sinksourceb", 1)):
        units = []
        for index in range(10):
            reason = "unit W 2 L 4, 250 nA" if index == 0 else None
            x = index * 100 - 500 if side == "A" else 1600 - index * 100
            units.append(sheet.mos(f"MSINK{side}{index + 1}", "nfet_01v8_lvt", x, sink_y, 2, 4,
                                   [net, "diode", source, "vss"], 1, reason, flip=flip, labels="B",
                                   note=(-520 if side == "A" else 1580, 230)))
        gates, drains = unit_row(sheet, units, sink_gates, sink_drains, "diode", net)
        sources = [points["S"] for points in units]
        for x, y in sources:
            sheet.wire(source, (x, y), (x, sink_sources))
        ends = sorted(x for x, _ in sources)
        sheet.wire(source, (ends[0], sink_sources), (ends[-1], sink_sources))
        for index in range(2):
            reason = "two units in parallel, 38 kOhm" if index == 0 else None
            x = -80 + index * 100 if side == "A" else 1180 - index * 100
            unit = sheet.resistor(f"RSINK{side}{index + 1}", x, 220, 0.35, 75, source, "vss", "vss", reason,
                                  flip=flip, labels="", note=(-250 if side == "A" else 1250, 270))
            sheet.wire(source, (x, sink_sources), unit["P"])
            sheet.wire("vss", unit["M"], (x, ground))
            sheet.wire("vss", unit["B"], (unit["B"][0], ground))
        if side == "A":
            sheet.wire("folda", mina["D"], (mina["D"][0], sink_drains), (max(x for x, _ in drains), sink_drains))
        else:
            sheet.wire("foldb", (min(x for x, _ in drains), sink_drains), (max(x for x, _ in drains), sink_drains))
    sheet.wire("diode", (-600, sink_gates), (1620, sink_gates))

    sheet.text(-400, -340, "NMOS cascodes, 1 uA")
    casna = sheet.mos("MCASNA", "nfet_01v8", side_a, -290, 32, 4, ["diode", "vbnc", "casna", "vss"], 1,
                      "W/L 8 as vbnc assumes, large area because cascode mismatch is not chopped", labels="B",
                      note=(40, -280))
    casnb = sheet.mos("MCASNB", "nfet_01v8", side_b, -290, 32, 4, ["out", "vbnc", "casnb", "vss"], 1,
                      "matched to MCASNA", flip=1, labels="GB", note=(1000, -280))
    sheet.wire("vbnc", (-200, -290), casna["G"])

    sheet.text(-400, -1000, "top current sources and PMOS cascodes. The sources hang on a local diode, not on\n"
               "vbp, because their drains fall by 0.3 V as the cascodes turn on after power-down and\n"
               "that step, coupled into vbp, held the bias outside 10 percent for 8 us.")
    reference = sheet.mos("MTOPREF", "nfet_01v8", axis, -660, 2, 4, ["topgate", "vbn", "vss", "vss"], 1,
                          "one vbn unit", labels="S", note=(axis + 80, -690))
    diode = sheet.mos("MTOPDIODE", "pfet_01v8", axis, top, 4, 4, ["topgate", "topgate", "vdd", "vdd"], 1,
                      "one vbp-sized unit", labels="", note=(axis + 40, -900))
    sheet.wire("vbn", (450, -660), reference["G"])
    sheet.wire("topgate", diode["G"], (diode["G"][0], gate_bus))
    sheet.wire("topgate", diode["D"], (diode["D"][0], gate_bus), reference["D"])
    sources = {}
    for side, net, flip in (("A", "sourcea", 0), ("B", "sourceb", 1)):
        units = []
        for index in range(4):
            reason = "four units, 1 uA" if index == 0 else None
            x = index * 100 - 200 if side == "A" else 1300 - index * 100
            units.append(sheet.mos(f"MTOP{side}{index + 1}", "pfet_01v8", x, top, 4, 4,
                                   [net, "topgate", "vdd", "vdd"], 1, reason, flip=flip, labels="",
                                   note=(-220 if side == "A" else 1180, -900)))
            supply.append(units[-1]["S"])
        gates, drains = unit_row(sheet, units, gate_bus, drain_bus, "topgate", net)
        sources[side] = sorted(x for x, _ in drains)
    sheet.wire("topgate", (-220, gate_bus), (1320, gate_bus))
    supply.append(diode["S"])
    caspa = sheet.mos("MCASPA", "pfet_01v8", side_a, -440, 16, 2, ["diode", "vbpc", "caspa", "vdd"], 1,
                      "W/L 8 as vbpc assumes; area for its mismatch, which is not chopped", labels="B",
                      note=(40, -430))
    caspb = sheet.mos("MCASPB", "pfet_01v8", side_b, -440, 16, 2, ["out", "vbpc", "caspb", "vdd"], 1,
                      "matched to MCASPA", flip=1, labels="GB", note=(1000, -430))
    sheet.wire("vbpc", (-200, -440), caspa["G"])
    sheet.wire("diode", caspa["D"], casna["D"])
    sheet.wire("out", caspb["D"], casnb["D"])
    sheet.wire("diode", (caspa["D"][0], -365), (-600, -365), (-600, sink_gates))

    sheet.text(-2150, -700, "input chopper, lvt because the inputs sit near 0.6 V; switches at twice\n"
               "minimum width so that a half-size dummy on each side is a minimum device")
    switches = [("MSW1", "inp", "gatea", "c1", "c1b"), ("MSW2", "inn", "gateb", "c1", "c1b"),
                ("MSW3", "inp", "gateb", "c2", "c2b"), ("MSW4", "inn", "gatea", "c2", "c2b")]
    columns = {"MSW1": -2000, "MSW4": -1850, "MSW3": -1700, "MSW2": -1550}
    buses = {"inp": -620, "inn": -570, "gatea": pair_y, "gateb": -440}
    dummy = 0
    for name, left, right, phase, inverse in switches:
        reason = "W 0.84 L 0.15, 2x minimum" if name == "MSW1" else None
        switch = sheet.mos(name, "nfet_01v8_lvt", columns[name], -500, 0.84, 0.15, [left, phase, right, "vss"], 1,
                           reason, labels="GB", note=(-2150, -340))
        sheet.wire(left, switch["D"], (switch["D"][0], buses[left]))
        sheet.wire(right, switch["S"], (switch["S"][0], buses[right]))
        for side, net in (("L", left), ("R", right)):
            reason = "half-size dummy, D and S shorted" if name == "MSW1" and side == "L" else None
            # dummies in two rows below the switches, input side above output side
            sheet.mos(f"{name}D{side}", "nfet_01v8_lvt", -2100 + dummy * 180, -230 if side == "L" else -80,
                      0.42, 0.15, [net, inverse, net, "vss"], 1, reason, note=(-2150, 10))
        dummy += 1
    sheet.wire("inp", (-2150, -620), (-1680, -620))
    sheet.wire("inn", (-2150, -570), (-1530, -570))
    sheet.wire("gatea", (-1980, pair_y), mina["G"])
    sheet.wire("gateb", (-1680, -440), (-1450, -440), (-1450, -560), (-880, -560), (-880, pair_y), minb["G"])

    sheet.text(1260, -170, "demodulating chopper at the folding nodes, make before break: each switch's gate is the\n"
               "other phase's complement, so it also conducts in both dead times. A folding node left\n"
               "open there fell 77 mV and dragged the diode node 26 mV, and the unequal recovery of the\n"
               "two sides gave -11 to -14 uV/MHz of residual offset against chopping frequency.")
    demodulator = [("MDM1", "folda", "casna", "c2b"), ("MDM2", "foldb", "casnb", "c2b"),
                   ("MDM3", "folda", "casnb", "c1b"), ("MDM4", "foldb", "casna", "c1b")]
    columns = {"MDM1": (side_a, 1), "MDM3": (200, 1), "MDM4": (900, 0), "MDM2": (side_b, 0)}
    upper = {"casna": -210, "casnb": -190}
    for index, (name, left, right, phase) in enumerate(demodulator):
        reason = "1 uA branch, small drop; on c2b, so on in c1 and both dead times" if index == 0 else None
        x, flip = columns[name]
        # upside down, so the cascode side is on top
        switch = sheet.mos(name, "nfet_01v8", x, -130, 1, 0.15, [left, phase, right, "vss"], 1, reason,
                           rotation=2, flip=flip, labels="GB", note=(-560, -110))
        sheet.wire(right, switch["S"], (switch["S"][0], upper[right]))
        sheet.wire(left, switch["D"], (switch["D"][0], -70))
    sheet.wire("casna", casna["S"], (casna["S"][0], upper["casna"]), (880, upper["casna"]))
    sheet.wire("casnb", casnb["S"], (casnb["S"][0], upper["casnb"]), (220, upper["casnb"]))
    sheet.wire("folda", (-30, -70), (220, -70))
    sheet.wire("folda", (-30, -70), (-30, sink_drains))
    sheet.wire("foldb", (880, -70), (1130, -70))
    sheet.wire("foldb", (1130, -70), (1130, sink_drains))
    sheet.wire("foldb", minb["D"], (minb["D"][0], -35), (1130, -35))

    sheet.text(250, -700, "top source chopper, PMOS near vdd")
    mirror = [("MMC1", "sourcea", "caspa", "c1b"), ("MMC2", "sourceb", "caspb", "c1b"),
              ("MMC3", "sourcea", "caspb", "c2b"), ("MMC4", "sourceb", "caspa", "c2b")]
    columns = {"MMC1": (side_a, 0), "MMC3": (200, 0), "MMC4": (900, 1), "MMC2": (side_b, 1)}
    lower = {"caspa": -530, "caspb": -510}
    for index, (name, left, right, phase) in enumerate(mirror):
        reason = "1 uA branch, small drop" if index == 0 else None
        x, flip = columns[name]
        switch = sheet.mos(name, "pfet_01v8", x, -600, 2, 0.15, [right, phase, left, "vdd"], 1, reason, flip=flip,
                           labels="GB", note=(240, -560))
        sheet.wire(left, switch["S"], (switch["S"][0], drain_bus))
        sheet.wire(right, switch["D"], (switch["D"][0], lower[right]))
    sheet.wire("sourcea", (sources["A"][0], drain_bus), (220, drain_bus))
    sheet.wire("sourceb", (880, drain_bus), (sources["B"][-1], drain_bus))
    sheet.wire("caspa", (-30, lower["caspa"]), (880, lower["caspa"]))
    sheet.wire("caspa", (-30, lower["caspa"]), caspa["S"])
    sheet.wire("caspb", (220, lower["caspb"]), (1130, lower["caspb"]))
    sheet.wire("caspb", (1130, lower["caspb"]), caspb["S"])

    sheet.text(1400, -250, "power-down: out and the mirror's gates to vss, top sources off")
    pull = sheet.mos("MPDOUT", "nfet_01v8", 1500, -300, 0.42, 0.15, ["out", "pd", "vss", "vss"], 1, "minimum",
                     labels="GS", note=(1560, -300))
    sheet.wire("out", caspb["D"][0:1] + (-365,), (1750, -365))
    sheet.wire("out", (pull["D"][0], -365), pull["D"])
    clamp = sheet.mos("MPDSINK", "nfet_01v8", -620, 190, 0.42, 0.15, ["diode", "pd", "vss", "vss"], 1, "minimum",
                      labels="G", note=(-560, 200))
    sheet.wire("diode", (-600, sink_gates), clamp["D"])
    sheet.wire("vss", clamp["S"], (clamp["S"][0], ground))
    off = sheet.mos("MPDTOP", "pfet_01v8", 350, top, 0.42, 0.15, ["topgate", "pdb", "vdd", "vdd"], 1, "minimum",
                    labels="G", note=(390, -900))
    sheet.wire("topgate", off["D"], (off["D"][0], gate_bus))
    supply.append(off["S"])

    # names on the inner nets
    for net, x, y, right in (("tail", -530, drain_bus, 1), ("topgate", 1320, gate_bus, 1),
                             ("sourcea", 220, drain_bus, 1), ("sourceb", 880, drain_bus, 0),
                             ("caspa", 880, lower["caspa"], 1), ("caspb", 220, lower["caspb"], 0),
                             ("casna", 880, upper["casna"], 1), ("casnb", 220, upper["casnb"], 0),
                             ("folda", 220, -70, 1), ("foldb", 880, -70, 0), ("diode", -600, -365, 0),
                             ("sinksourcea", -480, sink_sources, 0), ("sinksourceb", 1580, sink_sources, 1),
                             ("gatea", -1980, pair_y, 0), ("gateb", -880, -560, 1)):
        sheet.label(x, y, net, right)

    # rails through the source pins, one segment from pin to pin
    sheet.wire("vdd", (-1800, rail), *sorted(supply))
    sheet.wire("vss", (-700, ground), (1620, ground))
    return sheet


def main(folder):
    feedback().write(Path(folder) / "tw_fb.sch")
    amplifier().write(Path(folder) / "tw_ota.sch")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent)
