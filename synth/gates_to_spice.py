"""Gate-level Verilog from Yosys to a SPICE subcircuit on the kit's standard-cell netlists."""

import argparse
import re
import sys
from pathlib import Path

SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+|[()\[\];,.:{}=#]")
SIMPLE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")


class NetlistError(Exception):
    """A netlist that cannot be turned into SPICE as it stands."""


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    position = 0
    found = []
    for match in TOKEN.finditer(text):
        if text[position:match.start()].strip():
            raise NetlistError(f"cannot read '{text[position:match.start()].strip()[:40]}'")
        found.append(match.group())
        position = match.end()
    if text[position:].strip():
        raise NetlistError(f"cannot read '{text[position:].strip()[:40]}'")
    return found


def statements(words):
    current = []
    for word in words:
        if word == "endmodule":
            if current:
                raise NetlistError("statement cut off before endmodule")
            yield ["endmodule"]
        elif word == ";":
            yield current
            current = []
        else:
            current.append(word)
    if current:
        raise NetlistError("netlist ends inside a statement")


def net_name(words, start):
    """One net of a port connection: a name, a name with a bit, or nothing. Returns the net and the next index.

    A net is a pair of name and bit, the bit None for a whole net, so a bit select sel[3] and an escaped
    scalar \\sel[3] stay two nets.
    """
    if words[start] == ")":
        return None, start
    name = words[start]
    if not re.match(r"\\|[A-Za-z_]", name):
        raise NetlistError(f"'{name}' is not a net; constants and concatenations are not taken")
    name = name.lstrip("\\")
    if start + 1 < len(words) and words[start + 1] == "[":
        if start + 3 >= len(words) or words[start + 3] != "]" or not words[start + 2].isdigit():
            raise NetlistError(f"bit select of {name} is not a single bit")
        return (name, int(words[start + 2])), start + 4
    return (name, None), start + 1


def label(net):
    name, bit = net
    if bit is not None:
        return f"{name}[{bit}]"
    return name if SIMPLE_NAME.fullmatch(name) else "\\" + name


def bits(first, last):
    """Bit indices of a declared range, left index first."""
    step = 1 if last >= first else -1
    return list(range(first, last + step, step))


def parse_instance(words):
    """Cell, instance name and pin connections of one instance statement."""
    if len(words) < 4 or words[2] != "(" or words[-1] != ")":
        raise NetlistError(f"'{' '.join(words[:6])}' is not a cell instance")
    cell, name = words[0], words[1].lstrip("\\")
    pins = {}
    index = 3
    while index < len(words) - 1:
        if words[index] != "." or index + 2 >= len(words) or words[index + 2] != "(":
            raise NetlistError(f"instance {name} has a connection that is not by name")
        pin = words[index + 1]
        net, index = net_name(words, index + 3)
        if words[index] != ")":
            raise NetlistError(f"instance {name}, pin {pin}: more than one net")
        if pin in pins:
            raise NetlistError(f"instance {name} connects {pin} twice")
        pins[pin] = net
        index += 1
        if index < len(words) - 1:
            if words[index] != ",":
                raise NetlistError(f"instance {name}: connections not separated by commas")
            index += 1
    return cell, name, pins


def read_netlist(text):
    """Module name, port bits in order, directions of the port bits, and instances of a flat structural netlist.

    A vector port gives one bit per net, from the left index of its declared range to the right.
    """
    module = None
    ports = []
    ranges = {}
    directions = {}
    instances = []
    ended = False
    for words in statements(tokens(text)):
        if ended:
            raise NetlistError("more than one module")
        if words[0] == "module":
            if module is not None or len(words) < 3:
                raise NetlistError("bad module header")
            module = words[1]
            ports = [word.lstrip("\\") for word in words[2:] if word not in "(),"]
        elif words[0] == "endmodule":
            ended = True
        elif module is None:
            raise NetlistError("a statement outside the module")
        elif words[0] in ("input", "output", "inout", "wire"):
            rest = words[1:]
            declared = None
            if rest and rest[0] == "[":
                if len(rest) < 5 or rest[2] != ":" or rest[4] != "]" or not (rest[1].isdigit() and rest[3].isdigit()):
                    raise NetlistError(f"bad range in '{' '.join(words)}'")
                declared = (int(rest[1]), int(rest[3]))
                rest = rest[5:]
            if not rest or rest[-1] == ",":
                raise NetlistError(f"no name in '{' '.join(words)}'")
            for name in rest:
                if name == ",":
                    continue
                if not re.match(r"\\|[A-Za-z_]", name):
                    raise NetlistError(f"'{name}' in '{' '.join(words[:6])}' is not a name")
                name = name.lstrip("\\")
                if ranges.setdefault(name, declared) != declared:
                    raise NetlistError(f"{name} is declared with two ranges")
                if words[0] != "wire":
                    if directions.setdefault(name, words[0]) != words[0]:
                        raise NetlistError(f"{name} is declared as both {directions[name]} and {words[0]}")
        elif words[0] == "assign":
            raise NetlistError(f"assign of {words[1]}: every port needs its own driver cell")
        else:
            instances.append(parse_instance(words))
    if module is None or not ended:
        raise NetlistError("no complete module")

    # port bits, vectors left index first
    if len(set(ports)) != len(ports):
        raise NetlistError("a port is listed twice in the module header")
    port_bits = []
    port_directions = {}
    for port in ports:
        if port not in directions:
            raise NetlistError(f"port {port} has no direction")
        if ranges[port] is None:
            nets = [(port, None)]
        else:
            nets = [(port, bit) for bit in bits(*ranges[port])]
        for net in nets:
            port_bits.append(net)
            port_directions[net] = directions[port]
    undeclared = sorted(set(directions) - set(ports))
    if undeclared:
        raise NetlistError(f"{', '.join(undeclared)} declared as a port but not in the module header")

    # every bit select inside its declared range, every vector taken one bit at a time
    for _, name, pins in instances:
        for pin, net in pins.items():
            if net is None:
                continue
            base, bit = net
            declared = ranges.get(base)
            if bit is None and declared is not None:
                width = abs(declared[0] - declared[1]) + 1
                raise NetlistError(f"instance {name}, pin {pin}: {base} is {width} bits wide, a pin takes one")
            if bit is not None and (declared is None or bit not in bits(*declared)):
                raise NetlistError(f"instance {name}, pin {pin}: {label(net)} is outside the declared range of {base}")
    return module, port_bits, port_directions, instances


def read_subcircuit_ports(text, cells):
    """Port order of each named subcircuit in the kit's SPICE library."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    order = {}
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] in cells:
            order[words[1]] = words[2:]
    missing = sorted(set(cells) - set(order))
    if missing:
        raise NetlistError(f"no SPICE subcircuit for {', '.join(missing)}")
    return order


def read_pin_directions(text, cells):
    """Direction of each signal pin of each named cell in a Liberty file."""
    directions = {}
    for cell in cells:
        start = text.find(f'cell ("{cell}")')
        if start < 0:
            raise NetlistError(f"{cell} is not in the Liberty file")
        depth = 0
        end = text.index("{", start)
        for end in range(end, len(text)):
            if text[end] == "{":
                depth += 1
            elif text[end] == "}":
                depth -= 1
                if depth == 0:
                    break
        body = text[start:end]
        pins = re.findall(r'\bpin \("(\w+)"\) \{[^{}]*?direction : "?(\w+)"?', body)
        if not pins:
            raise NetlistError(f"{cell} has no pin with a direction in the Liberty file")
        directions[cell] = dict(pins)
    return directions


def node(name):
    name = re.sub(r"\[(\d+)\]$", r"_\1", name.lstrip("\\"))
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def check_connections(ports, port_directions, instances, directions):
    """Refuses a pin the cell lacks, a net that a cell or an output port reads but nothing drives, and a net
    with two drivers."""
    drivers = {}
    readers = {}
    for net in ports:
        if port_directions[net] in ("input", "inout"):
            drivers.setdefault(net, []).append(f"port {label(net)}")
        if port_directions[net] in ("output", "inout"):
            readers.setdefault(net, []).append(f"port {label(net)}")
    for cell, name, pins in instances:
        for pin, net in pins.items():
            if pin not in directions[cell]:
                raise NetlistError(f"instance {name}: {cell} has no pin {pin}")
            if net is None:
                continue
            if directions[cell][pin] == "input":
                readers.setdefault(net, []).append(f"{name}.{pin}")
            else:
                drivers.setdefault(net, []).append(f"{name}.{pin}")
    for net, sources in drivers.items():
        if len(sources) > 1:
            raise NetlistError(f"net {label(net)} has more than one driver: {', '.join(sources)}")
    for net, sinks in readers.items():
        if net not in drivers:
            raise NetlistError(f"net {label(net)} has no driver but reaches {', '.join(sinks)}")


def spice(module, ports, instances, subcircuit_ports, directions, subcircuit, source):
    nodes = {}

    def spice_node(net):
        name = node(label(net))
        if nodes.setdefault(name, net) != net:
            raise NetlistError(f"nets {label(nodes[name])} and {label(net)} both become node {name}")
        return name

    lines = [f"* {module}, gate level on sky130_fd_sc_hd, from {source}",
             f".subckt {subcircuit} {' '.join(spice_node(port) for port in ports)} VDD VSS"]
    names = set()
    for cell, name, pins in instances:
        instance = "x" + node(name)
        if instance in names:
            raise NetlistError(f"instance {name} repeats")
        names.add(instance)
        cell_pins = directions[cell]
        connections = []
        for port in subcircuit_ports[cell]:
            if port in SUPPLIES:
                connections.append(SUPPLIES[port])
            elif port not in cell_pins:
                raise NetlistError(f"{cell}: SPICE port {port} is not a Liberty pin")
            elif pins.get(port) is not None:
                connections.append(spice_node(pins[port]))
            elif cell_pins[port] == "output":
                connections.append(spice_node((f"{name}_{port}_open", None)))
            else:
                raise NetlistError(f"instance {name}: input {port} of {cell} is left open")
        lines.append(f"{instance} {' '.join(connections)} {cell}")
    lines.append(f".ends {subcircuit}")
    return "\n".join(lines) + "\n"


def convert(netlist, cells_spice, liberty, subcircuit, source):
    module, ports, port_directions, instances = read_netlist(netlist)
    if not instances:
        raise NetlistError("the module has no cells")
    used = sorted({cell for cell, _, _ in instances})
    subcircuit_ports = read_subcircuit_ports(cells_spice, used)
    directions = read_pin_directions(liberty, used)
    check_connections(ports, port_directions, instances, directions)
    return spice(module, ports, instances, subcircuit_ports, directions, subcircuit, source)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--cells", type=Path, required=True, help="the kit's standard-cell SPICE library")
    parser.add_argument("--liberty", type=Path, required=True, help="Liberty of the same cells, for pin directions")
    parser.add_argument("--subcircuit", required=True)
    parser.add_argument("--output", type=Path, required=True)
    arguments = parser.parse_args()
    try:
        text = convert(arguments.netlist.read_text(), arguments.cells.read_text(), arguments.liberty.read_text(),
                       arguments.subcircuit, arguments.netlist.name)
    except (NetlistError, OSError) as error:
        sys.exit(f"gates_to_spice: {error}")
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)


if __name__ == "__main__":
    main()
