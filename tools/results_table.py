"""Print the results table of the README or the datasheet from the values that `signoff run` leaves in its spec folder.

Usage: results_table.py [--rst] CONFIG VALUES [CONFIG VALUES ...], each CONFIG a signoff configuration whose rows,
own and included, are listed in its order, and VALUES the spec/values.csv of its run. The table is Markdown, or an
reStructuredText list-table with --rst.
"""
import csv
import sys
import tomllib
from collections import defaultdict

CORNERS = ["tt", "ss_cold", "ff_hot"]
NETLISTS = {"schematic": "schematic", "layout": "extracted ring", "extracted": "extracted ring"}
HEADER = ["Row", "Limit", "tt", "ss_cold", "ff_hot", "Unit", "Netlist"]

# these figures come from the model or the logic, whatever netlist signoff names for the run
SOURCES = {
    "model.cal_err_pct": "model with the real FSM, parameters from the extracted kostep_ring with schematic blocks",
    "model.step_pct": "model, with the DAC's simulated tail currents",
    "model.agree_pct": "model against the extracted kostep_ring with schematic blocks",
    "logic.failures": "model and RTL in Icarus",
    "logic.unknown_outputs": "RTL in Icarus",
    "flow.slack_slow_ns": "OpenROAD flow on the RTL",
    "flow.slack_fast_ns": "OpenROAD flow on the RTL",
    "flow.violations": "OpenROAD flow on the RTL",
}


def rows_of(config_path):
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    rows = []
    if "include" in config:
        rows += rows_of(config["include"])
    return rows + config.get("spec", [])


def bound(row):
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}"
    return f"at least {row['min']}" if "min" in row else f"at most {row['max']}"


def worst(row, values):
    """The value nearest its limit, or farthest past it; for a row with both bounds, the nearer of the two."""
    if "min" in row and "max" in row:
        return min(values, key=lambda value: min(value - row["min"], row["max"] - value))
    return (min if "min" in row else max)(values)


def drawn_cells(config_path):
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    return [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]


def table(config_path, values_path):
    # signoff calls a run "schematic" while any block is; name the drawn blocks that ran extracted
    drawn = drawn_cells(config_path)
    spec = rows_of(config_path)
    figures = {row["name"]: row["figure"] for row in spec}
    found = defaultdict(lambda: defaultdict(list))
    netlists = defaultdict(set)
    with open(values_path) as handle:
        for entry in csv.DictReader(handle):
            corner = entry["where"].split()[0]
            found[entry["row"]][corner].append(float(entry["value"]))
            netlist = NETLISTS.get(entry["netlist"], entry["netlist"])
            if figures.get(entry["row"]) in SOURCES:
                netlist = SOURCES[figures[entry["row"]]]
            elif netlist == "schematic" and drawn:
                netlist = "extracted " + ", ".join(drawn) + " with schematic blocks"
            netlists[entry["row"]].add(netlist)
    table_rows = []
    for row in spec:
        name = row["name"]
        cells = []
        for corner in CORNERS:
            values = found[name].get(corner)
            if values:
                cells.append(f"{worst(row, values):.4g}")
            else:
                judged = ["tt"] if "samples" in row else row.get("corners", CORNERS)
                cells.append("no value" if corner in judged else "")
        stretch = " (stretch)" if row.get("stretch") else ""
        source = ", ".join(sorted(netlists[name])) or "not run"
        table_rows.append([name + stretch, bound(row), *cells, row.get("unit", ""), source])
    return table_rows


def markdown(rows):
    lines = ["| " + " | ".join(HEADER) + " |", "|" + "---|" * len(HEADER)]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def rst(rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [HEADER] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines


def main(arguments):
    style = markdown
    if arguments[:1] == ["--rst"]:
        style, arguments = rst, arguments[1:]
    if not arguments or len(arguments) % 2:
        sys.exit("usage: results_table.py [--rst] CONFIG VALUES [CONFIG VALUES ...]")
    rows = []
    for config_path, values_path in zip(arguments[::2], arguments[1::2]):
        rows += table(config_path, values_path)
    print("\n".join(style(rows)))


if __name__ == "__main__":
    main(sys.argv[1:])
