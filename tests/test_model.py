import math
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    binary = tmp_path_factory.mktemp("model") / "probe.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary), "-s", "model_probe",
         str(CASES / "model_probe.sv"), str(ROOT / "model" / "kostep_model.sv")],
        check=True, capture_output=True, text=True)
    return binary


def run(probe, params, code=16, vdd33=3.3, i_fine=0.0):
    result = subprocess.run(
        ["vvp", "-n", str(probe), f"+kostep_params={params}", f"+code={code}",
         f"+vdd33={vdd33}", f"+i_fine={i_fine}"],
        capture_output=True, text=True, cwd=ROOT)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return result, figures


def divided_hz(code, vdd33=3.3, i_fine=0.0):
    current = (16 + code) * 1e-6 + 0.25 * i_fine
    return 3 * 2e9 * math.sqrt(current / 32e-6) * (1 + 0.1 * (vdd33 - 3.3)) / 24


@pytest.mark.parametrize("code, vdd33, i_fine", [
    (16, 3.3, 0.0),
    (0, 3.3, 0.0),
    (31, 3.3, 0.0),
    (30, 3.3, 0.0),
    (16, 3.8, 0.0),
    (16, 2.8, 0.0),
    (16, 3.3, 128e-6),
])
def test_divided_clock_follows_the_equation(probe, code, vdd33, i_fine):
    result, figures = run(probe, CASES / "model_known.txt", code, vdd33, i_fine)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["f_div_hz"] == pytest.approx(divided_hz(code, vdd33, i_fine), rel=1e-3)


def test_adjacent_codes_differ(probe):
    low = run(probe, CASES / "model_known.txt", 30)[1]["f_div_hz"]
    high = run(probe, CASES / "model_known.txt", 31)[1]["f_div_hz"]
    assert high / low == pytest.approx(math.sqrt(47 / 46), rel=2e-4)


def test_start_delay_and_en_low(probe):
    result, figures = run(probe, CASES / "model_known.txt")
    assert result.returncode == 0, result.stdout + result.stderr
    # first rising edge of clk_div: t_start and twelve output periods at 6 GHz
    assert figures["start_ns"] == pytest.approx(102.0, abs=0.01)
    assert figures["low_while_off"] == 1


@pytest.mark.parametrize("params, message", [
    ("model_missing.txt", "alpha missing"),
    ("model_garbled.txt", "is not a number"),
    ("model_short_table.txt", "needs 32 values"),
    ("no_such_file.txt", "cannot open"),
])
def test_bad_parameters_stop_the_simulation(probe, params, message):
    result, figures = run(probe, CASES / params)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert "f_div_hz" not in figures
