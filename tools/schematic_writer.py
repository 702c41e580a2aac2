"""xschem schematic writer for the generated leaf cells"""
import pathlib


class Schematic:
    """An xschem sheet built from devices, pin labels and text."""

    def __init__(self):
        self.lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.count = 0

    def label(self, x, y, net):
        self.count += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=l{self.count} lab={net}}}")

    def transistor(self, kind, x, y, name, model, nfin, gate, drain, source):
        self.lines.append(f"C {{symbols/{kind}.sym}} {x} {y} 0 0 {{name={name} model={model} nfin={nfin}}}")
        step = -30 if kind == "nfet" else 30
        self.label(x - 20, y, gate)
        self.label(x + 20, y + step, drain)
        self.label(x + 20, y - step, source)
        self.label(x + 20, y, source)

    def two_pin(self, symbol, x, y, name, value, top, bottom):
        self.lines.append(f"C {{devices/{symbol}.sym}} {x} {y} 0 0 {{name={name} value=\"\\{{{value}\\}}\"}}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)

    def text(self, x, y, words):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def port(self, index, kind, net, x, y):
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p{index + 1} lab={net}}}")

    def write(self, target):
        target = pathlib.Path(target)
        target.write_text("\n".join(self.lines) + "\n")
        print(f"wrote {target}")
