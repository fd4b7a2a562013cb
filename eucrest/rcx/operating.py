"""Terminal currents of every device at the tt operating point, on the cell with its nets shorted."""

import os
import subprocess
from pathlib import Path

from .magic import net_of

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = {"sky130A": PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"}
SECTION = {"sky130A": "tt"}

# operating point of each extracted cell: clock low, inputs near mid-scale
STIMULUS = {
    "flash5": """\
Vvdd vdd 0 1.8
Vvss vss 0 0
Ibias vdd ibias 15u
Vrefp refp 0 1.28
Vrefn refn 0 0.80
Vclk clk 0 0
Vvin vin 0 1.043
""",
    "comparator": """\
Vvdd vdd 0 1.8
Vvss vss 0 0
Ibias vdd bias 15u
Xdiode bias bias vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4
Vclk clk 0 0
Vvinp vinp 0 1.043
Vvinn vinn 0 1.040
""",
    "ladder": """\
Vvss vss 0 0
Vrefp refp 0 1.28
Vrefn refn 0 0.80
""",
}


class OperatingError(RuntimeError):
    pass


def node(name):
    return name.replace("#", "_")


def deck(extraction, kit):
    """ngspice deck of the cell with every net one node and a 0 V source in each device terminal."""
    if kit not in MODELS:
        raise OperatingError(f"no models for kit {kit}")
    if extraction.cell not in STIMULUS:
        raise OperatingError(f"no operating point is set for cell {extraction.cell}")
    lines = [f"* {extraction.cell}: terminal currents at the tt operating point, nets shorted",
             f".lib {MODELS[kit]} {SECTION[kit]}", ".option klu"]
    for device in extraction.devices:
        inner = [f"t{device.index}_{slot}" for slot in range(len(device.terminals))]
        lines.append(" ".join([f"X{device.index}", *inner, device.model, *device.params]))
        for slot, piece in enumerate(device.terminals):
            lines.append(f"V{device.index}_{slot} {node(net_of(piece))} t{device.index}_{slot} 0")
    lines.append(STIMULUS[extraction.cell].rstrip())
    lines += [".control", "set num_threads=1", "set filetype=ascii", "op", "write op.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_raw(path):
    """Values of an ascii raw file of one operating point, by lower-case vector name."""
    text = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in text if line.startswith("No. Variables:")).split(":")[1])
        start = text.index("Variables:") + 1
        names = [text[start + row].split()[1].lower() for row in range(count)]
        values_at = text.index("Values:") + 1
        numbers = " ".join(text[values_at:]).split()
        values = [float(word) for word in numbers[1:count + 1]]
    except (StopIteration, ValueError, IndexError):
        raise OperatingError(f"{path}: garbled raw file") from None
    if len(values) != count:
        raise OperatingError(f"{path}: {len(values)} values for {count} vectors")
    return dict(zip(names, values))


def currents(extraction, kit, folder, timeout=900):
    """Current drawn by each device terminal from its net, keyed by (device index, slot)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "op.sp").write_text(deck(extraction, kit))
    raw = folder / "op.raw"
    if raw.exists():
        raw.unlink()
    try:
        result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=timeout, stdin=subprocess.DEVNULL)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise OperatingError(f"ngspice on {folder / 'op.sp'}: {error}") from None
    (folder / "op.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not raw.is_file():
        raise OperatingError(f"ngspice on {folder / 'op.sp'} failed, see {folder / 'op.log'}")
    values = read_raw(raw)
    terminals = {}
    for device in extraction.devices:
        for slot in range(len(device.terminals)):
            name = f"i(v{device.index}_{slot})"
            alternative = f"v{device.index}_{slot}#branch"
            if name in values:
                terminals[(device.index, slot)] = values[name]
            elif alternative in values:
                terminals[(device.index, slot)] = values[alternative]
            else:
                raise OperatingError(f"{raw}: no current of device {device.name} terminal {slot}")
    return terminals

