import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(Exception):
    pass


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict  # pin name -> net name, or None for an open pin


@dataclass
class Module:
    name: str
    ports: list  # port names in header order, buses expanded MSB first as "SEL[15]"
    directions: dict  # expanded port name -> input, output or inout
    instances: list = field(default_factory=list)


TOKEN = re.compile(r"""
    (?P<escaped>\\\S+)
  | (?P<number>\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<space>\s+)
  | (?P<punct>[()\[\]:;,.=])
""", re.VERBOSE)


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    position = 0
    found = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"unexpected text near {text[position:position + 30]!r}")
        position = match.end()
        kind = match.lastgroup
        if kind == "space":
            continue
        value = match.group()
        if kind == "escaped":
            kind, value = "name", value[1:]
        found.append((kind, value))
    return found


class Reader:
    def __init__(self, text):
        self.items = tokens(text)
        self.index = 0

    def peek(self):
        return self.items[self.index] if self.index < len(self.items) else (None, None)

    def take(self, expected=None):
        if self.index >= len(self.items):
            raise NetlistError("the netlist ends early")
        kind, value = self.items[self.index]
        self.index += 1
        if expected is not None and value != expected:
            raise NetlistError(f"expected {expected!r}, found {value!r}")
        return kind, value

    def name(self):
        kind, value = self.take()
        if kind != "name":
            raise NetlistError(f"expected a name, found {value!r}")
        return value

    def integer(self):
        kind, value = self.take()
        if kind != "number" or not value.isdigit():
            raise NetlistError(f"expected an index, found {value!r}")
        return int(value)

    def net(self):
        """A connection: a name, a bit of a bus, or empty (an open pin)."""
        kind, value = self.peek()
        if value == ")":
            return None
        if kind == "number":
            raise NetlistError(f"constant {value} on a pin: the routed netlist should hold tie cells")
        base = self.name()
        if self.peek()[1] == "[":
            self.take("[")
            bit = self.integer()
            if self.peek()[1] == ":":
                raise NetlistError(f"a bus slice {base}[{bit}:...] on a single pin")
            self.take("]")
            return f"{base}[{bit}]"
        return base


def expand(name, bounds):
    if bounds is None:
        return [name]
    high, low = bounds
    step = -1 if high >= low else 1
    return [f"{name}[{bit}]" for bit in range(high, low + step, step)]


def parse_verilog(text):
    reader = Reader(text)
    modules = []
    while reader.peek()[0] is not None:
        reader.take("module")
        module_name = reader.name()
        reader.take("(")
        header = []
        while reader.peek()[1] != ")":
            header.append(reader.name())
            if reader.peek()[1] == ",":
                reader.take(",")
        reader.take(")")
        reader.take(";")
        module = Module(module_name, [], {})
        declared = {}
        while True:
            kind, value = reader.peek()
            if kind is None:
                raise NetlistError(f"the netlist ends early, in module {module_name}")
            if value == "endmodule":
                reader.take()
                break
            if value in ("input", "output", "inout", "wire"):
                reader.take()
                bounds = None
                if reader.peek()[1] == "[":
                    reader.take("[")
                    high = reader.integer()
                    reader.take(":")
                    low = reader.integer()
                    reader.take("]")
                    bounds = (high, low)
                names = [reader.name()]
                while reader.peek()[1] == ",":
                    reader.take(",")
                    names.append(reader.name())
                reader.take(";")
                if value != "wire":
                    for name in names:
                        declared[name] = (value, bounds)
                continue
            if kind != "name":
                raise NetlistError(f"unexpected {value!r} in module {module_name}")
            if value == "assign":
                raise NetlistError(f"assign statement in module {module_name}: not read by this script")
            cell = reader.name()
            instance = reader.name()
            reader.take("(")
            pins = {}
            while reader.peek()[1] != ")":
                reader.take(".")
                pin = reader.name()
                reader.take("(")
                net = reader.net()
                reader.take(")")
                if pin in pins:
                    raise NetlistError(f"pin {pin} of {instance} connected twice")
                pins[pin] = net
                if reader.peek()[1] == ",":
                    reader.take(",")
            reader.take(")")
            reader.take(";")
            module.instances.append(Instance(cell, instance, pins))
        for name in header:
            if name not in declared:
                raise NetlistError(f"port {name} of {module_name} has no direction")
            direction, bounds = declared[name]
            for bit in expand(name, bounds):
                module.ports.append(bit)
                module.directions[bit] = direction
        modules.append(module)
    if len(modules) != 1:
        raise NetlistError(f"expected one flat module, found {len(modules)}")
    return modules[0]


def read_verilog(path):
    return parse_verilog(Path(path).read_text())


def parse_subckts(text):
    """Pin order and device count of every .subckt in a SPICE library."""
    subckts = {}
    current = None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f".subckt {words[1]} inside {current}")
            current = words[1]
            pins = [word for word in words[2:] if "=" not in word]
            subckts[current] = {"pins": pins, "devices": 0}
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current is not None and not keyword.startswith("."):
            subckts[current]["devices"] += 1
    if current is not None:
        raise NetlistError(f".subckt {current} has no .ends")
    return subckts


def read_subckts(path):
    return parse_subckts(Path(path).read_text())


# STRUCTURE
# Which pins of a kit cell are outputs: the kit's output pin names.
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM"}
POWER_PINS = {"VPWR", "VGND", "VPB", "VNB"}
BUFFERS = re.compile(r"sky130_fd_sc_hd__(buf|clkbuf|dlygate\w*|clkdlybuf\w*)_\d+$")


def drivers(module):
    driven = {}
    for instance in module.instances:
        for pin, net in instance.pins.items():
            if pin in OUTPUT_PINS and net is not None:
                if net in driven:
                    raise NetlistError(f"net {net} has two drivers")
                driven[net] = instance
    return driven


def through_buffers(net, driven):
    """The net behind a chain of plain buffers."""
    seen = set()
    while net in driven and BUFFERS.match(driven[net].cell) and net not in seen:
        seen.add(net)
        net = driven[net].pins["A"]
    return net


def nor_select_problems(module, bus, bit):
    """The select bus[bit] must be a function of the other fifteen selects of its bus alone.

    The fan-in cone of the port is walked back and stops at the nets that drive the other
    selects through plain buffers. If the walk reaches an input port, the select is a decode
    of a code and not the NOR of the other selects. Returns a list of problems, empty when
    the structure holds."""
    driven = drivers(module)
    target = f"{bus}[{bit}]"
    others = [other for other in range(16) if other != bit]
    selects = {}
    for other in others:
        port = f"{bus}[{other}]"
        if port not in module.directions:
            return [f"no port {port}"]
        selects[through_buffers(port, driven)] = other
    if target not in module.directions:
        return [f"no port {target}"]
    problems = []
    stack = [target]
    seen = set()
    reached = set()
    while stack:
        net = stack.pop()
        if net in seen:
            continue
        seen.add(net)
        if net in selects:
            reached.add(selects[net])
            continue
        if module.directions.get(net) == "input":
            problems.append(f"{target} reaches {net} other than through the other {bus} outputs")
            continue
        if net not in driven:
            problems.append(f"{target} reaches net {net}, which nothing drives")
            continue
        instance = driven[net]
        stack += [source for pin, source in instance.pins.items() if pin not in OUTPUT_PINS | POWER_PINS and source]
    missing = sorted(set(others) - reached)
    if missing:
        problems.append(f"{target} does not read {bus}{missing}")
    return problems


def none_select_problems(module):
    """SEL[0] must be the NOR of SEL[15:1] (design review R14)."""
    return nor_select_problems(module, "SEL", 0)
