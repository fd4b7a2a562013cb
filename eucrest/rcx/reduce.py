"""Reduction of Magic's resistance network of a cell into the netlist that the benches simulate.

Nodes are merged in clusters whose DC effect at the tt operating point and whose time constant are
both bounded, inner nodes are then eliminated exactly, and the first extraction's capacitance is
spread over the nodes that remain.
"""

import argparse
import heapq
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.spatial import cKDTree

from . import flat, magic, operating
from .network import NetworkError, UnionFind, components, solve

DC_SHARE = 20e-6        # V, spread of the operating-point voltages within one merged cluster
TIME_CONSTANT = 1e-12   # s, merged resistance times the cluster's capacitance
MAX_DEGREE = 8          # an inner node is eliminated only while it has at most this many neighbours
DC_TARGET = 80e-6       # V, largest terminal voltage error of a reduced net, against the check's 100 uV
SPREAD_COUPLING = 5e-15  # F, a smaller coupling capacitor is placed whole, a larger one spread
PIN_TRIES = 4           # rounds that keep the quiet terminals moved too far
SHARE_TRIES = 8         # halvings of the share, the last try merging nothing


class ReductionError(ValueError):
    pass


@dataclass
class Net:
    name: str                                        # Magic's name
    pieces: list
    resistors: list
    terminals: dict = field(default_factory=dict)    # piece -> [(device, slot)]
    port: bool = False
    bodies: set = field(default_factory=set)         # pieces that only bodies of devices touch


@dataclass
class Reduced:
    name: str
    nodes: list                                      # kept pieces, the named one first
    members: dict                                    # piece -> kept piece
    resistors: list                                  # (kept, kept, ohm)
    weights: dict                                    # kept piece -> F
    merged: int = 0
    eliminated: int = 0
    share: float = 0.0
    dc_error: float = 0.0
    moved: set = field(default_factory=set)


def split_nets(extraction):
    """Magic's network cut into nets, each with its pieces, resistors and device terminals."""
    nets = {}

    def net(name):
        if name not in nets:
            nets[name] = Net(name=name, pieces=[], resistors=[], port=name in extraction.ports)
        return nets[name]

    for a, b, ohm in extraction.resistors:
        if magic.net_of(a) != magic.net_of(b):
            raise ReductionError(f"resistor between {a} and {b} joins two nets")
        net(magic.net_of(a)).resistors.append((a, b, ohm))
    for device in extraction.devices:
        for slot, piece in enumerate(device.terminals):
            net(magic.net_of(piece)).terminals.setdefault(piece, []).append((device.index, slot))
    for name in extraction.ports:
        net(name)
    for item in nets.values():
        item.bodies = {piece for piece, slots in item.terminals.items()
                       if all(quiet(extraction.devices[device], slot) for device, slot in slots)}
        # a net of bodies alone, such as the ladder's substrate, keeps them as its nodes
        if item.bodies == set(item.terminals):
            item.bodies = set()
        pieces = set(item.terminals)
        for a, b, _ in item.resistors:
            pieces.update((a, b))
        if item.port:
            pieces.add(item.name)
        item.pieces = sorted(pieces)
    return nets


def body_slot(device):
    """Terminal of a transistor's or resistor's body, which carries no current of its own."""
    if "fet" in device.model and len(device.terminals) == 4:
        return 3
    if "__res_" in device.model and len(device.terminals) == 3:
        return 2
    return None


def quiet(device, slot):
    """A terminal that carries no current of its own: a body, or any terminal of a device shorted on one net."""
    return slot == body_slot(device) or len({magic.net_of(piece) for piece in device.terminals}) == 1


def reference_of(net):
    """The port's own node, or else the piece of the first device terminal."""
    if net.port and net.name in net.pieces:
        return net.name
    if not net.terminals:
        return net.pieces[0]
    return min(net.terminals, key=lambda piece: min(net.terminals[piece]))


def injections(net, currents):
    """Current into each terminal piece: what the devices there draw, with the sign turned."""
    flow = {}
    for piece, slots in net.terminals.items():
        flow[piece] = -sum(currents[slot] for slot in slots)
    return flow


def reduce_net(net, currents, weights, dc_share=DC_SHARE, time_constant=TIME_CONSTANT, max_degree=MAX_DEGREE):
    reference = reference_of(net)
    if len(net.pieces) > 1 and not net.resistors:
        raise ReductionError(f"net {net.name}: {len(net.pieces)} pieces and no resistor between them")
    if len(net.pieces) == 1:
        piece = net.pieces[0]
        return Reduced(net.name, [piece], {piece: piece}, [], {piece: weights.get(piece, 0.0)})

    parts = components(net.pieces, net.resistors)
    if len(parts) > 1:
        apart = sorted(part[0] for part in parts)
        raise ReductionError(f"net {net.name}: its resistors leave {len(parts)} separate parts "
                             f"(pieces {', '.join(apart[:4])}), so its terminals are not joined")
    flow = injections(net, currents)
    try:
        voltage = solve(net.pieces, net.resistors, flow, reference, net.name)
    except NetworkError as error:
        raise ReductionError(str(error)) from None

    # merged drops add up along a path, so the share is halved until the whole net keeps its target
    # a body moved too far in voltage is kept as a node of its own in the next try
    share, pinned = dc_share, set()
    for _ in range(SHARE_TRIES):
        for _ in range(PIN_TRIES):
            reduced = _reduce(net, reference, voltage, weights, share, time_constant, max_degree, pinned)
            errors = terminal_errors(net, reduced, flow, voltage, reference)
            far = {piece for piece in reduced.moved if errors[piece] > DC_TARGET / 2}
            if not far:
                break
            pinned |= far
        reduced.share = share
        reduced.dc_error = max(errors.values(), default=0.0)
        if reduced.dc_error <= DC_TARGET:
            return reduced
        share = share / 2 if share > dc_share / 2 ** (SHARE_TRIES - 2) else 0.0
    raise ReductionError(f"net {net.name}: DC error {reduced.dc_error * 1e6:.1f} uV after exact elimination alone")


def nearest_kept(net, seeds, members):
    """Kept node of the seed piece nearest to each piece, by path resistance over Magic's network."""
    links = {}
    for a, b, ohm in net.resistors:
        links.setdefault(a, []).append((b, ohm))
        links.setdefault(b, []).append((a, ohm))
    distance = {piece: 0.0 for piece in seeds}
    owner = {piece: members[piece] for piece in seeds}
    heap = [(0.0, piece) for piece in sorted(seeds)]
    heapq.heapify(heap)
    while heap:
        far, piece = heapq.heappop(heap)
        if far > distance[piece]:
            continue
        for near, ohm in links.get(piece, ()):
            if far + ohm < distance.get(near, float("inf")):
                distance[near] = far + ohm
                owner[near] = owner[piece]
                heapq.heappush(heap, (far + ohm, near))
    return owner


def terminal_errors(net, reduced, flow, voltage, reference):
    """Error of each terminal piece's voltage in the reduced net against the whole network."""
    moved = {}
    for piece, value in flow.items():
        owner = reduced.members[piece]
        moved[owner] = moved.get(owner, 0.0) + value
    try:
        kept = solve(reduced.nodes, reduced.resistors, moved, reduced.members[reference], net.name)
    except NetworkError as error:
        raise ReductionError(str(error)) from None
    return {piece: abs(kept[reduced.members[piece]] - voltage[piece]) for piece in net.terminals}


def _reduce(net, reference, voltage, weights, dc_share, time_constant, max_degree, pinned=()):
    # merges, smallest drop first, while the cluster stays within both bounds
    union = UnionFind()
    low = {piece: voltage[piece] for piece in net.pieces}
    high = dict(low)
    ohms = {piece: 0.0 for piece in net.pieces}
    farads = {piece: weights.get(piece, 0.0) for piece in net.pieces}
    for piece in net.pieces:
        union.find(piece)
    # a net of two or more terminal pieces is never merged into one node
    ends = {piece: int((piece in net.terminals and piece not in net.bodies) or piece == reference)
            for piece in net.pieces}
    whole = sum(ends.values())
    merged = 0
    order = sorted(net.resistors, key=lambda item: (abs(voltage[item[0]] - voltage[item[1]]), item[2], item[0], item[1]))
    for a, b, ohm in order:
        ra, rb = union.find(a), union.find(b)
        if ra == rb:
            continue
        lowest, highest = min(low[ra], low[rb]), max(high[ra], high[rb])
        spread = highest - lowest
        resistance = ohms[ra] + ohms[rb] + ohm
        capacitance = farads[ra] + farads[rb]
        if spread > dc_share or resistance * capacitance > time_constant:
            continue
        if whole > 1 and ends[ra] + ends[rb] == whole:
            continue
        root = union.union(ra, rb)
        ohms[root], farads[root] = resistance, capacitance
        low[root], high[root] = lowest, highest
        ends[root] = ends[ra] + ends[rb]
        merged += 1

    # each cluster is named after its reference, port or first terminal piece
    clusters = {}
    for piece in net.pieces:
        clusters.setdefault(union.find(piece), []).append(piece)
    rank = {piece: (0 if piece == reference else 1 if ends[piece] else 2 if piece in net.terminals else 3, piece)
            for piece in net.pieces}
    members, kept, protected = {}, {}, set()
    for group in clusters.values():
        head = min(group, key=rank.get)
        kept[head] = sum(weights.get(piece, 0.0) for piece in group)
        for piece in group:
            members[piece] = head
        if rank[head][0] < 2 or pinned.intersection(group):
            protected.add(head)

    adjacent = {head: {} for head in kept}
    for a, b, ohm in net.resistors:
        ha, hb = members[a], members[b]
        if ha != hb:
            adjacent[ha][hb] = adjacent[ha].get(hb, 0.0) + 1.0 / ohm
            adjacent[hb][ha] = adjacent[hb].get(ha, 0.0) + 1.0 / ohm

    # exact elimination of inner nodes, fewest neighbours first, each with at most max_degree
    eliminated = 0
    heap = [(len(adjacent[head]), head) for head in kept if head not in protected]
    heapq.heapify(heap)
    while heap:
        degree, head = heapq.heappop(heap)
        if head not in adjacent or degree != len(adjacent[head]):
            continue
        if degree > max_degree:
            break
        neighbours = adjacent.pop(head)
        total = sum(neighbours.values())
        for near, g in neighbours.items():
            del adjacent[near][head]
            kept[near] += kept[head] * g / total
        for near, g in neighbours.items():
            for far, h in neighbours.items():
                if near < far:
                    share = g * h / total
                    adjacent[near][far] = adjacent[near].get(far, 0.0) + share
                    adjacent[far][near] = adjacent[far].get(near, 0.0) + share
        for near in neighbours:
            if near not in protected:
                heapq.heappush(heap, (len(adjacent[near]), near))
        del kept[head]
        eliminated += 1
    # a piece whose node is gone goes to the kept node nearest to it in resistance
    lost = {piece for piece, owner in members.items() if owner not in kept}
    moved = lost & net.bodies
    if lost:
        nearest = nearest_kept(net, {piece for piece, owner in members.items() if owner in kept}, members)
        for piece in lost:
            members[piece] = nearest[piece]

    resistors = sorted((a, b, 1.0 / g) for a, near in adjacent.items() for b, g in near.items() if a < b)
    nodes = sorted(kept, key=lambda head: rank[head])
    if len(components(nodes, resistors)) > 1:
        raise ReductionError(f"net {net.name}: the reduction would cut its terminals apart")
    reduced = Reduced(net.name, nodes, members, resistors, kept, merged, eliminated)
    reduced.moved = moved
    return reduced


def schematic_names(extraction, reference):
    """Our net of each Magic name, by the device terminals that signoff's netlist of the same build names."""
    if len(reference.devices) != len(extraction.devices):
        raise ReductionError(f"{len(extraction.devices)} devices in Magic's network, "
                             f"{len(reference.devices)} in the reference netlist")
    names = {}
    for device, (name, nodes, model) in zip(extraction.devices, reference.devices):
        if model != device.model or len(nodes) != len(device.terminals):
            raise ReductionError(f"device {device.name} is a {device.model} with {len(device.terminals)} "
                                 f"terminals, but {name} of the reference is a {model} with {len(nodes)}")
        for piece, node in zip(device.terminals, nodes):
            ours, theirs = magic.net_of(piece), flat.net_of(node)
            if names.setdefault(ours, theirs) != theirs:
                raise ReductionError(f"net {ours} is {names[ours]} at one terminal and {theirs} at another")
    for port in extraction.ports:
        if names.setdefault(port, port) != port:
            raise ReductionError(f"port {port} is net {names[port]} of the reference")
    seen = {}
    for ours, theirs in sorted(names.items()):
        if seen.setdefault(theirs, ours) != ours:
            raise ReductionError(f"nets {seen[theirs]} and {ours} are both {theirs} in the reference")
    return names


def place_capacitance(extraction, reduced):
    """The first extraction's capacitance on the kept nodes, each net's share by node weight.

    Each coupling capacitor is spread over the net with fewer nodes, and each part goes to the
    nearest node of the other net; capacitance to the substrate goes to its nearest node.
    """
    trees = {}

    def tree(net):
        if net not in trees:
            points = []
            for node in reduced[net].nodes:
                if node not in extraction.coordinates:
                    raise ReductionError(f"net {net}: node {node} has no place in Magic's files")
                points.append(extraction.coordinates[node])
            trees[net] = cKDTree(np.array(points, dtype=float))
        return trees[net]

    placed = {}

    def spread(source, target, value):
        nodes = reduced[source].nodes
        weights = np.array([reduced[source].weights.get(node, 0.0) for node in nodes])
        shares = weights / weights.sum() if weights.sum() > 0 else np.full(len(nodes), 1.0 / len(nodes))
        points = np.array([extraction.coordinates[node] for node in nodes], dtype=float)
        tree(source)
        if target == extraction.substrate:
            nearest = np.zeros(len(nodes), dtype=int)
        else:
            _, nearest = tree(target).query(points)
        for node, share, index in zip(nodes, shares, np.atleast_1d(nearest)):
            if share > 0:
                pair = (node, reduced[target].nodes[int(index)])
                placed[pair] = placed.get(pair, 0.0) + value * share

    def lump(source, target, value):
        nodes = reduced[source].nodes
        heaviest = max(nodes, key=lambda node: (reduced[source].weights.get(node, 0.0), node))
        _, index = tree(target).query(np.array(extraction.coordinates[heaviest], dtype=float))
        tree(source)
        pair = (heaviest, reduced[target].nodes[int(index)])
        placed[pair] = placed.get(pair, 0.0) + value

    for net, value in sorted(extraction.ground.items()):
        if value > 0:
            if net not in reduced:
                raise ReductionError(f"net {net} has capacitance in the first extraction but no node")
            spread(net, extraction.substrate, value)
    for (a, b), value in sorted(extraction.coupling.items()):
        for net in (a, b):
            if net not in reduced:
                raise ReductionError(f"net {net} has capacitance in the first extraction but no node")
        source, target = sorted((a, b), key=lambda net: (net == extraction.substrate, len(reduced[net].nodes), net))
        if value < SPREAD_COUPLING and target != extraction.substrate:
            lump(source, target, value)
        else:
            spread(source, target, value)
    return placed


def node_names(reduced, names):
    """Every kept node's name: the net's own name for its first node, NET__N for the others."""
    given, taken = {}, set()
    for net in sorted(reduced):
        base = names.get(net, net)
        if base in taken:
            raise ReductionError(f"two nets are named {base}")
        taken.add(base)
        for number, node in enumerate(reduced[net].nodes):
            given[node] = base if number == 0 else f"{base}__{number}"
    return given


def write(path, cell, ports, extraction, reduced, names, placed, settings):
    given = node_names(reduced, names)
    nets = set(names.get(net, net) for net in reduced)
    for port in ports:
        if port not in nets:
            raise ReductionError(f"port {port} of the schematic is no net of the extraction")
    lines = [f"* {cell}: RC extraction reduced by eucrest.rcx.reduce (generated by make rc)",
             f"* {settings}",
             f".subckt {cell} {' '.join(ports)}"]
    for device in extraction.devices:
        nodes = []
        for piece in device.terminals:
            owner = reduced[magic.net_of(piece)].members[piece]
            nodes.append(given[owner])
        lines.append(" ".join([f"X{device.index}", *nodes, device.model, *device.params]))
    count = 0
    for net in sorted(reduced):
        for a, b, ohm in reduced[net].resistors:
            lines.append(f"R{count} {given[a]} {given[b]} {ohm:.6g}")
            count += 1
    for number, ((a, b), value) in enumerate(sorted(placed.items())):
        lines.append(f"C{number} {given[a]} {given[b]} {value:.6g}")
    lines.append(f".ends {cell}")
    Path(path).write_text("\n".join(lines) + "\n")


def write_currents(path, currents):
    lines = ["# device slot ampere: current that each device terminal draws from its net at the tt operating point"]
    lines += [f"{device} {slot} {value:.9e}" for (device, slot), value in sorted(currents.items())]
    Path(path).write_text("\n".join(lines) + "\n")


def read_currents(path):
    currents = {}
    path = Path(path)
    if not path.is_file():
        raise ReductionError(f"{path}: missing")
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        try:
            device, slot, value = line.split()
            currents[(int(device), int(slot))] = float(value)
        except ValueError:
            raise ReductionError(f"{path}:{number}: garbled line: {line.strip()}") from None
    if not currents:
        raise ReductionError(f"{path}: no current")
    return currents


def reduce_cell(extraction, currents, dc_share=DC_SHARE, time_constant=TIME_CONSTANT, max_degree=MAX_DEGREE):
    nets = split_nets(extraction)
    for net in extraction.nets():
        if net not in nets:
            nets[net] = Net(name=net, pieces=[net], resistors=[])
    reduced = {}
    for name, net in sorted(nets.items()):
        for slots in net.terminals.values():
            for slot in slots:
                if slot not in currents:
                    raise ReductionError(f"no operating-point current for device {slot[0]} terminal {slot[1]}")
        reduced[name] = reduce_net(net, currents, extraction.weights, dc_share, time_constant, max_degree)
    return reduced


def main(argv=None):
    parser = argparse.ArgumentParser(description="reduce Magic's RC extraction of one cell")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--folder", required=True, type=Path, help="where rc.tcl ran")
    parser.add_argument("--reference", required=True, type=Path, help="signoff's RC netlist of the same build")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--dc-share", type=float, default=DC_SHARE)
    parser.add_argument("--time-constant", type=float, default=TIME_CONSTANT)
    parser.add_argument("--max-degree", type=int, default=MAX_DEGREE)
    args = parser.parse_args(argv)
    try:
        extraction = magic.read(args.folder, args.cell)
        reference = flat.read(args.reference, args.cell)
        names = schematic_names(extraction, reference)
        currents = operating.currents(extraction, args.kit, args.folder / "op")
        write_currents(args.folder / "currents.txt", currents)
        reduced = reduce_cell(extraction, currents, args.dc_share, args.time_constant, args.max_degree)
        placed = place_capacitance(extraction, reduced)
        settings = (f"merges within {args.dc_share * 1e6:g} uV and {args.time_constant * 1e12:g} ps, "
                    f"inner nodes of degree {args.max_degree} or less eliminated")
        write(args.out, args.cell, reference.ports, extraction, reduced, names, placed, settings)
    except (magic.MagicError, operating.OperatingError, ReductionError, OSError) as error:
        print(f"reduce {args.cell}: {error}", file=sys.stderr)
        return 1
    pieces = sum(len(net.members) for net in reduced.values())
    nodes = sum(len(net.nodes) for net in reduced.values())
    resistors = sum(len(net.resistors) for net in reduced.values())
    print(f"reduce {args.cell}: {pieces} pieces to {nodes} nodes, {len(extraction.resistors)} resistors "
          f"to {resistors}, {len(placed)} capacitors; wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
