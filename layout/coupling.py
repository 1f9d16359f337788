import re
import sys

# The centre pixel of a 3 x 3 block (rows and columns 0 to 2), named as Magic flattens the block.
NODE = "p1_1/pd"
VERTICAL = [f"{kind}{bit}" for bit in range(8) for kind in ("g", "bl")] + \
    ["vbn", "st_int", "range", "vc", "vref"]
HORIZONTAL = ["rs", "vdd"]
# The node's own references, held by low-impedance sources: listed, but not judged
QUIET = {"vc", "vref", "vdd"}
LIMIT = 0.02  # fF, every other line
COLUMNS = ("left", "own", "right")
ROWS = ("below", "own", "above")
BLOCK_NET = re.compile(r"^p([0-2])_([0-2])/([a-z_0-9]+)$")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkgt])?[a-z]*$")
ELEMENTS = set("bcdefghijklmqrsuvwxyz")


class NetlistError(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"{where}: cannot read the value '{text}'")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def statements(path):
    """Logical lines with continuations joined, comments dropped, each with its first line number."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")
    joined = []
    for number, line in enumerate(raw, 1):
        text = line.split("$")[0].split(";")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}:{number}: continuation with nothing to continue")
            joined[-1][1] += " " + text[1:]
        else:
            joined.append([number, text])
    if not joined:
        raise NetlistError(f"{path}: the netlist is empty")
    return [(number, text) for number, text in joined]


def line_of(net):
    """(place, line) of a through-line of the block, or None for any other net."""
    match = BLOCK_NET.match(net)
    if not match:
        return None
    row, column, name = int(match.group(1)), int(match.group(2)), match.group(3)
    if name in VERTICAL:
        return COLUMNS[column], name
    if name in HORIZONTAL:
        return ROWS[row], name
    return None


def couplings(path):
    """Capacitance in fF between the centre node and every through-line of the block."""
    expected = [(place, name) for place in COLUMNS for name in VERTICAL] + \
        [(place, name) for place in ROWS for name in HORIZONTAL]
    totals = {key: 0.0 for key in expected}
    nets = set()
    for number, text in statements(path):
        where = f"{path}:{number}"
        fields = text.split()
        head = fields[0].lower()
        if head.startswith("."):
            if head in (".subckt", ".global"):
                nets.update(field for field in fields[2 if head == ".subckt" else 1:] if "=" not in field)
            continue
        if head[0] not in ELEMENTS or len(fields) < 3:
            raise NetlistError(f"{where}: cannot parse '{text}'")
        if head[0] != "c":
            nets.update(field for field in fields[1:-1] if "=" not in field)
            continue
        positional = [field for field in fields[1:] if "=" not in field]
        if len(positional) != 3:
            raise NetlistError(f"{where}: a capacitor needs two nets and a value: '{text}'")
        first, second, amount = positional
        farads = value(amount, where)
        nets.update((first, second))
        if NODE in (first, second) and first != second:
            key = line_of(second if first == NODE else first)
            if key is not None:
                totals[key] += farads * 1e15
    if NODE not in nets:
        raise NetlistError(f"{path}: the centre node {NODE} is not in the netlist")
    seen = {line_of(net) for net in nets}
    missing = [f"{place} {name}" for place, name in expected if (place, name) not in seen]
    if missing:
        raise NetlistError(f"{path}: lines missing from the netlist (cut or shorted): {', '.join(missing)}")
    return totals


def main(arguments):
    path = arguments[0] if arguments else "build/coupling/block.spice"
    try:
        totals = couplings(path)
    except NetlistError as error:
        sys.exit(f"coupling: {error}")
    judged = {key: amount for key, amount in totals.items() if key[1] not in QUIET}
    for (place, name), amount in totals.items():
        note = " (reference, not judged)" if name in QUIET else ""
        print(f"{place} {name} = {amount:.5f}{note}")
    (place, name), worst = max(judged.items(), key=lambda item: item[1])
    print(f"worst = {place} {name} {worst:.5f}")
    if worst >= LIMIT:
        sys.exit(f"coupling: {place} {name} couples {worst:.5f} fF to the node, at least {LIMIT} fF")


if __name__ == "__main__":
    main(sys.argv[1:])
