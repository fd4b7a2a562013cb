"""Guard rings, dummies and common centroids of a built cell, which DRC and LVS do not judge."""
import argparse
from dataclasses import dataclass, field
import math
from pathlib import Path
import re
import sys

import klayout.db as db

from eucrest import kit as kits
from eucrest.library import CELLS, cells_for


class StructureError(ValueError):
    pass


# schematic

@dataclass
class Device:
    name: str
    kind: str            # "mos" or "res"
    model: str
    nets: dict           # mos: d g s b; res: a b body
    size: tuple          # mos: w, l, fingers; res: w, l

    @property
    def fingers(self):
        return int(self.size[2]) if self.kind == "mos" else 1


@dataclass
class Schematic:
    name: str
    ports: list
    devices: list

    def rails(self):
        """Nets that bias a body, which are the supplies."""
        return {device.nets["b" if device.kind == "mos" else "body"] for device in self.devices}


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


def spice_number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(text)
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def read_schematic(path, cell, kit):
    """The cell's devices, flattened through any subcircuits of the same file."""
    path = Path(path)
    if not path.is_file():
        raise StructureError(f"{path}: no schematic file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StructureError(f"{path}: the schematic cannot be read ({error})") from None

    # continuation lines joined, comments dropped
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StructureError(f"{path}:{number}: a continuation line with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            continue
        lines.append((number, line))

    subckts = {}
    current = None
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise StructureError(f"{path}:{number}: a .subckt inside another, or without a name")
            current = (words[1], words[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise StructureError(f"{path}:{number}: .ends without .subckt")
            subckts[current[0]] = current
            current = None
        elif keyword[0] == "x" and current is not None:
            current[2].append((number, words))
        elif keyword in (".end", ".global", ".param", ".include", ".lib", ".option", ".options"):
            continue
        else:
            raise StructureError(f"{path}:{number}: cannot read the line '{line}'")
    if current is not None:
        raise StructureError(f"{path}: .subckt {current[0]} has no .ends")
    if cell not in subckts:
        raise StructureError(f"{path}: no .subckt {cell} in the schematic")

    kinds = {kit.devices["nmos"]: "mos", kit.devices["pmos"]: "mos", kit.devices["resistor"]: "res"}
    fingers_key = kit.netlist.get("fingers", "nf")

    def expand(name, nets, prefix, depth):
        if depth > 20:
            raise StructureError(f"{path}: subcircuits nest more than 20 deep at {name}")
        _, ports, instances = subckts[name]
        if len(nets) != len(ports):
            raise StructureError(f"{path}: {prefix or name} gives {len(nets)} nets for {len(ports)} ports")
        mapping = dict(zip(ports, nets))
        devices = []
        for number, words in instances:
            params = {}
            positional = []
            for word in words[1:]:
                if "=" in word:
                    key, _, value = word.partition("=")
                    params[key.lower()] = value
                elif params:
                    raise StructureError(f"{path}:{number}: a net after the parameters")
                else:
                    positional.append(word)
            if len(positional) < 2:
                raise StructureError(f"{path}:{number}: an instance needs nets and a model")
            model, terminals = positional[-1], positional[:-1]
            local = [mapping.get(net, prefix + net) for net in terminals]
            instance = prefix + words[0][1:]
            if model in subckts:
                devices += expand(model, local, instance + "/", depth + 1)
                continue
            if model not in kinds:
                raise StructureError(f"{path}:{number}: {model} is neither a device of {kit.name} "
                                     f"nor a subcircuit of the file")
            kind = kinds[model]
            wanted = ("w", "l", fingers_key) if kind == "mos" else ("w", "l")
            count = 4 if kind == "mos" else 3
            if len(local) != count:
                raise StructureError(f"{path}:{number}: {model} takes {count} nets, not {len(local)}")
            try:
                size = tuple(spice_number(params.get(key, "1" if key == fingers_key else "")) for key in wanted)
            except ValueError:
                raise StructureError(f"{path}:{number}: {instance} has no readable "
                                     f"{', '.join(wanted)}") from None
            keys = ("d", "g", "s", "b") if kind == "mos" else ("a", "b", "body")
            devices.append(Device(instance, kind, model, dict(zip(keys, local)), size))
        return devices

    _, ports, _ = subckts[cell]
    return Schematic(cell, list(ports), expand(cell, list(ports), "", 0))


def same_size(first, second):
    return (first.model == second.model and len(first.size) == len(second.size)
            and all(math.isclose(a, b, rel_tol=1e-9) for a, b in zip(first.size, second.size)))


@dataclass
class Group:
    kind: str            # "pair", "mirror" or "resistors"
    members: list        # pair: the two halves; mirror: the reference first, then each output
    reference: list = field(default_factory=list)     # mirror: every diode device

    @property
    def id(self):
        return self.members[0].name

    @property
    def name(self):
        if len(self.members) > 4:
            return f"{self.members[0].name} to {self.members[-1].name} ({len(self.members)} devices)"
        return "/".join(device.name for device in self.members)


def matched_groups(schematic):
    """Pairs, mirrors and equal resistors, from the schematic alone."""
    rails = schematic.rails()
    mos = [device for device in schematic.devices if device.kind == "mos"]
    active = [device for device in mos
              if not {device.nets[key] for key in "dgs"} <= rails]
    groups = []

    # pairs: a shared source other than a rail, so the set-reset logic on the rails is no pair
    by_source = {}
    for device in active:
        if device.nets["s"] not in rails:
            by_source.setdefault(device.nets["s"], []).append(device)
    for source, devices in by_source.items():
        for index, first in enumerate(devices):
            mates = [other for other in devices[index + 1:]
                     if same_size(first, other) and other.nets["g"] != first.nets["g"]]
            alike = [other for other in devices if other is not first and same_size(first, other)]
            if len(mates) == 1 and len(alike) == 1:
                groups.append(Group("pair", [first, mates[0]]))

    # mirrors: every diode device with the devices on its gate and source
    seen = set()
    for diode in active:
        key = (diode.nets["g"], diode.nets["s"])
        if diode.nets["d"] != diode.nets["g"] or key in seen or diode.nets["g"] in rails:
            continue
        seen.add(key)
        sharing = [device for device in active if (device.nets["g"], device.nets["s"]) == key
                   and device.model == diode.model]
        reference = [device for device in sharing if device.nets["d"] == device.nets["g"]]
        outputs = [device for device in sharing if device.nets["d"] != device.nets["g"]]
        if outputs:
            groups.append(Group("mirror", [reference[0]] + outputs, reference))

    # resistors of one size, dummies aside
    resistors = [device for device in schematic.devices if device.kind == "res"
                 and not {device.nets["a"], device.nets["b"]} <= rails]
    sizes = []
    for device in resistors:
        for members in sizes:
            if same_size(members[0], device):
                members.append(device)
                break
        else:
            sizes.append([device])
    groups += [Group("resistors", members) for members in sizes if len(members) > 1]
    return groups


# layout

@dataclass
class Finger:
    gate: int            # layout net ids
    sides: tuple
    box: db.Box
    area: float
    centre: tuple


@dataclass
class Body:
    heads: tuple
    box: db.Box


def interior(polygon):
    """A point inside a polygon, for probing its net."""
    centre = polygon.bbox().center()
    if polygon.inside(centre):
        return centre
    for piece in polygon.decompose_trapezoids():
        point = piece.bbox().center()
        if polygon.inside(point):
            return point
    raise StructureError(f"no point found inside the shape at {polygon.bbox()}")


def centroid_of(polygon):
    """Area and centroid of a polygon with holes, from the outline's shoelace sums."""
    area = sx = sy = 0.0
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(index)) for index in range(polygon.holes())]
    for points in contours:
        for here, there in zip(points, points[1:] + points[:1]):
            cross = here.x * there.y - there.x * here.y
            area += cross
            sx += (here.x + there.x) * cross
            sy += (here.y + there.y) * cross
    area /= 2
    return abs(area), (sx / (6 * area), sy / (6 * area))


class Layout:
    """The flattened cell: gate fingers, resistor bodies, tap shapes and named nets."""

    def __init__(self, path, cell, kit):
        path = Path(path)
        if not path.is_file():
            raise StructureError(f"{path}: no layout file")
        layout = db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise StructureError(f"{path}: the layout cannot be read ({' '.join(str(error).split())})") from None
        top = layout.cell(cell)
        if top is None:
            names = ", ".join(sorted(c.name for c in layout.each_cell())) or "none"
            raise StructureError(f"{path}: no cell {cell} in the layout (cells: {names})")
        # deep regions of a cell with instances would give each shape in its own cell's frame
        top.flatten(-1, True)
        self.l2n = l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

        def shapes(role):
            mapped = kit.layer(role)
            return l2n.make_layer(layout.layer(*mapped), role) if mapped else None

        diff, poly = shapes("diff"), shapes("poly")
        if kit.layer("tap") != kit.layer("diff"):
            tap = shapes("tap")
        else:
            # one diffusion layer for both: a tap has the implant of the body it touches
            psdm, nwell = shapes("psdm"), shapes("nwell")
            tap = ((diff & psdm) - nwell) + ((diff & nwell) - psdm)
            diff = diff - tap
            l2n.register(tap, "tap_derived")
        marker = shapes("poly_res")
        bodies = poly & marker
        conductor = poly - marker
        source_drain = diff - poly
        l2n.register(conductor, "conductor")
        l2n.register(source_drain, "source_drain")

        # conductors and cuts bottom up; sg13g2 has no li1 and mcon
        stack = [name for name in ("licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3",
                                   "via3", "met4", "via4", "met5") if kit.has(name)]
        regions = {name: shapes(name) for name in stack}
        for region in [tap, source_drain, conductor] + list(regions.values()):
            l2n.connect(region)
        for lower in (tap, source_drain, conductor):
            l2n.connect(lower, regions["licon"])
        for lower, upper in zip(stack, stack[1:]):
            l2n.connect(regions[lower], regions[upper])
        for metal in ("li1", "met1", "met2", "met3", "met4", "met5"):
            label = f"{metal}_label"
            if metal in regions and kit.has(label):
                text = l2n.make_text_layer(layout.layer(*kit.layer(label)), label)
                l2n.connect(regions[metal], text)
        l2n.extract_netlist()

        self.names = {}
        circuit = l2n.netlist().circuit_by_name(cell)
        if circuit is None:
            raise StructureError(f"{path}: klayout.db found no circuit for {cell}")
        for net in circuit.each_net():
            for name in (net.name or "").split(","):
                if name:
                    self.names.setdefault(name, set()).add(net.cluster_id)

        def net_at(region, point):
            net = l2n.probe_net(region, point)
            return net.cluster_id if net is not None else None

        self.fingers = []
        for gate in (diff & poly).merged().each():
            sides = source_drain.interacting(db.Region(gate).sized(1)).each()
            side_nets = tuple(net_at(source_drain, interior(side)) for side in sides)
            if len(side_nets) != 2:
                box = gate.bbox()
                raise StructureError(f"{path}: the gate at ({box.left / 1000:.3f}, {box.bottom / 1000:.3f}) um "
                                     f"has {len(side_nets)} source or drain sides, not 2")
            area, centre = centroid_of(gate)
            self.fingers.append(Finger(net_at(conductor, interior(gate)), side_nets, gate.bbox(), area, centre))
        self.bodies = []
        for body in bodies.merged().each():
            heads = conductor.interacting(db.Region(body).sized(1)).each()
            self.bodies.append(Body(tuple(net_at(conductor, interior(head)) for head in heads), body.bbox()))
        self.taps = tap.merged()
        self.devices = db.Region([finger.box for finger in self.fingers] + [body.box for body in self.bodies])


# nets

class Nets:
    """Schematic nets bound to layout net ids: labels first, then traced through devices."""

    def __init__(self, schematic, layout):
        self.bound = {name: set(ids) for name, ids in layout.names.items()
                      if name in {net for device in schematic.devices for net in device.nets.values()}
                      or name in schematic.ports}
        self.owner = {}
        for name, ids in self.bound.items():
            for net_id in ids:
                self.owner.setdefault(net_id, name)
        self.labelled = set(self.bound)
        self._trace(schematic, layout)

    def _fits(self, pairs):
        """pairs of (schematic net, layout id) fit where bound nets agree and new ones are free."""
        chosen = {}
        for net, net_id in pairs:
            if net_id is None:
                return None
            if net in chosen and chosen[net] != net_id:
                return None
            if net in self.bound:
                if net_id not in self.bound[net]:
                    return None
            elif net_id in self.owner:
                return None
            chosen[net] = net_id
        if len(set(chosen.values())) != len(chosen):
            return None
        return chosen

    def _trace(self, schematic, layout):
        changed = True
        while changed:
            changed = False
            for device in schematic.devices:
                if device.kind == "mos":
                    nets = [device.nets[key] for key in "dgs"]
                    shapes = [((finger.sides[0], finger.gate, finger.sides[1]),
                               (finger.sides[1], finger.gate, finger.sides[0])) for finger in layout.fingers]
                else:
                    nets = [device.nets["a"], device.nets["b"]]
                    shapes = [(body.heads, body.heads[::-1]) for body in layout.bodies if len(body.heads) == 2]
                unknown = [net for net in dict.fromkeys(nets) if net not in self.bound]
                if not unknown:
                    continue
                implied = {net: set() for net in unknown}
                for orders in shapes:
                    for ids in orders:
                        chosen = self._fits(list(zip(nets, ids)))
                        if chosen:
                            for net in unknown:
                                implied[net].add(chosen[net])
                for net, ids in implied.items():
                    if len(ids) == 1 and next(iter(ids)) not in self.owner:
                        net_id = next(iter(ids))
                        self.bound[net] = {net_id}
                        self.owner[net_id] = net
                        changed = True

    def name(self, net_id):
        return self.owner.get(net_id, "an unnamed net")

    def ids(self, nets):
        found = set()
        for net in nets:
            found |= self.bound.get(net, set())
        return found


# checks

@dataclass
class Result:
    check: str           # ring, dummies, centroid, or nets where a group cannot be checked
    passed: bool
    text: str
    subject: str = "none"     # a group's first device, or ring_X_Y with the ring's corner in nm


def fingers_of(device, layout, nets):
    gate = nets.bound.get(device.nets["g"], set())
    drain = nets.bound.get(device.nets["d"], set())
    source = nets.bound.get(device.nets["s"], set())
    return [finger for finger in layout.fingers if finger.gate in gate
            and ((finger.sides[0] in drain and finger.sides[1] in source)
                 or (finger.sides[1] in drain and finger.sides[0] in source))]


def untraced(group, nets):
    keys = "dgs" if group.kind != "resistors" else "ab"
    wanted = dict.fromkeys(device.nets[key] for device in group.members for key in keys)
    return [net for net in wanted if net not in nets.bound]


def plural(items, word):
    count = len(items)
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def um(value):
    return f"{value / 1000:.3f}"


def check_rings(layout, nets, groups):
    results = []
    rings = []
    for polygon in layout.taps.each():
        box = db.Region(polygon.bbox())
        around = layout.devices.interacting(box)
        if polygon.holes() == 0 and (polygon.is_box() or around.is_empty()):
            continue      # a tap bar
        where = f"the ring at ({um(polygon.bbox().left)}, {um(polygon.bbox().bottom)}) um"
        subject = f"ring_{polygon.bbox().left}_{polygon.bbox().bottom}"
        if polygon.holes() != 1:
            state = "is open: its tap has no hole" if polygon.holes() == 0 else f"has {polygon.holes()} holes"
            results.append(Result("ring", False, f"{where} {state}, so it does not enclose "
                                                 f"{around.count()} devices within its outline", subject))
            continue
        hole = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
        outline = db.Region(db.Polygon(list(polygon.each_point_hull())))
        near = layout.devices.overlapping(outline)
        inside = near.inside(hole)
        crossing = near.count() - inside.count()
        if crossing:
            results.append(Result("ring", False, f"{where} has {crossing} devices under or across it", subject))
            continue
        rings.append(hole)
        results.append(Result("ring", True, f"{where} is closed, one tap polygon with one hole, and holds "
                                            f"{inside.count()} of the cell's {layout.devices.count()} devices",
                              subject))

    # a matched group lies wholly in one ring or wholly outside every ring
    for group in groups:
        if group.kind == "resistors":
            continue
        places = set()
        for device in group.members:
            for finger in fingers_of(device, layout, nets):
                places.add(tuple(not db.Region(finger.box).inside(hole).is_empty() for hole in rings))
        if len(places) > 1:
            results.append(Result("ring", False, f"{group.kind} {group.name} is split by a ring", group.id))
    if not results:
        results.append(Result("ring", True, "no ring drawn, so no ring check"))
    return results


# fingers further apart than this along a band belong to different rows, such as the same row of
# two cells side by side in a block
ROW_GAP = 2000


def rows_of(boxes):
    """Indices of boxes in rows, where a row is every box that overlaps another in y, split
    wherever two neighbours along it are more than ROW_GAP nm apart."""
    order = sorted(range(len(boxes)), key=lambda index: boxes[index].bottom)
    rows = []
    top = None
    for index in order:
        if rows and boxes[index].bottom < top:
            rows[-1].append(index)
            top = max(top, boxes[index].top)
        else:
            rows.append([index])
            top = boxes[index].top
    split = []
    for row in rows:
        row = sorted(row, key=lambda index: boxes[index].left)
        pieces = [[row[0]]]
        reach = boxes[row[0]].right
        for index in row[1:]:
            if boxes[index].left - reach > ROW_GAP:
                pieces.append([])
            pieces[-1].append(index)
            reach = max(reach, boxes[index].right)
        split += pieces
    return split


def check_dummies(group, layout, nets, rails):
    rail_ids = nets.ids(rails)
    if group.kind == "resistors":
        items = layout.bodies
        terminals = [list(body.heads) for body in items]
        signal = nets.ids({device.nets[key] for device in group.members for key in ("a", "b")} - rails)
        what = "strip"
    else:
        items = layout.fingers
        terminals = [[finger.gate, *finger.sides] for finger in items]
        signal = {id(finger) for device in group.members for finger in fingers_of(device, layout, nets)}
        what = "gate"
    rows = rows_of([item.box for item in items])
    if group.kind == "resistors":
        held = [row for row in rows if any(net_id in signal for index in row for net_id in terminals[index])]
    else:
        held = [row for row in rows if any(id(items[index]) in signal for index in row)]
    if not held:
        return Result("dummies", False, f"{group.kind} {group.name}: no row of the layout holds it", group.id)
    misses = []
    for row in held:
        for end, index in (("left", row[0]), ("right", row[-1])):
            named = sorted({nets.name(net_id) for net_id in terminals[index]})
            if len(terminals[index]) < 2 or not set(terminals[index]) <= rail_ids:
                box = items[index].box
                misses.append(f"the row at y = {um(box.bottom)} um ends on the {end} in a {what} on "
                              f"{', '.join(named)}, not a dummy on {' or '.join(sorted(rails))}")
    if misses:
        return Result("dummies", False, f"{group.kind} {group.name}: " + "; ".join(misses), group.id)
    return Result("dummies", True, f"{group.kind} {group.name}: {plural(held, 'row')}, each ending in "
                                   f"dummy {what}s on {' or '.join(sorted(rails))}", group.id)


def weighted(fingers):
    area = sum(finger.area for finger in fingers)
    return (sum(finger.area * finger.centre[0] for finger in fingers) / area,
            sum(finger.area * finger.centre[1] for finger in fingers) / area)


def check_centroid(group, layout, nets, step, schematic):
    """The reference (a pair's first half, or a mirror's diode devices) against every other member."""
    if group.kind == "mirror":
        sets = [group.reference] + [[device] for device in group.members[1:]]
    else:
        sets = [[device] for device in group.members]
    centres = []
    for devices in sets:
        fingers = {id(finger): finger for device in devices for finger in fingers_of(device, layout, nets)}
        # devices in parallel share their fingers, so all of them count
        terminals = {(device.nets["g"], frozenset((device.nets["d"], device.nets["s"]))) for device in devices}
        expected = sum(device.fingers for device in schematic.devices if device.kind == "mos"
                       and (device.nets["g"], frozenset((device.nets["d"], device.nets["s"]))) in terminals)
        label = "+".join(device.name for device in devices)
        if len(fingers) != expected:
            return Result("centroid", False, f"{group.kind} {group.name}: {len(fingers)} gate fingers of "
                                             f"{label} found in the layout, the schematic has {expected}",
                          group.id)
        centres.append((label, weighted(list(fingers.values()))))
    reference_label, reference = centres[0]
    label, distance = max(((label, math.dist(reference, centre)) for label, centre in centres[1:]),
                          key=lambda item: item[1])
    text = (f"{group.kind} {group.name}: the gate-area centroids of {reference_label} and {label} are "
            f"{distance:.1f} nm apart (limit {step} nm, one grid step)")
    if len(centres) > 2:
        text += f", the farthest of {len(centres) - 1} outputs"
    return Result("centroid", distance <= step + 1e-6, text, group.id)


def check_cell(kit, gds, spice, cell):
    """The matched groups, the nets traced without a label, and every result of one cell."""
    schematic = read_schematic(spice, cell, kit)
    layout = Layout(gds, cell, kit)
    nets = Nets(schematic, layout)
    groups = matched_groups(schematic)
    rails = schematic.rails()
    step = round(kit.grid * 1000)
    results = []
    checkable = []
    for group in groups:
        missing = untraced(group, nets) + [rail for rail in sorted(rails) if rail not in nets.bound]
        if missing:
            results.append(Result("nets", False, f"{group.kind} {group.name} cannot be checked, because "
                                                 f"these nets have no label and no trace from a labelled "
                                                 f"terminal: {', '.join(missing)}", group.id))
        else:
            checkable.append(group)
    results += check_rings(layout, nets, checkable)
    if not groups:
        results.append(Result("dummies", True, "no pair, mirror or matched resistors in the schematic, "
                                               "so no dummy or centroid check"))
    for group in checkable:
        results.append(check_dummies(group, layout, nets, rails))
        if group.kind != "resistors":
            results.append(check_centroid(group, layout, nets, step, schematic))
    traced = sorted(set(nets.bound) - nets.labelled)
    return groups, traced, results


# listed misses

CHECKS = ("ring", "dummies", "centroid", "nets")
PREFIX = "misses:structure:"


def read_misses(path):
    """Rows misses:structure:KIT:CELL:CHECK:SUBJECT of the pending list, keyed by those four."""
    path = Path(path)
    if not path.is_file():
        raise StructureError(f"{path}: no pending list")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith(PREFIX):
            continue
        key, _, reason = line.partition(" ")
        parts = tuple(key[len(PREFIX):].split(":"))
        if (len(parts) != 4 or parts[0] not in kits.KITS or parts[2] not in CHECKS or not all(parts)
                or not reason.strip() or "*" in parts[3].removeprefix("*/") or parts[3] == "*/"):
            raise StructureError(f"{path}:{number}: cannot read the row '{line}': the key is "
                                 f"{PREFIX}KIT:CELL:CHECK:SUBJECT, with KIT one of {', '.join(kits.KITS)}, "
                                 f"CHECK one of {', '.join(CHECKS)} and SUBJECT the group's first device "
                                 f"or ring_X_Y, or */DEVICE for that group in every instance of a block, "
                                 f"and a reason follows it")
        rows[parts] = key
    return rows


def listing(place, misses):
    """The row that lists a failure: its own, or the row */DEVICE of the same group in every
    instance of a block."""
    if place in misses:
        return place
    kitname, cell, check, subject = place
    if "/" in subject:
        every = (kitname, cell, check, "*/" + subject.split("/", 1)[1])
        if every in misses:
            return every
    return None


def run(kitname, folder, cells, misses, whole=False):
    """Checks each cell and prints its results. Returns the count of failures that no row lists.
    With whole set, a row of this kit that names a cell outside cells fails too."""
    kit = kits.load(kitname)
    folder = Path(folder)
    failed = 0
    missed = set()
    for cell in cells:
        try:
            groups, traced, results = check_cell(kit, folder / "gds" / f"{cell}.gds",
                                                 folder / "spice" / f"{cell}.spice", cell)
        except StructureError as error:
            print(f"{kitname} {cell}: FAIL: {' '.join(str(error).split())}")
            failed += 1
            continue
        found = ", ".join(f"{group.kind} {group.name}" for group in groups) or "no matched group"
        print(f"{kitname} {cell}: {found}; nets traced without a label: {', '.join(traced) or 'none'}")
        for result in results:
            place = (kitname, cell, result.check, result.subject)
            row = listing(place, misses)
            if result.passed:
                verdict = "pass"
            elif row:
                verdict = f"listed miss ({misses[row]})"
                missed.add(row)
            else:
                verdict = "FAIL"
                failed += 1
            print(f"  {result.check:<9} {verdict}: {result.text}")
        for place, key in misses.items():
            if place[:2] == (kitname, cell) and place not in missed:
                print(f"  {place[2]:<9} FAIL: {key} lists a miss that did not occur, so the row must be removed")
                failed += 1
    if whole:
        for place, key in misses.items():
            if place[0] == kitname and place[1] not in cells:
                print(f"{kitname} {place[1]}: FAIL: {key} names a cell that the library does not build")
                failed += 1
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eucrest.checks.structure",
                                     description="Guard rings, dummies and centroids of built cells.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--build", help="the kit's build folder (default build/KIT)")
    parser.add_argument("--pending", help="the pending list whose misses:structure rows are allowed to fail")
    parser.add_argument("cells", nargs="*", help=f"cells to check (default: every cell built for the kit, of "
                                                 f"{' '.join(CELLS)})")
    args = parser.parse_args(argv)
    try:
        misses = read_misses(args.pending) if args.pending else {}
        cells = args.cells or cells_for(args.kit)
        failed = run(args.kit, args.build or f"build/{args.kit}", cells, misses, whole=not args.cells)
    except (StructureError, kits.KitError) as error:
        print(f"structure: error: {' '.join(str(error).split())}", file=sys.stderr)
        return 2
    print(f"structure: {args.kit}: {plural(cells, 'cell')} checked, {plural(range(failed), 'failure')} "
          f"not listed in the pending list")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
