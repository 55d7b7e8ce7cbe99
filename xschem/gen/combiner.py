"""Types out the combiner schematic as xschem text."""
import os
import sys

from schlib import Schematic

OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

UNIT_W, UNIT_L = 4, "1u"
PREAMP_UNITS, TAP_UNITS = 40, 27
PREAMP_W, PREAMP_L, PREAMP_NG = "12u", "0.2u", 4
TAP_W, TAP_L, TAP_NG = "20u", "0.13u", 8
LOAD_W, LOAD_L = "1u", "4.2u"
SUM_W, SUM_L = "6u", "7.8u"


def ports(sheet, names):
    sheet.text("typed out by xschem/gen/combiner.py, so edit the script and run it again", -400, -1100)
    for index, (kind, name) in enumerate(names):
        sheet.port(kind, name, -400, -1000 + 30 * index)


def tail(sheet, name, x, y, drain, units, note=None):
    sheet.mos("lv_nmos", name, x, y, {"D": drain, "G": "itap", "S": "vss", "B": "vss"},
              "%du" % (UNIT_W * units), UNIT_L, units, note)


def pair_slice(sheet, index, tap, dummy):
    number = index + 1
    first = index == 0
    x = 2400 * index
    tap_input, dummy_input = "it%d" % number, "id%d" % number
    tap_gate, dummy_gate = "tg%d" % number, "dg%d" % number
    preamp_tail, pair_tail = "ptail%d" % number, "tail%d" % number

    sheet.text("slice %d" % number, x, -700, 0.3)
    sheet.text("each input is biased from the opposite output, so the pre-amplifier nulls its own offset at DC",
               x, -660)
    sheet.mim("C%d" % (10 + 2 * index), x + 400, -600, tap, tap_input, "8.2u", "16.1u",
              "200 fF: five times the pre-amplifier's input, which then sees 0.84 of the ring swing" if first else None)
    sheet.mim("C%d" % (11 + 2 * index), x + 400, -480, dummy, dummy_input, "8.2u", "16.1u")
    sheet.resistor("rhigh", "R%d" % (20 + 2 * index), x + 800, -600, tap_input, dummy_gate, "0.5u", "18.3u",
                   "60 kohm: less loads the ring at ff_hot, more settles too slowly for the benches" if first else None)
    sheet.resistor("rhigh", "R%d" % (21 + 2 * index), x + 800, -480, dummy_input, tap_gate, "0.5u", "18.3u")

    sheet.text("pre-amplifier", x, -300, 0.3)
    sheet.resistor("rppd", "R%d" % (30 + 2 * index), x, -200, "vdd12", tap_gate, LOAD_W, LOAD_L,
                   "1.1 kohm: 900 mV of differential swing at 800 uA" if first else None)
    sheet.resistor("rppd", "R%d" % (31 + 2 * index), x + 400, -200, "vdd12", dummy_gate, LOAD_W, LOAD_L)
    sheet.mos("lv_nmos", "M%d" % (10 + 2 * index), x, -60,
              {"D": dummy_gate, "G": tap_input, "S": preamp_tail, "B": "vss"}, PREAMP_W, PREAMP_L, PREAMP_NG,
              "2.4 um2: input offset sigma near 3.8 mV" if first else None)
    sheet.mos("lv_nmos", "M%d" % (11 + 2 * index), x + 400, -60,
              {"D": tap_gate, "G": dummy_input, "S": preamp_tail, "B": "vss"}, PREAMP_W, PREAMP_L, PREAMP_NG)
    tail(sheet, "M%d" % (20 + index), x, 80, preamp_tail, PREAMP_UNITS, "800 uA, forty units" if first else None)

    sheet.text("tap pair", x + 1200, -300, 0.3)
    sheet.mos("lv_nmos", "M%d" % (30 + 2 * index), x + 1200, -60,
              {"D": "sum", "G": tap_gate, "S": pair_tail, "B": "vss"}, TAP_W, TAP_L, TAP_NG,
              "w=20u: wider lowers the pole of sum" if first else None)
    sheet.mos("lv_nmos", "M%d" % (31 + 2 * index), x + 1600, -60,
              {"D": "dummy", "G": dummy_gate, "S": pair_tail, "B": "vss"}, TAP_W, TAP_L, TAP_NG)
    tail(sheet, "M%d" % (40 + index), x + 1200, 80, pair_tail, TAP_UNITS, "540 uA, twenty-seven units" if first else None)

    for offset, (net, value) in enumerate([(tap, "2f"), (dummy, "2f"), (tap_input, "4f"), (dummy_input, "4f"),
                                           (tap_gate, "10f"), (dummy_gate, "10f"), (preamp_tail, "5f"),
                                           (pair_tail, "5f")]):
        sheet.wire("C%d" % (50 + 10 * index + offset), x + 100 * offset, 300, net, value)


def combiner():
    s = Schematic()
    ports(s, [("iopin", "vdd12"), ("iopin", "vss"), ("ipin", "t1"), ("ipin", "t2"), ("ipin", "t3"),
              ("ipin", "d1"), ("ipin", "d2"), ("ipin", "d3"), ("ipin", "itap"), ("opin", "sum"), ("opin", "dummy"),
              ("opin", "tg1"), ("opin", "dg1"), ("opin", "tg2"), ("opin", "dg2"), ("opin", "tg3"), ("opin", "dg3")])

    s.text("tail mirror", 0, -1100, 0.3)
    tail(s, "M1", 0, -1000, "itap", 1, "unit of every tail, l=1u for matching tails")
    s.wire("C1", 400, -1000, "itap", "20f")

    for index, (tap, dummy) in enumerate([("t1", "d1"), ("t2", "d2"), ("t3", "d3")]):
        pair_slice(s, index, tap, dummy)

    s.text("summing and dummy loads", 0, 600, 0.3)
    s.resistor("rppd", "R1", 0, 700, "vdd12", "sum", SUM_W, SUM_L,
               "345 ohm: the swing at ff_hot, at the cost of a pole of sum near 5 GHz")
    s.resistor("rppd", "R2", 400, 700, "vdd12", "dummy", SUM_W, SUM_L)
    s.wire("C2", 800, 700, "sum", "30f")
    s.wire("C3", 900, 700, "dummy", "30f")
    s.write(os.path.join(OUT, "kostep_combiner.sch"))


combiner()
