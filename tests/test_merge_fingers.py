import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import merge_fingers  # noqa: E402

FINGER = "sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0"


def devices(text):
    merged, _ = merge_fingers.merge_netlist(text)
    return [line.split() for line in merged.splitlines() if line.startswith("X")]


def parameters(fields):
    return dict(field.split("=") for field in fields[6:])


def test_fingers_in_both_orders_merge_with_their_areas_on_the_right_side():
    lines = devices(f"X1 out g tail vss {FINGER}\nX2 tail g out vss {FINGER}\nX3 out g tail vss {FINGER}\n")
    assert len(lines) == 1
    assert lines[0][:6] == ["X1", "out", "g", "tail", "vss", "sg13_lv_nmos"]
    values = parameters(lines[0])
    assert values["m"] == "3" and values["w"] == "4u" and values["l"] == "0.13u"
    assert float(values["ad"]) == pytest.approx((0.76 + 1.36 + 0.76) / 3 * 1e-12)
    assert float(values["as"]) == pytest.approx((1.36 + 0.76 + 1.36) / 3 * 1e-12)
    assert float(values["pd"]) == pytest.approx((4.38 + 8.68 + 4.38) / 3 * 1e-6)


@pytest.mark.parametrize("other", [
    f"X2 out g tail vss {FINGER.replace('l=0.13u', 'l=0.5u')}",
    f"X2 out h tail vss {FINGER}",
    f"X2 out g tail sub {FINGER}",
    f"X2 out g vss vss {FINGER}",
    f"X2 out g tail vss {FINGER.replace('w=4u', 'w=2u')}",
    f"X2 out g tail vss {FINGER.replace('nmos', 'pmos')}",
])
def test_different_length_gate_bulk_pair_width_or_model_do_not_merge(other):
    assert len(devices(f"X1 out g tail vss {FINGER}\n{other}\n")) == 2


def test_finger_without_areas_stays_apart_because_the_kit_computes_them():
    bare = FINGER.replace("as=1.36p", "as=0")
    assert len(devices(f"X1 out g tail vss {FINGER}\nX2 out g tail vss {bare}\n")) == 2


def test_shorted_dummies_drop_and_other_lines_stay_as_they_are():
    text = (".subckt cell out g tail vss\n"
            f"X1 out g tail vss {FINGER}\n"
            f"X2 vss vss vss vss {FINGER}\n"
            "X3 out g cap_cmim l=20u w=20u\n"
            "C1 out vss 1.5e-15\n"
            "Rfloat0 net_1 0 1e15\n"
            ".ends cell\n")
    merged, counts = merge_fingers.merge_netlist(text)
    assert merged == text.replace(f"X2 vss vss vss vss {FINGER}\n", "")
    assert counts == {"read": 2, "dropped": 1, "written": 1}


def test_fingers_in_two_subcircuits_stay_apart():
    text = f".subckt a out g tail vss\nX1 out g tail vss {FINGER}\n.ends a\n" \
           f".subckt b out g tail vss\nX1 out g tail vss {FINGER}\n.ends b\n"
    assert len(devices(text)) == 2


@pytest.mark.parametrize("line", [
    f"X1 out g tail {FINGER}",
    "X1 out g tail vss sg13_lv_nmos ad=0.76p w=4u l=0.13u stray",
    "X1 out g tail vss sg13_lv_nmos w=4x4u l=0.13u",
    "X1 out g tail vss sg13_lv_nmos l=0.13u",
])
def test_a_garbled_device_line_fails_loudly(line, tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(f".subckt cell out g tail vss\n{line}\n.ends cell\n")
    result = subprocess.run([sys.executable, str(ROOT / "tools/merge_fingers.py"), str(path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "line 2" in result.stderr
