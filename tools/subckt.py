"""Turn an xschem netlist of a leaf cell into a plain .subckt that a deck can include."""
import re
import sys


def restore(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("**.subckt") or line.startswith("**.ends"):
            lines.append(line[2:])
        elif line.startswith("*+") and lines and lines[-1].startswith(".subckt"):
            lines[-1] += " " + line[2:].strip()
        elif line.strip().lower() == ".end":
            continue
        else:
            lines.append(line)
    if not any(line.startswith(".subckt") for line in lines):
        raise SystemExit("no top-level .subckt found in the xschem netlist")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    with open(sys.argv[1]) as handle:
        sys.stdout.write(restore(handle.read()))
