import argparse
import re
import sys
from pathlib import Path

UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
COLUMNS = 3  # min, typ and max


class SdfError(Exception):
    pass


# SPICE DECK
def view_delay(deck_text):
    """The output delay, in seconds, of every d_cosim model in the deck."""
    delays = set()
    for line in deck_text.splitlines():
        if re.match(r"\s*\.model\s+\S+\s+d_cosim\b", line, re.IGNORECASE):
            match = re.search(r"\bdelay\s*=\s*([0-9.]+(?:e[-+]?\d+)?)\s*([munpf]?)s?\b", line, re.IGNORECASE)
            if not match:
                raise SdfError(f"d_cosim model without a delay: {line.strip()!r}")
            scale = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[match[2].lower()]
            delays.add(float(match[1]) * scale)
    if not delays:
        raise SdfError("no d_cosim model in the deck")
    if len(delays) > 1:
        raise SdfError(f"the d_cosim models differ in delay: {sorted(delays)}")
    return delays.pop()


# S-EXPRESSIONS
class Atom:
    def __init__(self, text, start, end):
        self.text, self.start, self.end = text, start, end


def tokens(text):
    pattern = re.compile(r'\s+|(?P<open>\()|(?P<close>\))|(?P<string>"[^"]*")|(?P<atom>(?:\\.|[^\s()"\\])+)')
    position = 0
    while position < len(text):
        match = pattern.match(text, position)
        if not match:
            raise SdfError(f"unreadable text at character {position}: {text[position:position + 20]!r}")
        if match.lastgroup:
            yield match.lastgroup, match.group(), match.start(), match.end()
        position = match.end()


def parse(text):
    stack = [[]]
    for kind, value, start, end in tokens(text):
        if kind == "open":
            stack.append([])
        elif kind == "close":
            if len(stack) == 1:
                raise SdfError(f"unmatched ) at character {start}")
            done = stack.pop()
            stack[-1].append(done)
        else:
            stack[-1].append(Atom(value, start, end))
    if len(stack) != 1:
        raise SdfError("unclosed (")
    if len(stack[0]) != 1 or not isinstance(stack[0][0], list) or not stack[0][0] \
            or not isinstance(stack[0][0][0], Atom) or stack[0][0][0].text != "DELAYFILE":
        raise SdfError("not a DELAYFILE")
    return stack[0][0]


def keyword(node):
    return node[0].text.upper() if isinstance(node, list) and node and isinstance(node[0], Atom) else None


def name(atom):
    if not isinstance(atom, Atom):
        raise SdfError("a pin name is missing")
    return atom.text.replace("\\", "")


def port_name(node):
    """IOPATH ports may carry an edge, as in (posedge CLK)."""
    if isinstance(node, list):
        if len(node) != 2 or keyword(node) not in ("POSEDGE", "NEGEDGE"):
            raise SdfError("unreadable IOPATH port")
        return name(node[1])
    return name(node)


# DELAY VALUES
class Value:
    """One delay (rvalue) with its min, typ and max fields, each None where empty."""

    def __init__(self, node):
        if not isinstance(node, list) or len(node) > 1 or (node and not isinstance(node[0], Atom)):
            raise SdfError("unreadable delay value")
        self.atom = node[0] if node else None
        self.fields = [None] * COLUMNS
        if self.atom is None:
            return
        parts = self.atom.text.split(":")
        if len(parts) == 1:
            parts = parts * COLUMNS
        if len(parts) != COLUMNS:
            raise SdfError(f"unreadable delay value {self.atom.text!r}")
        for column, part in enumerate(parts):
            if part == "":
                continue
            if not re.fullmatch(r"-?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?", part, re.IGNORECASE):
                raise SdfError(f"unreadable delay value {self.atom.text!r}")
            self.fields[column] = part

    def numbers(self):
        return [None if field is None else float(field) for field in self.fields]


def values(entry, first):
    found = [Value(node) for node in entry[first:]]
    if not found:
        raise SdfError(f"{keyword(entry)} without a delay")
    return found


def least(found):
    """Per column, the shortest delay of these values, None where none is given."""
    columns = zip(*(value.numbers() for value in found))
    return [min((n for n in column if n is not None), default=None) for column in columns]


def is_zero(found):
    return all(n in (None, 0.0) for value in found for n in value.numbers())


# DESIGN
def read_design(root):
    scale = None
    interconnects = []  # (driver pin, load pin, values)
    iopaths = {}  # instance: [(input, output, values)]
    for node in root[1:]:
        if keyword(node) == "TIMESCALE":
            match = re.fullmatch(r"(1|10|100)(?:\.0*)?\s*(s|ms|us|ns|ps|fs)", " ".join(a.text for a in node[1:]
                                                                                   if isinstance(a, Atom)))
            if not match:
                raise SdfError("unreadable TIMESCALE")
            scale = int(match[1]) * UNITS[match[2]]
        if keyword(node) != "CELL":
            continue
        instance = None
        for part in node[1:]:
            if keyword(part) == "INSTANCE":
                instance = name(part[1]) if len(part) > 1 else ""
            elif keyword(part) == "DELAY":
                if instance is None:
                    raise SdfError("CELL without an INSTANCE ahead of its DELAY")
                for block in part[1:]:
                    if keyword(block) != "ABSOLUTE":
                        raise SdfError(f"only ABSOLUTE delays are read, not {keyword(block)}")
                    for entry in block[1:]:
                        if keyword(entry) == "COND":
                            entry = entry[-1]
                        if keyword(entry) == "INTERCONNECT":
                            if len(entry) < 4:
                                raise SdfError("short INTERCONNECT")
                            interconnects.append((name(entry[1]), name(entry[2]), values(entry, 3)))
                        elif keyword(entry) == "IOPATH":
                            if len(entry) < 4:
                                raise SdfError("short IOPATH")
                            iopaths.setdefault(instance, []).append(
                                (port_name(entry[1]), port_name(entry[2]), values(entry, 3)))
                        else:
                            raise SdfError(f"unknown delay entry {keyword(entry)}")
    if scale is None:
        raise SdfError("no TIMESCALE")
    return scale, interconnects, iopaths


def pin_instance(pin):
    return pin.rsplit(".", 1) if "." in pin else (None, pin)


def shorten(root, amount, gate_pattern):
    """Takes amount (seconds) off the last stage into the input pins of the
    gates that match gate_pattern: first the wire into the pin, then every arc
    of the cell that drives it by one same amount, at most its shortest arc, so
    the cell keeps the order and the filtering of its own inputs. A driver that
    also feeds other pins keeps its delays. Returns the edits and, for each view
    pin, what its paths lost in seconds, per column."""
    scale, interconnects, iopaths = read_design(root)
    target = [amount / scale] * COLUMNS

    def is_view(pin):
        instance, _ = pin_instance(pin)
        return instance is not None and re.fullmatch(gate_pattern, instance) is not None

    loads = {}
    for driver, load, found in interconnects:
        loads.setdefault(driver, []).append((load, found))
    view = {load: [0.0] * COLUMNS for _, load, _ in interconnects if is_view(load)}
    if not view:
        raise SdfError(f"no input pin of a gate named {gate_pattern}")

    edits = []  # (values, amount per column)
    for driver, wires in loads.items():
        if not any(is_view(load) for load, _ in wires) or not all(is_view(load) for load, _ in wires):
            continue
        rest = list(target)
        for load, found in wires:
            shortest = least(found)
            wire = [min(t, s) if s is not None else 0.0 for t, s in zip(target, shortest)]
            edits.append((found, wire))
            view[load] = wire
            rest = [min(r, t - w) for r, t, w in zip(rest, target, wire)]
        instance, port = pin_instance(driver)
        arcs = [found for _, output, found in iopaths.get(instance, []) if output == port and not is_zero(found)]
        if not arcs:
            continue
        shortest = least([value for found in arcs for value in found])
        cell = [max(0.0, min(r, s)) if s is not None else 0.0 for r, s in zip(rest, shortest)]
        edits.extend((found, cell) for found in arcs)
        for load, _ in wires:
            view[load] = [w + c for w, c in zip(view[load], cell)]
    return edits, {pin: [lost * scale for lost in view[pin]] for pin in view}


def rewrite(text, edits):
    changes = {}
    for found, amount in edits:
        for value in found:
            if value.atom is None:
                continue
            fields = []
            for column, field in enumerate(value.fields):
                if field is None:
                    fields.append("")
                    continue
                digits = len(field.split(".")[1]) if "." in field else 0
                fields.append(f"{max(float(field) - amount[column], 0.0):.{digits}f}")
            single = ":" not in value.atom.text and len(set(fields)) == 1
            new = fields[0] if single else ":".join(fields)
            if changes.setdefault(value.atom.start, (value.atom.end, new)) != (value.atom.end, new):
                raise SdfError(f"delay {value.atom.text!r} shortened twice")
    out = []
    position = 0
    for start in sorted(changes):
        end, new = changes[start]
        out.append(text[position:start])
        out.append(new)
        position = end
    out.append(text[position:])
    return "".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 flow/cosim_sdf.py")
    parser.add_argument("deck", help="the SPICE deck with the d_cosim models")
    parser.add_argument("sdf", help="SDF of the netlist")
    parser.add_argument("out", help="SDF for the co-simulation view")
    parser.add_argument("--gates", default=r"last_gate\[\d+\]", help="instances whose inputs are the view's outputs")
    args = parser.parse_args(argv)
    try:
        amount = view_delay(Path(args.deck).read_text())
        text = Path(args.sdf).read_text()
        edits, view = shorten(parse(text), amount, args.gates)
        Path(args.out).write_text(rewrite(text, edits))
    except (OSError, SdfError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Least taken off the paths into each pin name, typical column
    least_by_port = {}
    for pin, lost in view.items():
        port = pin_instance(pin)[1]
        least_by_port[port] = min(least_by_port.get(port, lost[1]), lost[1])
    print(f"view_pins = {len(view)}")
    print(f"view_delay_ps = {amount * 1e12:.1f}")
    for port, lost in sorted(least_by_port.items()):
        print(f"shortened_ps.{port} = {lost * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
