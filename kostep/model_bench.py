"""The model bench: block runs at one corner, the model's parameters from them, then the model with kostep_cal."""
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys
import time

from kostep import model

ROOT = pathlib.Path(__file__).resolve().parent.parent
DAC_DECK = ROOT / "benches" / "model_dac.sp"
TRAN_DECK = ROOT / "benches" / "model_tran.sp"
TESTBENCH = ROOT / "benches" / "model_cal_tb.sv"
SOURCES = [ROOT / "model" / "kostep_model.sv", ROOT / "rtl" / "kostep_cal.sv", TESTBENCH]
SUPPLY_MOVE = 0.3


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise model.ModelError(f"{name} is not set; the bench runs under signoff")
    return value


def netlist_cells(path):
    return set(re.findall(r"^\.subckt\s+(\S+)", pathlib.Path(path).read_text(), flags=re.MULTILINE | re.IGNORECASE))


def flatten(path, drop, top=True):
    """A deck's text with its includes read in, and the subcircuits that signoff's netlist defines left out."""
    lines = pathlib.Path(path).read_text().splitlines()
    if not top:
        lines.insert(0, "")
    flat, skipping = [], None
    for index, line in enumerate(lines):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if index == 0 and top:
            flat.append(line)
        elif skipping:
            if keyword == ".ends":
                skipping = None
        elif keyword == ".subckt" and len(words) > 1 and words[1] in drop:
            skipping = words[1]
        elif keyword == ".include" and len(words) == 2:
            included = (pathlib.Path(path).parent / words[1].strip("'\"")).resolve()
            if not included.is_file():
                raise model.ModelError(f"{path}: include {words[1]} not found")
            flat.extend(flatten(included, drop, top=False).splitlines())
        else:
            flat.append(line)
    if skipping:
        raise model.ModelError(f"{path}: subcircuit {skipping} has no .ends")
    return "\n".join(flat) + "\n"


def spiceinit():
    """ngspice's start-up lines for a run folder: one thread and the kit's compiled device models."""
    osdi = sorted((pathlib.Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not osdi:
        raise model.ModelError("no compiled device models under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
    return "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in osdi)


def write_deck(source, folder, header, netlist, settings=()):
    """The deck in its own folder, after signoff's header and netlist, with alterparam settings before its run."""
    text = flatten(source, netlist_cells(netlist))
    title, body = text.split("\n", 1)
    if settings:
        lines = [f"alterparam {name} = {value}" for name, value in settings] + ["reset"]
        body = body.replace("set num_threads=1\n", "set num_threads=1\n" + "\n".join(lines) + "\n", 1)
        if lines[0] not in body:
            raise model.ModelError(f"{source}: no 'set num_threads=1' line to put the settings after")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")


def ngspice(folder):
    """Runs the folder's deck; fails on a non-zero exit or any error line in its log."""
    started = time.monotonic()
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise model.ModelError(f"ngspice in {folder} exited {result.returncode}: " + "; ".join(errors[:3]))
    return text, time.monotonic() - started


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        # the parameter files are this bench's output, so a change there is not a change of its inputs
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!model/params"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with uncommitted changes" if changed else "")


def calibrate(folder, parameters_path, vdd):
    """Runs kostep_model with the real kostep_cal in Icarus and returns its code and calibrated frequency."""
    for source in SOURCES:
        if not source.is_file():
            raise model.ModelError(f"{source.relative_to(ROOT)} is missing")
    compiled = folder / "cal.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled)] + [str(source) for source in SOURCES],
                   cwd=folder, check=True, stdout=sys.stderr, stderr=sys.stderr)
    result = subprocess.run(["vvp", "-n", str(compiled), f"+kostep_params={parameters_path}", f"+vdd33={vdd}",
                             f"+i_fine={model.FINE_MID_A}"], cwd=folder, capture_output=True, text=True)
    (folder / "cal.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise model.ModelError(f"vvp exited {result.returncode}; see {folder / 'cal.log'}")
    found = dict(re.findall(r"^cal_(\w+) (\S+)$", result.stdout, flags=re.MULTILINE))
    for name in ("done", "error", "code", "fout_hz"):
        if name not in found:
            raise model.ModelError(f"the calibration printed no cal_{name}; see {folder / 'cal.log'}")
    if found["done"] != "1" or found["error"] != "0":
        raise model.ModelError(f"the calibration ended with done {found['done']} and error {found['error']}")
    return int(found["code"]), model.number(found["fout_hz"], "calibrated frequency")


def main():
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    corner = environment("SIGNOFF_CORNER")
    vdd = model.number(environment("SIGNOFF_VDD"), "SIGNOFF_VDD")
    moved = vdd + SUPPLY_MOVE if vdd < model.NOMINAL_VDD else vdd - SUPPLY_MOVE
    jobs = int(os.environ.get("MODEL_JOBS", "4"))

    write_deck(DAC_DECK, folder / "dac", header, netlist)
    text, seconds = ngspice(folder / "dac")
    table, fine = model.read_dac_log(text)
    print(f"dac runs: {seconds:.0f} s", file=sys.stderr)

    runs = {"code0": (0, 0.0), "code31": (31, 0.0), "code16": (16, 0.0), "code16_moved": (16, moved - vdd)}
    for name, (code, shift) in runs.items():
        write_deck(TRAN_DECK, folder / name, header, netlist, [("code", code), ("vdd_shift", f"{shift:.6g}")])
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(ngspice, folder / name) for name in runs}
        figures = {}
        for name, future in futures.items():
            _, seconds = future.result()
            figures[name] = model.transient_figures(folder / name / "ring.txt")
            print(f"transient {name}: {seconds:.0f} s", file=sys.stderr)

    parameters = model.fit(table, fine, figures["code0"]["fout_hz"], figures["code31"]["fout_hz"],
                           figures["code16"]["fout_hz"], vdd, figures["code16_moved"]["fout_hz"], moved)
    parameters_path = folder / "params.txt"
    parameters_path.write_text(model.format_parameters(
        parameters, f"generated by the model bench (signoff sim signoff/kostep.toml model --corner {corner}) "
                    f"at commit {commit()}"))
    model.parse_parameters(parameters_path.read_text())

    code, calibrated_hz = calibrate(folder, parameters_path, vdd)
    expected_hz = model.output_hz(parameters, code, model.FINE_MID_A, vdd)
    if abs(calibrated_hz / expected_hz - 1) > 1e-3:
        raise model.ModelError(f"the model ran at {calibrated_hz:.6g} Hz at code {code}, where its equation "
                               f"gives {expected_hz:.6g} Hz")

    results = {
        "cal_err_pct": model.cal_err_pct(calibrated_hz),
        "step_pct": model.step_pct(parameters, vdd),
        "agree_pct": model.agree_pct(parameters, figures["code16"]["fout_hz"], vdd),
        **model.frequency_range(parameters, vdd),
        "drift_pct": max(run["drift_pct"] for run in figures.values()),
        "cal_code": code,
        "fout_code16_ghz": figures["code16"]["fout_hz"] / 1e9,
        "alpha": parameters["alpha"],
        "g_fine": parameters["g_fine"],
        "k_supply_per_v": parameters["k_supply_per_v"],
        "f_ring0_ghz": parameters["f_ring0_hz"] / 1e9,
    }
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, subprocess.CalledProcessError, OSError) as error:
        sys.exit(f"model bench: {error}")
