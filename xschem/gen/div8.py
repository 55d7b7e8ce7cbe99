import sys
from schlib import Schematic

s = Schematic()
for index, (kind, name) in enumerate([
        ("iopin", "vdd12d"), ("iopin", "vss"), ("ipin", "p1"), ("ipin", "n1"), ("ipin", "p2"), ("ipin", "n2"),
        ("ipin", "p3"), ("ipin", "n3"), ("opin", "clk_div")]):
    s.port(kind, name, -400, -600 + 30 * index)

s.text("converter bias", -400, -240, 0.3)
s.resistor("rppd", "RB", -400, -140, "vdd12d", "nbias", "0.5e-6", "60e-6", "31 kohm: 20 uA into the diode")
s.mos("lv_nmos", "MB", -400, -20, {"D": "nbias", "G": "nbias", "S": "vss", "B": "vss"}, "1u", "0.5u", 1)
s.wire("CB", -400, 100, "nbias", "5f")

notes = {
    "pre": "w=1u: 2 fF on each ring node",
    "load": "5 kohm: gain 2.5, output common mode near 0.95 V",
    "pretail": "100 uA",
    "pair": "w=3u: full steering from the preamp swing",
    "tail": "120 uA",
}
for k in (1, 2, 3):
    x = 600 * (k - 1)
    y = -700
    p, n = "p%d" % k, "n%d" % k
    pre_p, pre_n, pre_tail = "pre%d_p" % k, "pre%d_n" % k, "pre%d_tail" % k
    amp, mirror, tail, inv, ck = "amp%d" % k, "amp%d_mirror" % k, "amp%d_tail" % k, "inv%d" % k, "ck%d" % k
    first = k == 1
    s.text("converter %d%s" % (k, "" if first else ", dummy load"), x, y - 100, 0.3)
    s.resistor("rppd", "RL%da" % k, x, y, "vdd12d", pre_n, "0.5e-6", "9.6e-6", notes["load"] if first else None)
    s.resistor("rppd", "RL%db" % k, x + 300, y, "vdd12d", pre_p, "0.5e-6", "9.6e-6")
    s.mos("lv_nmos", "MI%da" % k, x, y + 120, {"D": pre_n, "G": p, "S": pre_tail, "B": "vss"}, "1u", "0.13u", 1,
          notes["pre"] if first else None)
    s.mos("lv_nmos", "MI%db" % k, x + 300, y + 120, {"D": pre_p, "G": n, "S": pre_tail, "B": "vss"}, "1u", "0.13u", 1)
    s.mos("lv_nmos", "MT%da" % k, x, y + 240, {"D": pre_tail, "G": "nbias", "S": "vss", "B": "vss"}, "5u", "0.5u", 1,
          notes["pretail"] if first else None)
    s.mos("lv_pmos", "MM%da" % k, x, y + 380, {"S": "vdd12d", "G": mirror, "D": mirror, "B": "vdd12d"}, "2u", "0.13u", 1)
    s.mos("lv_pmos", "MM%db" % k, x + 300, y + 380, {"S": "vdd12d", "G": mirror, "D": amp, "B": "vdd12d"}, "2u", "0.13u", 1)
    s.mos("lv_nmos", "MA%da" % k, x, y + 500, {"D": mirror, "G": pre_n, "S": tail, "B": "vss"}, "3u", "0.13u", 1,
          notes["pair"] if first else None)
    s.mos("lv_nmos", "MA%db" % k, x + 300, y + 500, {"D": amp, "G": pre_p, "S": tail, "B": "vss"}, "3u", "0.13u", 1)
    s.mos("lv_nmos", "MT%db" % k, x, y + 620, {"D": tail, "G": "nbias", "S": "vss", "B": "vss"}, "6u", "0.5u", 2,
          notes["tail"] if first else None)
    s.mos("lv_pmos", "MS%da" % k, x, y + 760, {"S": "vdd12d", "G": amp, "D": inv, "B": "vdd12d"}, "1u", "0.13u", 1)
    s.mos("lv_nmos", "MS%db" % k, x, y + 880, {"D": inv, "G": amp, "S": "vss", "B": "vss"}, "1u", "0.13u", 1,
          "w=1u: trip point near the middle of the amplifier swing (0.2 to 1.0 V)" if first else None)
    s.mos("lv_pmos", "MS%dc" % k, x + 300, y + 760, {"S": "vdd12d", "G": inv, "D": ck, "B": "vdd12d"}, "2u", "0.13u", 1)
    s.mos("lv_nmos", "MS%dd" % k, x + 300, y + 880, {"D": ck, "G": inv, "S": "vss", "B": "vss"}, "1u", "0.13u", 1)
    for index, (net, value) in enumerate([(pre_p, "2f"), (pre_n, "2f"), (pre_tail, "1f"), (amp, "1f"),
                                          (tail, "1f"), (inv, "1f"), (ck, "3f" if first else "5f")]):
        s.wire("CW%d%d" % (k, index), x + 80 * index, y + 1020, net, value)
    if not first:
        s.text("5 fF at ck%d stands in for the divider's clock load" % k, x, y + 1080, 0.15)

def tspc(stage, x, y, clock, q):
    a, xn, yn, b, c = ("t%d_%s" % (stage, name) for name in ("a", "x", "y", "b", "c"))
    s.text("divide-by-2 stage %d" % stage, x, y - 100, 0.3)
    s.mos("lv_pmos", "MD%da" % stage, x, y, {"S": "vdd12d", "G": q, "D": a, "B": "vdd12d"}, "1u", "0.13u", 1)
    s.mos("lv_pmos", "MD%db" % stage, x, y + 120, {"S": a, "G": clock, "D": xn, "B": "vdd12d"}, "1u", "0.13u", 1)
    s.mos("lv_nmos", "MD%dc" % stage, x, y + 240, {"D": xn, "G": q, "S": "vss", "B": "vss"}, "0.5u", "0.13u", 1)
    s.mos("lv_pmos", "MD%dd" % stage, x + 250, y, {"S": "vdd12d", "G": clock, "D": yn, "B": "vdd12d"}, "1u", "0.13u", 1)
    s.mos("lv_nmos", "MD%de" % stage, x + 250, y + 120, {"D": yn, "G": xn, "S": b, "B": "vss"}, "0.5u", "0.13u", 1)
    s.mos("lv_nmos", "MD%df" % stage, x + 250, y + 240, {"D": b, "G": clock, "S": "vss", "B": "vss"}, "0.5u", "0.13u", 1)
    s.mos("lv_pmos", "MD%dg" % stage, x + 500, y, {"S": "vdd12d", "G": yn, "D": q, "B": "vdd12d"}, "1u", "0.13u", 1)
    s.mos("lv_nmos", "MD%dh" % stage, x + 500, y + 120, {"D": q, "G": clock, "S": c, "B": "vss"}, "0.5u", "0.13u", 1)
    s.mos("lv_nmos", "MD%di" % stage, x + 500, y + 240, {"D": c, "G": yn, "S": "vss", "B": "vss"}, "0.5u", "0.13u", 1)

def inverter(name, x, y, a, out, wp, wn):
    s.mos("lv_pmos", name + "a", x, y, {"S": "vdd12d", "G": a, "D": out, "B": "vdd12d"}, wp, "0.13u", 1)
    s.mos("lv_nmos", name + "b", x, y + 120, {"D": out, "G": a, "S": "vss", "B": "vss"}, wn, "0.13u", 1)

top = 600
s.text("d is tied to q, which makes each stage a toggle that halves from any start", 0, top - 160, 0.2)
tspc(1, 0, top, "ck1", "q1")
inverter("MQ1", 800, top, "q1", "q1_b", "1u", "0.5u")
tspc(2, 1100, top, "q1_b", "q2")
inverter("MQ2", 1900, top, "q2", "q2_b", "1u", "0.5u")
tspc(3, 2200, top, "q2_b", "q3")
s.text("output driver", 3000, top - 100, 0.3)
inverter("MQ3", 3000, top, "q3", "clk_div", "2u", "1u")
s.wire("CQ1", 800, top + 300, "q1_b", "2f")
s.wire("CQ2", 1900, top + 300, "q2_b", "2f")
s.wire("CQ3", 3000, top + 300, "q3", "1f")

s.write(sys.argv[1])
