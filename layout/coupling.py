import re
import sys

NODE = "pd"
LINES = [f"{kind}{bit}" for bit in range(8) for kind in ("g", "bl")]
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


def couplings(path):
    """Capacitance in fF between the node and each line, and the set of nets seen."""
    nets = set()
    totals = {line: 0.0 for line in LINES}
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
        pair = {first, second}
        if NODE in pair:
            other = (pair - {NODE}).pop() if len(pair) == 2 else NODE
            if other in totals:
                totals[other] += farads * 1e15
    missing = [net for net in [NODE] + LINES if net not in nets]
    if missing:
        raise NetlistError(f"{path}: nets missing from the netlist: {' '.join(missing)}")
    return totals


def main(arguments):
    path = arguments[0] if arguments else "build/extracted/pixel.spice"
    try:
        totals = couplings(path)
    except NetlistError as error:
        sys.exit(f"coupling: {error}")
    for line in LINES:
        print(f"{line} = {totals[line]:.5f}")
    print(f"total = {sum(totals.values()):.5f}")


if __name__ == "__main__":
    main(sys.argv[1:])
