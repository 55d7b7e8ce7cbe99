import math
import pathlib

import numpy as np
import pytest

from kostep import measure

CASES = pathlib.Path(__file__).parent / "cases"
RING_HZ = 2e9


def tones(amplitudes, phases=None, periods=20, points=200, ring_hz=RING_HZ, offset=0.3):
    """A sum of harmonics of ring_hz on a slightly uneven time grid, as a simulator gives."""
    count = periods * points
    time = np.linspace(0, periods / ring_hz, count)
    time[1:-1] += (np.random.default_rng(7).random(count - 2) - 0.5) * 0.2 / (points * ring_hz)
    phases = phases or [0.0] * len(amplitudes)
    value = offset + sum(a * np.sin(2 * np.pi * (k + 1) * ring_hz * time + p) for k, (a, p) in enumerate(zip(amplitudes, phases)))
    ring = np.sin(2 * np.pi * ring_hz * time)
    return time, value, ring


def test_rejection_swing_and_frequency_of_a_known_tone_sum():
    time, out, ring = tones([0.010, 0.004, 0.100], phases=[0.3, 1.1, 0.7])
    figures = measure.output_figures(time, out, ring)
    assert figures["frej_db"] == pytest.approx(20.0, abs=0.05)
    assert figures["h2rej_db"] == pytest.approx(20 * math.log10(25), abs=0.05)
    assert figures["swing_mvpp"] == pytest.approx(200.0, rel=2e-3)
    assert figures["fout_ghz"] == pytest.approx(6.0, rel=1e-4)


def test_rejection_sign_follows_which_tone_is_larger():
    time, out, ring = tones([0.100, 0.004, 0.010])
    assert measure.output_figures(time, out, ring)["frej_db"] == pytest.approx(-20.0, abs=0.05)


def test_fundamental_and_second_are_not_swapped():
    time, out, ring = tones([0.010, 0.001, 0.100])
    figures = measure.output_figures(time, out, ring)
    assert figures["frej_db"] == pytest.approx(20.0, abs=0.05)
    assert figures["h2rej_db"] == pytest.approx(40.0, abs=0.1)


def test_frequency_counts_rising_edges_not_both():
    time, _, ring = tones([0.1], ring_hz=1.5e9)
    assert measure.frequency(time, ring) == pytest.approx(1.5e9, rel=1e-4)


def test_rising_crossings_fall_on_rising_edges():
    time = np.linspace(0, 2e-9, 4001)
    value = np.sin(2 * np.pi * 1e9 * time + 0.5 * np.pi)
    edges = measure.rising_crossings(time, value, 0.0)
    assert edges == pytest.approx([0.75e-9, 1.75e-9], abs=1e-13)


def test_largest_deviation_picks_the_worse_side_in_either_order():
    for first, second in ((0.004, -0.007), (-0.007, 0.004)):
        time = np.linspace(0, 60e-9, 120001)
        hz = np.where(time < 20e-9, RING_HZ, np.where(time < 40e-9, RING_HZ * (1 + first), RING_HZ * (1 + second)))
        phase = 2 * np.pi * np.cumsum(hz) * (time[1] - time[0])
        ring = np.sin(phase)
        deviation = measure.largest_deviation_pct(time, ring, RING_HZ, 20e-9, 60e-9)
        assert deviation == pytest.approx(0.7, abs=0.02)


def test_settle_time_is_the_last_period_outside_the_tolerance():
    time = np.linspace(0, 200e-9, 400001)
    hz = np.where(time < 80e-9, RING_HZ * 0.95, np.where(time < 120e-9, RING_HZ * 1.02, RING_HZ))
    ring = np.sin(2 * np.pi * np.cumsum(hz) * (time[1] - time[0]))
    assert measure.settle_time(time, ring, RING_HZ) == pytest.approx(120e-9, abs=1e-9)
    hz = np.where(time < 80e-9, RING_HZ * 1.02, np.where(time < 120e-9, RING_HZ * 0.95, RING_HZ))
    ring = np.sin(2 * np.pi * np.cumsum(hz) * (time[1] - time[0]))
    assert measure.settle_time(time, ring, RING_HZ) == pytest.approx(120e-9, abs=1e-9)


def test_unsettled_record_fails():
    time = np.linspace(0, 20e-9, 40001)
    ring = np.sin(2 * np.pi * RING_HZ * 1.05 * time)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, ring, RING_HZ)


def test_wrdata_case_file_reads_back_its_tones():
    time, columns = measure.read_wrdata(CASES / "tones.txt", ["out", "ring"])
    figures = measure.output_figures(time, columns["out"], columns["ring"])
    assert figures["frej_db"] == pytest.approx(20 * math.log10(0.1 / 0.02), abs=0.1)
    assert figures["swing_mvpp"] == pytest.approx(200.0, rel=5e-3)


@pytest.mark.parametrize("name", ["garbled.txt", "missing_column.txt", "absent.txt", "empty.txt"])
def test_bad_wrdata_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / name, ["out", "ring"])


def test_flat_or_edgeless_signal_fails():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, np.full(100, 0.6))
    with pytest.raises(measure.MeasureError):
        measure.output_figures(time, np.sin(time * 1e9), np.linspace(-1, 1, 100))


def test_ring_mode_prints_the_rejection_frequency_and_drift(capsys):
    measure.main(["ring", str(CASES / "tones.txt")])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"frej_db", "fout_ghz", "drift_pct"}
    assert float(printed["drift_pct"]) < 0.01
    assert float(printed["frej_db"]) == pytest.approx(20 * math.log10(0.1 / 0.02), abs=0.1)
    assert float(printed["fout_ghz"]) == pytest.approx(6.0, rel=1e-3)


def test_command_line_fails_on_unknown_kind(capsys):
    with pytest.raises(measure.MeasureError):
        measure.main(["spectrum", str(CASES / "tones.txt")])


def test_settling_ramp_does_not_count_as_fundamental():
    time, out, ring = tones([0.0, 0.0, 0.100])
    ramp = 0.05 * time / time[-1]
    figures = measure.output_figures(time, out + ramp, ring)
    assert figures["frej_db"] > 40
    assert figures["swing_mvpp"] == pytest.approx(200.0, rel=2e-3)


def test_level_settle_time_takes_the_last_excursion_either_side():
    time = np.linspace(0, 300e-9, 3001)
    for sign in (1, -1):
        value = 1.2 + sign * np.where(time < 100e-9, 0.5, np.where(time < 150e-9, -0.02, 0.0))
        assert measure.level_settle_time(time, value, 0.004) == pytest.approx(150e-9, abs=0.2e-9)


def test_level_settle_time_is_interpolated_between_coarse_points():
    time = np.concatenate([np.linspace(0, 200e-9, 11), np.linspace(200e-9, 300e-9, 1001)[1:]])
    value = 1.2 - 0.1 * np.clip(1 - time / 200e-9, 0, None)
    assert measure.level_settle_time(time, value, 0.004) == pytest.approx(192e-9, abs=0.01e-9)


def test_level_still_moving_at_the_end_fails():
    time = np.linspace(0, 300e-9, 3001)
    with pytest.raises(measure.MeasureError):
        measure.level_settle_time(time, 1.2 + 0.1 * (time > 299e-9), 0.004)


def chirp(relative_drift, window=15e-9, points_per_ns=2000):
    """A ring node whose frequency moves linearly by relative_drift across the window."""
    time = np.linspace(0, window, int(window * 1e9 * points_per_ns) + 1)
    hz = RING_HZ * (1 + relative_drift * time / window)
    ring = np.sin(2 * np.pi * np.cumsum(hz) * (time[1] - time[0]))
    return time, ring


def test_drift_of_a_linear_chirp_in_either_direction():
    for drift in (0.002, -0.002):
        time, ring = chirp(drift)
        assert measure.frequency_drift_pct(time, ring, 0, 15e-9) == pytest.approx(0.2, rel=0.05)


def test_drift_of_a_steady_tone_is_near_zero_and_a_larger_one_reads_larger():
    time, ring = chirp(0.0)
    assert measure.frequency_drift_pct(time, ring, 0, 15e-9) < 0.005
    time, ring = chirp(0.001)
    small = measure.frequency_drift_pct(time, ring, 0, 15e-9)
    time, ring = chirp(0.004)
    assert measure.frequency_drift_pct(time, ring, 0, 15e-9) == pytest.approx(4 * small, rel=0.05)


def test_drift_needs_four_whole_periods():
    time, ring = chirp(0.001)
    with pytest.raises(measure.MeasureError):
        measure.frequency_drift_pct(time, ring, 0, 1.5e-9)


def test_smallest_swing_picks_the_weaker_node_in_either_order():
    time = np.linspace(0, 5e-9, 5001)
    strong = 0.15 * np.sin(2 * np.pi * RING_HZ * time)
    weak = 0.09 * np.sin(2 * np.pi * RING_HZ * time)
    assert measure.smallest_swing_mvpp([strong, weak]) == pytest.approx(180, rel=1e-3)
    assert measure.smallest_swing_mvpp([weak, strong]) == pytest.approx(180, rel=1e-3)


def test_smallest_swing_of_no_node_fails():
    with pytest.raises(measure.MeasureError):
        measure.smallest_swing_mvpp([])


def test_fine_steps_pass_and_a_coarse_stretch_in_the_window_fails():
    time = np.concatenate([np.linspace(0, 10e-9, 5001), np.linspace(10e-9, 20e-9, 2001)[1:], np.linspace(20e-9, 30e-9, 5001)[1:]])
    measure.require_fine_steps(time, 0, 10e-9)
    measure.require_fine_steps(time, 20e-9, 30e-9)
    with pytest.raises(measure.MeasureError):
        measure.require_fine_steps(time, 15e-9, 25e-9)
    with pytest.raises(measure.MeasureError):
        measure.require_fine_steps(time, 40e-9, 50e-9)


def write_trim_records(folder, coarse_from):
    fine = np.linspace(0, coarse_from, round(coarse_from / 2e-12) + 1)
    coarse = np.linspace(coarse_from, 16e-9, round((16e-9 - coarse_from) / 4e-12) + 1)
    time = np.concatenate([fine, coarse[1:]])
    phase = 2 * np.pi * RING_HZ * time
    out = 0.1 * np.sin(3 * phase) + 0.01 * np.sin(phase) + 0.004 * np.sin(2 * phase)
    table = np.column_stack([time, out, time, np.sin(phase)])
    for name in ("found", "next", "0", "31"):
        np.savetxt(folder / f"trim_{name}.txt", table)


def test_trim_record_stepped_coarsely_in_its_window_fails(tmp_path, capsys):
    write_trim_records(tmp_path, 16e-9)
    measure.main(["trim", str(tmp_path)])
    assert "err_pct" in capsys.readouterr().out
    write_trim_records(tmp_path, 12e-9)
    with pytest.raises(measure.MeasureError):
        measure.main(["trim", str(tmp_path)])


def write_start_record(path, coarse_from, coarse_to):
    fine_step, coarse_step = 2e-12, 5e-12
    time = np.concatenate([np.arange(0, coarse_from, fine_step), np.arange(coarse_from, coarse_to, coarse_step),
                           np.arange(coarse_to, 200e-9, fine_step)])
    hz = np.where(time < 100e-9, 0.95 * RING_HZ, RING_HZ)
    phase = 2 * np.pi * np.concatenate([[0], np.cumsum(hz[:-1] * np.diff(time))])
    out = 0.1 * np.sin(3 * phase) + 0.01 * np.sin(phase) + 0.004 * np.sin(2 * phase)
    en = np.clip((time - 5e-9) / 1e-9, 0, 1) * 1.2
    flat = np.full_like(time, 1.2)
    columns = [out, np.sin(phase), np.sin(phase / 8), en] + [flat] * 7
    np.savetxt(path, np.column_stack([column for values in columns for column in (time, values)]))


def test_start_settle_time_next_to_a_coarse_stretch_fails(tmp_path, capsys):
    record = tmp_path / "start_run.txt"
    write_start_record(record, 130e-9, 150e-9)
    measure.main(["start", str(record)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["settle_ns"]) == pytest.approx(100 - 5.5, abs=0.6)
    assert float(printed["div_ratio"]) == pytest.approx(24, rel=1e-4)
    write_start_record(record, 105e-9, 150e-9)
    with pytest.raises(measure.MeasureError):
        measure.main(["start", str(record)])


def square(duty, shift_deg=0.0, periods=12, points=400, hz=RING_HZ):
    """A square wave between -1 and 1 at hz, high for duty of each period, its high span centred at shift_deg."""
    time = np.linspace(0, periods / hz, periods * points)
    phase = np.mod(hz * time - shift_deg / 360.0 + 0.5 * duty, 1.0)
    return time, np.where(phase < duty, 1.0, -1.0)


def test_duty_of_known_squares_in_either_order():
    for duty in (0.42, 0.55):
        time, value = square(duty)
        assert measure.duty_pct(time, value, 0, time[-1]) == pytest.approx(100 * duty, abs=0.1)


def test_duty_is_not_the_low_share():
    time, value = square(0.3)
    assert measure.duty_pct(time, -value, 0, time[-1]) == pytest.approx(70.0, abs=0.1)


def test_centre_phase_follows_the_shift_and_its_sign():
    for shift in (35.0, -80.0):
        time, value = square(0.5, shift)
        assert measure.centre_phase_deg(time, value, RING_HZ, 0, time[-1]) == pytest.approx(shift, abs=0.2)


def test_centre_phase_ignores_the_duty():
    time, value = square(0.4, 50.0)
    assert measure.centre_phase_deg(time, value, RING_HZ, 0, time[-1]) == pytest.approx(50.0, abs=0.2)


def test_spacing_error_picks_the_worst_gap_in_any_order():
    assert measure.spacing_error_deg([0.0, 120.0, 240.0]) == pytest.approx(0.0, abs=1e-9)
    assert measure.spacing_error_deg([0.0, 125.0, 240.0]) == pytest.approx(5.0, abs=1e-9)
    assert measure.spacing_error_deg([240.0, -235.0, 0.0]) == pytest.approx(5.0, abs=1e-9)


def test_one_phase_turned_half_a_turn_leaves_a_gap_of_240_degrees():
    assert measure.spacing_error_deg([0.0, 120.0 + 180.0, 240.0]) == pytest.approx(120.0, abs=1e-9)


def test_duty_of_a_signal_that_never_crosses_fails():
    time, value = square(0.5)
    with pytest.raises(measure.MeasureError):
        measure.duty_pct(time, value + 3.0, 0, time[-1])


def test_pair_figures_read_the_summing_node_and_the_buffer_gain():
    time, sum_node, ring = tones([0.002, 0.001, 0.010], periods=24)
    out = 5 * (sum_node - 0.3) + 0.6
    out += 0.02 * np.sin(2 * np.pi * 3 * RING_HZ * time)
    gates = [square(0.5, shift, periods=24, points=200)[1] for shift in (0.0, 120.0, 240.0)]
    figures = measure.pair_figures(time, ring, sum_node, out, gates, 10e-9)
    assert figures["sum_h1_mvpp"] == pytest.approx(4.0, rel=1e-2)
    assert figures["sum_h2_mvpp"] == pytest.approx(2.0, rel=1e-2)
    assert figures["sum_h3_mvpp"] == pytest.approx(20.0, rel=1e-2)
    assert figures["buffer_gain_h1"] == pytest.approx(5.0, rel=1e-2)
    assert figures["buffer_gain_h3"] == pytest.approx(7.0, rel=1e-2)
    assert figures["tap_spacing_error_deg"] == pytest.approx(0.0, abs=1.0)
    assert figures["gate_duty_min_pct"] == pytest.approx(50.0, abs=0.5)
