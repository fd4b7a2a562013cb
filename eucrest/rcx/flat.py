"""Reader of a flat extracted netlist whose pieces are named NET__PIECE, as signoff and the reduction write them."""

from dataclasses import dataclass, field
from pathlib import Path

from .magic import MagicError, _lines, spice_number


@dataclass
class Flat:
    cell: str
    ports: list
    devices: list = field(default_factory=list)     # (name, [nodes], model)
    resistors: list = field(default_factory=list)   # (node, node, ohm)
    capacitors: list = field(default_factory=list)  # (node, node, F)


def net_of(node):
    return node.split("__", 1)[0]


def read(path, cell):
    path = Path(path)
    if not path.is_file():
        raise MagicError(f"{path}: missing")
    flat = Flat(cell=cell, ports=[])
    inside = ended = False
    for number, line in _lines(path):
        words = line.split()
        where = f"{path}:{number}"
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if words[1] != cell:
                raise MagicError(f"{where}: subcircuit {words[1]}, expected {cell}")
            flat.ports = words[2:]
            inside = True
        elif head == ".ends":
            ended = inside
        elif not inside:
            raise MagicError(f"{where}: line outside the subcircuit: {line.strip()}")
        elif head.startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 3:
                raise MagicError(f"{where}: garbled device line: {line.strip()}")
            flat.devices.append((words[0], plain[:-1], plain[-1]))
        elif head.startswith("r") or head.startswith("c"):
            if len(words) < 4:
                raise MagicError(f"{where}: garbled line: {line.strip()}")
            element = (words[1], words[2], spice_number(words[3], where))
            (flat.resistors if head.startswith("r") else flat.capacitors).append(element)
        else:
            raise MagicError(f"{where}: unknown line: {line.strip()}")
    if not ended:
        raise MagicError(f"{path}: no .subckt {cell} ... .ends, the file is cut short or holds another cell")
    return flat
