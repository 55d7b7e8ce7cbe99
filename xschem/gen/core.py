"""Types out the four leaf schematics of the ring core and its bias as xschem text."""
import os, sys

OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

PIN = {
    "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pmos": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
    "two": {"p": (0, -30), "m": (0, 30)},
}
SYM = {
    "lvn": ("sg13g2_pr/sg13_lv_nmos.sym", "nmos", "sg13_lv_nmos"),
    "lvp": ("sg13g2_pr/sg13_lv_pmos.sym", "pmos", "sg13_lv_pmos"),
    "hvn": ("sg13g2_pr/sg13_hv_nmos.sym", "nmos", "sg13_hv_nmos"),
    "rppd": ("sg13g2_pr/rppd.sym", "two", "rppd"),
    "cmim": ("sg13g2_pr/cap_cmim.sym", "two", "cap_cmim"),
    "capa": ("devices/capa.sym", "two", None),
}


class Sheet:
    def __init__(self, name, ports):
        self.name = name
        self.lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.nlab = 0
        y = -1000
        for k, (kind, net) in enumerate(ports):
            sym = {"io": "iopin", "in": "ipin", "out": "opin"}[kind]
            self.lines.append(f"C {{devices/{sym}.sym}} -400 {y + 30 * k} 0 0 {{name=p{k + 1} lab={net}}}")

    def label(self, x, y, net, left):
        self.nlab += 1
        flip = 0 if left else 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.nlab} lab={net}}}")

    def text(self, x, y, s, size=0.2):
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")

    def group(self, x, y, s):
        self.text(x, y, s, 0.3)

    def dev(self, kind, name, x, y, nets, note=None, **par):
        sym, pins, model = SYM[kind]
        if kind in ("lvn", "lvp", "hvn"):
            attrs = f"name={name} l={par['l']} w={par['w']} ng={par.get('ng', 1)} m=1 model={model} spiceprefix=X"
        elif kind == "rppd":
            attrs = f"name={name} w={par['w']} l={par['l']} model=rppd body={par.get('body', 'vss')} spiceprefix=X b=0 m=1"
        elif kind == "cmim":
            attrs = f"name={name} model=cap_cmim w={par['w']} l={par['l']} m=1 spiceprefix=X"
        else:
            attrs = f"name={name} value={par['value']}"
        self.lines.append(f"C {{{sym}}} {x} {y} 0 0 {{{attrs}}}")
        for pin, net in nets.items():
            dx, dy = PIN[pins][pin]
            self.label(x + dx, y + dy, net, left=(dx < 0))
        if kind == "capa":
            self.text(x + 20, y - 10, "wire")
        elif note:
            self.text(x + 40, y + 40, note)

    def wire(self, x, y, net, value, ground="vss"):
        self.dev("capa", f"C{self.ncap()}", x, y, {"p": net, "m": ground}, value=value)

    def ncap(self):
        self._nc = getattr(self, "_nc", 0) + 1
        return self._nc + 100

    def write(self):
        path = os.path.join(OUT, self.name + ".sch")
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")
        return path


def nm(x, y, sheet, name, d, g, s, w, l, ng=1, note=None, kind="lvn", b="vss"):
    sheet.dev(kind, name, x, y, {"d": d, "g": g, "s": s, "b": b}, note, w=w, l=l, ng=ng)


def pm(x, y, sheet, name, d, g, s, w, l, ng=1, note=None, b="vdd12"):
    sheet.dev("lvp", name, x, y, {"d": d, "g": g, "s": s, "b": b}, note, w=w, l=l, ng=ng)


# stage
def stage():
    sh = Sheet("kostep_stage", [("io", "vdd12"), ("io", "vss"), ("in", "inp"), ("in", "inn"),
                                ("out", "outp"), ("out", "outn"), ("in", "vtail"), ("in", "vbp")])
    sh.group(0, -560, "triode loads")
    pm(0, -440, sh, "M3", "outn", "vbp", "vdd12", "24.9u", "0.2u", 12,
       "l=0.2u: the kit's 2 nm length mismatch is 1% of it, which sets the phases' spacing")
    pm(400, -440, sh, "M4", "outp", "vbp", "vdd12", "24.9u", "0.2u", 12)
    sh.group(0, -260, "input pair")
    nm(0, -160, sh, "M1", "outn", "inp", "tail", "20u", "0.13u", 5,
       "w=20u: high current density wins back the speed that the cross pair costs")
    nm(400, -160, sh, "M2", "outp", "inn", "tail", "20u", "0.13u", 5)
    sh.group(800, -260, "cross pair")
    nm(800, -160, sh, "M6", "outn", "outp", "cross", "20u", "0.13u", 4,
       "w=20u: more width slows the ring, less loses swing at ff_hot code 0")
    nm(1200, -160, sh, "M7", "outp", "outn", "cross", "20u", "0.13u", 4)
    sh.group(0, 40, "input tail")
    nm(0, 140, sh, "M5[9:0]", "tail", "vtail", "vss", "12u", "3u", 3,
       "l=3u: tail current moves under 0.2% per 10 mV on vdd12")
    sh.group(800, 40, "cross tail")
    nm(800, 140, sh, "M8[8:0]", "cross", "vtail", "vss", "12u", "3u", 3,
       "29 fingers against 30: the input pair still overrides, so the ring holds no DC state")
    nm(1200, 140, sh, "M9", "cross", "vtail", "vss", "8u", "3u", 2,
       "two more fingers: the stage gains enough at ff_hot to swing the pairs")
    sh.group(1600, -560, "layout parasitics")
    sh.text(1600, -530, "from the extracted core with 0.13 um loads: wiring and coupling between the other phases, and the")
    sh.text(1600, -510, "drain stripes of each device to its source, 0.34 to 0.49 fF a micrometre; vdd12, vbp and tail scaled to the new widths")
    x = 1600
    for out in ("outp", "outn"):
        for other, value in (("vss", "20f"), ("cross", "7f"), ("tail", "7f"), ("vdd12", "12f"), ("vbp", "3f")):
            sh.wire(x, -440, out, value, other)
            x += 100
    sh.wire(x, -440, "outp", "4f", "outn")
    x = 1600
    for net, value, other in (("tail", "23f", "vss"), ("tail", "14f", "vtail"), ("cross", "22f", "vss"),
                              ("cross", "11f", "vtail")):
        sh.wire(x, 140, net, value, other)
        x += 100
    return sh.write()


# replica
def replica():
    sh = Sheet("kostep_replica", [("io", "vdd12"), ("io", "vss"), ("in", "vref"), ("in", "vtail"),
                                  ("in", "irep"), ("out", "vbp"), ("in", "fb"), ("out", "vx")])
    sh.group(0, -560, "half stage")
    pm(0, -440, sh, "M2", "out", "fb", "vdd12", "2.53u", "0.2u", 2,
       "6 tail fingers against a stage's 59: 6/59 of a stage load")
    nm(0, -240, sh, "M1", "out", "vdd12", "tail", "2u", "0.13u", 1, "one tenth of the input pair")
    nm(400, -240, sh, "M4", "out", "vdd12", "cross", "2.07u", "0.13u", 1, "3/29 of the cross pair")
    nm(0, -40, sh, "M3", "tail", "vtail", "vss", "12u", "3u", 3)
    nm(400, -40, sh, "M11", "cross", "vtail", "vss", "12u", "3u", 3)
    sh.group(800, -560, "reference 400 mV below vdd12")
    sh.dev("rppd", "R1", 800, -440, {"p": "vref", "m": "vx"}, None, w="1e-6", l="100e-6")
    sh.dev("rppd", "R2", 800, -320, {"p": "vx", "m": "vmid"}, None, w="1e-6", l="100e-6")
    sh.dev("rppd", "R3", 800, -200, {"p": "vmid", "m": "vss"}, None, w="1e-6", l="100e-6")
    sh.text(840, -250, "three equal units, vx at two thirds of vref")
    sh.dev("cmim", "C1", 1100, -320, {"p": "vx", "m": "vdd12"}, None, w="36.5e-6", l="36.5e-6")
    sh.text(1140, -280, "2 pF against 17 k: 35 ns, vx follows vdd12 above 5 MHz")
    sh.group(1600, -560, "error amplifier")
    pm(1600, -440, sh, "M7", "d1", "d1", "vdd12", "3u", "1u", 1, "diode near vbp to cancel the pair's vds offset")
    pm(2000, -440, sh, "M8", "vbp", "d1", "vdd12", "3u", "1u", 1)
    nm(1600, -240, sh, "M5", "d1", "out", "ota", "8u", "0.45u", 2,
       "hv pair: its higher vt lets the OTA pull vbp down to 0.08 V, which code 31 needs when hot", kind="hvn")
    nm(2000, -240, sh, "M6", "vbp", "vx", "ota", "8u", "0.45u", 2, kind="hvn")
    nm(2000, -40, sh, "M10", "ota", "irep", "vss", "40u", "0.5u", 4, "40 uA tail, low vdsat")
    nm(1600, -40, sh, "M9", "irep", "irep", "vss", "20u", "0.5u", 2)
    sh.dev("cmim", "C2", 2400, -240, {"p": "vbp", "m": "vdd12"}, None, w="36.5e-6", l="36.5e-6")
    sh.text(2440, -200, "2 pF to vdd12: dominant pole, and the loads keep their vsg on a vdd12 step")
    sh.wire(0, 200, "out", "2f")
    sh.wire(100, 200, "tail", "2f")
    sh.wire(200, 200, "ota", "2f")
    sh.wire(300, 200, "d1", "2f")
    sh.wire(400, 200, "vbp", "10f")
    sh.wire(500, 200, "vx", "5f")
    sh.wire(600, 200, "vmid", "3f")
    sh.wire(700, 200, "cross", "2f")
    return sh.write()


# dac
def dac():
    sh = Sheet("kostep_dac", [("io", "vdd12"), ("io", "vss"), ("in", "idac"), ("in", "ifn"),
                              ("in", "code0"), ("in", "code1"), ("in", "code2"), ("in", "code3"),
                              ("in", "code4"), ("out", "vtail")])
    unit_w, unit_l, sw_w = 2, 2, 2
    nref, nfine, nbase = 8, 12, 42
    sh.group(0, -760, "reference diode")
    sh.text(0, -730, "each source has a switch at the same current density to cancel the switch drop")
    pm(0, -640, sh, "M1", "sref", "vss", "vdd12", f"{nref * sw_w}u", "0.13u", nref)
    pm(0, -440, sh, "M2", "idac", "idac", "sref", f"{nref * unit_w}u", f"{unit_l}u", nref,
       "8 units: 2.5 uA a unit from the 20 uA of idac, so that code 31 clears 6.0 GHz at every corner on the drawn ring")
    sh.group(400, -760, "fine diode")
    pm(400, -640, sh, "M3", "sfine", "vss", "vdd12", f"{nfine * sw_w}u", "0.13u", nfine)
    pm(400, -440, sh, "M4", "ifn", "ifn", "sfine", f"{nfine * unit_w}u", f"{unit_l}u", nfine,
       "12 units against 3: 0 to 3 units for 0 to 20 uA")
    sh.group(800, -760, "base current")
    pm(800, -640, sh, "M5", "sbase", "vss", "vdd12", f"{nbase * sw_w}u", "0.13u", nbase)
    pm(800, -440, sh, "M6", "vtail", "idac", "sbase", f"{nbase * unit_w}u", f"{unit_l}u", nbase,
       "42 units: code 31 still gives 6.11 GHz when slow and hot")
    sh.group(1200, -760, "fine current")
    pm(1200, -640, sh, "M7[2:0]", "sfo[2:0]", "vss", "vdd12", f"{sw_w}u", "0.13u", 1)
    pm(1200, -440, sh, "M8[2:0]", "vtail", "ifn", "sfo[2:0]", f"{unit_w}u", f"{unit_l}u", 1)
    x = 1600
    for k in range(5):
        n = 2 ** k
        sh.group(x, -760, f"bit {k}")
        rng = f"[{n - 1}:0]" if n > 1 else ""
        pm(x, -640, sh, f"MS{k}{rng}", f"s{k}{rng}", f"codeb{k}", "vdd12", f"{sw_w}u", "0.13u", 1)
        pm(x, -440, sh, f"MU{k}{rng}", "vtail", "idac", f"s{k}{rng}", f"{unit_w}u", f"{unit_l}u", 1)
        pm(x, -240, sh, f"MIP{k}", f"codeb{k}", f"code{k}", "vdd12", "1u", "0.13u", 1)
        nm(x, -100, sh, f"MIN{k}", f"codeb{k}", f"code{k}", "vss", "0.5u", "0.13u", 1)
        x += 400
    sh.text(1600, -20, "code inverters: a low codeb turns the bit's source switches on")
    sh.group(0, -200, "tail bias diode")
    nm(0, -100, sh, "M9[1:0]", "vtail", "vtail", "vss", "12u", "3u", 3,
       "two tail units: an input tail carries five times the dac current, a cross tail 4.5 times")
    sh.wire(0, 100, "vtail", "10f")
    sh.wire(100, 100, "idac", "10f")
    sh.wire(200, 100, "ifn", "5f")
    return sh.write()


# bias
def bias():
    sh = Sheet("kostep_bias", [("io", "vdd12"), ("io", "vss"), ("in", "iref"), ("in", "ifine"),
                               ("out", "ildo"), ("out", "idac"), ("out", "ifn"), ("out", "irep"),
                               ("out", "itap"), ("out", "ibuf")])
    sh.group(0, -760, "iref mirror on vss only")
    sh.text(0, -730, "hv devices, so the regulator's tail current needs no vdd12")
    nm(0, -600, sh, "M1", "iref", "iref", "vss", "24u", "3u", 1, "24u/3u: ildo within -3% at 0.3 V and +8% at 3.6 V", kind="hvn")
    nm(400, -600, sh, "M2[9:0]", "ildo", "iref", "vss", "24u", "3u", 1, "ten units, 200 uA", kind="hvn")
    nm(800, -600, sh, "M3", "pd", "iref", "vss", "24u", "3u", 1, kind="hvn")
    sh.group(0, -400, "sources from vdd12")
    pm(0, -300, sh, "M4", "pd", "pd", "vdd12", "16u", "2u", 1, "l=2u: outputs hold to 0.9 V")
    pm(400, -300, sh, "M5", "irep", "pd", "vdd12", "16u", "2u", 1)
    pm(800, -300, sh, "M6", "itap", "pd", "vdd12", "16u", "2u", 1)
    pm(1200, -300, sh, "M7", "ibuf", "pd", "vdd12", "16u", "2u", 1)
    pm(1600, -300, sh, "M8", "nd", "pd", "vdd12", "16u", "2u", 1)
    sh.group(0, -100, "sinks for the dac")
    nm(0, 0, sh, "M9", "nd", "nd", "vss", "3u", "4u", 1, "l=4u: out of weak inversion, so drain voltage moves the copy little")
    nm(400, 0, sh, "M10", "idac", "nd", "vss", "3u", "4u", 1)
    nm(800, 0, sh, "M11", "ifine", "ifine", "vss", "3u", "4u", 1)
    nm(1200, 0, sh, "M12", "ifn", "ifine", "vss", "3u", "4u", 1)
    sh.wire(0, 200, "iref", "5f")
    sh.wire(100, 200, "pd", "5f")
    sh.wire(200, 200, "nd", "3f")
    sh.wire(300, 200, "ifine", "3f")
    return sh.write()


if __name__ == "__main__":
    for f in (stage, replica, dac, bias):
        print(f())
