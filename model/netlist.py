"""Devices of the cells as signoff supplies them, schematic or extracted alike."""
import dataclasses
import re

MOS_MODELS = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet"}


class NetlistError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    model: str
    nodes: tuple
    params: dict = dataclasses.field(default_factory=dict, compare=False, hash=False)

    def number(self, key, default=None):
        for name, value in self.params.items():
            if name.lower() == key:
                return float(value)
        if default is None:
            raise NetlistError(f"{self.name} has no {key}")
        return default

    @property
    def w(self):
        """Width, or the fixed width that a model name such as res_xhigh_po_0p35 carries."""
        fixed = re.search(r"_(\d+)p(\d+)$", self.model)
        if fixed and not any(name.lower() == "w" for name in self.params):
            return float(f"{fixed.group(1)}.{fixed.group(2)}")
        return self.number("w")

    @property
    def l(self):
        return self.number("l")

    @property
    def units(self):
        """Parallel units: the kit's mult, which m repeats in an extraction with merged devices."""
        return int(round(self.number("mult", self.number("m", 1.0))))

    @property
    def kind(self):
        return MOS_MODELS.get(self.model.lower())

    @property
    def drain(self):
        return self.nodes[0]

    @property
    def gate(self):
        return self.nodes[1]

    @property
    def source(self):
        return self.nodes[2]

    @property
    def channel(self):
        """Drain and source, since an extraction may give them in either order."""
        return {self.nodes[0], self.nodes[2]}


def subcircuits(text):
    """{name: (ports, [Device])} of every .subckt in TEXT."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    cells, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            cells[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword.startswith(".ends"):
            current = None
        elif current is not None and keyword[0] == "x":
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise NetlistError(f"{current}: unreadable instance {line[:60]!r}")
            cells[current][1].append(Device(words[0], positional[-1], tuple(positional[:-1]), params))
    return cells


def cell_devices(text, name):
    cells = subcircuits(text)
    if name not in cells:
        raise NetlistError(f"the netlist holds no .subckt {name}")
    return cells[name][1]


def mos(devices, kind=None, gate=None, touches=None):
    """MOS devices by kind, gate net and a net on their channel."""
    found = [device for device in devices if device.kind and (kind is None or device.kind == kind)]
    if gate is not None:
        found = [device for device in found if device.gate == gate]
    if touches is not None:
        found = [device for device in found if touches in device.channel]
    return found


def other_end(device, net):
    """The channel net of DEVICE that is not NET."""
    rest = device.channel - {net}
    if len(rest) != 1:
        raise NetlistError(f"{device.name} has {net} at both ends")
    return rest.pop()


def one_geometry(devices, what):
    """(w, l, units) of a group of identical units, from one device or many."""
    if not devices:
        raise NetlistError(f"no devices for {what}")
    shapes = {(device.kind, device.w, device.l) for device in devices}
    if len(shapes) != 1:
        raise NetlistError(f"{what} mixes unit shapes {sorted(shapes)}")
    kind, w, l = shapes.pop()
    return kind, w, l, sum(device.units for device in devices)


def series_units(devices, start, end, model_prefix):
    """Number of equal resistor units in the unbranched string from net START to net END."""
    return sum(device.units for device in series_string(devices, start, end, model_prefix))


def series_string(devices, start, end, model_prefix):
    """The resistors of the unbranched string from net START to net END, in order."""
    resistors = [device for device in devices if device.model.lower().startswith(model_prefix)]

    def touching(net):
        return [device for device in resistors if net in device.nodes[:2]]

    def far_end(device, net):
        return device.nodes[1] if device.nodes[0] == net else device.nodes[0]

    found = []
    for first in touching(start):
        string, device, net = [first], first, far_end(first, start)
        while net != end:
            onward = [other for other in touching(net) if other is not device]
            if len(onward) != 1:
                break
            device = onward[0]
            string.append(device)
            net = far_end(device, net)
        if net == end:
            found.append(string)
    if len(found) != 1:
        raise NetlistError(f"{len(found)} resistor strings lead from {start} to {end}, not one")
    return found[0]


def internal_name(instance_path, device):
    """ngspice's name of the transistor inside a kit subcircuit instance."""
    return f"m.{instance_path}.{device.name.lower()}.m{device.model.lower()}"


def ordered_ports(text, name):
    cells = subcircuits(text)
    if name not in cells:
        raise NetlistError(f"the netlist holds no .subckt {name}")
    return cells[name][0]


def replace_units(text, cell, device_name, units):
    """TEXT with the parallel units of one device of CELL changed, for scratch copies."""
    pattern = re.compile(rf"(?ims)(^\.subckt {re.escape(cell)}\b.*?^{re.escape(device_name)} [^\n]*?)\bm=\d+ mult=\d+")
    changed, count = pattern.subn(lambda match: f"{match.group(1)}m={units} mult={units}", text, count=1)
    if count != 1:
        raise NetlistError(f"{cell}.{device_name} carries no m= mult= to change")
    return changed
