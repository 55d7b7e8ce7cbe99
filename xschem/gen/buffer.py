"""Types out the buffer schematic as xschem text."""
import os
import sys

from schlib import Schematic

OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

COMMON_SOURCE_STAGES = [
    # stage, input, drain, width, fingers, coupling side, gate resistor length, load width, load length, note
    (2, "drain1a", "drain2", "10.15u", 4, "10.92u", "14.7u", "1u", "3.61u",
     "about as wide as the first stage, so its Miller input does not bottleneck the pair"),
    (3, "drain2", "drain3", "10.61u", 4, "11.16u", "7.36u", "1u", "3.38u",
     None),
    (4, "drain3", "out", "15.05u", 6, "13.29u", "15.27u", "2u", "3.93u", "wider to drive the 30 fF input of the next stage"),
]


def ports(sheet, names):
    sheet.text("typed out by xschem/gen/buffer.py, so edit the script and run it again", -400, -1300)
    for index, (kind, name) in enumerate(names):
        sheet.port(kind, name, -400, -1200 + 30 * index)


def buffer():
    s = Schematic()
    ports(s, [("iopin", "vdd12d"), ("iopin", "vss"), ("ipin", "sum"), ("ipin", "dummy"), ("ipin", "ibuf"), ("opin", "out")])

    s.text("constant-gm reference", 0, -1300, 0.3)
    s.text("every stage runs at the reference's density, chosen for the most gain at 6 GHz at ff_hot within 3.6 mA",
           0, -1260)
    s.mos("lv_pmos", "M1", 0, -1200, {"S": "vdd12d", "G": "pbias", "D": "nbias", "B": "vdd12d"}, "4u", "0.5u", 2)
    s.mos("lv_pmos", "M2", 400, -1200, {"S": "vdd12d", "G": "pbias", "D": "pbias", "B": "vdd12d"}, "4u", "0.5u", 2)
    s.mos("lv_nmos", "M3", 0, -1050, {"D": "nbias", "G": "nbias", "S": "vss", "B": "vss"}, "0.64u", "0.13u", 1,
          "the density of every common-source stage")
    s.mos("lv_nmos", "M4", 400, -1050, {"D": "pbias", "G": "nbias", "S": "reference", "B": "vss"}, "2.57u", "0.13u", 1,
          "K = 4")
    s.resistor("rppd", "R1", 600, -1050, "reference", "vss", "0.5u", "7.5u", "4 kohm, same material as the loads")
    s.mim("C1", 800, -1050, "nbias", "vss", "10u", "10u")
    s.wire("C90", 1000, -1050, "nbias", "3f")
    s.wire("C91", 1200, -1050, "pbias", "3f")
    s.wire("C92", 1400, -1050, "reference", "1f")

    s.text("start-up from ibuf", 1600, -1300, 0.3)
    s.text("ibuf lifts its diode and M7 pulls pbias down until nbias lets M6 take the whole of ibuf", 1600, -1260)
    s.mos("lv_nmos", "M5", 1600, -1200, {"D": "ibuf", "G": "ibuf", "S": "vss", "B": "vss"}, "0.3u", "1u", 1,
          "weak clamp, so M6 wins once the reference runs")
    s.mos("lv_nmos", "M6", 2000, -1200, {"D": "ibuf", "G": "nbias", "S": "vss", "B": "vss"}, "4u", "0.13u", 2,
          "sinks several times ibuf at the reference's gate voltage")
    s.mos("lv_nmos", "M7", 2400, -1200, {"D": "pbias", "G": "ibuf", "S": "vss", "B": "vss"}, "0.5u", "0.5u", 1)
    s.wire("C93", 2600, -1200, "ibuf", "2f")

    s.text("first stage bias", 0, -900, 0.3)
    s.mos("lv_pmos", "M8", 0, -850, {"S": "vdd12d", "G": "pbias", "D": "tail", "B": "vdd12d"}, "4u", "0.5u", 2)
    s.mos("lv_nmos", "M9", 0, -700, {"D": "tail", "G": "tail", "S": "vss", "B": "vss"}, "1u", "0.5u", 1)
    s.mos("lv_pmos", "M10", 400, -850, {"S": "vdd12d", "G": "pbias", "D": "bias1", "B": "vdd12d"}, "4u", "0.5u", 2)
    s.mos("lv_nmos", "M11", 400, -700, {"D": "bias1", "G": "bias1", "S": "replica", "B": "vss"}, "0.39u", "0.13u", 1,
          "the pair's density")
    s.resistor("rppd", "R2", 600, -700, "replica", "vss", "0.5u", "11.79u",
               "6.3 kohm: 0.17 to 0.21 V over the corners, about the tails' saturation voltage")
    s.mim("C2", 800, -700, "bias1", "vss", "10u", "10u")
    s.wire("C94", 1000, -700, "tail", "3f")
    s.wire("C95", 1200, -700, "bias1", "3f")
    s.wire("C96", 1400, -700, "replica", "1f")

    s.text("differential first stage", 0, -550, 0.3)
    s.text("the source network leaves the pair about 2.8 times more gain at 6 GHz than at low frequency", 0, -510)
    for side, gate, drain, other, source, node, x in (("a", "gate1a", "drain1a", "drain1b", "source1a", "sum", 0),
                                                     ("b", "gate1b", "drain1b", "drain1a", "source1b", "dummy", 1200)):
        s.mim("C1%s" % side, x, -450, gate, node, "9u", "9u", "120 fF in series with the gate, holding the input under 15 fF")
        s.resistor("rhigh", "R1%s" % side, x + 200, -450, gate, "bias1", "0.5u", "15u")
        s.mos("lv_nmos", "M1%s" % side, x, -300, {"D": drain, "G": gate, "S": source, "B": "vss"}, "7.59u", "0.13u", 4,
              "input under 15 fF with neutralisation")
        s.mos("lv_nmos", "M2%s" % side, x, -150, {"D": source, "G": "tail", "S": "vss", "B": "vss"}, "19.35u", "0.5u", 8,
              "19 copies of the reference current")
        s.mim("C3%s" % side, x + 400, -300, gate, other, "1.41u", "1.41u", "3 fF across, cancelling the pair's Cgd")
        s.resistor("rppd", "R3%s" % side, x + 600, -300, "vdd12d", drain, "1u", "2.92u")
        s.wire("C4%s" % side, x + 800, -450, gate, "2f")
        s.wire("C5%s" % side, x + 800, -300, drain, "4f")
        s.wire("C6%s" % side, x + 800, -150, source, "3f")
    s.mim("C5", 2200, -300, "drain1b", "vss", "3.75u", "3.75u",
          "stands in for the second stage on drain1a, so the neutralisation and the inputs stay equal")
    s.resistor("rppd", "R4", 2400, -150, "source1a", "source1b", "1u", "3.34u", "0.94 kohm")
    s.mim("C4", 2600, -150, "source1a", "source1b", "11.1u", "11.1u", "185 fF, zero near 1 GHz")

    s.text("common-source stages from the reference through high-pass couplings", 0, 0, 0.3)
    for stage, previous, drain, width, fingers, coupling, gate_length, load_width, load_length, note in COMMON_SOURCE_STAGES:
        x = 800 * (stage - 2)
        gate = "gate%d" % stage
        s.mim("C%d" % (10 + stage), x, 100, gate, previous, coupling, coupling)
        s.resistor("rhigh", "R%d" % (10 + stage), x + 200, 100, gate, "nbias", "0.5u", gate_length)
        s.mos("lv_nmos", "M%d" % (10 + stage), x, 250, {"D": drain, "G": gate, "S": "vss", "B": "vss"},
              width, "0.13u", fingers, note)
        s.resistor("rppd", "R%d" % (20 + stage), x + 400, 250, "vdd12d", drain, load_width, load_length)
        s.wire("C%d" % (40 + stage), x + 200, 400, gate, "3f")
        s.wire("C%d" % (50 + stage), x + 400, 400, drain, "5f" if drain == "out" else "4f")
    s.write(os.path.join(OUT, "kostep_buffer.sch"))


buffer()
