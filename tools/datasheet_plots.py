"""Draw the datasheet's curves from the run folders that `signoff run signoff/kostep.toml` leaves behind.

Usage: datasheet_plots.py SPEC FOLDER, with SPEC the run's spec folder (build/signoff/kostep/spec) and FOLDER where
the PNG files go. Any missing run stops the script.
"""
import pathlib
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from kostep import measure, model  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
LIMITS = pathlib.Path(__file__).resolve().parent.parent / "signoff" / "kostep.limits.toml"
SIZE = (6.4, 3.4)
DPI = 100


def corner_rails():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner["vdd"] for corner in tomllib.load(handle)["corner"]}


def need(path):
    if not path.is_file():
        sys.exit(f"datasheet_plots: {path} is missing; run signoff run signoff/kostep.toml first")
    return path


def frequency_against_code(spec, rails, target):
    figure, axes = plt.subplots(figsize=SIZE)
    codes = np.arange(model.CODES)
    for corner in CORNERS:
        folder = spec / "model" / corner
        parameters = model.parse_parameters(need(folder / "params.txt").read_text())
        hz = np.array(model.code_frequencies(parameters, rails[corner]))
        axes.plot(codes, hz / 1e9, color=COLOURS[corner], label=f"{corner} model")
        for code in (0, 16, 31):
            run = model.transient_figures(need(folder / f"code{code}" / "ring.txt"))
            axes.plot(code, run["fout_hz"] / 1e9, "o", color=COLOURS[corner], mfc="none")
    axes.plot([], [], "o", color="black", mfc="none", label="transistors (extracted ring)")
    axes.axhline(6.0, color="grey", lw=0.8, ls="--")
    axes.set_xlabel("code")
    axes.set_ylabel("output frequency (GHz)")
    axes.set_xlim(0, model.CODES - 1)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)


def output_at_mid_code(spec, target):
    folder = spec / "model" / "tt" / "code16"
    time, out = measure.read_wrdata(need(folder / "out.txt"), ["out"])
    _, ring = measure.read_wrdata(need(folder / "ring.txt"), ["ring"])
    window = time >= time[-1] - model.WINDOW_S
    orders = range(1, 9)
    amplitude, ring_hz = measure.harmonics(time[window], out["out"][window], ring["ring"][window], orders=orders)

    figure, (wave, spectrum) = plt.subplots(1, 2, figsize=SIZE)
    shown = time >= time[-1] - 1e-9
    wave.plot(1e9 * (time[shown] - time[shown][0]), 1e3 * (out["out"][shown] - out["out"][shown].mean()))
    wave.set_xlabel("time (ns)")
    wave.set_ylabel("out, ac part (mV)")
    wave.grid(alpha=0.3)
    levels = [20 * np.log10(amplitude[order]) for order in orders]
    spectrum.bar([order * ring_hz / 1e9 for order in orders], [level + 100 for level in levels], bottom=-100,
                 width=0.6)
    spectrum.set_xlabel("harmonic of the ring (GHz)")
    spectrum.set_ylabel("amplitude (dBV)")
    spectrum.set_ylim(-100, max(levels) + 10)
    spectrum.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)


def frequency_from_enable(spec, target):
    time, columns = measure.read_wrdata(need(spec / "start" / "tt" / "start_run.txt"), measure.START_COLUMNS)
    enabled = measure.rising_crossings(time, columns["en"], 0.6)[0]
    middle, ring_hz = measure.period_frequencies(time, columns["ring"], 0.0)
    final = 3 * ring_hz[-20:].mean()

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(1e9 * (middle - enabled), 3 * ring_hz / 1e9)
    for bound in (0.99, 1.01):
        axes.axhline(bound * final / 1e9, color="grey", lw=0.8, ls="--")
    axes.axvline(500, color="tab:red", lw=0.8, ls=":")
    axes.set_xlabel("time from en rising (ns)")
    axes.set_ylabel("output frequency (GHz)")
    axes.set_ylim(0.8 * final / 1e9, 1.1 * final / 1e9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: datasheet_plots.py SPEC FOLDER")
    spec, folder = pathlib.Path(arguments[0]), pathlib.Path(arguments[1])
    rails = corner_rails()
    frequency_against_code(spec, rails, folder / "datasheet_frequency.png")
    output_at_mid_code(spec, folder / "datasheet_output.png")
    frequency_from_enable(spec, folder / "datasheet_start.png")


if __name__ == "__main__":
    main(sys.argv[1:])
