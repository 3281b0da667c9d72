"""Merge the parallel fingers of an extracted netlist into one device each.

Fingers with the same terminals (drain and source in either order), model, w
and l become one instance with m set to their count. Junction areas and
perimeters are averaged, so the sums over the fingers stay the same. Every
other line is kept as it is. Written for simulation speed: a PSP finger costs
as much to evaluate as a whole device.
"""
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_[np]mos)\s+(.*)$", re.I)
AVERAGED = ("ad", "as", "pd", "ps")


def parameters(text):
    return OrderedDict(item.split("=", 1) for item in text.split())


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def merge(lines):
    merged = []
    block = []
    for line in lines:
        if line.lower().startswith((".subckt", ".ends")):
            merged += merge_block(block)
            block = []
            merged.append(line)
        else:
            block.append(line)
    return merged + merge_block(block)


def merge_block(lines):
    groups = OrderedDict()  # one entry a device, holding its fingers in order
    out = []  # lines kept as they are, and the key of each device in its place
    for line in lines:
        found = MOS.match(line)
        values = parameters(found.group(7)) if found else {}
        if not found or "m" in {key.lower() for key in values}:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, _ = found.groups()
        key = (tuple(sorted((drain, source))), gate, bulk, model, values.get("w"), values.get("l"),
               values.get("pre_layout"))
        if key not in groups:
            groups[key] = []
            out.append(key)
        groups[key].append((name, drain, gate, source, bulk, model, values))
    return [item if isinstance(item, str) else device_line(groups[item]) for item in out]


def device_line(fingers):
    """The first finger, with m set to the count and the junction areas averaged."""
    name, drain, gate, source, bulk, model, values = fingers[0]
    values = OrderedDict(values)
    for field in AVERAGED:
        if field in values:
            total = sum(number(finger[-1][field]) for finger in fingers)
            values[field] = f"{total / len(fingers):.6g}"
    values["m"] = str(len(fingers))
    text = " ".join(f"{key}={value}" for key, value in values.items())
    return f"{name} {drain} {gate} {source} {bulk} {model} {text}"


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    with open(argv[1]) as handle:
        lines = handle.read().splitlines()
    with open(argv[2], "w") as handle:
        handle.write("\n".join(merge(lines)) + "\n")


if __name__ == "__main__":
    main(sys.argv)
