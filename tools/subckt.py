"""Turn an xschem netlist of a leaf cell into a plain .subckt that a deck can include."""
import re
import sys


def restore(text, wire_loads=True):
    lines = []
    for line in text.splitlines():
        if not wire_loads and re.match(r"[Cc]\S*\s", line):
            continue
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
    arguments = sys.argv[1:]
    wire_loads = "--no-wire-loads" not in arguments
    paths = [argument for argument in arguments if not argument.startswith("--")]
    with open(paths[0]) as handle:
        sys.stdout.write(restore(handle.read(), wire_loads))
