#!/usr/bin/env python3
"""Usage: netlist_spice.py NETLIST.v CELLS.spice OUTPUT.spice PORT...

Types a gate-level Verilog netlist of kit standard cells out as one SPICE subcircuit,
with the ports vdd vss PORT... The cells' pin order comes from the kit's SPICE (CELLS.spice).
"""

import re
import sys

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"0": "vss", "1": "vdd"}


class NetlistError(Exception):
    pass


def kit_ports(path):
    ports = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            if line[:8].lower() == ".subckt ":
                name, *pins = line.split()[1:]
                ports[name] = pins
    if not ports:
        raise NetlistError(f"{path}: no .subckt")
    return ports


def statements(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    # escaped identifiers end at white space and may hold ; ( ) and brackets
    escaped = {}

    def hide(match):
        key = f"@{len(escaped)}@"
        escaped[key] = match[1]
        return f" {key} "

    text = re.sub(r"\\(\S+)", hide, text)
    for statement in text.split(";"):
        statement = " ".join(statement.split())
        if statement:
            yield re.sub(r"@\d+@", lambda match: "\\" + escaped[match[0]], statement)


def node_name(net):
    # yosys names its own nets _12_, and a node name must start with a letter
    name = re.sub(r"\W", "_", net.lstrip("\\")).strip("_")
    return name if re.match(r"[A-Za-z]", name) else "n" + name


class Module:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.vectors = set()
        self.aliases = {}
        self.instances = []

    def find(self, net):
        while net in self.aliases:
            net = self.aliases[net]
        return net


def reference(module, text):
    text = text.strip()
    constant = re.fullmatch(r"1'[bh]([01])", text)
    if constant:
        return CONSTANTS[constant[1]]
    match = re.fullmatch(r"(\\\S+|[A-Za-z_][\w$]*)(?:\s*\[\s*(\d+)\s*\])?", text)
    if not match:
        raise NetlistError(f"cannot read the net '{text}'")
    name, bit = match[1], match[2]
    if bit is None and name in module.vectors:
        raise NetlistError(f"the vector {name} is connected whole")
    return name if bit is None else f"{name}[{bit}]"


def parse(text):
    module = None
    for statement in statements(text):
        word = statement.split()[0]
        if word == "module":
            match = re.fullmatch(r"module (\S+?)\s*\((.*)\)", statement)
            if not match or module:
                raise NetlistError(f"cannot read '{statement[:60]}' (one module a netlist)")
            module = Module(match[1], [port.strip() for port in match[2].split(",") if port.strip()])
        elif module is None:
            raise NetlistError(f"'{statement[:60]}' stands outside a module")
        elif word == "endmodule":
            # endmodule carries no semicolon, so it starts the statement after it
            rest = statement[len(word):].strip()
            if rest:
                raise NetlistError(f"cannot read '{rest[:60]}' after endmodule")
        elif word in ("input", "output", "inout", "wire"):
            match = re.fullmatch(r"\w+ (?:\[\s*(\d+)\s*:\s*(\d+)\s*\] )?(.*)", statement)
            names = [name.strip() for name in match[3].split(",")]
            if match[1] is not None:
                if word != "wire":
                    raise NetlistError(f"the port {names[0]} is a vector; use single-bit ports")
                module.vectors.update(names)
        elif word == "assign":
            match = re.fullmatch(r"assign (.+?) = (.+)", statement)
            if not match:
                raise NetlistError(f"cannot read '{statement[:60]}'")
            target, source = reference(module, match[1]), reference(module, match[2])
            if target in CONSTANTS.values():
                raise NetlistError(f"cannot assign to a constant in '{statement[:60]}'")
            module.aliases[target] = source
        else:
            match = re.fullmatch(r"(\S+) (\S+) \((.*)\)", statement)
            if not match:
                raise NetlistError(f"cannot read '{statement[:60]}'")
            pins = {}
            for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", match[3]):
                pins[pin] = reference(module, net) if net.strip() else None
            if re.sub(r"\.(\w+)\s*\(([^()]*)\)|[\s,]", "", match[3]):
                raise NetlistError(f"instance {match[2]}: connect pins by name")
            module.instances.append((match[1], match[2], pins))
    if module is None:
        raise NetlistError("no module")
    return module


def spice(module, cells, ports, source):
    if sorted(ports) != sorted(module.ports):
        raise NetlistError(f"the module's ports are {' '.join(module.ports)}, not {' '.join(ports)}")
    names = {}

    def node(net):
        net = module.find(net)
        if net in CONSTANTS.values():
            return net
        name = names.setdefault(net, node_name(net))
        if name in ("vdd", "vss") or list(names.values()).count(name) > 1:
            raise NetlistError(f"the net {net} would share the node name {name}")
        return name

    # a port driven by an assign keeps its port name, and the net behind it takes that name
    for port in ports:
        names[module.find(port)] = port
        if module.find(port) in CONSTANTS.values():
            raise NetlistError(f"the port {port} is tied to a constant")
    lines = [f"* {module.name} from {source}, typed out by tools/netlist_spice.py",
             f".subckt {module.name} vdd vss {' '.join(ports)}"]
    for cell, instance, pins in module.instances:
        if cell not in cells:
            raise NetlistError(f"instance {instance}: {cell} is not a kit cell")
        unknown = set(pins) - set(cells[cell])
        if unknown:
            raise NetlistError(f"instance {instance}: {cell} has no pin {', '.join(sorted(unknown))}")
        nodes = []
        for pin in cells[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pins.get(pin) is None:
                nodes.append(f"nc_{node_name(instance)}_{pin.lower()}")
            else:
                nodes.append(node(pins[pin]))
        lines.append(f"x{node_name(instance)} {' '.join(nodes)} {cell}")
    used = {module.find(net) for _, _, pins in module.instances for net in pins.values() if net is not None}
    loose = [port for port in ports if module.find(port) not in used]
    if loose:
        raise NetlistError(f"no cell reaches the port {', '.join(loose)}")
    lines.append(f".ends {module.name}")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) < 4:
        print(__doc__.split("\n")[0], file=sys.stderr)
        return 2
    source, kit, output, *ports = arguments
    try:
        with open(source) as handle:
            module = parse(handle.read())
        if not module.instances:
            raise NetlistError("the module holds no cell")
        text = spice(module, kit_ports(kit), ports, source)
    except (NetlistError, OSError) as error:
        print(f"netlist_spice.py: {source}: {error}", file=sys.stderr)
        return 1
    with open(output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
