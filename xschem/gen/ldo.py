import sys
from schlib import Schematic

s = Schematic()
for index, (kind, name) in enumerate([
        ("iopin", "vdd33"), ("iopin", "vss"), ("ipin", "en"), ("ipin", "vref"), ("ipin", "fb"),
        ("iopin", "vdd12"), ("iopin", "vdd12d"), ("iopin", "ildo")]):
    s.port(kind, name, -400, -600 + 30 * index)

s.text("mirror load", 0, -720, 0.3)
s.mos("hv_pmos", "M3", 0, -620, {"S": "vdd33", "G": "mirror", "D": "mirror", "B": "vdd33"}, "80u", "2u", 8,
      "w=80u l=2u: 1.1 V source-gate at 100 uA")
s.mos("hv_pmos", "M4", 0, -460, {"S": "vdd33", "G": "mirror", "D": "gate", "B": "vdd33"}, "80u", "2u", 8,
      "0.27 V saturation at ss_cold lets the gate reach 2.68 V from 2.95 V")

s.text("input pair", 0, -340, 0.3)
s.mos("hv_nmos", "M1", 0, -260, {"D": "mirror", "G": "vref", "S": "tail", "B": "vss"}, "320u", "1u", 32,
      "w=320u: near weak inversion, which keeps the tail above 0.36 V")
s.mos("hv_nmos", "M2", 0, -100, {"D": "gate", "G": "fb", "S": "tail", "B": "vss"}, "320u", "1u", 32,
      "l=1u: input ro sets the 40 dB loop gain. fb is tied to vdd12 one level up")

s.text("tail enable", 0, 20, 0.3)
s.mos("hv_nmos", "M5", 0, 100, {"D": "tail", "G": "en_hv", "S": "ildo", "B": "vss"}, "40u", "0.6u", 4,
      "w=40u: 30 mV drop at 200 uA keeps the sink in saturation")

s.text("followers", 600, -720, 0.3)
s.mos("hv_nmos", "M6", 600, -620, {"D": "vdd33", "G": "gate", "S": "vdd12", "B": "vss"}, "1100u", "0.8u", 44,
      "l=0.8u cuts drain feedthrough to 1 mV per 100 mV step. w=1100u keeps the output pole above 300 MHz")
s.mos("hv_nmos", "M7", 600, -460, {"D": "vdd33", "G": "gate", "S": "vdd12d", "B": "vss"}, "645u", "0.8u", 26,
      "outside the loop. M6's length and density at mid code for the buffer and divider's 4.6 mA")

s.text("gate hold", 600, -340, 0.3)
s.mos("hv_nmos", "M8", 600, -260, {"D": "gate", "G": "en_hv_b", "S": "vss", "B": "vss"}, "2u", "0.6u", 1,
      "discharges the gate in about 60 ns")

s.text("enable level shift", 600, -140, 0.3)
s.mos("hv_nmos", "M9", 600, -60, {"D": "en_hv_b", "G": "en", "S": "vss", "B": "vss"}, "4u", "0.6u", 1,
      "gate at 1.2 V en")
s.resistor("rhigh", "R1", 1000, -80, "vdd33", "en_hv_b", "0.5e-6", "35.4e-6", "105 kohm")
s.resistor("rhigh", "R2", 1000, 20, "en_hv_b", "vss", "0.5e-6", "48.9e-6",
           "145 kohm: high level 0.58 of vdd33, 2.1 V at 3.6 V")
s.mos("hv_nmos", "M10", 600, 100, {"D": "en_hv", "G": "en_hv_b", "S": "vss", "B": "vss"}, "4u", "0.6u", 1)
s.resistor("rhigh", "R3", 1000, 100, "vdd33", "en_hv", "0.5e-6", "35.4e-6")
s.resistor("rhigh", "R4", 1000, 200, "en_hv", "vss", "0.5e-6", "48.9e-6")

s.text("gate and output capacitors", 1400, -720, 0.3)
s.mim("CG[1:0]", 1400, -620, "gate", "vss", "57.7e-6", "57.7e-6",
      "10 pF: dominant pole. The followers couple 3% of a vdd33 step through Cgd")
s.mim("CO[3:0]", 1400, -480, "vdd12", "vss", "57.7e-6", "57.7e-6", "20 pF")
s.mim("CD[1:0]", 1400, -340, "vdd12d", "vss", "57.7e-6", "57.7e-6", "10 pF")

s.text("wire loads", 1400, -220, 0.3)
for index, net in enumerate(["gate", "mirror", "tail", "en_hv", "en_hv_b"]):
    s.wire("C%d" % (index + 1), 1400 + 120 * index, -120, net, "5f")

s.write(sys.argv[1])
