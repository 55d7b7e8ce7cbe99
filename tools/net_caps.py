"""Print the wiring capacitance of chosen nets in an extracted netlist, to ground and to other nets."""
import sys

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


def farads(text):
    text = text.lower().rstrip("f") if text.lower().endswith("ff") else text.lower()
    if text[-1] in UNITS:
        return float(text[:-1]) * UNITS[text[-1]]
    return float(text)


def main(path, nets):
    total = {net: 0.0 for net in nets}
    between = {net: {} for net in nets}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or fields[0][0].upper() != "C" or len(fields) < 4:
                continue
            first, second, value = fields[1], fields[2], farads(fields[3])
            for net, other in ((first, second), (second, first)):
                if net in total:
                    total[net] += value
                    between[net][other] = between[net].get(other, 0.0) + value
    for net in nets:
        largest = sorted(between[net].items(), key=lambda item: -item[1])[:12]
        shares = ", ".join(f"{other} {value * 1e15:.2f}" for other, value in largest)
        print(f"{net}: {total[net] * 1e15:.2f} fF ({shares})")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
