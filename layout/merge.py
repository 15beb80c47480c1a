#!/usr/bin/env python3
# ==============================================================================
# merge.py  merged fingers and resistor strings of an extracted netlist
# ==============================================================================
# Usage: merge.py EXTRACTED MERGED
# Exit status: 0 written, 2 input that cannot be read.

import heapq
import itertools
import re
import sys
from collections import defaultdict

# ------------------------------------------------------------------------------
# Kit devices and limits
# ------------------------------------------------------------------------------

MOS       = re.compile(r"sg13_(lv|hv)_[np]mos$", re.I)
RESISTORS = {"rhigh", "rppd", "rsil"}
MIMS      = {"cap_cmim"}
SUMMED    = ("w", "ad", "as", "pd", "ps")
MIRRORED  = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
AREAS     = {"ad", "as"}
LENGTHS   = {"w", "l", "pd", "ps"}
TIE_OHMS  = 1e12  # a larger resistor to node 0 only ties floating metal
MAX_STAR  = 40    # neighbours of a floating node that is still eliminated

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.I)


class NetlistError(Exception):
    pass


def number(text):
    found = NUMBER.match(text)
    if not found:
        raise NetlistError(f"not a number: {text}")
    return float(found.group(1)) * SUFFIX.get((found.group(2) or "").lower(), 1.0)


def shown(key, value):
    if key in AREAS:
        return f"{value / 1e-12:.6g}p"
    if key in LENGTHS:
        return f"{value / 1e-6:.6g}u"
    return f"{value:.6g}"


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

class Device:
    def __init__(self, name, nodes, model, params):
        self.name, self.nodes, self.model, self.params = name, nodes, model, params

    def value(self, key, default):
        return number(self.params[key]) if key in self.params else default

    def text(self):
        return " ".join([self.name, *self.nodes, self.model, *(f"{key}={value}" for key, value in self.params.items())])


class Netlist:
    def __init__(self):
        self.name, self.ports, self.cards = None, [], []
        self.devices, self.wires, self.ties, self.capacitors = [], [], [], []


def statements(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line comes first")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read(path):
    with open(path) as source:
        text = source.read()
    netlist, inside, ended = Netlist(), False, False
    for line in statements(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if netlist.name or len(words) < 2:
                raise NetlistError(f"{path}: a second or empty .subckt: {line}")
            netlist.name, netlist.ports, inside = words[1], words[2:], True
        elif head == ".ends":
            if not inside:
                raise NetlistError(f"{path}: .ends without .subckt")
            inside, ended = False, True
        elif head == ".global":
            netlist.cards.append(line)
        elif head == ".end":
            continue
        elif not inside:
            raise NetlistError(f"{path}: outside the .subckt: {line}")
        elif head[0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            pairs = [word.split("=", 1) for word in words[1:] if "=" in word]
            if len(nodes) < 3 or any(not key or not value for key, value in pairs):
                raise NetlistError(f"{path}: unreadable device: {line}")
            params = {key.lower(): value for key, value in pairs}
            for key in (*SUMMED, "l", "ng", "m"):
                if key in params:
                    number(params[key])
            netlist.devices.append(Device(words[0], nodes[:-1], nodes[-1].lower(), params))
        elif head[0] in "cr":
            if len(words) != 4:
                raise NetlistError(f"{path}: unreadable element: {line}")
            element = (words[0], words[1], words[2], number(words[3]))
            if head[0] == "c":
                netlist.capacitors.append(element)
            elif "0" in element[1:3] and element[3] >= TIE_OHMS:
                netlist.ties.append(element)
            else:
                netlist.wires.append(element)
        else:
            raise NetlistError(f"{path}: element of no known kind: {line}")
    if not netlist.name or not ended:
        raise NetlistError(f"{path}: no complete .subckt")
    return netlist


# ------------------------------------------------------------------------------
# Parallel transistors and MIM units
# ------------------------------------------------------------------------------

def mos_key(device):
    drain, gate, source, bulk = device.nodes
    fixed = tuple(sorted((key, value) for key, value in device.params.items() if key not in (*SUMMED, "ng")))
    finger = round(device.value("w", 0.0) / device.value("ng", 1.0) * 1e9)
    return device.model, gate, bulk, frozenset((drain, source)), fixed, finger, frozenset(device.params)


def fingers(group):
    first, *others = group
    if not others:
        return first
    totals = {key: first.value(key, 0.0) for key in SUMMED if key in first.params}
    count = first.value("ng", 1.0)
    for other in others:
        swapped = other.nodes[0] != first.nodes[0]
        for key in totals:
            totals[key] += other.value(MIRRORED[key] if swapped and key in MIRRORED else key, 0.0)
        count += other.value("ng", 1.0)
    params = dict(first.params)
    params.update({key: shown(key, value) for key, value in totals.items()})
    params["ng"] = f"{count:.0f}"
    return Device(first.name, list(first.nodes), first.model, params)


def units(group):
    first = group[0]
    if len(group) == 1:
        return first
    params = dict(first.params)
    params["m"] = f"{sum(device.value('m', 1.0) for device in group):.0f}"
    return Device(first.name, list(first.nodes), first.model, params)


def merge_parallel(devices):
    groups = {}
    for index, device in enumerate(devices):
        if MOS.match(device.model) and len(device.nodes) == 4:
            key = mos_key(device)
        elif device.model in MIMS:
            key = device.model, tuple(device.nodes), tuple(sorted((k, v) for k, v in device.params.items() if k != "m"))
        else:
            key = index
        groups.setdefault(key, []).append(device)
    return [(fingers if MOS.match(group[0].model) else units)(group) for group in groups.values()]


# ------------------------------------------------------------------------------
# Resistor strings
# ------------------------------------------------------------------------------
# An inner node carries two segments of one string and capacitors only. Its
# capacitance is shared between the two ends by its place along the string.

def resistor_key(device):
    return device.model, device.nodes[2], tuple(sorted((k, v) for k, v in device.params.items() if k != "l"))


def merge_strings(netlist, devices):
    terminals, other_uses = defaultdict(list), defaultdict(int)
    for index, device in enumerate(devices):
        for place, node in enumerate(device.nodes):
            if device.model in RESISTORS and len(device.nodes) == 3 and place < 2:
                terminals[node].append(index)
            else:
                other_uses[node] += 1
    for _, a, b, _ in netlist.wires:
        other_uses[a] += 1
        other_uses[b] += 1

    closed = {*netlist.ports, "0"}

    def inner(node):
        pair = terminals.get(node, [])
        return (node not in closed and not other_uses[node] and len(pair) == 2 and pair[0] != pair[1]
                and resistor_key(devices[pair[0]]) == resistor_key(devices[pair[1]]))

    weights, used, merged = {}, set(), []
    for index, device in enumerate(devices):
        if index in used:
            continue
        if device.model not in RESISTORS or len(device.nodes) != 3:
            merged.append(device)
            continue
        if inner(device.nodes[0]) and inner(device.nodes[1]):
            continue  # reached from the string's end

        start = device.nodes[1] if inner(device.nodes[0]) else device.nodes[0]
        chain, node, current = [], start, index
        while True:
            used.add(current)
            segment = devices[current]
            node = segment.nodes[1] if segment.nodes[0] == node else segment.nodes[0]
            chain.append((segment, node))
            if not inner(node):
                break
            current = next(other for other in terminals[node] if other != current)

        if len(chain) == 1:
            merged.append(device)
            continue
        total = sum(segment.value("l", 0.0) for segment, _ in chain)
        if total <= 0:
            raise NetlistError(f"resistor string from {device.name} has no length")
        along, end = 0.0, chain[-1][1]
        for segment, node in chain[:-1]:
            along += segment.value("l", 0.0)
            weights[node] = defaultdict(float)
            weights[node][start] += 1 - along / total
            weights[node][end] += along / total
        params = dict(device.params)
        params["l"] = shown("l", total)
        merged.append(Device(device.name, [start, end, device.nodes[2]], device.model, params))

    left = [index for index, device in enumerate(devices) if device.model in RESISTORS and index not in used
            and len(device.nodes) == 3]
    merged += [devices[index] for index in left]  # closed rings stay as drawn
    return merged, weights


# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------

def spread(capacitors, weights):
    links = defaultdict(dict)
    for _, a, b, farads in capacitors:
        for (x, u), (y, v) in itertools.product(weights.get(a, {a: 1.0}).items(), weights.get(b, {b: 1.0}).items()):
            if x != y and u * v * farads > 0:
                links[x][y] = links[y][x] = links[x].get(y, 0.0) + u * v * farads
    return links


# A node with nothing but capacitors is removed by star to mesh, which is
# exact. Magic leaves each resistor segment's body as such a node.

def eliminate(links, floating):
    queue = sorted((len(links[node]), node) for node in floating)
    kept = set()
    while queue:
        degree, node = heapq.heappop(queue)
        if node not in links or len(links[node]) != degree:
            continue
        if degree > MAX_STAR:
            kept.add(node)
            continue
        around = links.pop(node)
        total = sum(around.values())
        for other in around:
            del links[other][node]
        for a, b in itertools.combinations(around, 2):
            links[a][b] = links[b][a] = links[a].get(b, 0.0) + around[a] * around[b] / total
        for other in around:
            if other in floating:
                heapq.heappush(queue, (len(links[other]), other))
    return kept


# ------------------------------------------------------------------------------
# Whole netlist
# ------------------------------------------------------------------------------

def merge(netlist):
    devices = merge_parallel(netlist.devices)
    devices, weights = merge_strings(netlist, devices)
    links = spread(netlist.capacitors, weights)

    wired = {*netlist.ports, "0", *(node for device in devices for node in device.nodes),
             *(node for _, a, b, _ in netlist.wires for node in (a, b))}
    floating = {node for node in links if node not in wired}
    loose = eliminate(links, floating)
    capacitors = sorted((a, b, farads) for a, around in links.items() for b, farads in around.items() if a < b)
    return devices, capacitors, sorted(loose)


def write(netlist, devices, capacitors, loose, path, source):
    lines = [f"* {netlist.name}, generated by layout/merge.py from {source}",
             "* Parallel fingers and resistor strings are merged, and floating metal is folded into the capacitors.",
             *netlist.cards,
             " ".join([".subckt", netlist.name, *netlist.ports]),
             *(device.text() for device in devices),
             *(" ".join([name, a, b, f"{ohms:.6g}"]) for name, a, b, ohms in netlist.wires),
             *(f"Cw{n} {a} {b} {farads:.6g}" for n, (a, b, farads) in enumerate(capacitors)),
             *(f"Rfloat{n} {node} 0 1e15" for n, node in enumerate(loose)),
             f".ends {netlist.name}", ""]
    with open(path, "w") as target:
        target.write("\n".join(lines))


def counts(devices):
    found = defaultdict(int)
    for device in devices:
        found["mos" if MOS.match(device.model) else device.model] += 1
    return ", ".join(f"{count} {kind}" for kind, count in sorted(found.items()))


def main(argv):
    if len(argv) != 3:
        print("usage: merge.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    try:
        netlist = read(argv[1])
        devices, capacitors, loose = merge(netlist)
    except (OSError, NetlistError) as error:
        print(f"merge.py: {error}", file=sys.stderr)
        return 2
    if not devices:
        print(f"merge.py: {argv[1]} holds no device", file=sys.stderr)
        return 2
    write(netlist, devices, capacitors, loose, argv[2], argv[1])
    before = sum(farads for *_, farads in netlist.capacitors)
    after = sum(farads for *_, farads in capacitors)
    print(f"{netlist.name}: {counts(netlist.devices)} merged to {counts(devices)}")
    print(f"{netlist.name}: {len(netlist.capacitors)} capacitors of {before * 1e15:.5g} fF merged to "
          f"{len(capacitors)} of {after * 1e15:.5g} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
