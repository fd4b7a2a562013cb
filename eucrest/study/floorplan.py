"""Comparator candidates drawn as one column of rows, and the flash5 area that each gives."""
import argparse
import math
import os
import sys
import tomllib
from collections import namedtuple
from dataclasses import dataclass, field
from pathlib import Path

from eucrest import kit as kits
from eucrest import library
from eucrest.cells import latch as latch_cell
from eucrest.cells.clkbuf import clkbuf as draw_clkbuf
from eucrest.cells.comparator import PORTS
from eucrest.cells.flash import Drops, centre, strap_heights
from eucrest.cells.preamp import add_preamp
from eucrest.netlist import STYLE, Subckt
from eucrest.primitives.diffpair import pair_rows
from eucrest.primitives.mirror import mirror as draw_mirror
from eucrest.primitives.mos import check_size, island as mos_island
from eucrest.primitives.resistor import check_length, ladder as draw_ladder, series
from eucrest.stack import DeviceRow, Island, ResistorRow, Stack, Strip, TapBar

FLOORPLAN = "benches/study/floorplan.toml"
SPEC = "specs/flash5.yaml"
LIMITS = {"sky130A": "signoff/flash5_sky130.limits.toml", "ihp-sg13g2": "signoff/flash5_sg13g2.limits.toml"}

# the comparator's nets, as the comparator cell maps its preamp and latch
PREAMP_NETS = {"inp": "vinp", "inn": "vinn", "outp": "pre_p", "outn": "pre_n"}
LATCH_NETS = {"inp": "pre_p", "inn": "pre_n", "outb": "outb"}
LATCH_ROWS = ("n", "n logic", "p", "p logic", "n tap")
# the pair rows' devices by gate, as the preamp cell names them
PAIR_DEVICES = {"ga": "pre_M1", "gb": "pre_M2", "tail": "pre_M3"}

# flash5's placement: the gaps in nm to the bias mirror and the clock buffer past the last
# comparator, the reach of the supply straps past the buffer's columns, the channel in um under
# the row, and the strip in nm above it that the outputs end in
MIRROR_GAP = 1000
BUFFER_GAP = 1500
STRAP_REACH = 1000
CHANNEL = 2.0
PIN_STRIP = 1000


class FloorplanError(ValueError):
    pass


@dataclass
class Named(Island):
    """An island of the file, with the device that each of its fingers belongs to."""
    devices: list = field(default_factory=list)


# w is the total width in um, ends the drain and source in sorted order
Device = namedtuple("Device", "kind gate ends body w l fingers")


def um(value):
    return value / 1000


# reading

def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise FloorplanError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise FloorplanError(f"{path}: not valid TOML ({error})") from None


def read_area_limit(path):
    """The max of the limits file's area row, in um2."""
    data = read_toml(path)
    rows = [row for row in data.get("spec", []) if isinstance(row, dict) and row.get("name") == "area"]
    if len(rows) != 1:
        raise FloorplanError(f"{path}: {len(rows)} rows named area, not one")
    row = rows[0]
    limit = row.get("max")
    if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not math.isfinite(limit) or limit <= 0:
        raise FloorplanError(f"{path}: row area has no positive numeric max")
    if row.get("unit") != "um2":
        raise FloorplanError(f"{path}: row area is in {row.get('unit')!r}, not um2")
    return float(limit)


def read_floorplan(path, kitname, candidate=None):
    """The arrangements of one kit, in file order, optionally of one candidate only."""
    data = read_toml(path)
    entries = data.get("arrangement")
    if not isinstance(entries, list) or not entries:
        raise FloorplanError(f"{path}: no [[arrangement]] tables")
    picked, choices = [], {}
    for number, entry in enumerate(entries, 1):
        where = f"{path}: arrangement {number}"
        if not isinstance(entry, dict):
            raise FloorplanError(f"{where} is not a table")
        for key in ("kit", "candidate", "name"):
            if not isinstance(entry.get(key), str) or not entry[key]:
                raise FloorplanError(f"{where} has no {key}")
        if entry["kit"] not in kits.KITS:
            raise FloorplanError(f"{where}: unknown kit {entry['kit']!r}")
        if not isinstance(entry.get("chosen", False), bool):
            raise FloorplanError(f"{where}: chosen must be true or false")
        if entry.get("chosen"):
            key = (entry["kit"], entry["candidate"])
            if key in choices:
                raise FloorplanError(f"{where}: {entry['kit']} {entry['candidate']} has a chosen arrangement "
                                     f"already, {choices[key]!r}")
            choices[key] = entry["name"]
        if "netlist" in entry:
            if not isinstance(entry["netlist"], str) or not entry["netlist"]:
                raise FloorplanError(f"{where}: netlist must be a path")
            entry["netlist"] = Path(os.path.normpath(Path(path).parent / entry["netlist"]))
        if entry["kit"] == kitname and candidate in (None, entry["candidate"]):
            picked.append(entry)
    if not picked:
        which = f"candidate {candidate}" if candidate else "arrangement"
        raise FloorplanError(f"{path}: no {which} for {kitname}")
    return picked


def sizes_of(path, kitname):
    sizes = library.load_spec(path, kitname)["kits"][kitname].get("sizes") or {}
    for cell in ("preamp", "latch", "ladder", "mirror", "clkbuf"):
        if not isinstance(sizes.get(cell), dict):
            raise FloorplanError(f"{path}: kits.{kitname}.sizes.{cell} is missing")
    return sizes


# rows

def positive(table, key, where, default=None):
    if key not in table and default is None:
        raise FloorplanError(f"{where}: no {key}")
    value = table.get(key, default)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise FloorplanError(f"{where}: {key} must be a positive number, not {value!r}")
    return value


def text(table, key, where):
    if key not in table:
        raise FloorplanError(f"{where}: no {key}")
    value = table[key]
    if not isinstance(value, str) or not value:
        raise FloorplanError(f"{where}: {key} must be a net or row name, not {value!r}")
    return value


def names(table, key, where, count=None):
    if key not in table:
        raise FloorplanError(f"{where}: no {key}")
    value = table[key]
    if (not isinstance(value, list) or not value or not all(isinstance(item, str) and item for item in value)
            or (count is not None and len(value) != count)):
        size = f"{count} " if count else ""
        raise FloorplanError(f"{where}: {key} must be a list of {size}names, not {value!r}")
    return value


def sized(kit, w, l, fingers, where):
    try:
        check_size(kit, w, l, fingers, where)
    except ValueError as error:
        raise FloorplanError(str(error)) from None


def make_island(kit, table, where):
    """One transistor from drain, gate, source and fingers, or several from strips and gates,
    with the device of each gate in devices."""
    if not isinstance(table, dict):
        raise FloorplanError(f"{where}: an island must be a table, not {table!r}")
    stacked = "strips" in table or "gates" in table
    name = " ".join(dict.fromkeys(names(table, "devices", where))) if stacked else text(table, "name", where)
    where = f"{where}, island {name}"
    w, l = positive(table, "w", where), positive(table, "l", where)
    if stacked:
        gates = names(table, "gates", where)
        strips = names(table, "strips", where, len(gates) + 1)
        devices = names(table, "devices", where, len(gates))
        sized(kit, w, l, len(gates), where)
        return Named(strips, gates, w, l, name, devices)
    fingers = positive(table, "fingers", where, 1)
    sized(kit, w, l, fingers, where)
    drawn = mos_island(text(table, "drain", where), text(table, "gate", where), text(table, "source", where),
                       w, l, int(fingers), name)
    return Named(drawn.strips, drawn.gates, w, l, name, [name] * int(fingers))


def islands_of(kit, table, key, where):
    value = table.get(key, [])
    if not isinstance(value, list):
        raise FloorplanError(f"{where}: {key} must be a list of islands")
    return [make_island(kit, item, where) for item in value]


def load_row(kit, stack, table, where):
    """Two loads of strips in series from the supply, interleaved, with a dummy strip at each end."""
    ends = names(table, "loads", where, 2)
    supply, dummy = text(table, "supply", where), text(table, "dummy", where)
    l = positive(table, "l", where)
    count = positive(table, "strips", where)
    if count != int(count):
        raise FloorplanError(f"{where}: strips must be a whole number, not {count!r}")
    check_length(kit, l, where)
    sides = [series(supply, end, int(count), l, f"{end}_") for end in ends]
    strips = [Strip(dummy, dummy, l)]
    for a, b in zip(*sides):
        strips += [a, b]
    strips.append(Strip(dummy, dummy, l))
    stack.mirror(*((f"{ends[0]}_{index}", f"{ends[1]}_{index}") for index in range(1, int(count))))
    return ResistorRow(strips, kit)


def input_rows(kit, table, where):
    """The pair rows, with the tail's fingers in their middle when tail names its gate. The tail
    sources go to tail_source, vss unless it is given, and the dummies stay on vss."""
    nets = table.get("pair")
    if not isinstance(nets, dict) or any(not isinstance(nets.get(key), str) for key in ("da", "db", "ga", "gb", "s")):
        raise FloorplanError(f"{where}: pair must name the nets da, db, ga, gb and s")
    w, l = positive(table, "w", where), positive(table, "l", where)
    sized(kit, w, l, 1, where)
    rail = table.get("rail", "vss")
    tail = table.get("tail")
    source = table.get("tail_source", rail)
    if tail is not None:
        text(table, "tail", where)
    devices = {nets["ga"]: PAIR_DEVICES["ga"], nets["gb"]: PAIR_DEVICES["gb"]}
    if tail is not None:
        devices[tail] = PAIR_DEVICES["tail"]
    if len(devices) != 2 + (tail is not None) or rail in devices:
        raise FloorplanError(f"{where}: the gates ga, gb and tail must be nets of their own, apart from {rail}")
    rows = pair_rows(w, l, positive(table, "fingers", where), table.get("dummies", 1), nets, rail=rail,
                     rows=positive(table, "rows", where), tail=tail)
    for row in rows:
        row.islands = [Named([source if net == rail else net for net in item.strips], item.gates, item.w, item.l,
                             item.name, [devices[net] for net in item.gates]) if item.name == "pair"
                       else Named(item.strips, item.gates, item.w, item.l, item.name, [None] * len(item.gates))
                       for item in row.islands]
    return rows


def preamp_items(kit, stack, table, where):
    """The items that one row of the file stands for, with their names."""
    if not isinstance(table, dict):
        raise FloorplanError(f"{where} is not a table")
    name = text(table, "name", where)
    where = f"{where} ({name})"
    kinds = [key for key in ("tap", "loads", "pair", "kind") if key in table]
    if len(kinds) != 1:
        raise FloorplanError(f"{where}: give one of tap, loads, pair or kind, not {kinds or 'none'}")
    if kinds[0] == "tap":
        return [(TapBar(table["tap"], text(table, "net", where)), name)]
    if kinds[0] == "loads":
        return [(load_row(kit, stack, table, where), name)]
    if kinds[0] == "pair":
        return [(row, f"{name} {index}") for index, row in enumerate(input_rows(kit, table, where), 1)]
    islands = islands_of(kit, table, "islands", where)
    if not islands:
        raise FloorplanError(f"{where}: a device row needs islands")
    return [(DeviceRow(table["kind"], islands), name)]


def pairs_of(entry, key, where):
    value = entry.get(key, [])
    if not isinstance(value, list) or not all(isinstance(pair, list) and len(pair) == 2
                                              and all(isinstance(item, str) for item in pair) for pair in value):
        raise FloorplanError(f"{where}: {key} must be a list of name pairs")
    return value


# latch

def shift(spans, index, joins):
    """Wells or rings after an item goes in at index. With joins, an item at a span's bottom
    joins the span, as a p row joins the n-well above it."""
    moved = []
    for first, last in spans:
        below = index < first or (index == first and not joins)
        moved.append((first + below, last + (index <= last)))
    return moved


def change_latch(kit, stack, labels, table, where):
    if not isinstance(table, dict):
        raise FloorplanError(f"{where} is not a table")
    latch_rows = {label[len("latch "):]: index for index, label in enumerate(labels) if label.startswith("latch ")}

    def row_index(key):
        name = text(table, key, where)
        if name not in latch_rows or not isinstance(stack.items[latch_rows[name]], DeviceRow):
            rows = ", ".join(label for label, index in latch_rows.items() if isinstance(stack.items[index], DeviceRow))
            raise FloorplanError(f"{where}: {key} {name!r} is no latch row ({rows})")
        return latch_rows[name]

    if "row" in table:
        index = row_index("row")
        row = stack.items[index]
        left, middle, right = (islands_of(kit, table, key, f"{where} ({table['row']})")
                               for key in ("left", "middle", "right"))
        half = len(row.islands) // 2
        row.islands = left + row.islands[:half] + middle + row.islands[half:] + right
        return

    name = text(table, "name", where)
    where = f"{where} ({name})"
    places = [key for key in ("above", "below") if key in table]
    if len(places) != 1:
        raise FloorplanError(f"{where}: a new latch row needs one of above or below")
    index = row_index(places[0]) + (places[0] == "above")
    kind = table.get("kind")
    islands = islands_of(kit, table, "islands", where)
    if kind not in ("n", "p") or not islands:
        raise FloorplanError(f"{where}: a new latch row needs kind n or p and islands")
    if f"latch {name}" in labels:
        raise FloorplanError(f"{where}: the latch has a row of that name")
    stack.items.insert(index, DeviceRow(kind, islands))
    labels.insert(index, f"latch {name}")
    stack.wells = shift(stack.wells, index, joins=kind == "p")
    stack.rings = shift(stack.rings, index, joins=False)


# building and measuring

def built(kit, sizes):
    """The comparator as the cell draws it, kept as a stack."""
    stack = Stack(kit, "comparator", PORTS)
    schematic = Subckt("comparator", PORTS, kit.netlist)
    add_preamp(stack, schematic, kit, nets=PREAMP_NETS, prefix="pre_", **sizes["preamp"])
    latch_cell.add_latch(stack, schematic, kit, nets=LATCH_NETS, prefix="latch_", **sizes["latch"])
    return stack


def arrangement_stack(kit, entry, latch_sizes, where):
    """The stack of one arrangement, a name for each of its items and the latch's schematic."""
    stack = Stack(kit, "comparator", PORTS)
    labels = []
    for pair in pairs_of(entry, "mirror", where):
        stack.mirror(tuple(pair))
    rows = entry.get("row")
    if not isinstance(rows, list) or not rows:
        raise FloorplanError(f"{where}: no [[arrangement.row]] tables")
    for number, table in enumerate(rows, 1):
        try:
            items = preamp_items(kit, stack, table, f"{where}: row {number}")
        except FloorplanError:
            raise
        except ValueError as error:
            raise FloorplanError(f"{where}: row {number}: {error}") from None
        for item, label in items:
            if label in labels:
                raise FloorplanError(f"{where}: two rows are named {label}")
            stack.add(item)
            labels.append(label)
    for key, join in (("rings", stack.ring), ("wells", stack.well)):
        for first, last in pairs_of(entry, key, where):
            missing = [name for name in (first, last) if name not in labels]
            if missing:
                raise FloorplanError(f"{where}: {key} names no row {missing[0]}")
            join(labels.index(first), labels.index(last))

    nets = dict(LATCH_NETS)
    extra = entry.get("latch_nets", {})
    if not isinstance(extra, dict) or not all(isinstance(value, str) for value in extra.values()):
        raise FloorplanError(f"{where}: latch_nets must map latch ports to nets")
    unknown = [port for port in extra if port not in latch_cell.PORTS]
    if unknown:
        raise FloorplanError(f"{where}: latch_nets names {unknown[0]}, which is no latch port")
    nets.update(extra)
    start = len(stack.items)
    latch = Subckt("latch", latch_cell.PORTS, kit.netlist)
    latch_cell.add_latch(stack, latch, kit, nets=nets, prefix="latch_", **latch_sizes)
    if len(stack.items) - start != len(LATCH_ROWS):
        raise FloorplanError(f"{where}: the latch drew {len(stack.items) - start} items, "
                             f"not the {len(LATCH_ROWS)} rows named here")
    labels += [f"latch {name}" for name in LATCH_ROWS]
    changes = entry.get("latch", [])
    if not isinstance(changes, list):
        raise FloorplanError(f"{where}: latch must be [[arrangement.latch]] tables")
    for number, table in enumerate(changes, 1):
        try:
            change_latch(kit, stack, labels, table, f"{where}: latch entry {number}")
        except FloorplanError:
            raise
        except ValueError as error:
            raise FloorplanError(f"{where}: latch entry {number}: {error}") from None
    return stack, labels, latch


def check_rows(stack, labels, limit_column, where):
    """Every row within the column, every p row in an n-well with a tap, and every net on two
    devices or more, save the middle of a series stack."""
    rules = stack.rules
    for item, label in zip(stack.items, labels):
        if item.width(rules) > limit_column:
            raise FloorplanError(f"{where}: row {label} is {um(item.width(rules)):.2f} um wide, over the "
                                 f"column's {um(limit_column):.2f} um")

    for index, (item, label) in enumerate(zip(stack.items, labels)):
        if isinstance(item, DeviceRow) and item.kind == "p" and not any(
                first <= index <= last and any(isinstance(other, TapBar) and other.kind == "n"
                                               for other in stack.items[first:last + 1])
                for first, last in stack.wells):
            raise FloorplanError(f"{where}: p row {label} lies in no n-well with an n tap bar")

    owners, loose, row_of = {}, set(), {}
    for row, (item, label) in enumerate(zip(stack.items, labels)):
        if isinstance(item, TapBar):
            parts = [[(item.net, False)]]
        elif isinstance(item, ResistorRow):
            parts = [[(strip.top, False), (strip.bottom, False)] for strip in item.strips]
        else:
            parts = [[(net, 0 < index < len(island.strips) - 1) for index, net in enumerate(island.strips)]
                     + [(net, False) for net in island.gates] for island in item.islands]
        for number, part in enumerate(parts):
            for net, inner in part:
                owners.setdefault(net, set()).add((row, number))
                row_of.setdefault(net, label)
                if not inner:
                    loose.add(net)
    for net, held in owners.items():
        if len(held) == 1 and net in loose and net not in stack.ports:
            raise FloorplanError(f"{where}: net {net} in row {row_of[net]} reaches no other device")


# devices

def size(value, scale, where):
    """A width or length in um from a card, where the kit's netlists write um with the suffix scale."""
    digits = value
    if scale:
        digits = value[:-len(scale)] if value.lower().endswith(scale) else ""
    try:
        number = float(digits)
    except ValueError:
        number = math.nan
    if not math.isfinite(number) or number <= 0:
        unit = f"um with the suffix {scale}" if scale else "um"
        raise FloorplanError(f"{where}: {value!r} is no size in {unit}")
    return round(number, 4)


def cards(kit, lines, where):
    """The transistors of a subcircuit's cards, by instance name without the X."""
    style = dict(STYLE, **kit.netlist)
    kinds = {kit.devices["nmos"]: "n", kit.devices["pmos"]: "p"}
    devices = {}
    for line in lines:
        words = line.split()
        terminals = [word for word in words[1:] if "=" not in word]
        values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        card = f"{where}: {words[0]}"
        if words[0][0].lower() != "x" or len(terminals) != 5 or terminals[4] not in kinds:
            raise FloorplanError(f"{card} is no call of the {kit.name} transistors {', '.join(kinds)}")
        unknown = [key for key in values if key not in ("w", "l", style["fingers"])]
        if unknown or "w" not in values or "l" not in values:
            raise FloorplanError(f"{card} must give w, l and {style['fingers']} alone, not {', '.join(values)}")
        fingers = values.get(style["fingers"], "1")
        if not fingers.isdigit() or int(fingers) < 1:
            raise FloorplanError(f"{card}: {style['fingers']}={fingers} is no whole number of fingers")
        name = words[0][1:]
        if name in devices:
            raise FloorplanError(f"{card} appears twice")
        drain, gate, source, body, model = terminals
        devices[name] = Device(kinds[model], gate, tuple(sorted((drain, source))), body,
                               size(values["w"], style["scale"], card), size(values["l"], style["scale"], card),
                               int(fingers))
    return devices


def read_netlist(kit, path, name="comparator"):
    """The transistors of one subcircuit of a SPICE file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FloorplanError(f"{path}: {error.strerror}") from None
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    body = None
    for line in lines:
        words = line.lower().split()
        if body is None:
            if words[0] == ".subckt" and len(words) > 1 and words[1] == name.lower():
                body = []
        elif words[0] == ".ends":
            return cards(kit, body, f"{path}: subckt {name}")
        elif words[0].startswith("."):
            raise FloorplanError(f"{path}: subckt {name} holds a {words[0]} line, which is not read here")
        else:
            body.append(line)
    raise FloorplanError(f"{path}: no subckt {name}" if body is None else f"{path}: subckt {name} has no .ends")


def body_net(stack, index, label, where):
    """The substrate's net under an n row, the net of the n tap of its well under a p row."""
    item = stack.items[index]
    if item.kind == "n":
        taps = [other for other in stack.items if isinstance(other, TapBar) and other.kind == "p"]
    else:
        taps = [other for first, last in stack.wells if first <= index <= last
                for other in stack.items[first:last + 1] if isinstance(other, TapBar) and other.kind == "n"]
    nets = sorted({tap.net for tap in taps})
    if len(nets) != 1:
        raise FloorplanError(f"{where}: row {label} has its body on {len(nets)} nets ({', '.join(nets)}), not one")
    return nets[0]


def drawn_devices(kit, stack, labels, latch, where):
    """The transistors of the rows: the latch's own from its schematic, every other from the
    fingers of the file's islands, where fingers of one name make one device."""
    devices = cards(kit, latch.lines, f"{where}: latch")
    fingers = {}
    for index, (item, label) in enumerate(zip(stack.items, labels)):
        if isinstance(item, ResistorRow):
            raise FloorplanError(f"{where}: row {label} holds resistors, and only transistors are compared "
                                 f"with a netlist")
        if not isinstance(item, DeviceRow):
            continue
        body = body_net(stack, index, label, where)
        for island in item.islands:
            if not isinstance(island, Named):
                continue
            for finger, (gate, name) in enumerate(zip(island.gates, island.devices)):
                # the pair rows' dummies have no name, as the study's netlists hold none
                if name is None:
                    continue
                ends = tuple(sorted(island.strips[finger:finger + 2]))
                fingers.setdefault(name, []).append(((item.kind, gate, ends, body, island.w, island.l), label))
    for name, group in fingers.items():
        first, label = group[0]
        for other, other_label in group[1:]:
            if other != first:
                raise FloorplanError(f"{where}: the fingers of {name} in rows {label} and {other_label} "
                                     f"differ in nets or size")
        if name in devices:
            raise FloorplanError(f"{where}: {name} is a device of the latch as well")
        kind, gate, ends, body, w, l = first
        devices[name] = Device(kind, gate, ends, body, round(w * len(group), 4), round(l, 4), len(group))
    return devices


def as_text(key, value):
    if key == "ends":
        return " and ".join(value)
    if key in ("w", "l"):
        return f"{value:g} um"
    return str(value)


def differences(drawn, wanted):
    """What tells the drawn devices from a netlist's, one phrase a device."""
    found = [f"{name} is in the netlist but not in the rows" for name in wanted if name not in drawn]
    found += [f"{name} is in the rows but not in the netlist" for name in drawn if name not in wanted]
    for name in (name for name in wanted if name in drawn):
        parts = [f"{'drain and source' if key == 'ends' else key} {as_text(key, ours)} in the rows, "
                 f"{as_text(key, theirs)} in the netlist"
                 for key, ours, theirs in zip(Device._fields, drawn[name], wanted[name]) if ours != theirs]
        if parts:
            found.append(f"{name} has {', '.join(parts)}")
    return found


def check_devices(kit, stack, labels, latch, netlist, where):
    """The number of transistors, once the rows hold exactly those of the netlist's comparator."""
    wanted = read_netlist(kit, netlist)
    found = differences(drawn_devices(kit, stack, labels, latch, where), wanted)
    if found:
        more = f" (and {len(found) - 1} more)" if len(found) > 1 else ""
        raise FloorplanError(f"{where}: not the devices of {netlist}: {found[0]}{more}")
    return len(wanted)


def column_width(stack):
    return max(item.width(stack.rules) for item in stack.items)


def block(kit, parts, comparator):
    """Width and height of flash5 around a row of this comparator, placed as flash5 places it:
    comparator k centred over tap k, the mirror and clock buffer past the row."""
    ladder, bias, buffer = parts
    step = round(kit.grid * 1000)
    left, bottom, right, top = comparator.bbox()
    taps = [port for port in ladder.schematic.ports if port.startswith("tap")]
    middle = (left + right) // 2
    xs = [(centre(ladder.pins[tap][1])[0] - middle) // step * step for tap in taps]
    row_y = ladder.bbox()[3] + round(CHANNEL * 1000 / step) * step
    row_right = xs[-1] + right
    mirror_x = row_right + MIRROR_GAP - bias.bbox()[0]
    buffer_x = row_right + BUFFER_GAP - buffer.bbox()[0]
    reach = max(buffer_x + centre(buffer.columns[net])[0] + STRAP_REACH for net in ("vdd", "vss", "clkout"))

    # the clock buffer hangs from the vdd strap, inside the row's height
    lefts = [ladder.bbox()[0], xs[0] + left, mirror_x + bias.bbox()[0], buffer_x + buffer.bbox()[0]]
    rights = [ladder.bbox()[2], row_right, mirror_x + bias.bbox()[2], buffer_x + buffer.bbox()[2], reach]
    lows = [ladder.bbox()[1], row_y + bottom, row_y + bias.bbox()[1]]
    highs = [row_y + top + PIN_STRIP, row_y + bias.bbox()[3]]
    return max(rights) - min(lefts), max(highs) - min(lows)


def straps(kit, comparator):
    """Whether flash5's straps find their via4 places on this column, as a phrase."""
    try:
        strap_heights(kit, comparator, Drops(kit, comparator))
    except ValueError as error:
        return f"not placed, {str(error).removeprefix('flash5: ')}"
    except KeyError as error:
        # a net whose terminals all face one channel gets no fourth-metal column
        return f"not placed, the comparator has no {error.args[0]} column for the strap's via4"
    return "each finds its via4 places"


def verdict(area, limit):
    if area > limit:
        return f"over the area row's {limit:.0f} um2 by {area - limit:.0f} um2"
    return f"within the area row's {limit:.0f} um2, {limit - area:.0f} um2 to spare"


class Setting:
    """What the arrangements of one kit are measured against: the widest row of the comparator
    as built, the ladder, mirror and clock buffer of the block, and the area row."""

    def __init__(self, kitname, spec=SPEC, limits=None):
        self.kit = kits.load(kitname)
        if not limits and kitname not in LIMITS:
            raise FloorplanError(f"{kitname}: no limits file is known for this kit, give --limits")
        self.limit = read_area_limit(limits or LIMITS[kitname])
        self.sizes = sizes_of(spec, kitname)
        try:
            self.column = column_width(built(self.kit, self.sizes))
            self.parts = (draw_ladder(self.kit, **self.sizes["ladder"]), draw_mirror(self.kit, **self.sizes["mirror"]),
                          draw_clkbuf(self.kit, **self.sizes["clkbuf"]))
        except (TypeError, ValueError) as error:
            raise FloorplanError(f"{spec}: kits.{kitname}.sizes: {error}") from None
        ladder = self.parts[0]
        taps = [port for port in ladder.schematic.ports if port.startswith("tap")]
        self.pitch = centre(ladder.pins[taps[1]][1])[0] - centre(ladder.pins[taps[0]][1])[0]


def measure(setting, entry):
    """One arrangement's rows and channels, its column and the block's area."""
    kit = setting.kit
    where = f"{kit.name} {entry['candidate']} ({entry['name']})"
    try:
        stack, labels, latch = arrangement_stack(kit, entry, setting.sizes["latch"], where)
        netlist = entry.get("netlist")
        devices = check_devices(kit, stack, labels, latch, netlist, where) if netlist else None
        check_rows(stack, labels, setting.column, where)
        cell = stack.draw()
        width, height = block(kit, setting.parts, cell)
    except FloorplanError:
        raise
    except ValueError as error:
        raise FloorplanError(f"{where}: {error}") from None
    rows = []
    for index, (label, placed) in enumerate(zip(labels, stack.placed)):
        above = stack.placed[index + 1].bottom - placed.top if index + 1 < len(stack.placed) else None
        rows.append((label, placed.top - placed.bottom, above))
    left, bottom, right, top = cell.bbox()
    column = (right - left, top - bottom)
    area = width * height / 1e6
    return {"where": where, "chosen": entry.get("chosen", False), "netlist": netlist, "devices": devices,
            "rows": rows, "column": column, "widest": column_width(stack),
            "column_limit": setting.column, "pitch": setting.pitch, "block": (width, height),
            "extra": height - column[1], "area": area, "limit": setting.limit,
            "verdict": verdict(area, setting.limit), "straps": straps(kit, cell)}


def report(result):
    title = result["where"] + (", chosen" if result["chosen"] else "")
    lines = [title, f"  {'row':<24}{'height':>8}{'channel':>9}"]
    for label, height, channel in result["rows"]:
        shown = f"{um(channel):9.2f}" if channel is not None else f"{'-':>9}"
        lines.append(f"  {label:<24}{um(height):8.2f}{shown}")
    width, height = result["column"]
    block_width, block_height = result["block"]
    fit = "within" if width <= result["pitch"] else "over"
    allowed = result["limit"] / um(block_width) - um(result["extra"])
    lines += [
        f"  column {um(width):.2f} um x {um(height):.2f} um, {fit} the {um(result['pitch']):.2f} um tap pitch",
        f"  widest row {um(result['widest']):.2f} um, of the {um(result['column_limit']):.2f} um "
        f"that the column allows",
        f"  block {um(block_width):.2f} um x {um(block_height):.2f} um, the column and "
        f"{um(result['extra']):.2f} um of ladder, channel and pin strip",
        f"  area {result['area']:.0f} um2, {result['verdict']}",
        f"  the area row allows a column {allowed:.2f} um tall",
        f"  straps: {result['straps']}",
    ]
    if result["netlist"]:
        lines.append(f"  devices: the {result['devices']} transistors of the comparator in {result['netlist']}")
    return "\n".join(lines)


def study(kitname, candidate=None, floorplan=FLOORPLAN, spec=SPEC, limits=None):
    """The figures of every arrangement, and the one-line errors of those that failed."""
    setting = Setting(kitname, spec, limits)
    results, errors = [], []
    for entry in read_floorplan(floorplan, kitname, candidate):
        try:
            results.append(measure(setting, entry))
        except FloorplanError as error:
            errors.append(" ".join(str(error).split()))
    return results, errors


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eucrest.study.floorplan")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--candidate", help="only this candidate's arrangements")
    parser.add_argument("--floorplan", default=FLOORPLAN, help=f"candidates' rows (default {FLOORPLAN})")
    parser.add_argument("--spec", default=SPEC, help=f"sizes of the cells as built (default {SPEC})")
    parser.add_argument("--limits", help="limits file with the area row (default the kit's own)")
    args = parser.parse_args(argv)
    try:
        results, errors = study(args.kit, args.candidate, args.floorplan, args.spec, args.limits)
    except ValueError as error:
        print(f"floorplan: error: {' '.join(str(error).split())}", file=sys.stderr)
        return 2
    print("\n\n".join(report(result) for result in results))
    for error in errors:
        print(f"floorplan: error: {error}", file=sys.stderr)
    return 2 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
