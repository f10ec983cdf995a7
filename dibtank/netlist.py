import argparse
import fnmatch
import re
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy import sparse
from scipy.sparse import csgraph
from scipy.sparse.linalg import spsolve


class NetlistError(Exception):
    pass


# READER

# Terminal names by model, first match wins
TERMINALS = (
    ("*fet*", ("d", "g", "s", "b")),
    ("*cap_mim*", ("top", "bottom")),
    ("*res_*", ("a", "b", "substrate")),
)

_SCALE = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
}
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", re.IGNORECASE)


@dataclass
class Device:
    name: str
    model: str
    nodes: tuple
    terminals: dict  # terminal name to node
    parameters: dict  # name to value as written


@dataclass
class Element:
    name: str
    nodes: tuple
    value: float
    text: str  # value as written
    parameters: dict = field(default_factory=dict)


@dataclass
class Netlist:
    path: str
    name: str
    ports: tuple
    devices: list
    resistors: list
    capacitors: list
    comments: list = field(default_factory=list)  # written above the .subckt line

    def net(self, node):
        return net_of(node)

    def nodes(self):
        found = dict.fromkeys(self.ports)
        for element in (*self.devices, *self.resistors, *self.capacitors):
            found.update(dict.fromkeys(element.nodes))
        return list(found)

    def nets(self):
        return sorted({net_of(node) for node in self.nodes()})


def net_of(node):
    net, separator, _ = node.partition("__")
    return net if separator and net else node


def number(text):
    match = _NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    scale = _SCALE.get((match.group(2) or "").lower(), 1.0)
    return float(match.group(1)) * scale


def terminal_names(model, count):
    for pattern, names in TERMINALS:
        if fnmatch.fnmatch(model, pattern):
            if len(names) != count:
                raise ValueError(f"model {model} has terminals {' '.join(names)}, but {count} nodes are given")
            return names
    return tuple(str(index + 1) for index in range(count))


def _logical_lines(text, path):
    lines = []
    last = None  # last line that is not a comment
    for line_number, written in enumerate(text.splitlines(), start=1):
        line = written.strip()
        if not line:
            continue
        if line.startswith("+"):
            if last is None:
                raise NetlistError(f"{path}:{line_number}: continuation line follows no element")
            lines[last] = (lines[last][0], lines[last][1] + " " + line[1:].strip())
            continue
        if not line.startswith("*"):
            last = len(lines)
        lines.append((line_number, line))
    return lines


def _parameters(tokens, where):
    parameters = {}
    for token in tokens:
        key, equals, value = token.partition("=")
        if not equals or not key or not value:
            raise NetlistError(f"{where}: expected name=value, found {token!r}")
        parameters[key] = value
    return parameters


def _device(tokens, where):
    positional = []
    for token in tokens:
        if "=" in token:
            break
        positional.append(token)
    parameters = _parameters(tokens[len(positional):], where)
    if len(positional) < 3:
        raise NetlistError(f"{where}: a device needs a name, at least one node and a model")
    name, *nodes, model = positional
    try:
        names = terminal_names(model, len(nodes))
    except ValueError as error:
        raise NetlistError(f"{where}: {error}") from None
    return Device(name, model, tuple(nodes), dict(zip(names, nodes)), parameters)


def _element(tokens, where):
    if len(tokens) < 4:
        raise NetlistError(f"{where}: expected NAME NODE NODE VALUE")
    name, first, second, text = tokens[:4]
    try:
        value = number(text)
    except ValueError as error:
        raise NetlistError(f"{where}: {error}") from None
    return Element(name, (first, second), value, text, _parameters(tokens[4:], where))


def subcircuit(text, name, where):
    """The lines of one subcircuit out of a netlist that holds several."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name.lower()]]
    ends = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".ends", name.lower()]]
    if len(starts) != 1 or not ends or ends[-1] < starts[0]:
        raise NetlistError(f"{where}: no single subcircuit {name}")
    end = min(k for k in ends if k > starts[0])
    return "\n".join(lines[starts[0]:end + 1]) + "\n"


def read(path, cell=None):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NetlistError(f"{path}: no such netlist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot read netlist ({error})") from None
    if cell is not None:
        text = subcircuit(text, cell, path)

    name = None
    ports = ()
    comments = []
    devices, resistors, capacitors = [], [], []
    seen = set()
    state = "before"
    for line_number, line in _logical_lines(text, path):
        where = f"{path}:{line_number}"
        tokens = line.split()
        keyword = tokens[0].lower()
        if line.startswith("*"):
            if state == "before":
                comments.append(line)
            continue

        if state == "before":
            if keyword != ".subckt":
                raise NetlistError(f"{where}: expected .subckt before {tokens[0]!r}")
            if len(tokens) < 2:
                raise NetlistError(f"{where}: .subckt has no name")
            if any("=" in token or token.lower() == "params:" for token in tokens[2:]):
                raise NetlistError(f"{where}: subcircuit parameters are not supported")
            name, ports = tokens[1], tuple(tokens[2:])
            if len(set(ports)) != len(ports):
                raise NetlistError(f"{where}: a port is listed twice")
            state = "inside"
            continue

        if state == "after":
            if keyword == ".end" and len(tokens) == 1:
                state = "end"
                continue
            raise NetlistError(f"{where}: unexpected {tokens[0]!r} after .ends")

        if state == "end":
            raise NetlistError(f"{where}: unexpected {tokens[0]!r} after .end")

        if keyword == ".ends":
            if len(tokens) > 2 or (len(tokens) == 2 and tokens[1] != name):
                raise NetlistError(f"{where}: .ends does not close subcircuit {name}")
            state = "after"
            continue

        if keyword.startswith("."):
            raise NetlistError(f"{where}: {tokens[0]} inside a subcircuit is not supported")
        if keyword in seen:
            raise NetlistError(f"{where}: element {tokens[0]} is defined twice")
        seen.add(keyword)
        if keyword[0] == "x":
            devices.append(_device(tokens, where))
        elif keyword[0] == "r":
            resistors.append(_element(tokens, where))
        elif keyword[0] == "c":
            capacitors.append(_element(tokens, where))
        else:
            raise NetlistError(f"{where}: cannot parse {line!r}, only X, R and C elements are read")

    if state == "before":
        raise NetlistError(f"{path}: no .subckt line")
    if state == "inside":
        raise NetlistError(f"{path}: subcircuit {name} has no .ends line")
    return Netlist(str(path), name, ports, devices, resistors, capacitors, comments)


# WRITER

def _line(element, model=None):
    words = [element.name, *element.nodes, model or element.text]
    words += [f"{key}={value}" for key, value in element.parameters.items()]
    return " ".join(words)


def write(netlist, path):
    lines = list(netlist.comments)
    lines.append(" ".join([".subckt", netlist.name, *netlist.ports]))
    lines += [_line(device, device.model) for device in netlist.devices]
    lines += [_line(resistor) for resistor in netlist.resistors]
    lines += [_line(capacitor) for capacitor in netlist.capacitors]
    lines.append(f".ends {netlist.name}")
    Path(path).write_text("\n".join(lines) + "\n")


# SELECTORS

@dataclass(frozen=True)
class Condition:
    terminals: tuple  # holds when any of these is on the net
    net: str  # fnmatch pattern, {port} is the port's net
    negate: bool = False


@dataclass(frozen=True)
class Selector:
    model: str  # fnmatch pattern
    terminals: tuple  # terminals taken from every selected device
    conditions: tuple = ()


def _holds(condition, device, port_net):
    pattern = condition.net.replace("{port}", port_net)
    found = False
    for terminal in condition.terminals:
        if terminal not in device.terminals:
            return False
        found = found or fnmatch.fnmatchcase(net_of(device.terminals[terminal]), pattern)
    return found != condition.negate


def select(netlist, selector, port):
    port_net = net_of(port)
    chosen = []
    for device in netlist.devices:
        if not fnmatch.fnmatchcase(device.model, selector.model):
            continue
        if all(_holds(condition, device, port_net) for condition in selector.conditions):
            chosen += [(device, terminal, device.terminals[terminal]) for terminal in selector.terminals]
    if not chosen:
        raise NetlistError(f"{netlist.path}: no {selector.model} terminal {'/'.join(selector.terminals)} "
                           f"meets the selector for port {port}")
    return chosen


PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
_VARACTOR = (Condition(("d",), "vtune"), Condition(("s",), "vtune"), Condition(("g",), "{port}"))

# Magic orders drain and source of a symmetric FET as it finds them, so half the pair's fingers have
# cs on the drain. The pair selector therefore takes cs on either. The bank leaves out the dummy
# MIMs with both plates on the port, which carry no current.
PRESETS = {
    "varactor": Selector(PFET, ("g",), _VARACTOR),
    "pair_gate": Selector(PFET, ("g",), (Condition(("d", "s"), "cs"), Condition(("g",), "{port}"))),
    "bank": Selector(MIM, ("top",), (Condition(("top",), "{port}"), Condition(("bottom",), "{port}", negate=True))),
    "varactor_channel": Selector(PFET, ("d", "s"), _VARACTOR),
}


# RESISTANCE

def resistance(netlist, sources, sinks):
    sources, sinks = set(sources), set(sinks)
    if not netlist.resistors:
        raise NetlistError(f"{netlist.path}: no resistors, a resistive extraction is needed")
    if not sources or not sinks:
        raise NetlistError(f"{netlist.path}: an empty set of nodes has no resistance")
    if sources & sinks:
        raise NetlistError(f"{netlist.path}: node {sorted(sources & sinks)[0]} is on both ends of the path, "
                           "so no resistance can be solved")

    index = {}
    for resistor in netlist.resistors:
        if resistor.value < 0:
            raise NetlistError(f"{netlist.path}: resistor {resistor.name} is negative")
        for node in resistor.nodes:
            index.setdefault(node, len(index))
    missing = sorted(node for node in sources | sinks if node not in index)
    if missing:
        raise NetlistError(f"{netlist.path}: no resistor joins {len(missing)} node(s) to {next(iter(sources))}, "
                           f"for example {missing[0]}")

    # Connectivity before tying
    rows = np.array([index[resistor.nodes[0]] for resistor in netlist.resistors])
    columns = np.array([index[resistor.nodes[1]] for resistor in netlist.resistors])
    values = np.array([resistor.value for resistor in netlist.resistors])
    size = len(index)
    graph = sparse.coo_matrix((np.ones(rows.size), (rows, columns)), shape=(size, size))
    _, label = csgraph.connected_components(graph, directed=False)
    start = next(iter(sources))
    apart = sorted(node for node in sources | sinks if label[index[node]] != label[index[start]])
    if apart:
        raise NetlistError(f"{netlist.path}: no resistor joins {len(apart)} node(s) to {start}, "
                           f"for example {apart[0]}")

    # Tie each end, short zero ohms
    group = np.arange(size)
    group[[index[node] for node in sources]] = index[start]
    sink = index[next(iter(sinks))]
    group[[index[node] for node in sinks]] = sink
    zero = values == 0
    if zero.any():
        short = sparse.coo_matrix((np.ones(zero.sum()), (group[rows[zero]], group[columns[zero]])),
                                  shape=(size, size))
        _, merged = csgraph.connected_components(short, directed=False)
        first = {}
        for position, component in enumerate(merged):
            first.setdefault(component, position)
        group = np.array([first[merged[g]] for g in group])
    source, sink = group[index[start]], group[sink]
    if source == sink:
        return 0.0

    # Laplacian of the source's component, sink grounded
    keep = ~zero & (group[rows] != group[columns])
    a, b = group[rows[keep]], group[columns[keep]]
    conductance = 1.0 / values[keep]
    laplacian = sparse.coo_matrix(
        (np.concatenate([conductance, conductance, -conductance, -conductance]),
         (np.concatenate([a, b, a, b]), np.concatenate([a, b, b, a]))),
        shape=(size, size)).tocsr()
    used = np.unique(np.concatenate([a, b]))
    used = used[(label[used] == label[index[start]]) & (used != sink)]
    position = {node: place for place, node in enumerate(used)}
    reduced = laplacian[used][:, used].tocsc()
    current = np.zeros(used.size)
    current[position[source]] = 1.0
    voltage = spsolve(reduced, current)
    return float(voltage[position[source]])


def branch_resistance(netlist, port, selector):
    if isinstance(selector, str):
        selector = PRESETS[selector]
    nodes = {node for _, _, node in select(netlist, selector, port)}
    return resistance(netlist, {port}, nodes)


def vtune_cross_resistance(netlist, first="tp", second="tn"):
    channel = PRESETS["varactor_channel"]
    return resistance(netlist,
                      {node for _, _, node in select(netlist, channel, first)},
                      {node for _, _, node in select(netlist, channel, second)})


def branches(netlist, sides=("tp", "tn")):
    for side in sides:
        for preset in ("varactor", "pair_gate", "bank"):
            yield f"{side}_{preset}_ohm", branch_resistance(netlist, side, preset)
    yield "vtune_cross_ohm", vtune_cross_resistance(netlist, *sides)


# REDUCTION

class _Groups:
    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        root = node
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[node] != root:
            self.parent[node], node = root, self.parent[node]
        return root

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[second] = first


# The macro's own extraction lumps the tank's nets (tp, tn, vtune and the bank's switch plates),
# and keeps the whole network of the core's supply path (vdd, hv and cs), whose resistance sets the
# core's current. Lumped, the supply path let the core draw 4 % more than its full extraction.
TANK_NETS = ("tp", "tn", "vtune", "dp*", "dn*", "net_*")
SUPPLY_NETS = ("cs", "hv", "vdd")
# Lumped, the 240 varactor fingers of a side end on the same nodes and are written as one device with
# m and mult (mult keeps the kit's mismatch of 240 fingers). Coupling capacitors under 0.01 fF, about
# 5,600 of 7,230 and 5 fF in all, move to ground at both ends. Together they took the start-up
# testbench at the typical corner from 76 s to 27 s of CPU (runs of 2026-12-26, the README's Drawn
# core section) with the same envelope within 1 % and the same frequency within 0.02 %.
TANK_FOLD_F = 1e-17
TANK_GROUND = "vss"


def lump_tank(netlist):
    """The macro's own extraction of the core: lump with the tank's settings above."""
    return lump(netlist, TANK_NETS, SUPPLY_NETS, fold=TANK_FOLD_F, ground=TANK_GROUND)


def reduce(netlist, keep, tolerance=0.0, ceiling=None):
    keep = tuple(keep)
    nets = netlist.nets()
    for pattern in keep:
        if not fnmatch.filter(nets, pattern):
            raise NetlistError(f"{netlist.path}: kept net {pattern!r} matches no net")
    if tolerance < 0:
        raise NetlistError(f"tolerance must be at least 0 ohm, not {tolerance}")
    if ceiling is not None and ceiling <= tolerance:
        raise NetlistError(f"ceiling {ceiling} ohm must be above the tolerance, {tolerance} ohm")

    def kept(node):
        return any(fnmatch.fnmatchcase(net_of(node), pattern) for pattern in keep)

    nodes = netlist.nodes()
    groups = _Groups()
    for node in nodes:
        groups.find(node)

    # Short resistors
    remaining = []
    for resistor in netlist.resistors:
        first, second = resistor.nodes
        if kept(first) and kept(second) and resistor.value >= tolerance:
            remaining.append(resistor)
        else:
            groups.join(first, second)

    # Magic's mesh lays resistors of hundreds of kohm beside paths of a few ohm. Those above the
    # ceiling are dropped, except where one is the only link between two pieces, so that no node
    # is left floating.
    if ceiling is not None:
        links = _Groups()
        below = [resistor for resistor in remaining if resistor.value <= ceiling]
        for resistor in below:
            links.join(*resistor.nodes)
        above = sorted((resistor for resistor in remaining if resistor.value > ceiling), key=lambda r: r.value)
        for resistor in above:
            first, second = resistor.nodes
            if links.find(first) != links.find(second):
                links.join(first, second)
                below.append(resistor)
        remaining = below

    # Magic names a net by connectivity, so the pieces of a shorted net are one node even where
    # the resistive extraction left no resistor between them.
    anchor = {}
    for node in nodes:
        if not kept(node):
            groups.join(anchor.setdefault(net_of(node), node), node)

    # Name each group
    members = {}
    for node in nodes:
        members.setdefault(groups.find(node), []).append(node)
    net_size = {}
    for node in nodes:
        net_size[net_of(node)] = net_size.get(net_of(node), 0) + 1
    ports = set(netlist.ports)
    rename = {}
    for root, group in members.items():
        on_port = sorted(ports.intersection(group))
        group_nets = {net_of(node) for node in group}
        if len(on_port) > 1:
            raise NetlistError(f"{netlist.path}: ports {' and '.join(on_port)} are shorted by the reduction")
        if on_port:
            name = on_port[0]
        elif len(group_nets) == 1 and net_size[next(iter(group_nets))] == len(group):
            name = next(iter(group_nets))
        else:
            name = min(group, key=lambda node: (node != net_of(node), node))
        for node in group:
            rename[node] = name

    def moved(element):
        return replace(element, nodes=tuple(rename[node] for node in element.nodes))

    devices = [
        replace(device, nodes=tuple(rename[node] for node in device.nodes),
                terminals={terminal: rename[node] for terminal, node in device.terminals.items()})
        for device in netlist.devices
    ]
    resistors = [moved(resistor) for resistor in remaining]
    resistors = [resistor for resistor in resistors if resistor.nodes[0] != resistor.nodes[1]]
    capacitors, dropped = [], []
    for capacitor in map(moved, netlist.capacitors):
        (dropped if capacitor.nodes[0] == capacitor.nodes[1] else capacitors).append(capacitor)

    comment = (f"* Generated by dibtank.netlist from {netlist.path}, kept nets {' '.join(keep)}, "
               f"tolerance {tolerance:g} ohm" + (f", ceiling {ceiling:g} ohm" if ceiling is not None else ""))
    reduced = Netlist(netlist.path, netlist.name, netlist.ports, devices, resistors, capacitors,
                      [comment, *netlist.comments])
    before = sum(capacitor.value for capacitor in netlist.capacitors)
    after = sum(capacitor.value for capacitor in capacitors)
    counts = {
        "resistors_before": len(netlist.resistors),
        "resistors_after": len(resistors),
        "nodes_before": len(nodes),
        "nodes_after": len(reduced.nodes()),
        "capacitors_before": len(netlist.capacitors),
        "capacitors_after": len(capacitors),
        "capacitors_dropped": len(dropped),
        "capacitance_before_f": before,
        "capacitance_after_f": after,
        "capacitance_dropped_f": sum(capacitor.value for capacitor in dropped),
        "capacitance_kept": after / before if before else 1.0,
    }
    return reduced, counts


# COMMAND LINE

# LUMPED EXTRACTION

def _parallel(devices):
    """Devices on the same nodes with the same model and parameters, as one device whose m and mult
    are multiplied by their count."""
    groups = {}
    for device in devices:
        key = (device.model, device.nodes, tuple(sorted(device.parameters.items())))
        groups.setdefault(key, []).append(device)
    merged = []
    for first, *others in groups.values():
        if others:
            parameters = dict(first.parameters)
            for name in ("m", "mult"):
                parameters[name] = f"{number(parameters.get(name, '1')) * (1 + len(others)):g}"
            first = replace(first, parameters=parameters)
        merged.append(first)
    return merged


def _signature(device, terminal):
    """Terminals of one kind: the same model and terminal, with the device's other terminals on the same nets."""
    others = tuple((name, net_of(node)) for name, node in device.terminals.items() if name != terminal)
    return device.model, terminal, others


def _equal_share(netlist, net, members, groups, names, floor, count):
    """Resistors among a net's super nodes for terminals that share their current equally.

    Tying a kind's terminals together would short the line that feeds them, so each kind instead
    takes its current spread over its terminals, and the resistance between two kinds is the mean
    voltage of one under the other's current."""
    place = {node: k for k, node in enumerate(members)}
    rows, columns, values = [], [], []
    for resistor in netlist.resistors:
        first, second = resistor.nodes
        if net_of(first) != net or net_of(second) != net:
            continue
        a, b = place[first], place[second]
        g = 1.0 / max(resistor.value, 1e-9)
        rows += [a, b, a, b]
        columns += [a, b, b, a]
        values += [g, g, -g, -g]
    laplacian = sparse.coo_matrix((values, (rows, columns)), shape=(len(members),) * 2).tocsr()

    # The first super node is the reference, tied
    grounded = {place[node] for node in groups[names[0]]}
    free = np.array([k for k in range(len(members)) if k not in grounded])
    if free.size == 0 or len(names) < 2:
        return []
    position = {k: j for j, k in enumerate(free)}
    system = (laplacian[free][:, free] + sparse.identity(free.size) * 1e-12).tocsc()
    spread = np.zeros((free.size, len(names) - 1))
    for column, name in enumerate(names[1:]):
        total = sum(groups[name].values())
        for node, weight in groups[name].items():
            spread[position[place[node]], column] = weight / total
    voltage = spsolve(system, spread).reshape(free.size, len(names) - 1)
    mean = spread.T @ voltage
    conductance = np.linalg.inv((mean + mean.T) / 2)

    elements = []
    size = len(names) - 1
    for a in range(size):
        pairs = [(names[0], names[a + 1], conductance[a].sum())]
        pairs += [(names[a + 1], names[b + 1], -conductance[a, b]) for b in range(a + 1, size)]
        for first, second, g in pairs:
            if g > floor:
                count += 1
                elements.append(Element(f"RL{count}", (first, second), 1.0 / g, f"{1.0 / g:.6g}"))
    return elements


def lump(netlist, keep, mesh=(), floor=1e-7, fold=0.0, ground=None):
    """Each kept net becomes a few nodes, one for each kind of device terminal on it and one for its
    port, joined by the DC equivalent of the net's resistor network with each kind's current shared
    equally among its terminals. Every other net is one node. A mesh point's capacitance is shared
    among the nodes that it follows, and conductances under floor siemens are left out. Nets that
    match mesh keep every node and resistor of their own. Devices that end on the same nodes with
    the same parameters become one with m and mult. With a ground net, coupling capacitors under
    fold farads move to ground at both their ends."""
    keep = tuple(keep)
    if fold and ground not in netlist.nets():
        raise NetlistError(f"{netlist.path}: ground net {ground!r} matches no net")
    nets = netlist.nets()
    for pattern in keep:
        if not fnmatch.filter(nets, pattern):
            raise NetlistError(f"{netlist.path}: kept net {pattern!r} matches no net")

    def kept(net):
        return any(fnmatch.fnmatchcase(net, pattern) for pattern in keep)

    # Terminal kinds of each kept net
    kinds = {}
    for device in netlist.devices:
        for terminal, node in device.terminals.items():
            if kept(net_of(node)):
                weights = kinds.setdefault(net_of(node), {}).setdefault(_signature(device, terminal), {})
                weights[node] = weights.get(node, 0) + 1

    rename, share = {}, {}
    resistors = []
    for net in sorted({net_of(node) for node in netlist.nodes()}):
        members = [node for node in netlist.nodes() if net_of(node) == net]
        if any(fnmatch.fnmatchcase(net, pattern) for pattern in mesh):
            rename.update((node, node) for node in members)
            resistors += [resistor for resistor in netlist.resistors
                          if net_of(resistor.nodes[0]) == net and net_of(resistor.nodes[1]) == net]
            continue
        if not kept(net):
            for node in members:
                rename[node] = net
            continue

        # One super node a kind, and the port's own
        groups = {}
        if net in netlist.ports:
            groups[net] = {net: 1}
        for index, (signature, nodes) in enumerate(sorted(kinds.get(net, {}).items(), key=lambda item: str(item[0]))):
            groups[f"{net}__{signature[0].split('__')[-1]}_{signature[1]}{index}"] = dict(nodes)
        # A node that ends two kinds joins them
        joined = _Groups()
        first = {}
        for name, nodes in groups.items():
            joined.find(name)
            for node in nodes:
                if node in first:
                    joined.join(first[node], name)
                else:
                    first[node] = name
        merged = {}
        for name in groups:
            merged.setdefault(joined.find(name), []).append(name)
        combined = {}
        for names in merged.values():
            weights = {}
            for name in names:
                for node, weight in groups[name].items():
                    weights[node] = weights.get(node, 0) + weight
            combined[net if net in names else names[0]] = weights
        groups = combined
        owner = {node: name for name, nodes in groups.items() for node in nodes}
        names = list(groups)
        if not names:
            names = [net]
            groups[net] = {members[0]: 1}
            owner[members[0]] = net

        inner = [node for node in members if node not in owner]
        place = {name: k for k, name in enumerate(names)}
        inner_place = {node: len(names) + k for k, node in enumerate(inner)}

        def index_of(node):
            return place[owner[node]] if node in owner else inner_place[node]

        size = len(names) + len(inner)
        rows, columns, values = [], [], []
        for resistor in netlist.resistors:
            first, second = resistor.nodes
            if net_of(first) != net or net_of(second) != net:
                continue
            a, b = index_of(first), index_of(second)
            if a == b:
                continue
            g = 1.0 / max(resistor.value, 1e-9)
            rows += [a, b, a, b]
            columns += [a, b, b, a]
            values += [g, g, -g, -g]
        laplacian = sparse.coo_matrix((values, (rows, columns)), shape=(size, size)).tocsc()
        outer = np.arange(len(names))
        within = np.arange(len(names), size)

        # follow[i, s] is how mesh point i follows super node s, with each kind tied
        if within.size:
            g_ii = laplacian[within][:, within].tocsc() + sparse.identity(within.size, format="csc") * 1e-12
            g_io = laplacian[within][:, outer].toarray()
            follow = -spsolve(g_ii, g_io).reshape(within.size, len(names))
            for node, row in zip(inner, follow):
                row = np.clip(row, 0.0, None)
                total = row.sum()
                share[node] = ([(names[k], row[k] / total) for k in np.flatnonzero(row > 1e-3 * total)]
                               if total > 0 else [(names[0], 1.0)])
        for name in names:
            for node in groups[name]:
                rename[node] = name
        resistors += _equal_share(netlist, net, members, groups, names, floor, len(resistors))

    devices = _parallel([replace(device, nodes=tuple(rename[node] for node in device.nodes),
                                 terminals={terminal: rename[node] for terminal, node in device.terminals.items()})
                         for device in netlist.devices])
    # A mesh point's capacitance is shared among the nodes that it follows
    def ends(node):
        return share.get(node) or [(rename[node], 1.0)]

    merged = {}
    for capacitor in netlist.capacitors:
        for first, a in ends(capacitor.nodes[0]):
            for second, b in ends(capacitor.nodes[1]):
                pair = tuple(sorted((first, second)))
                merged[pair] = merged.get(pair, 0.0) + capacitor.value * a * b
    folded = 0.0
    if fold:
        for (first, second), value in list(merged.items()):
            if value < fold and ground not in (net_of(first), net_of(second)) and first != second:
                del merged[first, second]
                folded += value
                for node in (first, second):
                    pair = tuple(sorted((node, ground)))
                    merged[pair] = merged.get(pair, 0.0) + value
    capacitors, dropped = [], 0.0
    for index, ((first, second), value) in enumerate(sorted(merged.items()), start=1):
        if first == second:
            dropped += value
        else:
            capacitors.append(Element(f"CL{index}", (first, second), value, f"{value:.6g}"))

    comment = f"* Generated by dibtank.netlist from {netlist.path}, lumped on nets {' '.join(keep)}"
    lumped = Netlist(netlist.path, netlist.name, netlist.ports, devices, resistors, capacitors,
                     [comment, *netlist.comments])
    before = sum(capacitor.value for capacitor in netlist.capacitors)
    counts = {
        "resistors_before": len(netlist.resistors), "resistors_after": len(resistors),
        "nodes_before": len(netlist.nodes()), "nodes_after": len(lumped.nodes()),
        "capacitance_before_f": before, "capacitance_dropped_f": dropped,
        "devices_before": len(netlist.devices), "devices_after": len(devices),
        "capacitors_after": len(capacitors), "capacitance_folded_f": folded,
    }
    return lumped, counts


def _print(figures):
    for name, value in figures:
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m dibtank.netlist",
                                     description="Branch resistances and reduction of an extracted subcircuit.")
    commands = parser.add_subparsers(dest="command", required=True)
    branch = commands.add_parser("branches", help="tank branch resistances of a resistive extraction")
    branch.add_argument("file")
    branch.add_argument("--cell", help="the subcircuit to read, where the file holds several")
    shrink = commands.add_parser("reduce", help="keep resistors only on chosen nets")
    shrink.add_argument("input")
    shrink.add_argument("output")
    shrink.add_argument("--keep", nargs="+", metavar="NET", help="fnmatch patterns of kept nets")
    shrink.add_argument("--tolerance", type=float, default=0.0, help="also short kept resistors below this (ohm)")
    shrink.add_argument("--ceiling", type=float, help="drop kept resistors above this (ohm) where others join their ends")
    lumps = commands.add_parser("lump", help="each kept net as one node a kind of device terminal")
    lumps.add_argument("input")
    lumps.add_argument("output")
    lumps.add_argument("--keep", nargs="+", metavar="NET", help="fnmatch patterns of kept nets")
    lumps.add_argument("--mesh", nargs="+", metavar="NET", help="fnmatch patterns of nets kept whole")
    lumps.add_argument("--tank", action="store_true", help="the nets of the macro's own extraction")
    options = parser.parse_args(arguments)
    if options.command in ("reduce", "lump") and not options.keep:
        if options.command == "lump" and options.tank:
            options.keep, options.mesh = TANK_NETS, SUPPLY_NETS
        else:
            parser.error("give --keep" + (" or --tank" if options.command == "lump" else ""))

    try:
        if options.command == "branches":
            _print(branches(read(options.file, options.cell)))
        elif options.command == "lump":
            if options.tank:
                reduced, counts = lump_tank(read(options.input))
            else:
                reduced, counts = lump(read(options.input), options.keep, options.mesh or ())
            write(reduced, options.output)
            _print(counts.items())
        else:
            netlist = read(options.input)
            reduced, counts = reduce(netlist, options.keep, options.tolerance, options.ceiling)
            write(reduced, options.output)
            _print(counts.items())
    except NetlistError as error:
        sys.exit(f"netlist: {error}")


if __name__ == "__main__":
    main()
