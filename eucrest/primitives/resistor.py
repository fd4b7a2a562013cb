"""Unit strip of the kit's high-resistance poly, and series loads made of such strips."""
from eucrest.netlist import Subckt
from eucrest.stack import ResistorRow, Stack, Strip, TapBar


def series(start, end, strips, l, prefix):
    """Strips joined head to head from net start to net end, alternating in direction."""
    nodes = [start] + [f"{prefix}{index}" for index in range(1, strips)] + [end]
    row = []
    for index in range(strips):
        a, b = nodes[index], nodes[index + 1]
        row.append(Strip(a, b, l) if index % 2 == 0 else Strip(b, a, l))
    return row


def check_length(kit, l, name="resistor"):
    if isinstance(l, bool) or not isinstance(l, (int, float)) or l <= 0:
        raise ValueError(f"{name}: l must be a positive length in um, not {l!r}")
    if kit.has("rpm"):
        # Magic counts the licon surround at each end as terminal, and the rest must still be
        # as long as the strip is wide
        shortest = kit.rule("resistor_width") + 2 * kit.rule("resistor_head_over")
        if l < shortest - 1e-9:
            raise ValueError(f"{name}: l {l} um is below {shortest:.2f} um, the width "
                             f"({kit.rule_name('resistor_width')}) plus the head surround at each end "
                             f"({kit.rule_name('resistor_head_over')})")


def resistor(kit, l=5.0, name="resistor"):
    """One strip between ports a (upper head) and b (lower head); body on the substrate (vss)."""
    check_length(kit, l)
    ports = ["a", "b", "vss"]
    stack = Stack(kit, name, ports)
    stack.add(TapBar("p", "vss"))
    stack.add(ResistorRow([Strip("a", "b", l)], kit))
    stack.add(TapBar("p", "vss"))
    cell = stack.draw()
    cell.schematic = Subckt(name, ports, kit.netlist)
    width = kit.rule("resistor_width")
    cell.schematic.resistor("R1", kit.devices["resistor"], "a", "b", "vss", w=width, l=l)
    return cell


def _whole(value, least, what, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != int(value) or value < least:
        raise ValueError(f"{name}: {what} must be a whole number of at least {least}, not {value!r}")
    return int(value)


def ladder(kit, segments=32, strips=12, l=0.55, dummies=2, tap_pitch=12.0, name="ladder"):
    """A reference ladder in one row: segment k (from refn) is `strips` strips in parallel between
    tap k-1 and tap k, with refn below segment 1 and refp above the last. Segments run up and down
    in turn, so odd taps lie on the channel above the row and refn, refp and even taps below it.
    Dummy strips at both ends are tied to vss, and the taps repeat every tap_pitch um."""
    segments = _whole(segments, 2, "segments", name)
    strips = _whole(strips, 1, "strips", name)
    dummies = _whole(dummies, 1, "dummies", name)
    check_length(kit, l, name)
    if isinstance(tap_pitch, bool) or not isinstance(tap_pitch, (int, float)) or tap_pitch <= 0:
        raise ValueError(f"{name}: tap_pitch must be a positive length in um, not {tap_pitch!r}")
    pitch = round(tap_pitch * 1000 / strips)
    if pitch * strips != round(tap_pitch * 1000):
        raise ValueError(f"{name}: tap_pitch {tap_pitch} um is no whole number of nm over {strips} strips")

    nodes = ["refn"] + [f"tap{index}" for index in range(1, segments)] + ["refp"]
    row = [Strip("vss", "vss", l) for _ in range(dummies)]
    for index in range(segments):
        low, high = nodes[index], nodes[index + 1]
        row += [Strip(high, low, l) if index % 2 == 0 else Strip(low, high, l) for _ in range(strips)]
    row += [Strip("vss", "vss", l) for _ in range(dummies)]

    ports = ["refp", "refn"] + nodes[1:-1] + ["vss"]
    stack = Stack(kit, name, ports)
    stack.add(TapBar("p", "vss"))
    try:
        stack.add(ResistorRow(row, kit, pitch=pitch))
        stack.items[-1].dims(stack.rules)
    except ValueError as error:
        raise ValueError(f"{name}: {strips} strips in {tap_pitch} um: {error}") from None
    stack.add(TapBar("p", "vss"))
    cell = stack.draw()

    cell.schematic = Subckt(name, ports, kit.netlist)
    width = kit.rule("resistor_width")
    device = kit.devices["resistor"]
    for index, strip in enumerate(row):
        cell.schematic.resistor(f"R{index + 1}", device, strip.top, strip.bottom, "vss", w=width, l=l)
    return cell
