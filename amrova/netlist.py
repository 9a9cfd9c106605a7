"""SPICE netlists flattened to devices, with nets named x1/n -> x1_n as an extraction names them."""

import re
from dataclasses import dataclass, field

from amrova.errors import MeasureError


class NetlistError(MeasureError):
    """A netlist that cannot be read, or a device that is not found in it."""


# kit devices and their pins, in netlist order
KIT_PINS = {
    "npn13g2": ("c", "b", "e", "s"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "rppd": ("p", "m", "body"),
    "rhigh": ("p", "m", "body"),
    "rsil": ("p", "m", "body"),
    "cap_cmim": ("c0", "c1"),
}
PRIMITIVE_PINS = {"r": ("p", "m"), "c": ("p", "m"), "l": ("p", "m"), "v": ("p", "m"), "i": ("p", "m"),
                  "d": ("a", "k"), "e": ("p", "m", "cp", "cm"), "g": ("p", "m", "cp", "cm"),
                  "f": ("p", "m"), "h": ("p", "m"), "m": ("d", "g", "s", "b"),
                  # mutual inductance: two inductor names and k, no nodes of its own
                  "k": ()}
RAILS = ("vcc", "vss")
TOKEN = re.compile(r"\{[^}]*\}|'[^']*'|\"[^\"]*\"|[^\s]+")
IGNORED_DOTS = {".include", ".lib", ".param", ".option", ".options", ".global", ".temp", ".model",
                ".end", ".ic", ".nodeset", ".save", ".func", ".csparam", ".tran", ".op", ".ac",
                ".noise", ".sp", ".dc", ".meas", ".measure", ".print", ".probe"}


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    params: dict
    line: str


@dataclass
class Subckt:
    name: str
    ports: list
    params: dict
    elements: list = field(default_factory=list)


@dataclass
class Device:
    """A kit device or primitive, with its instance path and flat net names under the top cell."""
    path: tuple
    kind: str
    pins: dict
    params: dict
    value: str = ""

    @property
    def flat_name(self):
        return "_".join(self.path)

    @property
    def spice_path(self):
        return ".".join(self.path)

    def __getitem__(self, pin):
        return self.pins[pin]


def logical_lines(text):
    """Lines joined at '+' continuations, comments dropped, lower case; .control blocks skipped."""
    lines = []
    control = False
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s;|\s\$\s|^;", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        low = stripped.lower()
        if low.startswith(".control"):
            control = True
            continue
        if low.startswith(".endc"):
            control = False
            continue
        if control:
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + low[1:].strip())
            continue
        lines.append((number, low))
    return lines


def _tokens(line):
    line = re.sub(r"\s*=\s*", "=", line)
    return TOKEN.findall(line)


def _split(words):
    positional, params = [], {}
    for word in words:
        if word == "params:":
            continue
        if "=" in word and not word.startswith("{"):
            key, value = word.split("=", 1)
            if not key or not value:
                raise NetlistError(f"parameter {word!r} has no key or value")
            params[key] = value
        else:
            if params:
                raise NetlistError(f"node or model {word!r} after parameters")
            positional.append(word)
    return positional, params


def parse_element(line):
    words = _tokens(line)
    name, letter = words[0], words[0][0]
    positional, params = _split(words[1:])
    if letter in "xn":
        if len(positional) < 2:
            raise NetlistError(f"{name}: an instance needs nodes and a subcircuit")
        return Element(name, positional[:-1], positional[-1], params, line)
    if letter == "q":
        if len(positional) not in (4, 5):
            raise NetlistError(f"{name}: a bipolar transistor needs 3 or 4 nodes and a model")
        return Element(name, positional[:-1], positional[-1], params, line)
    if letter not in PRIMITIVE_PINS:
        raise NetlistError(f"{name}: unknown element letter {letter!r}")
    count = len(PRIMITIVE_PINS[letter])
    if len(positional) < count + (1 if letter in "rcld" else 0):
        raise NetlistError(f"{name}: needs {count} nodes and a value or model")
    # a primitive keeps every word after its nodes (1k, dc 0 ac 1); a MOS or diode its model
    rest = positional[count:]
    model = (rest[0] if rest else "") if letter in "md" else " ".join(rest)
    return Element(name, positional[:count], model, params, line)


class Netlist:
    """The subcircuits of one or more netlist texts, and the top-level elements."""

    def __init__(self, *texts):
        self.subckts = {}
        self.top = []
        for text in texts:
            self._read(text)

    def _read(self, text):
        current = None
        for number, line in logical_lines(text):
            try:
                if line.startswith(".subckt"):
                    if current:
                        raise NetlistError(".subckt inside .subckt")
                    positional, params = _split(_tokens(line)[1:])
                    if not positional:
                        raise NetlistError(".subckt without a name")
                    current = Subckt(positional[0], positional[1:], params)
                    self.subckts[current.name] = current
                elif line.startswith(".ends"):
                    if not current:
                        raise NetlistError(".ends without .subckt")
                    current = None
                elif line.startswith("."):
                    if line.split()[0] not in IGNORED_DOTS:
                        raise NetlistError(f"unknown control line {line.split()[0]}")
                else:
                    element = parse_element(line)
                    (current.elements if current else self.top).append(element)
            except NetlistError as exc:
                raise NetlistError(f"line {number}: {exc}: {line[:80]}") from None
        if current:
            raise NetlistError(f"subcircuit {current.name} has no .ends")

    def flatten(self, top, instance=()):
        """The devices under subcircuit `top`, with nets named as an extraction names them.

        instance: the path of top's instance in the deck (("xdut", "xcore")), for probes.
        """
        if top not in self.subckts:
            raise NetlistError(f"no subcircuit {top} in the netlist")
        cell = self.subckts[top]
        devices, nets = [], {}
        self._flatten(cell, (), {port: port for port in cell.ports}, devices, nets, [top])
        prefix = ".".join(instance)
        nets = {flat: f"{prefix}.{path}" if prefix else path for flat, path in nets.items()}
        nets.update(self.port_probes(instance) if instance else {port: port for port in cell.ports})
        if instance and self.subckts[self._instance(instance)[-1].model] is not cell:
            raise NetlistError(f"{prefix} is not an instance of {top}")
        return Circuit(top, cell.ports, devices, nets, prefix)

    def _instance(self, path):
        elements, chain = self.top, []
        for name in path:
            found = [e for e in elements if e.name == name and e.model in self.subckts]
            if len(found) != 1:
                raise NetlistError(f"no subcircuit instance {'.'.join(path)} in the deck")
            chain.append(found[0])
            elements = self.subckts[found[0].model].elements
        return chain

    def port_probes(self, path):
        """The probe name of each port of the instance at path, as its nets are seen from the top."""
        names, prefix = {}, ()
        for element in self._instance(path):
            child = self.subckts[element.model]
            names = {port: names.get(node, "0" if node == "0" else ".".join(prefix + (node,)))
                     for port, node in zip(child.ports, element.nodes)}
            prefix += (element.name,)
        return names

    def _flatten(self, cell, path, names, devices, nets, stack):
        def net(local):
            if local in names:
                return names[local]
            if local == "0":
                return "0"
            flat = "_".join(path + (local,))
            nets.setdefault(flat, ".".join(path + (local,)))
            return flat

        for element in cell.elements:
            letter = element.name[0]
            if letter == "x" and element.model in self.subckts:
                child = self.subckts[element.model]
                if child.name in stack:
                    raise NetlistError(f"subcircuit {child.name} instantiates itself")
                if len(child.ports) != len(element.nodes):
                    raise NetlistError(f"{'.'.join(path + (element.name,))}: {len(element.nodes)} nodes "
                                       f"for {len(child.ports)} ports of {child.name}")
                if child.params or element.params:
                    raise NetlistError(f"{element.name}: parameters on subcircuit {child.name} are not flattened")
                mapping = {port: net(node) for port, node in zip(child.ports, element.nodes)}
                self._flatten(child, path + (element.name,), mapping, devices, nets, stack + [child.name])
                continue
            if letter == "x":
                if element.model not in KIT_PINS:
                    raise NetlistError(f"{'.'.join(path + (element.name,))}: unknown subcircuit {element.model}")
                pins = KIT_PINS[element.model]
            elif letter == "q":
                pins = ("c", "b", "e", "s")[:len(element.nodes)]
            else:
                pins = PRIMITIVE_PINS[letter]
            if len(pins) != len(element.nodes):
                raise NetlistError(f"{'.'.join(path + (element.name,))}: {len(element.nodes)} nodes "
                                   f"for the {len(pins)} pins of {element.model or letter}")
            kind = element.model if letter in "xmq" else letter
            connected = {pin: net(node) for pin, node in zip(pins, element.nodes)}
            # an extraction names either end of a finger its drain: the source is the end on a rail
            if "s" in connected and "d" in connected and connected["d"] in RAILS and connected["s"] not in RAILS:
                connected["d"], connected["s"] = connected["s"], connected["d"]
            devices.append(Device(path + (element.name,), kind, connected, element.params,
                                  "" if letter in "xmq" else element.model))


@dataclass
class Circuit:
    """One flat circuit: its devices, and each inner net's instance path for probes."""
    top: str
    ports: list
    devices: list
    nets: dict
    prefix: str = ""

    def find(self, kind=None, **pins):
        """Devices of a kind (a tuple for several) whose named pins sit on the given nets."""
        kinds = (kind,) if isinstance(kind, str) else kind
        return [d for d in self.devices
                if (kinds is None or d.kind in kinds) and all(d.pins.get(p) == n for p, n in pins.items())]

    def parallel(self, device):
        """The device and every other of its kind on the same nets (the fingers of one drawn device)."""
        return [d for d in self.devices if d.kind == device.kind and d.pins == device.pins]

    def one(self, what, kind=None, **pins):
        found = distinct(self.find(kind, **pins))
        if len(found) != 1:
            raise NetlistError(f"{what}: {len(found)} devices of kind {kind} on {pins}, not one")
        return found[0]

    def some(self, what, kind=None, **pins):
        found = self.find(kind, **pins)
        if not found:
            raise NetlistError(f"{what}: no device of kind {kind} on {pins}")
        return found

    def on(self, net):
        """(device, pin) pairs on a net."""
        return [(d, p) for d in self.devices for p, n in d.pins.items() if n == net]

    def probe(self, net):
        """The net's probe path in the deck (x1_n -> xdut.xcore.x1.n on the schematic)."""
        if net not in self.nets:
            raise NetlistError(f"no net {net} under {self.top}")
        return self.nets[net]

    def voltage(self, net):
        path = self.probe(net)
        return "0" if path == "0" else f"v({path})"

    def element(self, device):
        """The device's own model instance, for operating-point probes (@n...[vdss])."""
        path = ".".join(filter(None, (self.prefix, device.spice_path)))
        return f"@n.{path}.n{device.kind}"


# the core's devices, found by their terminals

NPN = "npn13g2"
PMOS = ("sg13_hv_pmos", "sg13_lv_pmos")
NMOS = ("sg13_hv_nmos", "sg13_lv_nmos")
RESISTORS = ("rppd", "rhigh", "rsil", "r")


def distinct(devices):
    """One device of each group of parallel ones (same kind, same nets)."""
    kept = []
    for device in devices:
        if not any(d.kind == device.kind and d.pins == device.pins for d in kept):
            kept.append(device)
    return kept


def other_end(device, net):
    ends = [n for p, n in device.pins.items() if p in ("p", "m") and n != net]
    return ends[0] if ends else None


def diode_gates(circuit):
    """Gate nets of diode-connected MOS (mirror inputs)."""
    return {d["g"] for d in circuit.devices if d.kind in PMOS + NMOS and d["g"] == d["d"]}


def current_sources(circuit):
    """MOS current sources: mirror outputs, that is gates on a diode's gate net and not diodes.

    A start-up detector is left out: its drain also holds a pull-up whose gate sits on a
    rail, and it works as a switch, so it is meant to leave saturation once the cell runs.
    Switches (gate on a detector node) and the rail-gated pull-up are not mirror outputs.
    """
    mirrors = diode_gates(circuit)
    sources = []
    for device in circuit.devices:
        if device.kind not in PMOS + NMOS or device["g"] not in mirrors or device["g"] == device["d"]:
            continue
        pulled = [d for d, p in circuit.on(device["d"])
                  if p == "d" and d is not device and d.kind in PMOS + NMOS and d["g"] in RAILS]
        if not pulled:
            sources.append(device)
    if not sources:
        raise NetlistError("no MOS current source found")
    return sources


def helper(circuit):
    """The beta helper: the HBT whose base is iref and whose emitter is not on vss."""
    found = [d for d in circuit.find(NPN, b="iref") if d["e"] != "vss"]
    if len(found) != 1:
        raise NetlistError(f"helper: {len(found)} HBTs with base on iref and emitter off vss, not one")
    return found[0]


def iref_source(circuit):
    """The PMOS that sources iref, and its mirror's gate net."""
    device = circuit.one("iref source", PMOS, d="iref", s="vcc")
    if device["g"] not in diode_gates(circuit):
        raise NetlistError(f"iref source {device.flat_name}: gate {device['g']} is not a mirror gate")
    return device


def string_end(circuit, resistor, net):
    """The far end of the series string of resistors that starts with resistor at net."""
    while True:
        end = other_end(resistor, net)
        onward = [d for d, p in circuit.on(end) if d.kind != "c" and d is not resistor]
        if len(onward) != 1 or onward[0].kind not in RESISTORS:
            return end
        resistor, net = onward[0], end


def startup_injector(circuit):
    """The start-up injector: the NMOS that pulls the mirror's gate to vss, gated by no mirror node."""
    gate = iref_source(circuit)["g"]
    mirrors = diode_gates(circuit)
    found = distinct([d for d in circuit.find(NMOS, d=gate, s="vss") if d["g"] not in mirrors])
    if len(found) != 1:
        raise NetlistError(f"start-up injector: {len(found)} NMOS from {gate} to vss, not one")
    return found[0]


def ptat_feedback(circuit):
    """The PMOS of the delta-Vbe cell's x1 side: gated from iref's mirror, feeding the diode side.

    Its drain leads through a string of resistors to a diode-connected HBT (collector on its base).
    """
    gate = iref_source(circuit)["g"]
    found = []
    for device in circuit.find(PMOS, g=gate, s="vcc"):
        if device["d"] == gate:
            continue
        # wiring capacitance of an extraction is no load here
        loads = [d for d, p in circuit.on(device["d"]) if d.kind != "c" and d not in circuit.parallel(device)]
        if len(loads) != 1 or loads[0].kind not in RESISTORS:
            continue
        far = string_end(circuit, loads[0], device["d"])
        if any(d["b"] == d["c"] == far for d in circuit.find(NPN)):
            found.append(device)
    found = distinct(found)
    if len(found) != 1:
        raise NetlistError(f"PTAT x1-side PMOS: {len(found)} found, not one")
    return found[0]


def input_transistor(circuit):
    """Q1's instances: HBTs with base on b1 and emitter on e1."""
    return circuit.some("Q1", NPN, b="b1", e="e1")


# decks derived from the IP's top level

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I)


def inlined(path):
    """A SPICE file with its relative .include lines replaced by the files' text."""
    out = []
    for line in path.read_text().splitlines():
        found = INCLUDE.match(line)
        if found:
            target = (path.parent / found[1].strip("'\"")).resolve()
            if not target.exists():
                raise NetlistError(f"{path.name} includes {found[1]}, which does not exist")
            out.extend(inlined(target).splitlines())
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def drop_subckts(text, names):
    """The text without the .subckt blocks of the given names (the netlist's own copies win)."""
    out, dropping = [], False
    for line in text.splitlines():
        words = line.lower().split()
        if words[:1] == [".subckt"] and len(words) > 1 and words[1] in names:
            dropping = True
        if not dropping:
            out.append(line)
        if dropping and words[:1] == [".ends"]:
            dropping = False
    if dropping:
        raise NetlistError("a dropped subcircuit has no .ends")
    return "\n".join(out) + "\n"


def ip_text(top_file, netlist, replace=None):
    """spice/amrova.sp with its includes inlined, minus every subcircuit that the netlist defines.

    replace: text of subcircuits that stand in for the netlist's own (a broken copy of the core).
    """
    names = set(netlist.subckts)
    text = drop_subckts(inlined(top_file), names | set((replace or {}).keys()))
    for body in (replace or {}).values():
        text += body
    return text


def write_subckt(circuit, extra=(), renumber=False):
    """The flat circuit as one subcircuit, devices named by their flat path.

    renumber: devices named by letter and count (x0, x1, c0), as an extraction names them.
    """
    lines = [f".subckt {circuit.top} {' '.join(circuit.ports)}"]
    counts = {}
    for device in circuit.devices:
        letter = device.path[-1][0]
        if renumber:
            counts[letter] = counts.get(letter, -1) + 1
            device = Device((f"{counts[letter]}",), device.kind, device.pins, device.params, device.value)
        nets = " ".join(device.pins.values())
        params = " ".join(f"{k}={v}" for k, v in device.params.items())
        if letter in "xmnq":
            lines.append(f"{letter}{device.flat_name} {nets} {device.kind} {params}".rstrip())
        else:
            lines.append(f"{letter}{device.flat_name} {nets} {device.value} {params}".rstrip())
    lines += list(extra)
    lines.append(f".ends {circuit.top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    import sys
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4 or argv[0] != "flatten":
        print("usage: python3 -m amrova.netlist flatten NETLIST TOP OUTPUT", file=sys.stderr)
        return 2
    from pathlib import Path
    try:
        circuit = Netlist(Path(argv[1]).read_text()).flatten(argv[2])
    except (NetlistError, OSError) as exc:
        print(f"amrova.netlist: {exc}", file=sys.stderr)
        return 1
    Path(argv[3]).write_text(f"* {argv[2]}, flattened by amrova.netlist from {Path(argv[1]).name}\n" + write_subckt(circuit))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
