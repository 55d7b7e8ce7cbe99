"""Types out the buffer schematic as xschem text."""
import os
import sys

from schlib import Schematic

OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

BUFFER_STAGES = [
    # width, fingers, load length, supply, note
    ("8u", 2, "4.65u", "vfilter", "narrow, to keep capacitance off the summing node"),
    ("14.4u", 4, "3.08u", "vfilter", "widths and loads from a search for gain at 6 GHz within the current budget"),
    ("14.4u", 4, "2.69u", "vfilter", None),
    ("14u", 4, "2.82u", "vdd12d", None),
    ("15u", 4, "2.31u", "vdd12d", None),
]


def ports(sheet, names):
    sheet.text("typed out by xschem/gen/buffer.py, so edit the script and run it again", -400, -1100)
    for index, (kind, name) in enumerate(names):
        sheet.port(kind, name, -400, -1000 + 30 * index)


def buffer():
    s = Schematic()
    ports(s, [("iopin", "vdd12d"), ("iopin", "vss"), ("ipin", "sum"), ("ipin", "dummy"), ("ipin", "ibuf"), ("opin", "out")])

    s.text("bias", 0, -1100, 0.3)
    s.mos("lv_nmos", "M1", 0, -1000, {"D": "ibuf", "G": "ibuf", "S": "vss", "B": "vss"}, "0.39u", "0.13u", 1,
          "51 uA/um in every stage, fast enough for gain at 6 GHz")
    s.mim("C1", 400, -1000, "ibuf", "vss", "26u", "26u")
    s.wire("C30", 800, -1000, "ibuf", "3f")

    s.text("supply filter for the first three stages", 0, -850, 0.3)
    s.text("divider current on vdd12d would reach out through the gain of the later stages", 0, -810)
    s.resistor("rppd", "R1", 800, -850, "vdd12d", "vfilter", "10u", "1u", "26 ohm, a 40 mV drop")
    for index in range(4):
        s.mim("C%d" % (2 + index), 1200 + 400 * index, -850, "vfilter", "vss", "40u", "40u",
              "9.6 pF in all, a corner near 640 MHz" if index == 0 else None)
    s.wire("C31", 2800, -850, "vfilter", "5f")

    s.text("five common-source stages coupled through high-pass networks", 0, -700, 0.3)
    s.text("each gate resistor returns to its own filtered bias, so that the stages cannot loop through ibuf",
           0, -660)
    previous = "sum"
    for index, (width, fingers, load_length, supply, note) in enumerate(BUFFER_STAGES):
        stage = index + 1
        x = 800 * index
        gate, bias = "gate%d" % stage, "bias%d" % stage
        drain = "out" if stage == len(BUFFER_STAGES) else "drain%d" % stage
        s.mim("C%d" % (10 + stage), x, -560, gate, previous, "15u", "15u",
              "0.34 pF and 5 kohm: 1.9 ns, so that a step at the summing node is gone before the ring settles"
              if stage == 1 else None)
        s.resistor("rhigh", "R%d" % (10 + stage), x + 200, -560, gate, bias, "0.5u", "1.9u")
        s.resistor("rhigh", "R%d" % (20 + stage), x + 200, -400, bias, "ibuf", "0.5u", "8u",
                   "26 kohm with 0.6 pF: 16 ns" if stage == 1 else None)
        s.mim("C%d" % (20 + stage), x + 400, -400, bias, "vss", "20u", "20u")
        s.mos("lv_nmos", "M%d" % (10 + stage), x, -240, {"D": drain, "G": gate, "S": "vss", "B": "vss"},
              width, "0.13u", fingers, note)
        s.resistor("rppd", "R%d" % (30 + stage), x + 400, -240, supply, drain, "2u", load_length)
        s.wire("C%d" % (40 + stage), x + 200, -100, gate, "2f")
        s.wire("C%d" % (50 + stage), x + 400, -100, drain, "4f")
        previous = drain
    s.write(os.path.join(OUT, "kostep_buffer.sch"))


buffer()
