"""Devices of a bench's netlist, found by the nets they connect rather than by their names.

An extracted cell renumbers its devices and may split a transistor into fingers, so the benches
that read device currents or noise ask for devices by role: every MOS with a drain or source on a
supply, or with its gate on a given net.

    python3 benches/roles.py supply NETLIST INSTANCE NET   vectors of the MOS that draw current from NET
    python3 benches/roles.py gate NETLIST INSTANCE NET     vectors of the MOS with gate on NET
    python3 benches/roles.py noisy NETLIST INSTANCE        vectors of every MOS and resistor

INSTANCE is a dotted path from the top level (xdut.xbq.xota1) and NET a net of that instance's
subcircuit. Each vector is printed as ngspice names it, without the leading @ and the [parameter].
"""
import os
import sys
from dataclasses import dataclass, field

# kit primitives: subcircuit, its terminals, the element inside that carries its currents and noise
PRIMITIVES = {
    "sg13_lv_nmos": (("d", "g", "s", "b"), "nsg13_lv_nmos"),
    "sg13_lv_pmos": (("d", "g", "s", "b"), "nsg13_lv_pmos"),
    "rppd": (("1", "2", "b"), "nr1"),
    "cap_cmim": (("plus", "minus"), None),
    "cparasitic": (("1", "2"), None),
}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


class NetlistError(Exception):
    pass


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)


@dataclass
class Device:
    path: str          # dotted instance path, as ngspice names it (xdut.xbq.xota1.xmt)
    model: str
    terminals: dict    # terminal name -> net in the scope of the queried instance

    @property
    def vector(self):
        """ngspice's name of the element that carries the device's currents and noise, if any."""
        element = PRIMITIVES[self.model][1]
        return element and f"n.{self.path}.{element}"

    def on(self, net):
        return net in (self.terminals["d"], self.terminals["s"])


def logical_lines(path, seen=(), title=False):
    """Lines of a netlist with continuations joined, comments dropped and includes followed. A deck
    (title=True) begins with its title line, which is skipped whatever it holds."""
    if path in seen:
        raise NetlistError(f"{path} includes itself")
    try:
        with open(path) as file:
            text = file.read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")

    lines = []
    for number, raw in enumerate(text.splitlines()[1:] if title else text.splitlines(), 2 if title else 1):
        line = raw.split("$ ")[0].split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation without a line")
            lines[-1] = (lines[-1][0] + " " + line[1:].strip(), lines[-1][1])
            continue
        lines.append((line, f"{path}:{number}"))

    joined = []
    for line, where in lines:
        if line.startswith(".include"):
            name = line.split(None, 1)[1].strip().strip("'\"") if len(line.split()) > 1 else ""
            if not name:
                raise NetlistError(f"{where}: .include without a file")
            name = os.path.join(os.path.dirname(path), name)
            joined.extend(logical_lines(name, (*seen, path)))
        else:
            joined.append((line, where))
    return joined


def read_netlist(path):
    """Subcircuits of a deck by name, and its top-level instances under the name ''."""
    circuits = {"": Subcircuit("", [])}
    current = circuits[""]
    for line, where in logical_lines(path, title=True):
        words = line.split()
        if words[0] == ".subckt":
            if current.name:
                raise NetlistError(f"{where}: .subckt inside {current.name}")
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = Subcircuit(words[1], ports)
        elif words[0] == ".ends":
            if not current.name:
                raise NetlistError(f"{where}: .ends outside a subcircuit")

            # signoff's cell file repeats a shared leaf for each cell that uses it
            earlier = circuits.setdefault(current.name, current)
            if _body(earlier) != _body(current):
                raise NetlistError(f"{where}: subcircuit {current.name} defined twice, differently")
            current = circuits[""]
        elif words[0].startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise NetlistError(f"{where}: instance {words[0]} has no nodes")
            current.instances.append((words[0], nodes[:-1], nodes[-1], where))
    if current.name:
        raise NetlistError(f"{path}: subcircuit {current.name} has no .ends")
    return circuits


def _body(circuit):
    return circuit.ports, [entry[:3] for entry in circuit.instances]


def devices(circuits, instance):
    """Every kit primitive below the instance path, with its nets in that instance's scope."""
    scope = circuits[""]
    for name in instance.split("."):
        found = [entry for entry in scope.instances if entry[0] == name]
        if not found:
            raise NetlistError(f"no instance {name} in {scope.name or 'the top level'}")
        subcircuit = found[0][2]
        if subcircuit not in circuits:
            raise NetlistError(f"instance {name} is of {subcircuit}, which the netlist does not define")
        scope = circuits[subcircuit]

    result = []
    _flatten(circuits, scope, instance, {port: port for port in scope.ports}, "", result)
    return result


def _flatten(circuits, circuit, path, nets, prefix, result):
    for name, nodes, model, where in circuit.instances:
        local = [nets.get(node, prefix + node) for node in nodes]
        if model in PRIMITIVES:
            terminals = PRIMITIVES[model][0]
            if len(local) != len(terminals):
                raise NetlistError(f"{where}: {model} {name} has {len(local)} nodes, not {len(terminals)}")
            result.append(Device(f"{path}.{name}", model, dict(zip(terminals, local))))
        elif model in circuits:
            inner = circuits[model]
            if len(local) != len(inner.ports):
                raise NetlistError(f"{where}: {name} has {len(local)} nodes for the {len(inner.ports)} ports of {model}")
            _flatten(circuits, inner, f"{path}.{name}", dict(zip(inner.ports, local)), f"{prefix}{name}.",
                     result)
        else:
            raise NetlistError(f"{where}: {name} is of {model}, which is neither defined nor a kit primitive")


def supply_devices(found, net):
    """MOS with drain or source on the net, or on the far end of a resistor from it, since the MOS
    then carries the resistor's current."""
    nets = {net}
    for device in found:
        ends = (device.terminals.get("1"), device.terminals.get("2"))
        if device.model == "rppd" and net in ends:
            nets.add(ends[1] if ends[0] == net else ends[0])
    return [device for device in found if device.model in MOS and any(device.on(each) for each in nets)]


def gate_devices(found, net):
    return [device for device in found if device.model in MOS and device.terminals["g"] == net]


# roles of lewsc_ota's devices by the net on their gate
OTA_GATES = {"inp": "pair", "inn": "pair", "vbn": "sink", "cmg": "sink", "vbnc": "cascode_n",
             "vbpc": "cascode_p", "phi1": "switch", "phi1b": "switch", "phi2": "switch",
             "phi2b": "switch", "pre": "switch", "preb": "switch"}


def ota_roles(found):
    """Role of every noisy device of an OTA: the vbp devices are the tail where they feed the pair's
    sources and the cascode-branch sources elsewhere; a gate on no bias or clock net is a dummy."""
    pair_nets = {device.terminals[end] for device in found if device.model in MOS
                 and OTA_GATES.get(device.terminals["g"]) == "pair" for end in ("d", "s")}
    roles = {}
    for device in found:
        if device.model == "rppd":
            roles[device.path] = "degeneration"
        elif device.model in MOS and device.terminals["g"] == "vbp":
            roles[device.path] = "tail" if {device.terminals["d"], device.terminals["s"]} & pair_nets else "source"
        elif device.model in MOS:
            roles[device.path] = OTA_GATES.get(device.terminals["g"], "dummy")
    return roles


def noisy_devices(found, net=None):
    return [device for device in found if device.vector]


QUERIES = {"supply": supply_devices, "gate": gate_devices, "noisy": noisy_devices}


def main(arguments):
    if not arguments or arguments[0] not in QUERIES or len(arguments) != (3 if arguments[0] == "noisy" else 4):
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    query, netlist, instance, *net = arguments
    try:
        chosen = QUERIES[query](devices(read_netlist(netlist), instance.lower()), *(each.lower() for each in net))
        if not chosen:
            raise NetlistError(f"no device of {instance} matches {' '.join([query, *net])}")
    except NetlistError as error:
        print(f"roles.py: {error}", file=sys.stderr)
        return 1
    print(" ".join(device.vector for device in chosen))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
