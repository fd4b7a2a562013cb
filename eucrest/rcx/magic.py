"""Readers of Magic's resistance extraction of one flat cell (CELL.ext, CELL.res.ext, CELL.spice)."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..checks import structure

PIECE = re.compile(r"^(.+)\.([tn]\d+)$")

# records of a .ext file that the reduction does not need
EXT_IGNORED = {"timestamp", "version", "tech", "style", "scale", "resistclasses", "parameters",
               "device", "fet", "attr", "use", "kill"}


class MagicError(ValueError):
    pass


def spice_number(text, where):
    try:
        return structure.spice_number(text)
    except ValueError:
        raise MagicError(f"{where}: not a number: {text!r}") from None


def net_of(name):
    """Net of a piece name such as a_533_14874.t2 or vss.n10; a bare name is the net itself."""
    match = PIECE.match(name)
    return match.group(1) if match else name


@dataclass
class Device:
    index: int
    name: str
    terminals: list
    model: str
    params: list


@dataclass
class Extraction:
    cell: str
    ports: list
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)     # (piece, piece, ohm)
    weights: dict = field(default_factory=dict)       # piece -> F, extresist's share of the net
    coordinates: dict = field(default_factory=dict)   # piece or net -> (x, y)
    substrate: str = ""
    ground: dict = field(default_factory=dict)        # net -> F to the substrate, first extraction
    coupling: dict = field(default_factory=dict)      # (net, net) sorted -> F, first extraction

    def nets(self):
        names = set(self.ground) | {self.substrate}
        for device in self.devices:
            names.update(net_of(piece) for piece in device.terminals)
        for a, b, _ in self.resistors:
            names.update((net_of(a), net_of(b)))
        for a, b in self.coupling:
            names.update((a, b))
        names.update(self.ports)
        return sorted(names)


def _lines(path):
    """Lines of a SPICE file with continuations joined, and their line numbers."""
    joined = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line))
    return joined


def _unquote(text):
    return text.strip('"')


def _ext_name(text):
    return _unquote(text).rstrip("#")


def read_ext(path, extraction):
    """First extraction: the substrate, each net's capacitance to it, and coupling between nets."""
    cscale = None
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        where = f"{path}:{number}"
        kind = words[0]
        try:
            if kind == "scale":
                cscale = float(words[2])
            elif kind in ("node", "substrate"):
                name = _ext_name(words[1])
                extraction.coordinates.setdefault(name, (float(words[4]), float(words[5])))
                if kind == "substrate":
                    extraction.substrate = name
                else:
                    extraction.ground[name] = extraction.ground.get(name, 0.0) + float(words[3])
            elif kind == "cap":
                pair = tuple(sorted((_ext_name(words[1]), _ext_name(words[2]))))
                extraction.coupling[pair] = extraction.coupling.get(pair, 0.0) + float(words[3])
            elif kind == "port":
                pass
            elif kind in ("merge", "equiv", "subcap"):
                raise MagicError(f"{where}: record {kind} is not read by the reduction (is the cell flat?)")
            elif kind not in EXT_IGNORED:
                raise MagicError(f"{where}: unknown record {kind}")
        except (IndexError, ValueError) as error:
            if isinstance(error, MagicError):
                raise
            raise MagicError(f"{where}: garbled {kind} record: {line.strip()}") from None
    if cscale is None:
        raise MagicError(f"{path}: no scale record")
    if not extraction.substrate:
        raise MagicError(f"{path}: no substrate record")

    # attofarads times the file's capacitance scale
    unit = 1e-18 * cscale
    extraction.ground = {name: value * unit for name, value in extraction.ground.items()}
    extraction.coupling = {pair: value * unit for pair, value in extraction.coupling.items()
                           if pair[0] != pair[1]}
    extraction.ground.pop(extraction.substrate, None)


def read_res_ext(path, extraction):
    """Coordinates of every piece of extresist's networks."""
    count = 0
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0] != "rnode":
            continue
        try:
            extraction.coordinates[_unquote(words[1])] = (float(words[4]), float(words[5]))
        except (IndexError, ValueError):
            raise MagicError(f"{path}:{number}: garbled rnode record: {line.strip()}") from None
        count += 1
    if count == 0:
        raise MagicError(f"{path}: no rnode record, so no net was given resistance")


def read_spice(path, extraction):
    """Devices, wiring resistors and extresist's capacitance of each piece, from ext2spice."""
    ended = False
    for number, line in _lines(path):
        words = line.split()
        where = f"{path}:{number}"
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if words[1] != extraction.cell:
                raise MagicError(f"{where}: subcircuit {words[1]}, expected {extraction.cell}")
            extraction.ports = words[2:]
        elif head == ".ends":
            ended = True
        elif head.startswith("x"):
            params = [word for word in words[1:] if "=" in word]
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 3:
                raise MagicError(f"{where}: garbled device line: {line.strip()}")
            extraction.devices.append(Device(len(extraction.devices), words[0], plain[:-1], plain[-1], params))
        elif head.startswith("r"):
            if len(words) != 4:
                raise MagicError(f"{where}: garbled resistor line: {line.strip()}")
            extraction.resistors.append((words[1], words[2], spice_number(words[3], where)))
        elif head.startswith("c"):
            if len(words) < 4:
                raise MagicError(f"{where}: garbled capacitor line: {line.strip()}")
            a, b, value = words[1], words[2], spice_number(words[3], where)
            if PIECE.match(a) and not PIECE.match(b):
                piece = a
            elif PIECE.match(b) and not PIECE.match(a):
                piece = b
            elif not PIECE.match(a) and not PIECE.match(b):
                # coupling between whole nets, taken from the first extraction instead
                continue
            else:
                raise MagicError(f"{where}: capacitor between two pieces: {line.strip()}")
            extraction.weights[piece] = extraction.weights.get(piece, 0.0) + value
        else:
            raise MagicError(f"{where}: unknown line: {line.strip()}")
    if not extraction.ports:
        raise MagicError(f"{path}: no .subckt line for {extraction.cell}")
    if not ended:
        raise MagicError(f"{path}: no .ends line, the file is cut short")
    if not extraction.devices:
        raise MagicError(f"{path}: no device")


def read(folder, cell):
    """Magic's three files of one cell, from the folder that rc.tcl ran in."""
    folder = Path(folder)
    extraction = Extraction(cell=cell, ports=[])
    for suffix in (".ext", ".res.ext", ".spice"):
        if not (folder / f"{cell}{suffix}").is_file():
            raise MagicError(f"{folder / (cell + suffix)}: missing; run the extraction (make rc)")
    read_ext(folder / f"{cell}.ext", extraction)
    read_res_ext(folder / f"{cell}.res.ext", extraction)
    read_spice(folder / f"{cell}.spice", extraction)
    return extraction
