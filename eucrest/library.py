"""The configuration's cells, the converter specification, and writing cells out."""
from importlib import import_module
import re
from pathlib import Path

import yaml

from eucrest import kit as kits


class SpecError(ValueError):
    pass


def _builder(module, function):
    def build(kit, **params):
        return getattr(import_module(module), function)(kit, **params)
    build.__name__ = function
    return build


CELLS = {
    "tapstrip": _builder("eucrest.primitives.strips", "tapstrip"),
    "wellstrip": _builder("eucrest.primitives.strips", "wellstrip"),
    "guardring": _builder("eucrest.primitives.guardring", "guardring"),
    "diffpair": _builder("eucrest.primitives.diffpair", "diffpair"),
    "preamp": _builder("eucrest.cells.preamp", "preamp"),
    "latch": _builder("eucrest.cells.latch", "latch"),
    "comparator": _builder("eucrest.cells.comparator", "comparator"),
    "mirror": _builder("eucrest.primitives.mirror", "mirror"),
    "ladder": _builder("eucrest.primitives.resistor", "ladder"),
    "clkbuf": _builder("eucrest.cells.clkbuf", "clkbuf"),
    "flash5": _builder("eucrest.cells.flash", "flash5"),
}


# cells drawn from the sizes of other cells
USES = {"comparator": ("preamp", "latch"), "flash5": ("ladder", "mirror", "preamp", "latch", "clkbuf")}

# cells drawn for some kits only, with the reason for the others
ONLY = {"flash5": (("sky130A",), "the ihp-sg13g2 comparator is 16.1 um wide, over the ladder's 12 um tap pitch")}


def cells_for(kitname):
    """The cells that a whole build draws for a kit."""
    return [name for name in CELLS if kitname in ONLY.get(name, ((kitname,), ""))[0]]

PRIMITIVES = {
    "mos": _builder("eucrest.primitives.mos", "mos"),
    "diffpair": _builder("eucrest.primitives.diffpair", "diffpair"),
    "resistor": _builder("eucrest.primitives.resistor", "resistor"),
    "guardring": _builder("eucrest.primitives.guardring", "guardring"),
    "tapstrip": _builder("eucrest.primitives.strips", "tapstrip"),
    "wellstrip": _builder("eucrest.primitives.strips", "wellstrip"),
    "mirror": _builder("eucrest.primitives.mirror", "mirror"),
    "ladder": _builder("eucrest.primitives.resistor", "ladder"),
}


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def load_spec(path, kitname):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: no such specification file")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise SpecError(f"{path}: not valid YAML ({error})") from None
    if not isinstance(data, dict):
        raise SpecError(f"{path}: the specification is not a mapping")

    resolution = data.get("resolution")
    if not isinstance(resolution, int) or isinstance(resolution, bool):
        raise SpecError(f"{path}: resolution is missing or not a whole number")

    if not isinstance(data.get("kits"), dict):
        raise SpecError(f"{path}: kits is missing or not a mapping")
    entry = data["kits"].get(kitname)
    if not isinstance(entry, dict):
        raise SpecError(f"{path}: kits.{kitname} is missing or not a mapping")
    for key in ("vdd", "refn", "refp"):
        if not _is_number(entry.get(key)):
            raise SpecError(f"{path}: kits.{kitname}.{key} is missing or not a number")

    sizes = entry.get("sizes", {})
    if not isinstance(sizes, dict):
        raise SpecError(f"{path}: kits.{kitname}.sizes is not a mapping")
    for cell, params in sizes.items():
        if params is not None and not isinstance(params, dict):
            raise SpecError(f"{path}: kits.{kitname}.sizes.{cell} is not a mapping")
    return data


NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")

# the views of a cell under the output folder
VIEWS = {"gds": ".gds", "spice": ".spice", "cdl": ".cdl"}


def _write(cells, out_dir, fresh=False):
    out_dir = Path(out_dir)
    for cell in cells:
        if not NAME.fullmatch(cell.name):
            raise ValueError(f"cell name {cell.name!r} must be a letter followed by letters, digits or _")
    for view in VIEWS:
        (out_dir / view).mkdir(parents=True, exist_ok=True)
    if fresh:
        # a whole build leaves no cell of an earlier one behind for sign-off to read
        for view, suffix in VIEWS.items():
            for old in (out_dir / view).glob(f"*{suffix}"):
                old.unlink()
    written = []
    for cell in cells:
        gds, spice, cdl = (out_dir / view / f"{cell.name}{suffix}" for view, suffix in VIEWS.items())
        cell.write(gds)
        cell.schematic.write(spice)
        cell.schematic.write(cdl, cdl=True)
        written += [gds, spice, cdl]
    return written


def build(kitname, spec_path, out_dir, cells=None):
    kit = kits.load(kitname)
    spec = load_spec(spec_path, kitname)
    sizes = spec["kits"][kitname].get("sizes") or {}

    names = cells_for(kitname) if not cells else list(cells)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        raise SpecError(f"unknown cell {', '.join(unknown)}: the cells are {', '.join(CELLS)}")
    for name in names:
        if name not in cells_for(kitname):
            raise SpecError(f"{name} is not drawn for {kitname}: {ONLY[name][1]}")

    # Draw everything before writing anything, so a failing cell leaves no partial build.
    drawn = []
    for name in names:
        params = dict(sizes.get(name) or {})
        for part in USES.get(name, ()):
            params[part] = sizes.get(part) or {}
        try:
            cell = CELLS[name](kit, **params)
        except TypeError as error:
            # a size the cell does not take, or a value of the wrong type
            raise SpecError(f"{spec_path}: kits.{kitname}.sizes.{name}: {error}") from None
        if cell.schematic is None:
            raise ValueError(f"{name}: the cell has no schematic")
        drawn.append(cell)
    return _write(drawn, out_dir, fresh=not cells)


def value(text):
    for kind in (int, float):
        try:
            return kind(text)
        except ValueError:
            pass
    return text


def prim(name, kitname, params, out_dir):
    if name not in PRIMITIVES:
        raise ValueError(f"unknown primitive {name!r}: accepted primitives are {', '.join(PRIMITIVES)}")
    kit = kits.load(kitname)
    parsed = {key: value(item) if isinstance(item, str) else item for key, item in params.items()}
    cell = PRIMITIVES[name](kit, **parsed)
    if cell.schematic is None:
        raise ValueError(f"{name}: the primitive has no schematic")
    return _write([cell], out_dir)
