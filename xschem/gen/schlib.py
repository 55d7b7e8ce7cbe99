"""Helpers that type out an xschem leaf schematic with net labels at every pin."""

PIN_OFFSETS = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "twoterm": {"P": (0, -30), "M": (0, 30)},
}

SYMBOLS = {
    "lv_nmos": ("sg13g2_pr/sg13_lv_nmos.sym", "nmos", "sg13_lv_nmos"),
    "lv_pmos": ("sg13g2_pr/sg13_lv_pmos.sym", "pmos", "sg13_lv_pmos"),
    "hv_nmos": ("sg13g2_pr/sg13_hv_nmos.sym", "nmos", "sg13_hv_nmos"),
    "hv_pmos": ("sg13g2_pr/sg13_hv_pmos.sym", "pmos", "sg13_hv_pmos"),
    "rppd": ("sg13g2_pr/rppd.sym", "twoterm", "rppd"),
    "rhigh": ("sg13g2_pr/rhigh.sym", "twoterm", "rhigh"),
    "cap_cmim": ("sg13g2_pr/cap_cmim.sym", "twoterm", "cap_cmim"),
    "capa": ("devices/capa.sym", "twoterm", None),
}


class Schematic:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.label_count = 0
        self.port_count = 0

    def port(self, kind, name, x, y):
        self.port_count += 1
        self.lines.append("C {devices/%s.sym} %d %d 0 0 {name=p%d lab=%s}" % (kind, x, y, self.port_count, name))

    def label(self, x, y, net, right):
        self.label_count += 1
        flip = 1 if right else 0
        self.lines.append("C {devices/lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}" % (x, y, flip, self.label_count, net))

    def text(self, message, x, y, size=0.2):
        self.lines.append("T {%s} %d %d 0 0 %s %s {}" % (message, x, y, size, size))

    def mos(self, kind, name, x, y, nets, w, l, ng, note=None):
        symbol, pins, model = SYMBOLS[kind]
        self.lines.append(
            "C {%s} %d %d 0 0 {name=%s l=%s w=%s ng=%d m=1 model=%s spiceprefix=X}"
            % (symbol, x, y, name, l, w, ng, model))
        for pin, (dx, dy) in PIN_OFFSETS[pins].items():
            self.label(x + dx, y + dy, nets[pin], right=(pin != "G"))
        if note:
            self.text(note, x + 60, y - 20, 0.15)

    def resistor(self, kind, name, x, y, plus, minus, w, l, note=None):
        symbol, _, model = SYMBOLS[kind]
        self.lines.append(
            "C {%s} %d %d 0 0 {name=%s w=%s l=%s model=%s body=vss spiceprefix=X b=0 m=1}"
            % (symbol, x, y, name, w, l, model))
        self.label(x, y - 30, plus, right=True)
        self.label(x, y + 30, minus, right=True)
        if note:
            self.text(note, x + 30, y - 10, 0.15)

    def mim(self, name, x, y, plus, minus, w, l, note=None):
        symbol, _, model = SYMBOLS["cap_cmim"]
        self.lines.append(
            "C {%s} %d %d 0 0 {name=%s model=%s w=%s l=%s m=1 spiceprefix=X}" % (symbol, x, y, name, model, w, l))
        self.label(x, y - 30, plus, right=True)
        self.label(x, y + 30, minus, right=True)
        if note:
            self.text(note, x + 30, y - 10, 0.15)

    def wire(self, name, x, y, net, value):
        self.lines.append("C {devices/capa.sym} %d %d 0 0 {name=%s value=%s}" % (x, y, name, value))
        self.label(x, y - 30, net, right=True)
        self.label(x, y + 30, "vss", right=True)
        self.text("wire", x + 20, y - 10, 0.15)

    def write(self, path):
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")
