"""The kit's KLayout LVS deck on every cell of a configuration, one run folder a cell."""
import argparse
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path


class SetupError(RuntimeError):
    pass


SUMMARY = re.compile(r"\|\s*(Status|Mode|Outcome)\s*\|\s*(.*?)\s*\|\s*$")
MATCHED = ("Match", "MatchWithWarning")


@dataclass
class Result:
    cell: str
    matched: bool
    seconds: float = 0.0
    devices: tuple = ()
    problems: list = field(default_factory=list)

    def line(self):
        verdict = "match" if self.matched else "FAIL"
        counts = (f"{self.devices[0]} devices in layout, {self.devices[1]} in schematic"
                  if self.devices else "no devices read")
        text = f"{self.cell:<12} {verdict:<6} {counts:<40} {self.seconds:6.1f} s"
        return "\n".join([text] + [f"    {problem}" for problem in self.problems])


def cells_of(config):
    path = Path(config)
    if not path.is_file():
        raise SetupError(f"{path}: no such configuration")
    try:
        cells = tomllib.loads(path.read_text())["library"]["cells"]
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise SetupError(f"{path}: no [library] cells list ({error})") from None
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells):
        raise SetupError(f"{path}: [library] cells is not a list of cell names")
    return cells


def check_setup(python, deck):
    if not Path(deck).is_file():
        raise SetupError(f"{deck}: the kit's LVS deck is not there")
    if not python or shutil.which(python) is None:
        raise SetupError(f"{python!r}: no such Python to run the deck (set PYTHON_EXE)")
    probe = subprocess.run([python, "-c", "import klayout.db"], capture_output=True, text=True)
    if probe.returncode != 0:
        said = probe.stderr.strip().splitlines()
        raise SetupError(f"{python}: has no klayout module ({said[-1] if said else 'no message'})")
    if shutil.which("klayout") is None:
        raise SetupError("klayout is not on PATH, and the deck runs klayout -b")


def summary(text):
    """The deck's summary table, whose Status, Mode and Outcome must each appear exactly once."""
    found = {}
    for line in text.splitlines():
        match = SUMMARY.search(line)
        if match:
            found.setdefault(match.group(1), []).append(match.group(2))
    missing = [key for key in ("Status", "Mode", "Outcome") if len(found.get(key, [])) != 1]
    if missing:
        raise ValueError(f"the deck's summary has not exactly one line of {' and '.join(missing)}")
    table = {key: values[0] for key, values in found.items()}
    if table["Status"] not in ("PASS", "FAIL"):
        raise ValueError(f"the deck's summary gives status {table['Status']!r}")
    if table["Mode"] != "COMPARE":
        raise ValueError(f"the deck ran in mode {table['Mode']!r}, not COMPARE, so it compared nothing")
    if (table["Status"] == "PASS") != table["Outcome"].startswith("Comparison mode: PASS"):
        raise ValueError(f"the deck's status {table['Status']} and outcome {table['Outcome']!r} disagree")
    return table


def _describe(device):
    if device is None:
        return "none"
    names = [definition.name for definition in device.device_class().parameter_definitions()]
    sizes = " ".join(f"{name}={device.parameter(name):g}" for name in names if name.upper() in ("W", "L"))
    return f"{device.expanded_name()} {device.device_class().name} {sizes}".strip()


def _flat_devices(circuit):
    inner = sum(_flat_devices(sub.circuit_ref()) for sub in circuit.each_subcircuit())
    return len(list(circuit.each_device())) + inner


def read_database(path, cell):
    """Device counts of both sides and every pair that the deck's cross reference did not match."""
    import klayout.db as db

    if not Path(path).is_file():
        raise ValueError(f"{path}: the deck wrote no LVS database")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path}: not a readable LVS database ({error})") from None
    layout, schematic = lvs.netlist(), lvs.reference
    xref = lvs.xref()
    if layout is None or schematic is None or xref is None:
        raise ValueError(f"{path}: the database holds no comparison")
    tops = [circuit for circuit in layout.each_circuit() if circuit.name == cell]
    references = [circuit for circuit in schematic.each_circuit() if circuit.name.lower() == cell.lower()]
    if len(tops) != 1 or len(references) != 1:
        raise ValueError(f"{path}: no circuit {cell} on both sides")
    problems = []
    pairs = list(xref.each_circuit_pair())
    if not pairs:
        raise ValueError(f"{path}: the cross reference is empty")
    for pair in pairs:
        status = str(pair.status())
        if status in MATCHED:
            continue
        names = [item.name if item else "none" for item in (pair.first(), pair.second())]
        problems.append(f"circuit {names[0]} against {names[1]}: {status}")
        # a device pair that matches with a warning differs in its parameters, W and L among them
        for devices in xref.each_device_pair(pair):
            if str(devices.status()) != "Match":
                problems.append(f"device {_describe(devices.first())} against {_describe(devices.second())}")
        for nets in xref.each_net_pair(pair):
            if str(nets.status()) != "Match":
                first, second = (net.expanded_name() if net else "none" for net in (nets.first(), nets.second()))
                problems.append(f"net {first} against {second}")
    return (_flat_devices(tops[0]), _flat_devices(references[0])), problems


def run_cell(cell, build, out, python, deck, timeout):
    layout = Path(build) / "gds" / f"{cell}.gds"
    netlist = Path(build) / "cdl" / f"{cell}.cdl"
    missing = [str(path) for path in (layout, netlist) if not path.is_file()]
    if missing:
        return Result(cell, False, problems=[f"no {' or '.join(missing)}; run make build first"])
    folder = Path(out) / cell
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    command = [python, str(deck), f"--layout={layout.resolve()}", f"--netlist={netlist.resolve()}",
               f"--topcell={cell}", "--run_mode=deep", f"--run_dir={folder.resolve()}"]
    start = time.monotonic()
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=timeout, cwd=folder)
    except subprocess.TimeoutExpired:
        return Result(cell, False, timeout, problems=[f"the deck did not finish in {timeout} s"])
    seconds = time.monotonic() - start
    (folder / "run_lvs.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        return Result(cell, False, seconds, problems=[f"the deck exited {done.returncode}"] + tail)
    try:
        table = summary(done.stdout + done.stderr)
        devices, problems = read_database(folder / f"{cell}.lvsdb", cell)
    except ValueError as error:
        return Result(cell, False, seconds, problems=[f"report not read: {error}"])
    if table["Status"] == "PASS" and problems:
        return Result(cell, False, seconds, devices,
                      ["the deck's summary says PASS but its cross reference does not match"] + problems)
    if table["Status"] == "FAIL":
        problems = [f"the deck reports: {table['Outcome']}"] + (
            problems or ["its cross reference matches, so the top-level ports differ"])
    return Result(cell, table["Status"] == "PASS", seconds, devices, problems)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eucrest.checks.klvs")
    parser.add_argument("--config", required=True, help="signoff configuration whose [library] cells are run")
    parser.add_argument("--build", required=True, help="the kit's build folder, with gds/ and cdl/")
    parser.add_argument("--out", required=True, help="folder for the run folders, one a cell")
    parser.add_argument("--deck", required=True, help="the kit's run_lvs.py")
    parser.add_argument("--python", required=True, help="the Python that has the klayout module")
    parser.add_argument("--jobs", type=int, default=2, help="cells run side by side")
    parser.add_argument("--timeout", type=float, default=600, help="seconds a cell may take")
    parser.add_argument("--cell", nargs="+", help="run these cells of the configuration only")
    args = parser.parse_args(argv)

    try:
        cells = cells_of(args.config)
        unknown = sorted(set(args.cell or []) - set(cells))
        if unknown:
            raise SetupError(f"{', '.join(unknown)} not among the cells of {args.config}")
        if args.jobs < 1:
            raise SetupError(f"--jobs must be 1 or more, not {args.jobs}")
        check_setup(args.python, args.deck)
    except SetupError as error:
        print(f"klvs: {error}", file=sys.stderr)
        return 2

    def run(cell):
        try:
            return run_cell(cell, args.build, args.out, args.python, args.deck, args.timeout)
        except Exception as error:
            return Result(cell, False, problems=[f"the run crashed: {type(error).__name__}: {error}"])

    cells = [cell for cell in cells if not args.cell or cell in args.cell]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(run, cells))
    for result in results:
        print(result.line())
    failed = [result.cell for result in results if not result.matched]
    if failed:
        print(f"klvs: {len(failed)} of {len(results)} cells do not pass the kit's deck: {', '.join(failed)}",
              file=sys.stderr)
        return 1
    print(f"klvs: all {len(results)} cells match with the kit's deck")
    return 0


if __name__ == "__main__":
    sys.exit(main())
