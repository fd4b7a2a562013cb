"""Comparator: the preamp, then the StrongARM and set-reset latch, in one column of rows."""
from eucrest.cells.latch import add_latch
from eucrest.cells.preamp import add_preamp
from eucrest.netlist import Subckt
from eucrest.stack import Stack

PORTS = ["vinp", "vinn", "clk", "out", "bias", "vdd", "vss"]


def comparator(kit, preamp=None, latch=None, name="comparator"):
    """preamp and latch hold the sizes of the two parts, as in the specification."""
    stack = Stack(kit, name, PORTS)
    schematic = Subckt(name, PORTS, kit.netlist)
    add_preamp(stack, schematic, kit, nets={"inp": "vinp", "inn": "vinn", "outp": "pre_p", "outn": "pre_n"},
               prefix="pre_", **(preamp or {}))
    add_latch(stack, schematic, kit, nets={"inp": "pre_p", "inn": "pre_n", "outb": "outb"},
              prefix="latch_", **(latch or {}))
    cell = stack.draw()
    cell.schematic = schematic
    return cell
