"""Parameters of kostep_model from block runs, and the figures of the model bench."""
import math
import re

from kostep import measure

CODES = 32
MID_CODE = 16
NOMINAL_VDD = 3.3
TARGET_HZ = 6.0e9
FINE_MID_A = 10e-6
DIVIDE = 24
WINDOW_S = 10e-9
NAMES = ("f_ring0_hz", "alpha", "g_fine", "k_supply_per_v", "i_dac_a", "t_start_s")

# the model bench does not run from enable, so the model starts its divided clock at the start-up limit
START_LIMIT_S = 500e-9


class ModelError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{what}: {value} is not finite")
    return value


def read_dac_log(text):
    """Tail current of every code with no fine current, and of code 16 with the fine current at mid-range.

    The DC deck echoes 'dac_tail CODE AMPERES' for codes 0 to 31 in order, then 'fine_tail AMPERES AMPERES'.
    """
    table, fine = [], None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("dac_tail", "fine_tail"):
            continue
        if len(fields) != 3:
            raise ModelError(f"garbled line '{line.strip()}'")
        if fields[0] == "dac_tail":
            code = number(fields[1], "dac_tail code")
            if code != len(table):
                raise ModelError(f"dac_tail of code {fields[1]} where code {len(table)} was expected")
            table.append(number(fields[2], f"tail current of code {len(table)}"))
        else:
            if fine is not None:
                raise ModelError("fine_tail printed twice")
            fine = (number(fields[1], "fine current"), number(fields[2], "tail current with the fine current"))
    if len(table) != CODES:
        raise ModelError(f"{len(table)} dac_tail lines; the table needs {CODES}")
    if fine is None:
        raise ModelError("no fine_tail line")
    if min(table) <= 0:
        raise ModelError("a tail current is not positive")
    return table, fine


def relative_tail(parameters, code, i_fine):
    """Tail current at code with i_fine, over the tail current of code 16 with no fine current."""
    i_dac = parameters["i_dac_a"]
    return (i_dac[code] + parameters["g_fine"] * i_fine) / i_dac[MID_CODE]


def output_hz(parameters, code, i_fine, vdd33):
    """The model's output frequency, the plan's equation."""
    supply = 1 + parameters["k_supply_per_v"] * (vdd33 - NOMINAL_VDD)
    return 3 * parameters["f_ring0_hz"] * relative_tail(parameters, code, i_fine) ** parameters["alpha"] * supply


def fit(table, fine, code0_hz, code31_hz, code16_hz, vdd, moved_code16_hz, moved_vdd):
    """Model parameters from the DAC table and the output frequencies of the four transient runs.

    Codes 0 and 31 at the corner's vdd give alpha and f_ring0. The two runs at code 16 give only the supply
    slope, so code 16 stays free for the agreement figure.
    """
    fine_a, fine_tail_a = fine
    if not fine_a > 0:
        raise ModelError("the fine current of the weight run must be positive")
    parameters = {"i_dac_a": list(table), "g_fine": (fine_tail_a - table[MID_CODE]) / fine_a}
    for name, value in (("code 0", code0_hz), ("code 31", code31_hz), ("code 16", code16_hz),
                        ("code 16 at the moved supply", moved_code16_hz)):
        if not value > 0:
            raise ModelError(f"output frequency at {name} must be positive")

    low = relative_tail(parameters, 0, FINE_MID_A)
    high = relative_tail(parameters, CODES - 1, FINE_MID_A)
    if not (low > 0 and high > low):
        raise ModelError("the tail current at code 31 is not above that at code 0")
    parameters["alpha"] = math.log(code31_hz / code0_hz) / math.log(high / low)

    ratio = code16_hz / moved_code16_hz
    denominator = (vdd - NOMINAL_VDD) - ratio * (moved_vdd - NOMINAL_VDD)
    if abs(denominator) < 1e-3:
        raise ModelError("the two code 16 runs must be at supplies at least some mV apart")
    parameters["k_supply_per_v"] = (ratio - 1) / denominator

    supply = 1 + parameters["k_supply_per_v"] * (vdd - NOMINAL_VDD)
    parameters["f_ring0_hz"] = code0_hz / (3 * low ** parameters["alpha"] * supply)
    parameters["t_start_s"] = START_LIMIT_S
    return parameters


def code_frequencies(parameters, vdd, i_fine=FINE_MID_A):
    return [output_hz(parameters, code, i_fine, vdd) for code in range(CODES)]


def step_pct(parameters, vdd, i_fine=FINE_MID_A):
    """Largest frequency step between adjacent codes, up or down, in percent of the lower code's frequency."""
    hz = code_frequencies(parameters, vdd, i_fine)
    return 100 * max(abs(upper / lower - 1) for lower, upper in zip(hz, hz[1:]))


def frequency_range(parameters, vdd, i_fine=FINE_MID_A):
    hz = code_frequencies(parameters, vdd, i_fine)
    return {"fmin_ghz": min(hz) / 1e9, "fmax_ghz": max(hz) / 1e9, "range_ratio": max(hz) / min(hz)}


def agree_pct(parameters, transistor_hz, vdd, code=MID_CODE, i_fine=FINE_MID_A):
    """Distance of the model from the transistor run at code, in percent of the transistor run."""
    if not transistor_hz > 0:
        raise ModelError("the transistor frequency must be positive")
    return 100 * abs(output_hz(parameters, code, i_fine, vdd) / transistor_hz - 1)


def cal_err_pct(calibrated_hz):
    if not calibrated_hz > 0:
        raise ModelError("the calibrated frequency must be positive")
    return 100 * abs(calibrated_hz / TARGET_HZ - 1)


def transient_figures(path, window=WINDOW_S):
    """Output frequency and drift of a transient's differential ring node over its last window."""
    try:
        time, columns = measure.read_wrdata(path, ["ring"])
        start = time[-1] - window
        measure.require_fine_steps(time, start, time[-1])
        keep = time >= start
        return {
            "fout_hz": 3 * measure.frequency(time[keep], columns["ring"][keep], 0.0),
            "drift_pct": measure.frequency_drift_pct(time, columns["ring"], start, time[-1]),
        }
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None


def format_parameters(parameters, first_line):
    lines = [f"# {first_line}"]
    for name in NAMES:
        if name not in parameters:
            raise ModelError(f"parameter {name} is missing")
        if name == "i_dac_a":
            values = parameters[name]
            if len(values) != CODES:
                raise ModelError(f"i_dac_a has {len(values)} values; it needs {CODES}")
            lines.append("i_dac_a " + " ".join(f"{value:.9e}" for value in values))
        else:
            lines.append(f"{name} {parameters[name]:.9e}")
    return "\n".join(lines) + "\n"


def parse_parameters(text):
    """The parameters of a file written by format_parameters."""
    parameters = {}
    for line in text.splitlines():
        line = re.sub(r"#.*", "", line).strip()
        if not line:
            continue
        name, *values = line.split()
        if name not in NAMES:
            raise ModelError(f"unknown parameter {name}")
        if name in parameters:
            raise ModelError(f"parameter {name} given twice")
        numbers = [number(value, name) for value in values]
        if name == "i_dac_a":
            if len(numbers) != CODES:
                raise ModelError(f"i_dac_a has {len(numbers)} values; it needs {CODES}")
            parameters[name] = numbers
        else:
            if len(numbers) != 1:
                raise ModelError(f"{name} needs one value")
            parameters[name] = numbers[0]
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise ModelError("missing parameters: " + ", ".join(missing))
    return parameters
