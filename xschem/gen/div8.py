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
                                          (tail, "1f"), (inv, "1f"), (ck, "3f" if first else "10f")]):
        s.wire("CW%d%d" % (k, index), x + 80 * index, y + 1020, net, value)
    if not first:
        s.text("10 fF at ck%d stands in for the latches' clock load and the clock inverter" % k, x, y + 1080, 0.15)

def toggle(stage, x, y, clock, clock_b, q, q_b):
    a, m, b = ("l%d_%s" % (stage, name) for name in ("a", "m", "b"))
    s.text("divide-by-2 stage %d" % stage, x, y - 100, 0.3)

    # master, open while the clock is low
    s.mos("lv_nmos", "MG%da" % stage, x, y, {"D": a, "G": clock_b, "S": q_b, "B": "vss"}, "0.5u", "0.13u", 1,
          "0.5u/1u: toggles at the 2.3 GHz ring of ff_hot code 31 with room" if stage == 1 else None)
    s.mos("lv_pmos", "MG%db" % stage, x, y + 120, {"S": q_b, "G": clock, "D": a, "B": "vdd12d"}, "1u", "0.13u", 1)
    inverter("MN%d" % stage, x + 250, y, a, m, "1u", "0.5u")
    clocked_keeper("MK%d" % stage, x + 500, y, m, a, clock, clock_b)

    # slave, open while the clock is high
    s.mos("lv_nmos", "MG%dc" % stage, x + 750, y, {"D": b, "G": clock, "S": m, "B": "vss"}, "0.5u", "0.13u", 1)
    s.mos("lv_pmos", "MG%dd" % stage, x + 750, y + 120, {"S": m, "G": clock_b, "D": b, "B": "vdd12d"}, "1u", "0.13u", 1)
    inverter("MO%d" % stage, x + 1000, y, b, q, "1u", "0.5u")
    clocked_keeper("ML%d" % stage, x + 1250, y, q, b, clock_b, clock)

def clocked_keeper(name, x, y, a, out, enable, enable_b):
    s.mos("lv_pmos", name + "a", x, y, {"S": "vdd12d", "G": enable_b, "D": name.lower() + "_p", "B": "vdd12d"},
          "0.3u", "0.13u", 1, "0.3u: weak, and off while its gate is open" if name == "MK1" else None)
    s.mos("lv_pmos", name + "b", x, y + 120, {"S": name.lower() + "_p", "G": a, "D": out, "B": "vdd12d"}, "0.3u", "0.13u", 1)
    s.mos("lv_nmos", name + "c", x, y + 240, {"D": out, "G": a, "S": name.lower() + "_n", "B": "vss"}, "0.3u", "0.13u", 1)
    s.mos("lv_nmos", name + "d", x, y + 360, {"D": name.lower() + "_n", "G": enable, "S": "vss", "B": "vss"}, "0.3u", "0.13u", 1)

def inverter(name, x, y, a, out, wp, wn):
    s.mos("lv_pmos", name + "a", x, y, {"S": "vdd12d", "G": a, "D": out, "B": "vdd12d"}, wp, "0.13u", 1)
    s.mos("lv_nmos", name + "b", x, y + 120, {"D": out, "G": a, "S": "vss", "B": "vss"}, wn, "0.13u", 1)

top = 600
s.text("each stage latches its own inverted output, so it toggles from any start; static latches hold their state "
       "while the clock stops and leave no node floating at the operating point", 0, top - 160, 0.2)
s.text("clock complement", -600, top - 100, 0.3)
inverter("MC1", -600, top, "ck1", "ck1_b", "2u", "1u")
s.text("2u/1u: the latches' clock edges stay sharp at 2.3 GHz; inv1 alone could not also drive them", -540, top + 260, 0.15)
s.wire("CC1", -600, top + 300, "ck1_b", "2f")
toggle(1, 0, top, "ck1", "ck1_b", "q1", "q1_b")
inverter("MQ1", 1600, top, "q1", "q1_b", "1u", "0.5u")
toggle(2, 1900, top, "q1_b", "q1", "q2", "q2_b")
inverter("MQ2", 3500, top, "q2", "q2_b", "1u", "0.5u")
toggle(3, 3800, top, "q2_b", "q2", "q3", "q3_b")
inverter("MF3", 5400, top, "q3", "q3_b", "1u", "0.5u")
s.text("output driver", 5700, top - 100, 0.3)
inverter("MQ3", 5700, top, "q3", "clk_div", "2u", "1u")
s.wire("CQ1", 1600, top + 300, "q1_b", "2f")
s.wire("CQ2", 3500, top + 300, "q2_b", "2f")
s.wire("CQ3", 5700, top + 300, "q3", "1f")

s.write(sys.argv[1])
