"""Checks of a reduced RC netlist: DC error against signoff's RC netlist, capacitance, size."""

import argparse
import math
import sys
from pathlib import Path

import yaml

from . import flat, magic
from .network import NetworkError, solve
from .reduce import ReductionError, read_currents, schematic_names

DC_LIMIT = 100e-6       # V, every terminal voltage against signoff's RC netlist
CAPACITANCE_LIMIT = 0.01


class CheckError(ValueError):
    pass


def terminals_of(netlist):
    """(device, slot) -> node of every device terminal, by the order of the device lines."""
    terminals = {}
    for index, (_, nodes, _) in enumerate(netlist.devices):
        for slot, node in enumerate(nodes):
            terminals[(index, slot)] = node
    return terminals


def by_net(netlist):
    nets = {}
    for a, b, ohm in netlist.resistors:
        if flat.net_of(a) != flat.net_of(b):
            raise CheckError(f"resistor between {a} and {b} joins two nets")
        nets.setdefault(flat.net_of(a), []).append((a, b, ohm))
    return nets


def net_voltages(net, terminals, resistors, currents, ports):
    """Terminal voltages of one net with the operating-point currents injected, against its reference."""
    nodes = sorted(set(terminals.values()) | {node for a, b, _ in resistors for node in (a, b)})
    if net in ports:
        if net not in nodes:
            nodes.append(net)
        reference = net
    else:
        reference = terminals[min(terminals)]
    flow = {}
    for slot, node in terminals.items():
        flow[node] = flow.get(node, 0.0) - currents[slot]
    voltage = solve(nodes, resistors, flow, reference, net)
    return {slot: voltage[node] for slot, node in terminals.items()}


def worst(errors):
    """Largest error and where, the first of equal ones in slot order."""
    if not errors:
        return 0.0, None
    slot = max(sorted(errors), key=lambda key: errors[key])
    return errors[slot], slot


def dc_errors(ours, reference, currents):
    """One row a net: terminals, resistors in each netlist, largest terminal voltage error."""
    if len(ours.devices) != len(reference.devices):
        raise CheckError(f"{len(ours.devices)} devices against {len(reference.devices)} in the reference")
    for (name, _, model), (other, _, other_model) in zip(ours.devices, reference.devices):
        if model != other_model:
            raise CheckError(f"device {name} is a {model}, {other} of the reference a {other_model}")
    ours_terminals, reference_terminals = terminals_of(ours), terminals_of(reference)
    for slot in ours_terminals:
        if slot not in currents:
            raise CheckError(f"no operating-point current for device {slot[0]} terminal {slot[1]}")
    nets = {}
    for slot, node in ours_terminals.items():
        nets.setdefault(flat.net_of(node), {})[slot] = node
    reference_nets = {}
    for slot, node in reference_terminals.items():
        reference_nets.setdefault(flat.net_of(node), {})[slot] = node
    if set(nets) != set(reference_nets):
        odd = sorted(set(nets) ^ set(reference_nets))
        raise CheckError(f"the netlists name different nets at the device terminals: {', '.join(odd[:6])}")
    ours_resistors, reference_resistors = by_net(ours), by_net(reference)
    rows = []
    for net in sorted(nets):
        if set(nets[net]) != set(reference_nets[net]):
            raise CheckError(f"net {net}: the device terminals on it differ from the reference")
        mine, theirs = ours_resistors.get(net, []), reference_resistors.get(net, [])
        try:
            first = net_voltages(net, nets[net], mine, currents, ours.ports)
            second = net_voltages(net, reference_nets[net], theirs, currents, reference.ports)
        except NetworkError as error:
            raise CheckError(str(error)) from None
        error, slot = worst({key: abs(first[key] - second[key]) for key in first})
        rows.append({"net": net, "terminals": len(nets[net]), "resistors": len(mine),
                     "reference_resistors": len(theirs), "dc_error": error, "at": slot})
    return rows


def capacitance(ours, totals):
    """Each net's capacitance in the netlist, against the first extraction's total."""
    found = {}
    for a, b, value in ours.capacitors:
        for node in (a, b):
            found[flat.net_of(node)] = found.get(flat.net_of(node), 0.0) + value
    rows = {}
    for net in sorted(set(found) | set(totals)):
        have, want = found.get(net, 0.0), totals.get(net, 0.0)
        if want > 0:
            error = (have - want) / want
        else:
            error = 0.0 if have == 0 else math.inf
        rows[net] = (have, want, error)
    return rows


def first_extraction_totals(extraction, names):
    totals = {}

    def add(net, value):
        name = names.get(net, net)
        totals[name] = totals.get(name, 0.0) + value

    for net, value in extraction.ground.items():
        add(net, value)
        add(extraction.substrate, value)
    for (a, b), value in extraction.coupling.items():
        add(a, value)
        add(b, value)
    return totals


def size(netlist):
    """Nodes, resistors and structural non-zeros of the nodal matrix (R, C and device terminals)."""
    nodes, pairs = set(), set()
    for _, terminals, _ in netlist.devices:
        nodes.update(terminals)
        for i, a in enumerate(terminals):
            for b in terminals[i + 1:]:
                if a != b:
                    pairs.add((min(a, b), max(a, b)))
    for a, b, _ in netlist.resistors + netlist.capacitors:
        nodes.update((a, b))
        if a != b:
            pairs.add((min(a, b), max(a, b)))
    return {"nodes": len(nodes), "resistors": len(netlist.resistors), "nonzeros": len(nodes) + 2 * len(pairs)}


def read_limits(path, kit, cell):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: missing")
    try:
        data = yaml.safe_load(path.read_text())
        limits = data[kit][cell]
        timed = data[kit]["timed"]
        if not isinstance(timed, str) or not timed.strip():
            raise ValueError("no timed run named")
        return {key: int(limits[key]) for key in ("nodes", "resistors", "nonzeros")}, timed
    except (yaml.YAMLError, KeyError, TypeError, ValueError) as error:
        raise CheckError(f"{path}: no size limits for {kit} {cell} ({error})") from None


def judge(rows, caps, sizes, limits):
    """Failures of every net and of the size, as lines."""
    failures = []
    for row in rows:
        if row["dc_error"] > DC_LIMIT:
            failures.append(f"{row['net']}: DC error {row['dc_error'] * 1e6:.1f} uV over {DC_LIMIT * 1e6:g} uV")
        if row["terminals"] >= 2 and (row["resistors"] == 0) != (row["reference_resistors"] == 0):
            failures.append(f"{row['net']}: {row['resistors']} resistors against "
                            f"{row['reference_resistors']} in the reference")
    for net, (_, _, error) in caps.items():
        if not abs(error) <= CAPACITANCE_LIMIT:
            failures.append(f"{net}: capacitance {error * 100:+.2f} % from the first extraction")
    for key, limit in limits.items():
        if sizes[key] > limit:
            failures.append(f"size: {sizes[key]} {key} over the limit of {limit}")
    return failures


def report(rows, caps, sizes, limits):
    lines = [f"{'net':<24} {'terms':>5} {'R':>6} {'R ref':>6} {'dc uV':>8} {'C fF':>10} {'C first fF':>10} {'dC %':>7}"]
    for row in rows:
        have, want, error = caps.get(row["net"], (0.0, 0.0, 0.0))
        lines.append(f"{row['net']:<24} {row['terminals']:>5} {row['resistors']:>6} {row['reference_resistors']:>6} "
                     f"{row['dc_error'] * 1e6:>8.2f} {have * 1e15:>10.3f} {want * 1e15:>10.3f} {error * 100:>7.3f}")
    listed = {row["net"] for row in rows}
    for net, (have, want, error) in caps.items():
        if net not in listed and (have or want):
            lines.append(f"{net:<24} {0:>5} {'':>6} {'':>6} {'':>8} {have * 1e15:>10.3f} {want * 1e15:>10.3f} {error * 100:>7.3f}")
    for key in ("nodes", "resistors", "nonzeros"):
        lines.append(f"size {key}: {sizes[key]} (limit {limits[key]})")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="check a reduced RC netlist")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--folder", required=True, type=Path, help="where rc.tcl and the reduction ran")
    parser.add_argument("--netlist", required=True, type=Path)
    parser.add_argument("--reference", required=True, type=Path)
    parser.add_argument("--limits", required=True, type=Path)
    args = parser.parse_args(argv)
    try:
        ours = flat.read(args.netlist, args.cell)
        reference = flat.read(args.reference, args.cell)
        extraction = magic.read(args.folder, args.cell)
        names = schematic_names(extraction, reference)
        currents = read_currents(args.folder / "currents.txt")
        limits, timed = read_limits(args.limits, args.kit, args.cell)
        rows = dc_errors(ours, reference, currents)
        caps = capacitance(ours, first_extraction_totals(extraction, names))
        sizes = size(ours)
    except (magic.MagicError, ReductionError, CheckError, OSError) as error:
        print(f"check {args.cell}: {error}", file=sys.stderr)
        return 1
    for line in report(rows, caps, sizes, limits):
        print(line)
    print(f"size limits fixed from {timed}")
    failures = judge(rows, caps, sizes, limits)
    for line in failures:
        print(f"check {args.cell}: FAIL {line}")
    largest, at = worst({row["net"]: row["dc_error"] for row in rows})
    print(f"check {args.cell}: {len(rows)} nets, largest DC error {largest * 1e6:.2f} uV on {at}, "
          f"{len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
