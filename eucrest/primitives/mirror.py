"""Current mirror: a diode reference and its outputs finger by finger on one centroid."""
from math import gcd

from eucrest.netlist import Subckt
from eucrest.primitives.mos import check_size, model
from eucrest.stack import DeviceRow, Island, Stack, TapBar

FILLER = None


def parse_ratios(ratios, name="mirror"):
    if isinstance(ratios, str):
        ratios = [item for item in ratios.replace(" ", "").split(",") if item]
        parsed = []
        for item in ratios:
            try:
                parsed.append(float(item))
            except ValueError:
                raise ValueError(f"{name}: ratio {item!r} is not a number") from None
        ratios = parsed
    if isinstance(ratios, (int, float)) and not isinstance(ratios, bool):
        ratios = [ratios]
    if not isinstance(ratios, (list, tuple)) or not ratios:
        raise ValueError(f"{name}: ratios must be a list of at least one output ratio, not {ratios!r}")
    checked = []
    for ratio in ratios:
        if isinstance(ratio, bool) or not isinstance(ratio, (int, float)) or ratio != int(ratio) or ratio < 1:
            raise ValueError(f"{name}: every ratio must be a whole number of at least 1, not {ratio!r}")
        checked.append(int(ratio))
    return checked


def _triples(count, used):
    """Triples of distinct unused magnitudes (a, b, a + b), smallest sums first."""
    taken = set(used)
    triples = []
    total = 3
    while len(triples) < count:
        for a in range(1, (total + 1) // 2):
            b = total - a
            if not {a, b, total} & taken:
                triples.append((a, b, total))
                taken.update((a, b, total))
                break
        else:
            total += 1
    return triples


def arrange(counts, name="mirror"):
    """One row of fingers, a device index (or FILLER) at each position, such that the positions
    of every device sum to zero about the row's middle. counts are the fingers of each device
    in the row."""
    odd = sorted((device for device, count in enumerate(counts) if count % 2), key=lambda d: counts[d])
    single = [device for device in odd if counts[device] == 1]
    if len(single) > 1:
        raise ValueError(f"{name}: no common centroid in one row for fingers {', '.join(map(str, counts))}: "
                         f"only one device may have a single finger")
    remaining = list(counts)
    place = {}
    centre = bool(odd)
    if centre:
        # odd counts need a middle finger, so the row has odd length; two odd devices share
        # a triple, one taking a, b and -(a + b) and the other the negatives
        if single or len(odd) % 2:
            place[0] = odd[0]
            remaining[odd[0]] -= 1
            paired = odd[1:]
        else:
            place[0] = FILLER
            paired = odd
        if len(paired) % 2:
            # a lone odd device takes a triple and dummies take its negatives
            paired = paired + [FILLER]
        for (first, second), (a, b, c) in zip(zip(paired[0::2], paired[1::2]),
                                              _triples(len(paired) // 2, {0})):
            for position in (a, b, -c):
                place[position] = first
                place[-position] = second
            remaining[first] -= 3
            if second is not FILLER:
                remaining[second] -= 3
    # the rest in symmetric pairs, the device furthest behind its share first
    magnitude = 1
    shares = {device: count for device, count in enumerate(remaining) if count}
    while any(remaining):
        while magnitude in place or -magnitude in place:
            magnitude += 1
        device = max((device for device in shares if remaining[device]),
                     key=lambda device: (remaining[device] / shares[device], -device))
        place[magnitude] = place[-magnitude] = device
        remaining[device] -= 2
    # gaps left by the triples are filled with dummies
    span = max(abs(position) for position in place)
    for position in range(1, span + 1):
        for signed in (position, -position):
            place.setdefault(signed, FILLER)
    if not centre:
        # an even row: positions +-1, +-2 ... stand for +-1/2, +-3/2 ...
        return [place[position] for position in range(-span, 0)] + \
               [place[position] for position in range(1, span + 1)]
    return [place[position] for position in range(-span, span + 1)]


def mirror(kit, ratios=(1, 1), w=2.0, l=1.0, fingers=2, kind="n", dummies=1, rows=None, name="mirror"):
    """A diode reference of `fingers` fingers (ports bias, the drain and common gate) and one
    output of ratio x fingers for each ratio (ports out1, out2 ...), sources on the rail (vss
    for n, vdd for p)."""
    if kind not in ("n", "p"):
        raise ValueError(f"{name}: kind must be n or p, not {kind!r}")
    ratios = parse_ratios(ratios, name)
    check_size(kit, w, l, fingers, name)
    if isinstance(dummies, bool) or not isinstance(dummies, (int, float)) or dummies != int(dummies) or dummies < 1:
        raise ValueError(f"{name}: dummies must be a whole number of at least 1, not {dummies!r}")
    fingers, dummies = int(fingers), int(dummies)
    counts = [fingers] + [ratio * fingers for ratio in ratios]
    common = 0
    for count in counts:
        common = gcd(common, count)
    if rows is None:
        # two rows where every device splits evenly and still finds a centroid, else one
        rows = 1
        if common % 2 == 0:
            try:
                arrange([count // 2 for count in counts], name)
                rows = 2
            except ValueError:
                pass
    if isinstance(rows, bool) or not isinstance(rows, (int, float)) or rows != int(rows) or rows < 1 or common % int(rows):
        raise ValueError(f"{name}: rows must be a whole number that divides every device's fingers "
                         f"({', '.join(map(str, counts))}), not {rows!r}")
    rows = int(rows)

    rail = "vss" if kind == "n" else "vdd"
    drains = ["bias"] + [f"out{index + 1}" for index in range(len(ratios))]
    ports = drains + [rail]
    order = arrange([count // rows for count in counts], name)

    stack = Stack(kit, name, ports)
    tap = "p" if kind == "n" else "n"
    bottom = stack.add(TapBar(tap, rail))
    # Every finger is an island of its own, so each sees the same diffusion ends. Every row
    # holds the same share of each device, so uneven channels between rows move no centroid.
    for row in range(rows):
        # alternate rows run mirrored, which keeps every centroid and evens out a gradient along the row
        sequence = order if row % 2 == 0 else order[::-1]
        islands = [Island([rail, rail], [rail], w, l, "dummy") for _ in range(dummies)]
        for device in sequence:
            if device is FILLER:
                islands.append(Island([rail, rail], [rail], w, l, "filler"))
            else:
                islands.append(Island([rail, drains[device]], ["bias"], w, l, drains[device]))
        islands += [Island([rail, rail], [rail], w, l, "dummy") for _ in range(dummies)]
        stack.add(DeviceRow(kind, islands))
    top = stack.add(TapBar(tap, rail))
    stack.ring(bottom, top)
    if kind == "p":
        stack.well(bottom, top)
    cell = stack.draw()

    schematic = Subckt(name, ports, kit.netlist)
    device = model(kit, kind)
    for index, (drain, count) in enumerate(zip(drains, counts)):
        schematic.mos(f"M{index}", device, drain, "bias", rail, rail, w=w, l=l, fingers=count)
    spare = rows * (2 * dummies + order.count(FILLER))
    for index in range(spare):
        schematic.mos(f"MD{index + 1}", device, rail, rail, rail, rail, w=w, l=l, fingers=1)
    cell.schematic = schematic
    cell.arrangement = [order if row % 2 == 0 else order[::-1] for row in range(rows)]
    return cell
