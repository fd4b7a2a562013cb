"""Clock buffer: an even chain of tapered inverters from clk to clkout, which drives the latch clocks."""
from eucrest.netlist import Subckt
from eucrest.primitives.mos import check_size, model
from eucrest.stack import DeviceRow, Island, Stack, TapBar

PORTS = ["clk", "clkout", "vdd", "vss"]


def stage_nets(count):
    """Input and output net of each stage."""
    outputs = [f"stage{index}" for index in range(1, count)] + ["clkout"]
    return list(zip(["clk"] + outputs[:-1], outputs))


def share(fingers, rows):
    """Lay the stages in order over the rows, each row holding about the same number of
    fingers. A stage that crosses a row boundary is split. Returns a list of
    [(stage, fingers), ...] for each row."""
    total = sum(fingers)
    each = -(-total // rows)
    layout = [[] for _ in range(rows)]
    row, room = 0, each
    for stage, count in enumerate(fingers):
        while count:
            if room == 0:
                row, room = row + 1, each
            part = min(count, room)
            layout[row].append((stage, part))
            count -= part
            room -= part
    return layout


def check_fingers(fingers, rows, name):
    if not isinstance(fingers, (list, tuple)) or not fingers:
        raise ValueError(f"{name}: fingers must be a list of finger counts, one a stage")
    for count in fingers:
        if isinstance(count, bool) or not isinstance(count, (int, float)) or count < 1 or int(count) != count:
            raise ValueError(f"{name}: every stage needs a whole number of fingers of at least 1, not {count!r}")
    if len(fingers) % 2:
        raise ValueError(f"{name}: {len(fingers)} stages invert the clock; the buffer needs an even number")
    if isinstance(rows, bool) or not isinstance(rows, (int, float)) or rows < 1 or int(rows) != rows:
        raise ValueError(f"{name}: rows must be a whole number of at least 1, not {rows!r}")
    if rows > sum(fingers):
        raise ValueError(f"{name}: {int(rows)} rows for {int(sum(fingers))} fingers leaves a row empty")


def clkbuf(kit, name="clkbuf", fingers=(1, 4), n_w=1.0, p_w=2.0, l=None, rows=1):
    """fingers holds the finger count of each stage, first to last; n_w and p_w are the
    finger widths of the nfets and pfets in um. Each stage's nfet and pfet have the same
    number of fingers, so the n and p rows line up."""
    check_fingers(fingers, rows, name)
    fingers, rows = [int(count) for count in fingers], int(rows)
    l = kit.rule("gate_length_min") if l is None else l
    check_size(kit, n_w, l, 1, name)
    check_size(kit, p_w, l, 1, name)

    nets = stage_nets(len(fingers))
    layout = share(fingers, rows)

    def islands(kind, parts):
        width = n_w if kind == "n" else p_w
        rail = "vss" if kind == "n" else "vdd"
        row = []
        for stage, count in parts:
            gate, output = nets[stage]
            # rail first, then output and rail in turn
            strips = [rail if index % 2 == 0 else output for index in range(count + 1)]
            row.append(Island(strips, [gate] * count, width, l, f"{kind}{stage + 1}"))
        return row

    # Row pairs face each other across the tap bars (n, p, n-well tap, p, n, substrate tap, ...),
    # so every diffusion lies next to a tap of its own well, within the latch-up distance.
    stack = Stack(kit, name, PORTS)
    stack.add(TapBar("p", "vss"))
    wells = []
    for index, parts in enumerate(layout):
        if index % 2 == 0:
            stack.add(DeviceRow("n", islands("n", parts)))
            wells.append([stack.add(DeviceRow("p", islands("p", parts))), stack.add(TapBar("n", "vdd"))])
        else:
            wells[-1][1] = stack.add(DeviceRow("p", islands("p", parts)))
            stack.add(DeviceRow("n", islands("n", parts)))
            stack.add(TapBar("p", "vss"))
    for first, last in wells:
        stack.well(first, last)
    cell = stack.draw()

    schematic = Subckt(name, PORTS, kit.netlist)
    for stage, ((gate, output), count) in enumerate(zip(nets, fingers), start=1):
        schematic.mos(f"MN{stage}", model(kit, "n"), output, gate, "vss", "vss", w=n_w, l=l, fingers=count)
        schematic.mos(f"MP{stage}", model(kit, "p"), output, gate, "vdd", "vdd", w=p_w, l=l, fingers=count)
    cell.schematic = schematic
    return cell
