"""Types a routed gate netlist from the stock flow out as one SPICE subcircuit on the kit's standard cells."""

import argparse
import os
import re
import sys

SUPPLIES = ("VDD", "VSS")
TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBhHdDoO][0-9a-fA-FxXzZ_]+|\d+|\S")


class NetlistError(Exception):
    pass


def cell_pins(spice_text):
    """Pin order of every .subckt in a SPICE library."""
    pins = {}
    lines = spice_text.replace("\n+", " ").splitlines()
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise NetlistError("the cell library holds no .subckt")
    return pins


def _tokens(verilog_text):
    text = re.sub(r"/\*.*?\*/", " ", verilog_text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    return [token[1:] if token.startswith("\\") else token for token in TOKEN.findall(text)]


class _Reader:
    def __init__(self, tokens):
        self.tokens = tokens
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self, expected=None):
        token = self.peek()
        if token is None:
            raise NetlistError("the netlist ends early")
        if expected is not None and token != expected:
            raise NetlistError(f"expected '{expected}', found '{token}'")
        self.position += 1
        return token

    def name(self):
        token = self.take()
        if not re.match(r"[^\s(),;.=\[\]]", token) or re.match(r"\d", token):
            raise NetlistError(f"expected a name, found '{token}'")
        return token

    def net(self):
        token = self.name()
        if self.peek() == "[":
            self.take("[")
            index = self.take()
            if not index.isdigit():
                raise NetlistError(f"bit select {token}[{index}] is not a single bit")
            self.take("]")
            token = f"{token}[{index}]"
        return token

    def range_bits(self):
        if self.peek() != "[":
            return None
        self.take("[")
        high = self.take()
        self.take(":")
        low = self.take()
        self.take("]")
        if not (high.isdigit() and low.isdigit()):
            raise NetlistError(f"range [{high}:{low}] is not numeric")
        high, low = int(high), int(low)
        step = -1 if high >= low else 1
        return list(range(high, low + step, step))


def read_netlist(verilog_text):
    """Ports, instances and assignments of the one module of a structural Verilog netlist."""
    reader = _Reader(_tokens(verilog_text))
    reader.take("module")
    top = reader.name()
    header = []
    if reader.peek() == "(":
        reader.take("(")
        while reader.peek() != ")":
            header.append(reader.name())
            if reader.peek() == ",":
                reader.take(",")
        reader.take(")")
    reader.take(";")

    ports, instances, assigns = {}, [], []
    while reader.peek() != "endmodule":
        keyword = reader.take()
        if keyword in ("input", "output", "inout", "wire"):
            bits = reader.range_bits()
            while True:
                name = reader.name()
                if keyword != "wire":
                    ports[name] = [name] if bits is None else [f"{name}[{bit}]" for bit in bits]
                if reader.peek() != ",":
                    break
                reader.take(",")
            reader.take(";")
        elif keyword == "assign":
            left = reader.net()
            reader.take("=")
            right = reader.net()
            reader.take(";")
            assigns.append((left, right))
        else:
            cell, instance = keyword, reader.name()
            connections = {}
            reader.take("(")
            while reader.peek() != ")":
                reader.take(".")
                pin = reader.name()
                reader.take("(")
                connections[pin] = None if reader.peek() == ")" else reader.net()
                reader.take(")")
                if reader.peek() == ",":
                    reader.take(",")
            reader.take(")")
            reader.take(";")
            instances.append((cell, instance, connections))
    reader.take("endmodule")
    if reader.peek() is not None:
        raise NetlistError("the netlist holds more than one module")
    missing = [name for name in header if name not in ports]
    if missing:
        raise NetlistError(f"ports without a direction: {', '.join(missing)}")
    return top, header, ports, instances, assigns


def _node(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def to_spice(verilog_text, library_text, port_order, source_name):
    """SPICE text of the netlist, with its ports in port_order and then VDD and VSS."""
    pins = cell_pins(library_text)
    top, header, ports, instances, assigns = read_netlist(verilog_text)

    port_bits = [bit for name in header for bit in ports[name]]
    if sorted(port_bits) != sorted(port_order):
        raise NetlistError(f"{top} has ports {' '.join(port_bits)}, not {' '.join(port_order)}")

    # an assignment merges two nets into the one that is a port
    alias = {}
    for left, right in assigns:
        left, right = alias.get(left, left), alias.get(right, right)
        if left in port_bits and right in port_bits:
            raise NetlistError(f"assign joins two ports, {left} and {right}")
        keep, drop = (right, left) if right in port_bits else (left, right)
        alias = {key: (keep if value == drop else value) for key, value in alias.items()}
        alias[drop] = keep

    nodes = {}

    def node(net):
        net = alias.get(net, net)
        name = _node(net)
        if name in SUPPLIES or nodes.setdefault(name, net) != net:
            raise NetlistError(f"net {net} clashes with {nodes.get(name, name)} as node {name}")
        return name

    lines = [f"* {top} gates, written by tools/{os.path.basename(__file__)} from {source_name}",
             f".subckt {top} {' '.join(node(bit) for bit in port_order)} {' '.join(SUPPLIES)}"]
    dropped = 0
    for cell, instance, connections in instances:
        if cell not in pins:
            if any(connections.values()):
                raise NetlistError(f"{instance} is a {cell}, which has no SPICE subcircuit")
            dropped += 1
            continue
        unknown = [pin for pin in connections if pin not in pins[cell]]
        if unknown:
            raise NetlistError(f"{instance} ({cell}) has no pin {', '.join(unknown)}")
        terminals = []
        for pin in pins[cell]:
            if pin in SUPPLIES:
                terminals.append(pin)
            elif connections.get(pin):
                terminals.append(node(connections[pin]))
            else:
                terminals.append(node(f"open_{instance}_{pin}"))
        lines.append(f"X{_node(instance)} {' '.join(terminals)} {cell}")
    if dropped:
        lines.append(f"* {dropped} physical cells without a SPICE subcircuit left out")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="gate netlist of the flow, such as 6_final.v")
    parser.add_argument("library", help="SPICE of the standard cells")
    parser.add_argument("output")
    parser.add_argument("--ports", nargs="+", required=True, help="the subcircuit's signal ports, in order")
    args = parser.parse_args()
    try:
        with open(args.verilog) as handle:
            verilog = handle.read()
        with open(args.library) as handle:
            library = handle.read()
        text = to_spice(verilog, library, args.ports, os.path.basename(args.verilog))
    except (OSError, NetlistError) as error:
        print(f"gate_spice: {error}", file=sys.stderr)
        sys.exit(1)
    with open(args.output, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
