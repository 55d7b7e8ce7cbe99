"""Frequency, harmonic rejection, swing and per-period frequency of KOSTEP waveforms."""
import math
import sys

import numpy as np


RING_NODES = ["p1", "n1", "p2", "n2", "p3", "n3"]
PAIR_GATES = ["tg1", "dg1", "tg2", "dg2", "tg3", "dg3"]
OUT_COLUMNS = ["out", "clk_div", "ring"] + RING_NODES + ["sum", "dummy"] + PAIR_GATES + ["vdd12", "vdd12d"]
START_COLUMNS = ["out", "ring", "clk_div", "en", "vdd12", "vx", "vbp", "vtail", "gate", "en_hv", "en_hv_b"]
RIPPLE_START = 30e-9
FINE_STEP = 2e-12
SETTLE_MARGIN = 10e-9


class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, which repeats the time before every vector."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape[0] < 16 or table.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns and 16 rows or more, found {table.shape[1]} and {table.shape[0]}")
    time = table[:, 0]
    if not np.all(np.isfinite(table)) or np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not rise strictly, or a value is not finite")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def require_fine_steps(time, start, stop, step=FINE_STEP):
    """Fail unless the record is stepped at step or finer from start to stop, as the frequency figures need."""
    inside = time[(time >= start) & (time <= stop)]
    if inside.size < 2:
        raise MeasureError(f"no record between {start:g} and {stop:g} s")
    if np.diff(inside).max() > 1.001 * step:
        raise MeasureError(f"steps over {step:g} s between {start:g} and {stop:g} s, where a figure is taken")


def rising_crossings(time, value, level):
    """Times at which value rises through level, interpolated, re-armed only a quarter of the span below it."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 4:
        raise MeasureError("time and value must be equal vectors of 4 points or more")
    span = value.max() - value.min()
    if not span > 0:
        raise MeasureError("the signal is flat")
    low, armed, found = level - 0.25 * span, False, []
    for index in range(1, value.size):
        if value[index] < low:
            armed = True
        elif armed and value[index - 1] < level <= value[index]:
            fraction = (level - value[index - 1]) / (value[index] - value[index - 1])
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
            armed = False
    return np.array(found)


def period_frequencies(time, value, level=None):
    """Midpoint times and frequencies of every whole period."""
    value = np.asarray(value, float)
    edges = rising_crossings(time, value, 0.5 * (value.max() + value.min()) if level is None else level)
    if edges.size < 3:
        raise MeasureError(f"{edges.size} rising edges found; a frequency needs three or more")
    return 0.5 * (edges[1:] + edges[:-1]), 1.0 / np.diff(edges)


def frequency(time, value, level=None):
    """Average frequency over the whole periods in the record."""
    value = np.asarray(value, float)
    edges = rising_crossings(time, value, 0.5 * (value.max() + value.min()) if level is None else level)
    if edges.size < 3:
        raise MeasureError(f"{edges.size} rising edges found; a frequency needs three or more")
    return (edges.size - 1) / (edges[-1] - edges[0])


def harmonics(time, value, reference, orders=(1, 2, 3), points_per_period=256, highest=8):
    """Amplitudes of the harmonics of the reference's frequency in value, over whole reference periods.

    The record is cut at the first and last rising edge of the reference and resampled on a uniform grid. The
    harmonics up to the eighth are fitted by least squares together with a straight line, so that the settling
    of a coupling capacitor does not leak into them.
    """
    time = np.asarray(time, float)
    edges = rising_crossings(time, reference, 0.5 * (np.max(reference) + np.min(reference)))
    if edges.size < 3:
        raise MeasureError(f"{edges.size} reference edges found; harmonics need two whole periods")
    if max(orders) > highest:
        raise MeasureError(f"harmonics above the {highest}th are not fitted")
    periods = edges.size - 1
    hz = periods / (edges[-1] - edges[0])
    grid = np.linspace(edges[0], edges[-1], periods * points_per_period, endpoint=False)
    samples = np.interp(grid, time, np.asarray(value, float))
    phase = 2 * np.pi * hz * (grid - grid[0])
    columns = [np.ones_like(grid), (grid - grid[0]) * hz]
    for order in range(1, highest + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    fit = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)[0]
    return {order: float(np.hypot(fit[2 * order], fit[2 * order + 1])) for order in orders}, hz


def output_figures(time, out, ring):
    """Rejection of the fundamental and second harmonic, swing of the third, and the output frequency.

    ring is a differential ring node (one stage's outputs subtracted), whose frequency is the fundamental.
    """
    amplitude, ring_hz = harmonics(time, out, ring)
    if not amplitude[3] > 0:
        raise MeasureError("no third harmonic at the output")
    if amplitude[1] <= 0 or amplitude[2] <= 0:
        raise MeasureError("a harmonic is exactly zero, which no simulation gives")
    return {
        "frej_db": 20 * math.log10(amplitude[3] / amplitude[1]),
        "h2rej_db": 20 * math.log10(amplitude[3] / amplitude[2]),
        "swing_mvpp": 2e3 * amplitude[3],
        "fout_ghz": 3 * ring_hz / 1e9,
    }


def largest_deviation_pct(time, ring, reference_hz, start, stop):
    """Largest distance of the per-period frequency from reference_hz, for periods wholly inside start to stop."""
    if not reference_hz > 0:
        raise MeasureError("the reference frequency must be positive")
    middle, per_period = period_frequencies(time, ring, 0.0)
    spans = 0.5 / per_period
    inside = (middle - spans >= start) & (middle + spans <= stop)
    if not inside.any():
        raise MeasureError(f"no whole period between {start:g} and {stop:g} s")
    return 100 * np.max(np.abs(per_period[inside] / reference_hz - 1))


def frequency_drift_pct(time, ring, start, stop):
    """Change of the per-period frequency across start to stop, from a straight-line fit, in percent of its mean."""
    middle, per_period = period_frequencies(time, ring, 0.0)
    spans = 0.5 / per_period
    inside = (middle - spans >= start) & (middle + spans <= stop)
    if inside.sum() < 4:
        raise MeasureError(f"{inside.sum()} whole periods between {start:g} and {stop:g} s; a drift needs four or more")
    slope = np.polyfit(middle[inside], per_period[inside], 1)[0]
    return 100 * abs(slope) * (stop - start) / per_period[inside].mean()


def smallest_swing_mvpp(nodes):
    """Peak-to-peak swing of the node that swings least, in mV."""
    if not nodes:
        raise MeasureError("no node to measure")
    return 1e3 * min(float(np.max(node) - np.min(node)) for node in nodes)


def high_spans(time, value, start, stop):
    """Rising and falling zero crossings of value between start and stop, paired as whole high spans."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    keep = (time >= start) & (time <= stop)
    rising = rising_crossings(time[keep], value[keep], 0.0)
    falling = rising_crossings(time[keep], -value[keep], 0.0)
    if rising.size < 3 or falling.size < 3:
        raise MeasureError(f"{rising.size} rising and {falling.size} falling crossings; a duty needs three of each")
    falling = falling[falling > rising[0]]
    count = min(rising.size - 1, falling.size)
    if count < 2 or np.any(falling[:count] >= rising[1:count + 1]):
        raise MeasureError("the crossings do not alternate")
    return rising[:count + 1], falling[:count]


def duty_pct(time, value, start, stop):
    """Share of each whole period that value spends above zero, averaged, in percent."""
    rising, falling = high_spans(time, value, start, stop)
    return 100 * float(np.mean((falling - rising[:-1]) / np.diff(rising)))


def centre_phase_deg(time, value, hz, start, stop):
    """Phase at hz of the midpoints of value's high spans, as a circular mean, in degrees."""
    rising, falling = high_spans(time, value, start, stop)
    centres = 0.5 * (rising[:-1] + falling)
    return float(np.degrees(np.angle(np.mean(np.exp(2j * np.pi * hz * centres)))))


def spacing_error_deg(phases):
    """Largest distance from an even spacing of the phases around the circle, in degrees."""
    if len(phases) < 2:
        raise MeasureError("a spacing needs two phases or more")
    ordered = np.sort(np.mod(phases, 360.0))
    gaps = np.diff(np.append(ordered, ordered[0] + 360.0))
    return float(np.max(np.abs(gaps - 360.0 / len(phases))))


def pair_figures(time, ring, sum_node, out, gates, span):
    """The summing node's harmonics, the buffer's gain at each, and the duty and phase spacing at the pairs' gates.

    gates holds each pair's tap gate minus its dummy gate.
    """
    start = time[-1] - span
    keep = time >= start
    at_sum, ring_hz = harmonics(time[keep], sum_node[keep], ring[keep])
    at_out, _ = harmonics(time[keep], out[keep], ring[keep])
    figures = {f"sum_h{order}_mvpp": 2e3 * at_sum[order] for order in (1, 2, 3)}
    for order in (1, 2, 3):
        figures[f"buffer_gain_h{order}"] = at_out[order] / at_sum[order]
    duties = [duty_pct(time, gate, start, time[-1]) for gate in gates]
    figures["gate_duty_min_pct"], figures["gate_duty_max_pct"] = min(duties), max(duties)
    phases = [centre_phase_deg(time, gate, ring_hz, start, time[-1]) for gate in gates]
    figures["tap_spacing_error_deg"] = spacing_error_deg(phases)
    return figures


def window_figures(time, out, ring, span):
    """Output figures over the record's last span, with the ring's frequency drift across that window."""
    start = time[-1] - span
    keep = time >= start
    figures = output_figures(time[keep], out[keep], ring[keep])
    figures["drift_pct"] = frequency_drift_pct(time, ring, start, time[-1])
    return figures


def settle_time(time, ring, final_hz, tolerance=0.01):
    """Time after which every period's frequency stays within tolerance of final_hz."""
    middle, per_period = period_frequencies(time, ring, 0.0)
    outside = np.abs(per_period / final_hz - 1) > tolerance
    if outside[-1]:
        raise MeasureError("the last period is still outside the tolerance")
    if not outside.any():
        return middle[0] - 0.5 / per_period[0]
    last = np.nonzero(outside)[0][-1]
    return middle[last] + 0.5 / per_period[last]


def level_settle_time(time, value, tolerance, final_span=50e-9):
    """Time after which value stays within tolerance of its mean over the last final_span, interpolated."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    final = value[time >= time[-1] - final_span].mean()
    excess = np.abs(value - final) - tolerance
    outside = np.nonzero(excess > 0)[0]
    if not outside.size:
        return time[0]
    last = outside[-1]
    if last == value.size - 1:
        raise MeasureError("the last point is still outside the tolerance")
    fraction = excess[last] / (excess[last] - excess[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last])


def _print(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(arguments):
    """Command-line use by the benches' post steps."""
    if len(arguments) < 2:
        raise MeasureError("usage: measure.py out|ring|ripple|start|trim FILE|FOLDER")
    kind, path = arguments[0], arguments[1]
    if kind == "out":
        time, columns = read_wrdata(path, OUT_COLUMNS)
        figures = window_figures(time, columns["out"], columns["ring"], 15e-9)
        divided = time >= time[-1] - 20e-9
        figures["div_ratio"] = 3 * frequency(time[divided], columns["ring"][divided], 0.0) / frequency(
            time[divided], columns["clk_div"][divided], 0.6)
        keep = time >= time[-1] - 15e-9
        figures["ring_swing_mvpp"] = smallest_swing_mvpp([columns[name][keep] for name in RING_NODES])
        gates = [columns[f"tg{pair}"] - columns[f"dg{pair}"] for pair in (1, 2, 3)]
        figures.update(pair_figures(time, columns["ring"], columns["sum"], columns["out"], gates, 15e-9))
        figures["vdd12d_offset_mv"] = 1e3 * float(np.mean(columns["vdd12d"][keep] - columns["vdd12"][keep]))
        _print(figures)
    elif kind == "ring":
        time, columns = read_wrdata(path, ["sum", "ring"])
        figures = window_figures(time, columns["sum"], columns["ring"], 15e-9)
        _print({name: figures[name] for name in ("frej_db", "fout_ghz", "drift_pct")})
    elif kind == "ripple":
        time, columns = read_wrdata(path, ["ring", "vdd33"])
        before = (time >= RIPPLE_START - 8e-9) & (time <= RIPPLE_START)
        reference = frequency(time[before], columns["ring"][before], 0.0)
        _print({
            "dev_pct": largest_deviation_pct(time, columns["ring"], reference, RIPPLE_START, time[-1]),
            "drift_pct": frequency_drift_pct(time, columns["ring"], RIPPLE_START - 8e-9, RIPPLE_START),
        })
    elif kind == "start":
        time, columns = read_wrdata(path, START_COLUMNS)
        enabled = rising_crossings(time, columns["en"], 0.6)
        if enabled.size != 1:
            raise MeasureError(f"en rose {enabled.size} times; the start-up run needs exactly one edge")
        reference = time >= time[-1] - 40e-9
        last = time >= time[-1] - 15e-9
        require_fine_steps(time, time[-1] - 40e-9, time[-1])
        require_fine_steps(time, time[0], enabled[0])
        final = frequency(time[reference], columns["ring"][reference], 0.0)
        settled = settle_time(time, columns["ring"], final)
        require_fine_steps(time, settled - SETTLE_MARGIN, settled + SETTLE_MARGIN)
        spectrum = output_figures(time[last], columns["out"][last], columns["ring"][last])
        divided = frequency(time[reference], columns["clk_div"][reference], 0.6)
        low, high = time < enabled[0], time > enabled[0] + 20e-9
        gates = np.maximum.reduce([columns[name] for name in ("gate", "en_hv", "en_hv_b")])
        figures = {
            "settle_ns": 1e9 * (settled - enabled[0]),
            "fout_ghz": spectrum["fout_ghz"],
            "div_ratio": 3 * final / divided,
            "drift_pct": frequency_drift_pct(time, columns["ring"], time[-1] - 40e-9, time[-1]),
            "vdd12_settle_ns": 1e9 * (level_settle_time(time, columns["vdd12"], 0.012) - enabled[0]),
        }
        for name in ("vx", "vbp", "vtail"):
            figures[f"{name}_settle_ns"] = 1e9 * (level_settle_time(time, columns[name], 0.004) - enabled[0])
        figures["hv_gate_en_low_v"] = gates[low].max()
        figures["hv_gate_en_high_v"] = gates[high].max()
        _print(figures)
    elif kind == "trim":
        figures = {}
        for name in ("found", "next", "0", "31"):
            time, columns = read_wrdata(f"{path}/trim_{name}.txt", ["out", "ring"])
            require_fine_steps(time, time[-1] - 10e-9, time[-1])
            figures[name] = window_figures(time, columns["out"], columns["ring"], 10e-9)
        swings = [figures[name]["swing_mvpp"] for name in figures]
        _print({
            "err_pct": min(100 * abs(figures[name]["fout_ghz"] / 6.0 - 1) for name in ("found", "next")),
            "swing_flat_db": 20 * math.log10(max(swings) / min(swings)),
            "drift_pct": max(figures[name]["drift_pct"] for name in figures),
            "fout_code0_ghz": figures["0"]["fout_ghz"],
            "fout_code31_ghz": figures["31"]["fout_ghz"],
        })
    else:
        raise MeasureError(f"unknown measurement {kind}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        sys.exit(f"measure: {error}")
