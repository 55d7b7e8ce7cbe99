"""Print the README's results table from the values that `signoff run` leaves in its spec folder."""
import csv
import sys
import tomllib
from collections import defaultdict

CORNERS = ["tt", "ss_cold", "ff_hot"]


def worst(row, values):
    return min(values) if "min" in row else max(values)


def main(values_path, limits_path):
    with open(limits_path, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    found = defaultdict(lambda: defaultdict(list))
    with open(values_path) as handle:
        for entry in csv.DictReader(handle):
            corner = entry["where"].split()[0]
            found[entry["row"]][corner].append(float(entry["value"]))
    print("| Row | Limit | tt | ss_cold | ff_hot | Unit |")
    print("|---|---|---|---|---|---|")
    for name, row in rows.items():
        limit = " to ".join(str(row[key]) for key in ("min", "max") if key in row)
        bound = ("at least " if "max" not in row else "at most " if "min" not in row else "") + limit
        cells = []
        for corner in CORNERS:
            values = found[name].get(corner)
            cells.append(f"{worst(row, values):.4g}" if values else "no value" if corner in row.get("corners", CORNERS) else "")
        stretch = " (stretch)" if row.get("stretch") else ""
        print(f"| {name}{stretch} | {bound} | {' | '.join(cells)} | {row.get('unit', '')} |")


if __name__ == "__main__":
    main(*sys.argv[1:3])
