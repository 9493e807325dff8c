#!/usr/bin/env python3
"""Types out xschem/tw_det.sch, the envelope detector, its replica and the rfb generator."""

import sys
from pathlib import Path

import schematic_sheet

PINS = [
    ("iopin", "vdd"), ("iopin", "vss"), ("ipin", "pd"), ("ipin", "pdb"),
    ("ipin", "vbn"), ("ipin", "vbp"), ("iopin", "rfin"), ("iopin", "rfb"),
    ("opin", "vdm"), ("opin", "vdr"), ("ipin", "thr1"), ("ipin", "thr0"),
]

# terminal offsets of the kit symbols
OFFSETS = {
    "nfet": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pfet": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
    "res": {"p": (0, -30), "m": (0, 30), "b": (-20, 0)},
    "mim": {"c0": (0, -30), "c1": (0, 30)},
    "capa": {"p": (0, -30), "m": (0, 30)},
}

SYMBOLS = {
    "nfet_01v8": ("sky130_fd_pr/nfet_01v8.sym", "nfet"),
    "nfet_01v8_lvt": ("sky130_fd_pr/nfet_01v8_lvt.sym", "nfet"),
    "pfet_01v8": ("sky130_fd_pr/pfet_01v8.sym", "pfet"),
}


def terminals(kind, x, y, rot=0, flip=0):
    """Pin points of a placed symbol, for rotation 0 or 2."""
    points = {}
    for terminal, (dx, dy) in OFFSETS[kind].items():
        if flip:
            dx = -dx
        if rot == 2:
            dx, dy = -dx, -dy
        points[terminal] = (x + dx, y + dy)
    return points


class Sheet(schematic_sheet.Sheet):
    def wire(self, net, *points):
        # a polyline, one N line a segment
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    def tag(self, point, net, right):
        # a label whose text reads away from the device
        self.label(point[0], point[1], net, 1 if right else 0)

    def mos(self, x, y, name, model, w, l, nf, d, g, s, b, flip=0, labels="", rot=0, tie=True):
        # body tied to the source by a wire where they share a net, else labelled
        symbol, kind = SYMBOLS[model]
        finger = w / nf
        ad = int((nf + 1) / 2) * finger * 0.29
        as_ = int((nf + 2) / 2) * finger * 0.29
        pd = 2 * int((nf + 1) / 2) * (finger + 0.29)
        ps = 2 * int((nf + 2) / 2) * (finger + 0.29)
        self.lines.append(
            f"C {{{symbol}}} {x} {y} {rot} {flip} {{name={name} L={l:g} W={w:g} nf={nf} mult=1 "
            f"ad={ad:.4g} pd={pd:.4g} as={as_:.4g} ps={ps:.4g} nrd=0 nrs=0 sa=0 sb=0 sd=0 "
            f"model={model} spiceprefix=X}}")
        points = terminals(kind, x, y, rot, flip)
        mirrored = bool(flip) != (rot == 2)
        if b == s and tie:
            self.wire(b, points["b"], points["s"])
        elif b != s and "b" not in labels:
            labels += "b"
        for terminal, net in (("d", d), ("g", g), ("s", s), ("b", b)):
            if terminal in labels:
                self.tag(points[terminal], net, (terminal == "g") == mirrored)
        return points

    def resistor(self, x, y, name, length, plus, minus, rot=0):
        self.lines.append(
            f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} {rot} 0 {{name={name} W=0.35 L={length:g} "
            f"model=res_high_po spiceprefix=X mult=1}}")
        points = terminals("res", x, y, rot)
        self.tag(points["b"], "vss", rot == 2)
        return points

    def string(self, x, y, prefix, top, bottom, units, pitch=240):
        """A meander of equal resistors from top, at (x, y - 30), to bottom."""
        nets = [top] + [f"{top}{n}" for n in range(1, units)] + [bottom]
        previous = None
        for n in range(units):
            points = self.resistor(x + pitch * n, y, f"{prefix}{n + 1}", 75, nets[n], nets[n + 1], 2 * (n % 2))
            if previous:
                self.wire(nets[n], previous, points["p"])
                middle = ((previous[0] + points["p"][0]) // 2, previous[1])
                self.wire(nets[n], middle, (middle[0], middle[1] + (20 if n % 2 else -20)))
                self.lines.append(f"C {{lab_pin.sym}} {middle[0]} {middle[1] + (20 if n % 2 else -20)} "
                                  f"{3 if n % 2 else 1} 0 {{name=l{self.labels + 1} lab={nets[n]}}}")
                self.labels += 1
            previous = points["m"]
        return previous

    def mim(self, x, y, name, w, l):
        self.lines.append(
            f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 "
            f"W={w:g} L={l:g} MF=1 spiceprefix=X}}")
        return terminals("mim", x, y)

    def row(self, devices, drain, gate, bus, rail, below=50, undrained=0):
        """Units in a row: drains up to a bus, gates on a shared wire below, sources down to a rail."""
        gates = []
        for n, points in enumerate(devices):
            if n >= undrained:
                self.wire(drain, points["d"], (points["d"][0], bus))
            self.wire("vss", points["s"], (points["s"][0], rail))
            self.wire(gate, points["g"], (points["g"][0], points["g"][1] + below))
            gates.append(points["g"][0])
        y = devices[0]["g"][1] + below
        self.wire(gate, (min(gates), y), (max(gates), y))
        return min(gates), y


def build():
    sheet = Sheet()
    sheet.text(-600, -820, "tw_det: weak-inversion envelope detector, replica and rfb generator", 0.4)
    sheet.text(-600, -760, "Generated by xschem/det_schematic.py; edit the script, not this file.", 0.2)
    # ports: rfin, rfb and the outputs sit on their wires, the rest in a list
    places = {"vdd": (-560, -640), "vss": (-560, -600), "pd": (-560, -560), "pdb": (-560, -520),
              "vbn": (-560, -480), "vbp": (-560, -440), "rfin": (-520, -120), "rfb": (3960, -200),
              "vdm": (2380, 350), "vdr": (2380, 0), "thr1": (2420, 800), "thr0": (2420, 760)}
    for n, (kind, net) in enumerate(PINS):
        x, y = places[net]
        flip = 1 if net == "rfin" else 0
        sheet.lines.append(f"C {{{kind}.sym}} {x} {y} 0 {flip} {{name=p{n + 1} lab={net}}}")

    # devices, in the order the mismatch draws expect
    follower = ("nfet_01v8_lvt", 210, 2.1, 10)
    md = sheet.mos(0, -120, "MD", *follower, "drain_md", "rfin", "vdm", "vss", 0)
    mr = sheet.mos(400, -120, "MR", *follower, "drain_mr", "rfb", "vdr", "vss", 1)
    switch = ("pfet_01v8", 1, 0.15, 1)
    msd = sheet.mos(0, -300, "MSD", *switch, "drain_md", "pd", "vdd", "vdd", 0, "g")
    msr = sheet.mos(400, -300, "MSR", *switch, "drain_mr", "pd", "vdd", "vdd", 1, "g")
    sink = ("nfet_01v8", 1.2, 7.33, 1)
    mkd = [sheet.mos(600 + 120 * n, 450, f"MKD{n + 1}", *sink, "vdm", "vbn", "vss", "vss") for n in range(10)]
    gates = ["vbn"] * 6 + ["select0", "select1", "select1"]
    mkr = [sheet.mos(600 + 120 * n, 100, f"MKR{n + 1}", *sink, "vdr", gate, "vss", "vss")
           for n, gate in enumerate(gates)]
    # CD and CR as eight equal units each, the kit generator's largest MIM side being 30 um
    cds = [sheet.mim(1760 + 70 * n, 450, f"CD{n + 1}", 25, 28.125) for n in range(8)]
    crs = [sheet.mim(1760 + 70 * n, 100, f"CR{n + 1}", 25, 28.125) for n in range(8)]
    pull = ("nfet_01v8", 0.42, 0.15, 1)
    mpd = sheet.mos(2320, 450, "MPD", *pull, "vdm", "pd", "vss", "vss", 0, "g")
    mpr = sheet.mos(2320, 100, "MPR", *pull, "vdr", "pd", "vss", "vss", 0, "g")
    mzd = sheet.mos(0, 750, "MZD", *pull, "drain_md", "pd", "vss", "vss", 0, "dg")
    mzr = sheet.mos(400, 750, "MZR", *pull, "drain_mr", "pd", "vss", "vss", 1, "dg")
    mpb = sheet.mos(3800, -100, "MPB", "nfet_01v8", 1, 0.15, 1, "rfb", "pd", "vss", "vss", 0, "g")
    mgf = sheet.mos(1900, 1250, "MGF", "nfet_01v8_lvt", 30, 2.1, 2, "rfb", "rfb", "level", "vss")
    mgl = sheet.mos(1900, 1400, "MGL", "nfet_01v8_lvt", 2, 4, 1, "level", "level", "levelsource", "vss")
    sheet.wire("levelsource", mgl["s"], (1920, 1460))
    sheet.label(1920, 1460, "levelsource", 0)
    rgl_end = sheet.string(1920, 1490, "RGL", "levelsource", "vss", 8)
    mcb = [sheet.mos(2400 + 160 * n, -100, f"MCB{n + 1}", "nfet_01v8", 20, 12, 2, "vss", "rfb", "vss", "vss", 0, "", tie=False)
           for n in range(9)]
    ms = sheet.mos(0, 1300, "MS", "nfet_01v8_lvt", 2, 4, 1, "error", "level", "sensesource", "vss", 0, "g")
    sheet.wire("sensesource", ms["s"], (20, 1470))
    sheet.label(20, 1470, "sensesource", 0)
    rs_end = sheet.string(20, 1500, "RS", "sensesource", "vss", 8)
    mt = sheet.mos(0, 1050, "MT", "pfet_01v8", 1.6, 4, 1, "error", "vbp", "vdd", "vdd", 0, "g")
    med = sheet.mos(300, 1250, "MED", "nfet_01v8", 0.42, 1, 1, "error", "error", "vss", "vss", 1)
    mem = [sheet.mos(500 + 200 * n, 1250, f"MEM{n + 1}", "nfet_01v8", 0.42, 1, 1, "charge_gate", "error", "vss", "vss")
           for n in range(4)]
    mcd = sheet.mos(1700, 1050, "MCD", "pfet_01v8", 2, 1, 1, "charge_gate", "charge_gate", "vdd", "vdd", 1)
    mc = sheet.mos(1900, 1050, "MC", "pfet_01v8", 10, 1, 5, "rfb", "charge_gate", "vdd", "vdd")
    mcp = sheet.mos(1500, 1050, "MCP", "pfet_01v8", 0.42, 0.15, 1, "charge_gate", "pdb", "vdd", "vdd", 0, "g")
    clamp = ("nfet_01v8", 20, 0.5, 4)
    mcld = sheet.mos(-300, 20, "MCLD", *clamp, "rfb", "rfb", "rfin", "vss", 0, "", rot=2)
    mclu = sheet.mos(-100, 20, "MCLU", *clamp, "rfin", "rfin", "rfb", "vss")

    # detector and replica, a mirrored pair under the vdd rail
    sheet.text(-100, -560, "detector MD and replica MR", 0.2)
    sheet.wire("vdd", (-60, -400), (460, -400))
    sheet.label(-60, -400, "vdd", 0)
    sheet.text(480, -370, "drain switches, open in pd", 0.2)
    sheet.text(480, -240, "MD and MR: W/L 100, WL 441 um2,\nIC near 0.02 at 1 uA", 0.2)
    for top, follower, net in ((msd, md, "drain_md"), (msr, mr, "drain_mr")):
        sheet.wire("vdd", top["s"], (top["s"][0], -400))
        sheet.wire(net, top["d"], (top["d"][0], -210), follower["d"])
        side = -60 if follower is md else 60
        sheet.wire(net, (top["d"][0], -210), (top["d"][0] + side, -210))
        sheet.tag((top["d"][0] + side, -210), net, side > 0)
    sheet.wire("rfin", (-520, -120), (-320, -120), (-80, -120), md["g"])
    sheet.wire("rfb", mr["g"], (520, -120))
    sheet.label(520, -120, "rfb", 1)

    # field clamp on the input
    sheet.text(-560, 170, "field clamp from rfin to rfb, off below 0.3 V", 0.2)
    sheet.text(-560, 210, "0.2 nA at 0.3 V, 0.3 mA at 0.85 V at fast,\nMCLU mirrors MCLD so the clamp pulls both ways", 0.2)
    sheet.wire("rfin", (-320, -120), mcld["s"])
    sheet.wire("rfin", (-80, -120), mclu["d"])
    sheet.wire("rfin", mclu["d"], (-140, -10), (-140, 20), mclu["g"])
    sheet.wire("rfb", mcld["d"], (-320, 110), (-80, 110), mclu["s"])
    sheet.wire("rfb", mcld["g"], (-260, 20), (-260, 110))
    sheet.label(-200, 110, "rfb", 1)

    # outputs: sinks, capacitor and pull hang off vdr and vdm
    sheet.text(600, -110, "unit sinks, about 90 nA each off the W=2 L=4 bias diode", 0.2)
    sheet.text(600, -60, "WL 8.8 um2: ten detector units keep the area and current of five W 2.2 L 8\n"
                         "(W 1.1 L 8 lost 14 percent to narrow width), the replica's nine are the same unit", 0.2)
    sheet.wire("vdr", mr["s"], (380, 0), (2380, 0))
    sheet.wire("vdm", md["s"], (20, 350), (2380, 350))
    for units, net, bus, rail in ((mkr[:6], "vdr", 0, 200), (mkd, "vdm", 350, 550)):
        x, y = sheet.row(units, net, "vbn", bus, rail)
        sheet.wire("vbn", (x - 60, y), (x, y))
        sheet.label(x - 60, y, "vbn", 0)
        sheet.wire("vss", (620, rail), (2340, rail))
        sheet.label(2340, rail, "vss", 1)
    for units, gate in ((mkr[6:7], "select0"), (mkr[7:], "select1")):
        x, y = sheet.row(units, "vdr", gate, 0, 200, below=30 if gate == "select0" else 50)
        sheet.wire(gate, (x, y), (x, y + 20))
        sheet.label(x, y + 20, gate, 0)
    sheet.text(1320, 240, "MKR7 leaves with thr0, MKR8 and MKR9 with thr1", 0.2)
    sheet.wire("vdr", (1580, 0), (2380, 0))
    for caps, net, bus, rail in ((cds, "vdm", 350, 550), (crs, "vdr", 0, 200)):
        for cap in caps:
            sheet.wire(net, cap["c0"], (cap["c0"][0], bus))
            sheet.wire("vss", cap["c1"], (cap["c1"][0], rail))
    for device, net, bus, rail in ((mpd, "vdm", 350, 550), (mpr, "vdr", 0, 200)):
        sheet.wire(net, device["d"], (device["d"][0], bus))
        sheet.wire("vss", device["s"], (device["s"][0], rail))
    sheet.text(1760, 230, "CD and CR: matched source capacitors, 11.3 pF, \neight 25 x 28.125 units each, carrier ripple on vdm under 3 mV", 0.2)
    sheet.text(2240, 580, "MPD and MPR: power-down pulls,\nminimum, off in operation", 0.2)

    # threshold select: a removed unit's gate goes from vbn to vss, nothing switches its current
    sheet.text(2400, 280, "threshold select, static pins, changed only with pd high", 0.2)
    sheet.text(2400, 320, "minimum inverters, the pass switches L 0.5 to keep\ntheir leak from vbn to a few pA", 0.2)
    sheet.wire("vdd", (2480, 400), (3320, 400))
    sheet.label(2480, 400, "vdd", 0)
    sheet.wire("vss", (2480, 940), (3320, 940))
    sheet.label(2480, 940, "vss", 0)
    for k, x in ((0, 2560), (1, 2960)):
        pin, inverse, gate = f"thr{k}", f"thr{k}b", f"select{k}"
        up = sheet.mos(x, 500, f"MIP{k}", "pfet_01v8", 0.42, 0.15, 1, inverse, pin, "vdd", "vdd")
        down = sheet.mos(x, 640, f"MIN{k}", "nfet_01v8", 0.42, 0.15, 1, inverse, pin, "vss", "vss")
        sheet.wire("vdd", up["s"], (up["s"][0], 400))
        sheet.wire("vss", down["s"], (down["s"][0], 940))
        sheet.wire(inverse, up["d"], down["d"])
        sheet.wire(pin, up["g"], (up["g"][0] - 40, up["g"][1]), (down["g"][0] - 40, down["g"][1]), down["g"])
        sheet.wire(pin, (up["g"][0] - 40, 570), (up["g"][0] - 80, 570))
        sheet.label(up["g"][0] - 80, 570, pin, 0)
        passing = sheet.mos(x + 200, 570, f"MSW{k}", "nfet_01v8", 0.42, 0.5, 1, "vbn", inverse, gate, "vss",
                            0, "d")
        sheet.wire(inverse, (up["d"][0], 570), passing["g"])
        sheet.wire(inverse, (x + 100, 570), (x + 100, 540))
        sheet.label(x + 100, 540, inverse, 1)
        off = sheet.mos(x + 200, 800, f"MOF{k}", "nfet_01v8", 0.42, 0.15, 1, gate, pin, "vss", "vss", 0, "g")
        sheet.wire(gate, passing["s"], off["d"])
        sheet.wire(gate, (passing["s"][0], 700), (passing["s"][0] + 60, 700))
        sheet.label(passing["s"][0] + 60, 700, gate, 1)
        sheet.wire("vss", off["s"], (off["s"][0], 940))

    # drain pulls
    sheet.text(-100, 640, "MZD and MZR: drain to vss in pd, field stress", 0.2)
    for device in (mzd, mzr):
        sheet.wire("vss", device["s"], (device["s"][0], 820))
    sheet.wire("vss", (20, 820), (380, 820))
    sheet.label(200, 820, "vss", 1)

    # charge loop and rfb generator
    sheet.text(-100, 840, "charge loop: about 3 uA into rfb at vss, the stack's own 135 nA at its level", 0.2)
    sheet.text(-100, 890, "rfb generator: a replica of MD at its current density over a diode, fed by a current loop", 0.2)
    sheet.wire("vdd", (-60, 950), (1920, 950))
    sheet.label(-60, 950, "vdd", 0)
    for device in (mt, mcp, mcd, mc):
        sheet.wire("vdd", device["s"], (device["s"][0], 950))
    sheet.text(130, 1045, "MT: 0.4 unit, 140 nA reference", 0.2)
    sheet.wire("error", mt["d"], (20, 1160), ms["d"])
    sheet.wire("error", (20, 1160), (280, 1160), (280, 1190), med["d"])
    sheet.wire("error", (280, 1190), (320, 1190), med["g"])
    sheet.row([med] + mem, "charge_gate", "error", 1130, 1380, undrained=1)
    sheet.wire("vss", (280, 1380), (1120, 1380))
    sheet.label(1120, 1380, "vss", 1)
    sheet.label(20, 1160, "error", 0)
    sheet.text(-240, 1210, "MS: MGL copy,\nstack current", 0.2)
    sheet.text(240, 1400, "MED takes the difference, small for a fast node. MEM: gain 4, one unit each", 0.2)
    sheet.wire("charge_gate", (520, 1130), (1680, 1130))
    sheet.wire("charge_gate", mcp["d"], (1520, 1130))
    sheet.wire("charge_gate", mcd["d"], (1680, 1100), (1680, 1130))
    sheet.wire("charge_gate", (1680, 1100), (1800, 1100), (1800, 1050))
    sheet.wire("charge_gate", mcd["g"], (1800, 1050), mc["g"])
    sheet.label(900, 1130, "charge_gate", 1)
    sheet.text(1440, 890, "MCP holds the loop off in pd. MCD: mirror diode, 600 nA at most.\n"
                          "MC: gain 5 at equal finger width, 3 uA at most", 0.2)
    sheet.wire("rfb", mc["d"], (1920, 1150), (1920, 1185), mgf["d"])
    sheet.wire("rfb", (1920, 1185), (1860, 1185), (1860, 1250), mgf["g"])
    sheet.wire("rfb", (1920, 1150), (2020, 1150))
    sheet.label(2020, 1150, "rfb", 1)
    sheet.wire("level", mgf["s"], (1920, 1320), mgl["d"])
    sheet.wire("level", (1920, 1320), (1860, 1320), (1860, 1400), mgl["g"])
    sheet.wire("level", (1920, 1320), (1980, 1320))
    sheet.label(1980, 1320, "level", 1)
    sheet.text(1500, 1220, "MGF: MD's density\nat 135 nA", 0.2)
    sheet.text(1400, 1420, "MGL: a sink unit of the OTA's mirror,\nso that vdm and vdr track its diode node", 0.2)
    sheet.text(1900, 1650, "RGL: 600 kOhm, the mirror's PTAT degeneration drop at this current", 0.2)
    sheet.text(0, 1650, "RS: matched to RGL", 0.2)
    for end in (rgl_end, rs_end):
        sheet.wire("vss", end, (end[0] + 60, end[1]))
        sheet.label(end[0] + 60, end[1], "vss", 1)

    # rfb decoupling and its power-down pull
    sheet.text(2300, -340, "rfb decoupling, nine nfet gate capacitors, over ten times rfin", 0.2)
    sheet.text(2300, -300, "MCB: 240 um2, about 2 pF each", 0.2)
    sheet.wire("rfb", (2300, -200), (3960, -200))
    sheet.label(2300, -200, "rfb", 0)
    for device in mcb:
        sheet.wire("rfb", device["g"], (device["g"][0], -200))
        sheet.wire("vss", device["d"], device["b"], device["s"], (device["s"][0], 0))
    sheet.wire("rfb", mpb["d"], (mpb["d"][0], -200))
    sheet.wire("vss", mpb["s"], (mpb["s"][0], 0))
    sheet.wire("vss", (mcb[0]["s"][0], 0), (mpb["s"][0], 0))
    sheet.label(mpb["s"][0], 0, "vss", 1)
    sheet.text(3860, -80, "MPB empties\nrfb in pd", 0.2)

    return "\n".join(sheet.lines) + "\n"


def main(argv):
    target = Path(argv[1]) if len(argv) > 1 else Path(__file__).resolve().parent / "tw_det.sch"
    target.write_text(build())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
