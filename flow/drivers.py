import re
import sys
from pathlib import Path

BUFFER = re.compile(r"sg13g2_buf_\d+$")
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"


class NetlistError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: cannot be read ({error.strerror})") from None


def plain(name):
    return name[1:] if name.startswith("\\") else name


# LIBERTY
# A register output is an output pin whose function is a state variable of the cell's ff group.
# Q_N (IQN) counts as well as Q, because it changes only with the stored state.
def read_liberty(path):
    text = read_text(path)
    cells = {}
    pieces = re.split(r"\bcell\s*\(\s*\"?([\w$]+)\"?\s*\)", text)
    for name, body in zip(pieces[1::2], pieces[2::2]):
        state = set()
        ff = re.search(r"\bff\s*\(\s*\"?(\w+)\"?\s*,\s*\"?(\w+)\"?\s*\)", body)
        if ff:
            state = {ff.group(1), ff.group(2)}
        inputs, outputs, registered = set(), set(), set()
        pins = re.split(r"\bpin\s*\(\s*\"?(\w+)\"?\s*\)", body)
        for pin, pin_body in zip(pins[1::2], pins[2::2]):
            direction = re.search(r"\bdirection\s*:\s*\"?(\w+)\"?", pin_body)
            if not direction:
                continue
            if direction.group(1) == "input":
                inputs.add(pin)
            elif direction.group(1) == "output":
                outputs.add(pin)
                function = re.search(r"\bfunction\s*:\s*\"\s*([^\"]*?)\s*\"", pin_body)
                if function and function.group(1) in state:
                    registered.add(pin)
        cells[name] = {"inputs": inputs, "outputs": outputs, "registered": registered}
    if not cells:
        raise NetlistError(f"{path}: no cells")
    return cells


# NETLIST
def expand(ranges, names):
    found = []
    for name in names.split(","):
        name = plain(name.strip())
        if not name:
            continue
        if ranges:
            high, low = (int(bound) for bound in ranges.split(":"))
            step = 1 if high >= low else -1
            found += [f"{name}[{bit}]" for bit in range(low, high + step, step)]
        else:
            found.append(name)
    return found


def read_netlist(path):
    text = read_text(path)
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.DOTALL)
    text = re.sub(r"\(\*.*?\*\)", "", text, flags=re.DOTALL)

    modules = re.findall(r"\bmodule\s+[^;]*;(.*?)\bendmodule\b", text, re.DOTALL)
    if len(modules) != 1:
        raise NetlistError(f"{path}: {len(modules)} modules, a flat netlist has one")
    body = modules[0]

    ports = {"input": [], "output": []}
    aliases = []
    instances = []
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        declaration = re.match(r"(input|output|inout|wire)\b\s*(?:\[(\d+:\d+)\])?\s*(.*)$", statement)
        if declaration:
            kind, ranges, names = declaration.groups()
            if kind in ports:
                ports[kind] += expand(ranges, names)
            continue
        assignment = re.match(rf"assign\s+({IDENTIFIER}(?:\[\d+\])?)\s*=\s*({IDENTIFIER}(?:\[\d+\])?)$", statement)
        if assignment:
            aliases.append((plain(assignment.group(1)), plain(assignment.group(2))))
            continue
        instance = re.match(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", statement)
        if instance:
            cell, name, connections = instance.groups()
            pins = {}
            for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", connections):
                if net:
                    pins[pin] = plain(net)
            instances.append({"cell": cell, "name": plain(name), "pins": pins})
            continue
        if statement:
            raise NetlistError(f"{path}: cannot read '{statement[:60]}'")
    if not instances:
        raise NetlistError(f"{path}: no instances")
    return {"ports": ports, "aliases": aliases, "instances": instances}


# DRIVER CHAINS
def trace(netlist, cells, port):
    root = {}

    def find(net):
        while root.get(net, net) != net:
            net = root[net]
        return net

    for left, right in netlist["aliases"]:
        root[find(left)] = find(right)

    drivers = {}
    for instance in netlist["instances"]:
        cell = cells.get(instance["cell"])
        if cell is None:
            raise NetlistError(f"{instance['name']}: cell {instance['cell']} is not in the Liberty")
        for pin, net in instance["pins"].items():
            if pin in cell["outputs"]:
                drivers.setdefault(find(net), []).append((instance, pin))
    inputs = {find(name) for name in netlist["ports"]["input"]}

    chain = []
    net = find(port)
    while True:
        if net in inputs:
            raise NetlistError(f"{port}: driven by the input port {net} through {describe(chain)}")
        found = drivers.get(net, [])
        if len(found) != 1:
            raise NetlistError(f"{port}: net {net} has {len(found)} drivers")
        instance, pin = found[0]
        cell = cells[instance["cell"]]
        chain.append(f"{instance['name']}/{pin} ({instance['cell']})")
        if pin in cell["registered"]:
            return chain
        if not BUFFER.match(instance["cell"]):
            raise NetlistError(f"{port}: {describe(chain)} is neither a buffer nor a register output")
        if len(chain) > len(netlist["instances"]):
            raise NetlistError(f"{port}: buffer loop through {describe(chain)}")
        if len(cell["inputs"]) != 1:
            raise NetlistError(f"{port}: buffer {instance['cell']} has {len(cell['inputs'])} inputs")
        (input_pin,) = cell["inputs"]
        if input_pin not in instance["pins"]:
            raise NetlistError(f"{port}: {instance['name']}/{input_pin} is not connected")
        net = find(instance["pins"][input_pin])


def describe(chain):
    return " <- ".join(chain) if chain else "no cell"


def check(netlist_path, liberty_path, bus, width):
    cells = read_liberty(liberty_path)
    netlist = read_netlist(netlist_path)
    ports = [f"{bus}[{bit}]" for bit in range(width)]
    missing = [port for port in ports if port not in netlist["ports"]["output"]]
    if missing:
        raise NetlistError(f"{netlist_path}: no output port {', '.join(missing)}")
    return {port: trace(netlist, cells, port) for port in ports}


def main(arguments):
    if len(arguments) != 4 or not arguments[3].isdigit():
        print("usage: drivers.py NETLIST LIBERTY BUS WIDTH", file=sys.stderr)
        return 2
    try:
        chains = check(arguments[0], arguments[1], arguments[2], int(arguments[3]))
    except NetlistError as error:
        print(f"drivers: {error}", file=sys.stderr)
        return 1
    for port, chain in chains.items():
        print(f"{port} <- {describe(chain)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
