"""Merges the parallel fingers of Magic's flat netlist, each merged device with its own junction area."""

import re
import sys

JUNCTION = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mos(line):
    """(name, [d, g, s, b], model, {key: value}) of a MOS line, or None for any other line."""
    fields = line.split()
    if not fields or fields[0][0] not in "xX":
        return None
    words = [f for f in fields if "=" not in f]
    if len(words) != 6 or "fet" not in words[5]:
        return None
    params = {}
    for field in fields:
        if "=" in field:
            key, value = field.split("=", 1)
            params[key.lower()] = value
    if "m" in params or "mult" in params:
        raise NetlistError(f"{words[0]} is already multiplied")
    return words[0], words[1:5], words[5], params


def merge(text):
    """The netlist with every group of parallel fingers as one device with mult and m.

    ngspice multiplies ad, as, pd and ps by m, so a merged device carries the
    mean of its fingers' own areas. A finger drawn with drain and source the
    other way round adds its drain area to the merged device's source.
    """
    groups = {}
    order = []
    for line in logical_lines(text):
        device = parse_mos(line)
        if device is None:
            order.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = device
        sizes = tuple((k, v) for k, v in params.items() if k not in JUNCTION)
        key = (model, gate, bulk, frozenset((drain, source)), tuple(sorted(sizes)))
        if key not in groups:
            groups[key] = {"name": name, "nodes": (drain, gate, source, bulk), "model": model,
                           "sizes": sizes, "count": 0, "drain": [0.0, 0.0], "source": [0.0, 0.0]}
            order.append(key)
        group = groups[key]
        same = drain == group["nodes"][0]
        for side, area, perimeter in (("drain", "ad", "pd"), ("source", "as", "ps")):
            target = side if same else ("source" if side == "drain" else "drain")
            group[target][0] += float(params.get(area, 0))
            group[target][1] += float(params.get(perimeter, 0))
        group["count"] += 1

    out = []
    for entry in order:
        if isinstance(entry, str):
            out.append(entry)
            continue
        group = groups[entry]
        count = group["count"]
        fields = [group["name"], *group["nodes"], group["model"]]
        fields += [f"ad={group['drain'][0] / count:.6g}", f"pd={group['drain'][1] / count:.6g}",
                   f"as={group['source'][0] / count:.6g}", f"ps={group['source'][1] / count:.6g}"]
        fields += [f"{k}={v}" for k, v in group["sizes"]]
        if count > 1:
            fields += [f"mult={count}", f"m={count}"]
        out.append(" ".join(fields))
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: merge_fingers.py FLAT_NETLIST OUTPUT")
    with open(argv[1]) as source:
        text = source.read()
    if not re.search(r"^\.subckt ", text, re.M | re.I):
        sys.exit(f"{argv[1]}: no .subckt")
    with open(argv[2], "w") as target:
        target.write(merge(text))


if __name__ == "__main__":
    main(sys.argv)
