import pathlib

import numpy as np
import pytest

from kostep import model
from kostep import model_bench

CASES = pathlib.Path(__file__).parent / "cases"
UNIT = 1.8e-6


def known_parameters():
    return model.parse_parameters((CASES / "model_params.txt").read_text())


def test_dac_log_gives_the_table_and_the_fine_run():
    table, fine = model.read_dac_log((CASES / "model_dac.log").read_text())
    assert len(table) == 32
    assert table[0] == pytest.approx(39 * UNIT)
    assert table[31] == pytest.approx(70 * UNIT)
    assert fine == pytest.approx((1e-5, 55 * UNIT + 0.25e-5))


@pytest.mark.parametrize("name", ["model_dac_short.log", "model_dac_no_fine.log", "model_dac_out_of_order.log",
                                  "model_dac_garbled.log"])
def test_broken_dac_logs_fail(name):
    with pytest.raises(model.ModelError):
        model.read_dac_log((CASES / name).read_text())


def test_empty_dac_log_fails():
    with pytest.raises(model.ModelError):
        model.read_dac_log("")


def test_parameter_file_reads_back_as_written():
    parameters = known_parameters()
    assert parameters["alpha"] == 0.75 and parameters["g_fine"] == 0.25
    text = model.format_parameters(parameters, "generated for a test")
    assert text.startswith("# generated for a test\n")
    assert model.parse_parameters(text) == parameters


@pytest.mark.parametrize("name", ["model_params_no_alpha.txt", "model_params_short_table.txt",
                                  "model_params_garbled.txt"])
def test_broken_parameter_files_fail(name):
    with pytest.raises(model.ModelError):
        model.parse_parameters((CASES / name).read_text())


def test_output_frequency_follows_the_equation():
    parameters = known_parameters()
    # code 16 with no fine current at 3.3 V is exactly three times f_ring0
    assert model.output_hz(parameters, 16, 0.0, 3.3) == pytest.approx(6.0e9, rel=1e-12)
    ratio = (70 * UNIT + 0.25 * 1e-5) / (55 * UNIT)
    assert model.output_hz(parameters, 31, 1e-5, 3.0) == pytest.approx(6.0e9 * ratio ** 0.75 * (1 - 0.003), rel=1e-12)


def test_fit_recovers_the_parameters_it_was_made_from():
    known = known_parameters()
    table, fine = model.read_dac_log((CASES / "model_dac.log").read_text())
    for vdd, moved in ((3.0, 3.3), (3.6, 3.3), (3.3, 3.0)):
        runs = [model.output_hz(known, code, model.FINE_MID_A, vdd) for code in (0, 31, 16)]
        moved_hz = model.output_hz(known, 16, model.FINE_MID_A, moved)
        fitted = model.fit(table, fine, *runs, vdd, moved_hz, moved)
        for name in ("f_ring0_hz", "alpha", "g_fine", "k_supply_per_v"):
            assert fitted[name] == pytest.approx(known[name], rel=1e-6), name
        assert fitted["i_dac_a"] == table


def test_fit_takes_the_supply_slope_with_its_sign():
    known = dict(known_parameters(), k_supply_per_v=-0.02)
    table, fine = model.read_dac_log((CASES / "model_dac.log").read_text())
    runs = [model.output_hz(known, code, model.FINE_MID_A, 3.0) for code in (0, 31, 16)]
    fitted = model.fit(table, fine, *runs, 3.0, model.output_hz(known, 16, model.FINE_MID_A, 3.3), 3.3)
    assert fitted["k_supply_per_v"] == pytest.approx(-0.02, rel=1e-6)


def test_fit_refuses_runs_that_cannot_give_parameters():
    table, fine = model.read_dac_log((CASES / "model_dac.log").read_text())
    with pytest.raises(model.ModelError):
        model.fit(table, fine, 4.6e9, 6.6e9, 5.7e9, 3.3, 5.7e9, 3.3)
    with pytest.raises(model.ModelError):
        model.fit(table, fine, 0.0, 6.6e9, 5.7e9, 3.3, 5.7e9, 3.0)
    with pytest.raises(model.ModelError):
        model.fit(list(reversed(table)), fine, 4.6e9, 6.6e9, 5.7e9, 3.3, 5.7e9, 3.0)


def test_step_of_an_even_dac_is_largest_at_code_zero():
    parameters = known_parameters()
    fine_units = 0.25 * model.FINE_MID_A / UNIT
    expected = 100 * (((40 + fine_units) / (39 + fine_units)) ** 0.75 - 1)
    assert model.step_pct(parameters, 3.3) == pytest.approx(expected, rel=1e-9)


def test_step_finds_a_wide_bit_up_or_down_in_either_order():
    parameters = known_parameters()
    units = np.arange(39.0, 71.0)
    for wide_code, down_code in ((8, 20), (20, 8)):
        table = units.copy()
        table[wide_code:] += 3
        table[down_code:] -= 5
        parameters["i_dac_a"] = list(table * UNIT)
        hz = model.code_frequencies(parameters, 3.3)
        expected = max(hz[wide_code] / hz[wide_code - 1] - 1, 1 - hz[down_code] / hz[down_code - 1])
        assert model.step_pct(parameters, 3.3) == pytest.approx(100 * expected, rel=1e-9)


def test_range_takes_the_extremes_wherever_they_fall():
    parameters = known_parameters()
    for table in (np.arange(39.0, 71.0), np.arange(70.0, 38.0, -1)):
        parameters["i_dac_a"] = list(table * UNIT)
        hz = model.code_frequencies(parameters, 3.3)
        figures = model.frequency_range(parameters, 3.3)
        assert figures["fmin_ghz"] == pytest.approx(min(hz) / 1e9)
        assert figures["fmax_ghz"] == pytest.approx(max(hz) / 1e9)
        assert figures["range_ratio"] == pytest.approx(max(hz) / min(hz))
        assert figures["range_ratio"] > 1.3


def test_agreement_and_calibrated_error_on_either_side():
    parameters = known_parameters()
    model_hz = model.output_hz(parameters, 16, model.FINE_MID_A, 3.3)
    assert model.agree_pct(parameters, model_hz / 1.02, 3.3) == pytest.approx(2.0, rel=1e-9)
    assert model.agree_pct(parameters, model_hz / 0.97, 3.3) == pytest.approx(3.0, rel=1e-9)
    assert model.cal_err_pct(6.09e9) == pytest.approx(1.5, rel=1e-9)
    assert model.cal_err_pct(5.94e9) == pytest.approx(1.0, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.cal_err_pct(0.0)


def test_transient_figures_use_the_last_window(tmp_path):
    step = 2e-12
    time = np.arange(0, 24e-9 + step / 2, step)
    phase = 2 * np.pi * 2e9 * time
    ring = np.sin(phase)
    path = tmp_path / "ring.txt"
    np.savetxt(path, np.column_stack([time, ring]), fmt="%.12e")
    figures = model.transient_figures(path)
    assert figures["fout_hz"] == pytest.approx(6e9, rel=1e-4)
    assert figures["drift_pct"] < 1e-3


def test_transient_figures_fail_on_a_coarse_or_missing_record(tmp_path):
    time = np.arange(0, 24e-9, 5e-12)
    path = tmp_path / "ring.txt"
    np.savetxt(path, np.column_stack([time, np.sin(2 * np.pi * 2e9 * time)]), fmt="%.12e")
    with pytest.raises(model.ModelError):
        model.transient_figures(path)
    with pytest.raises(model.ModelError):
        model.transient_figures(tmp_path / "none.txt")
    with pytest.raises(model.ModelError):
        model.transient_figures(CASES / "garbled.txt")


def test_flatten_reads_includes_and_drops_the_netlist_cells(tmp_path):
    (tmp_path / "top.sp").write_text("title\n.include parts.inc\nx1 a b cell\n.end\n")
    (tmp_path / "parts.inc").write_text(".subckt cell a b\nr1 a b 1\n.ends cell\n.subckt other a b\nr1 a b 2\n.ends\n")
    text = model_bench.flatten(tmp_path / "top.sp", {"cell"})
    assert text.splitlines()[0] == "title"
    assert ".subckt cell" not in text and ".subckt other a b" in text and "x1 a b cell" in text
    (tmp_path / "broken.sp").write_text("title\n.include missing.inc\n")
    with pytest.raises(model.ModelError):
        model_bench.flatten(tmp_path / "broken.sp", set())
