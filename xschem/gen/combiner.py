"""Types out the combiner schematic as xschem text."""
import os
import sys

from schlib import Schematic

OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

TAP_W, TAP_L, TAP_NG = "40u", "0.2u", 8


def ports(sheet, names):
    sheet.text("typed out by xschem/gen/combiner.py, so edit the script and run it again", -400, -1100)
    for index, (kind, name) in enumerate(names):
        sheet.port(kind, name, -400, -1000 + 30 * index)


def combiner():
    s = Schematic()
    ports(s, [("iopin", "vdd12"), ("iopin", "vss"), ("ipin", "t1"), ("ipin", "t2"), ("ipin", "t3"),
              ("ipin", "d1"), ("ipin", "d2"), ("ipin", "d3"), ("ipin", "itap"), ("opin", "sum"), ("opin", "dummy"),
              ("opin", "tg1"), ("opin", "dg1"), ("opin", "tg2"), ("opin", "dg2"), ("opin", "tg3"), ("opin", "dg3")])

    s.text("bias", 0, -1100, 0.3)
    s.mos("lv_nmos", "M1", 0, -1000, {"D": "itap", "G": "itap", "S": "vss", "B": "vss"}, "1u", "0.5u", 1,
          "unit of the follower sinks")
    s.mos("lv_nmos", "M2", 400, -1000, {"D": "pdiode", "G": "itap", "S": "vss", "B": "vss"}, "1u", "0.5u", 1)
    s.mos("lv_pmos", "M3", 800, -1000, {"S": "vdd12", "G": "pdiode", "D": "pdiode", "B": "vdd12"}, "2u", "0.5u", 1)
    s.mos("lv_pmos", "M4", 1200, -1000, {"S": "vdd12", "G": "pdiode", "D": "vbt", "B": "vdd12"}, "2u", "0.5u", 1,
          "one unit of M3: the taps idle at 20 uA, where the extracted ring's summing node leaks the least fundamental")
    s.mos("lv_nmos", "M5", 1600, -1000, {"D": "vbt", "G": "vbt", "S": "vss", "B": "vss"}, TAP_W, TAP_L, TAP_NG,
          "one exact copy of the tap")
    s.mim("C1", 2400, -1000, "vbt", "vss", "26u", "26u", "1 pF keeps ring-frequency residue off the tap bias")
    s.resistor("rhigh", "R1", 2800, -1000, "vdd12", "vcas", "0.5u", "1.54u")
    s.resistor("rhigh", "R2", 2800, -880, "vcas", "vss", "0.5u", "7.7u", "cascode gate near 1.0 V")
    s.mim("C2", 3200, -1000, "vcas", "vss", "26u", "26u")
    s.text("wire loads from the extracted core", 3600, -1100, 0.3)
    s.wire("C40", 3600, -1000, "itap", "90f")
    s.wire("C41", 3700, -1000, "vbt", "75f")
    s.wire("C42", 3800, -1000, "vcas", "45f")

    s.text("followers, one on each ring node", 0, -700, 0.3)
    nodes = [("t1", "f1"), ("t2", "f2"), ("t3", "f3"), ("d1", "f4"), ("d2", "f5"), ("d3", "f6")]
    for index, (ring, follower) in enumerate(nodes):
        x = 600 * index
        s.mos("lv_nmos", "M%d" % (10 + index), x, -600, {"D": "vdd12", "G": ring, "S": follower, "B": "vss"},
              "12u", "0.13u", 6, "w=12u: 11 fF on the ring node with its wire, gain 0.67 at 300 uA" if index == 0 else None)
        s.mos("lv_nmos", "M%d" % (20 + index), x, -440, {"D": follower, "G": "itap", "S": "vss", "B": "vss"},
              "15u", "0.5u", 15, "300 uA, fifteen units of M1" if index == 0 else None)
        s.wire("C%d" % (50 + index), x + 300, -600, ring, "2f")
        s.wire("C%d" % (60 + index), x + 300, -440, follower, "53f")

    s.text("taps on t1 t2 t3, dummy taps on d1 d2 d3", 0, -200, 0.3)
    for index, (_, follower) in enumerate(nodes):
        x = 600 * index
        gate = ("tg%d" if index < 3 else "dg%d") % (index % 3 + 1)
        drain = "tapdrain" if index < 3 else "dummydrain"
        first = index == 0
        s.mim("C%d" % (10 + index), x, -100, gate, follower, "20u", "20u",
              "0.6 pF: the gate gets 88% of the follower swing" if first else None)
        s.resistor("rhigh", "R%d" % (10 + index), x + 200, -100, gate, "vbt", "0.5u", "0.9u",
                   "about 3 kohm: 2 ns, so that the offset the ring's start leaves on each gate is gone within 10 ns"
                   if first else None)
        s.mos("lv_nmos", "M%d" % (30 + index), x, 100, {"D": drain, "G": gate, "S": "vss", "B": "vss"},
              TAP_W, TAP_L, TAP_NG, "w=40u: wider taps give more third harmonic but lose it in the drain capacitance"
              if first else None)
        s.wire("C%d" % (70 + index), x + 300, 100, gate, "19f")

    s.text("summing cascode and load", 0, 400, 0.3)
    s.mos("lv_nmos", "M40", 0, 500, {"D": "sum", "G": "vcas", "S": "tapdrain", "B": "vss"}, "20u", "0.13u", 4,
          "w=20u: low input impedance against the three tap drains, little load on sum")
    s.resistor("rppd", "R21", 800, 500, "vdd12", "sum", "2u", "6.15u", "about 800 ohm, near the pole of the summing node at 6 GHz")
    s.wire("C80", 1200, 500, "sum", "15f")
    s.wire("C81", 1300, 500, "tapdrain", "61f")

    s.text("dummy cascode and load", 1800, 400, 0.3)
    s.mos("lv_nmos", "M41", 1800, 500, {"D": "dummy", "G": "vcas", "S": "dummydrain", "B": "vss"}, "20u", "0.13u", 4)
    s.resistor("rppd", "R23", 2600, 500, "vdd12", "dummy", "2u", "6.15u")
    s.wire("C82", 3000, 500, "dummy", "15f")
    s.wire("C83", 3100, 500, "dummydrain", "61f")
    s.write(os.path.join(OUT, "kostep_combiner.sch"))



combiner()
