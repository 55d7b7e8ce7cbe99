"""Merge the parallel fingers of an extracted netlist into one kit device each."""
import re
import sys

MOS_MODEL = re.compile(r"sg13_(lv|hv)_[np]mos$", re.IGNORECASE)
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
JUNCTION = ("ad", "as", "pd", "ps")


def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


class Device:
    def __init__(self, line, number):
        fields = re.sub(r"\s*=\s*", "=", line).split()
        models = [index for index, field in enumerate(fields) if MOS_MODEL.match(field)]
        if len(models) != 1 or models[0] != 5:
            raise SystemExit(f"line {number}: a MOS instance needs four nodes and one model: {line}")
        self.name = fields[0]
        self.drain, self.gate, self.source, self.bulk = fields[1:5]
        self.model = fields[5]
        self.parameters = {}
        self.order = []
        for field in fields[6:]:
            key, _, text = field.partition("=")
            if not key or not text:
                raise SystemExit(f"line {number}: parameter '{field}' is not name=value: {line}")
            key = key.lower()
            try:
                self.parameters[key] = value(text)
            except ValueError:
                raise SystemExit(f"line {number}: '{field}' is not a number: {line}") from None
            self.order.append((key, text))
        for key in ("w", "l"):
            if key not in self.parameters:
                raise SystemExit(f"line {number}: no {key}= on a MOS instance: {line}")
        self.line = line

    def shorted(self):
        return self.drain == self.gate == self.source == self.bulk

    def key(self):
        # the kit computes its own areas where as is zero, so such fingers stay among themselves
        others = tuple(sorted((k, v) for k, v in self.parameters.items() if k not in JUNCTION + ("m",)))
        return (self.model.lower(), self.gate, self.bulk, frozenset((self.drain, self.source)),
                self.parameters.get("as", 0.0) <= 1e-50, others)


def merge(fingers):
    first = fingers[0]
    if len(fingers) == 1:
        return first.line
    count = 0.0
    totals = dict.fromkeys(JUNCTION, 0.0)
    for finger in fingers:
        copies = finger.parameters.get("m", 1.0)
        count += copies
        turned = finger.drain != first.drain
        for key in JUNCTION:
            side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key] if turned else key
            totals[key] += finger.parameters.get(side, 0.0) * copies
    # m copies of one finger: the kit scales the fringe with 1/ng, so summing w into ng fingers would lose gate cap
    fields = [first.name, first.drain, first.gate, first.source, first.bulk, first.model]
    for key, text in first.order:
        if key in JUNCTION:
            text = f"{totals[key] / count:.9g}"
        if key != "m":
            fields.append(f"{key}={text}")
    fields.append(f"m={count:g}")
    return " ".join(fields)


def logical_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1][1].append(line)
            lines[-1][2] += " " + line[1:].strip()
        else:
            lines.append([number, [line], line])
    return lines


def merge_netlist(text):
    entries = []
    groups = {}
    scope = 0
    counts = {"read": 0, "dropped": 0, "written": 0}
    for number, physical, line in logical_lines(text):
        head = line.split()[0].lower() if line.split() else ""
        if head in (".subckt", ".ends"):
            scope += 1
        is_device = head[:1] == "m" or (head[:1] == "x" and any(MOS_MODEL.match(field) for field in line.split()))
        if not is_device:
            entries.append("\n".join(physical))
            continue
        device = Device(line, number)
        counts["read"] += 1
        if device.shorted():
            counts["dropped"] += 1
            continue
        key = (scope, device.key())
        if key not in groups:
            groups[key] = []
            entries.append(groups[key])
        groups[key].append(device)
    output = []
    for entry in entries:
        if isinstance(entry, list):
            output.append(merge(entry))
            counts["written"] += 1
        else:
            output.append(entry)
    return "\n".join(output) + "\n", counts


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: merge_fingers.py NETLIST >MERGED")
    with open(sys.argv[1]) as handle:
        merged, counts = merge_netlist(handle.read())
    sys.stdout.write("* parallel fingers merged by tools/merge_fingers.py\n" + merged)
    print(f"{counts['read']} MOS instances read, {counts['dropped']} shorted dropped, {counts['written']} written",
          file=sys.stderr)
