"""An xschem schematic: labels on the device pins connect by name, wires connect by their ends."""

from pathlib import Path

HEADER = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]


class Sheet:
    def __init__(self):
        self.lines = list(HEADER)
        self.labels = 0

    def text(self, x, y, words, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net, flip):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def wire(self, net, *points):
        # a polyline, one N line a segment
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    def wire_load(self, name, x, y, net, value):
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} value={value} m=1}}")
        self.label(x, y - 30, net, 0)
        self.label(x, y + 30, "vss", 0)

    def write(self, path):
        Path(path).write_text("\n".join(self.lines) + "\n")
