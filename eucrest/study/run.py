"""Runs the study's decks over candidates, corners and mismatch samples."""
import argparse
import csv
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

STUDY = Path("benches/study/study.toml")
BUILD = Path("build/study")
COLUMNS = ("kit", "candidate", "bench", "corner", "sample", "figure", "value", "seconds")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"\b(fatal|error)\b|timestep too small", re.IGNORECASE)
SECTION = re.compile(r"^\.lib\s+(\S+)\s*$", re.IGNORECASE)


class StudyError(ValueError):
    pass


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path}: {error}") from None


def need(table, key, kind, where):
    if key not in table:
        raise StudyError(f"{where} has no {key}")
    value = table[key]
    if kind is list:
        if not isinstance(value, list) or not value or not all(isinstance(item, str) for item in value):
            raise StudyError(f"{where}: {key} must be a list of names")
    elif kind is int:
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise StudyError(f"{where}: {key} must be a whole number")
    elif not isinstance(value, kind):
        raise StudyError(f"{where}: {key} must be a {kind.__name__}")
    return value


# study plan

def load_study(path):
    study = read_toml(path)
    kits = {}
    for kit in study.get("kit", []):
        name = need(kit, "name", str, f"{path}: a [[kit]]")
        where = f"{path}: kit {name}"
        kits[name] = {
            "limits": Path(need(kit, "limits", str, where)),
            "configuration": Path(need(kit, "configuration", str, where)),
            "candidates": {},
        }
    if not kits:
        raise StudyError(f"{path} has no [[kit]] tables")

    for candidate in study.get("candidate", []):
        name = need(candidate, "name", str, f"{path}: a [[candidate]]")
        where = f"{path}: candidate {name}"
        kit = need(candidate, "kit", str, where)
        if kit not in kits:
            raise StudyError(f"{where} names kit {kit}, which has no [[kit]] table")
        kits[kit]["candidates"][name] = [Path(netlist) for netlist in need(candidate, "netlists", list, where)]

    benches = []
    for bench in study.get("bench", []):
        name = need(bench, "name", str, f"{path}: a [[bench]]")
        where = f"{path}: bench {name}"
        decks = need(bench, "deck", dict, where)
        for kit, deck in decks.items():
            if kit not in kits or not isinstance(deck, str):
                raise StudyError(f"{where}: deck {kit} = {deck!r} is not a deck path of a listed kit")
        benches.append({
            "name": name,
            "decks": {kit: Path(deck) for kit, deck in decks.items()},
            "corners": need(bench, "corners", list, where),
            "samples": need(bench, "samples", int, where),
            "candidates": need(bench, "candidates", list, where),
        })

    judged = []
    for entry in study.get("judge", []):
        where = f"{path}: a [[judge]]"
        judged.append((need(entry, "figure", str, where), need(entry, "row", str, where)))
    return {
        "kits": kits,
        "benches": benches,
        "corners": need(study, "corners", list, str(path)),
        "rows": need(study, "rows", list, str(path)) if "rows" in study else [],
        "judged": judged,
    }


def load_corners(path):
    corners = {}
    for corner in read_toml(path).get("corner", []):
        name = need(corner, "name", str, f"{path}: a [[corner]]")
        for key in ("process", "vdd", "temp"):
            if key not in corner:
                raise StudyError(f"{path}: corner {name} has no {key}")
        corners[name] = corner
    if not corners:
        raise StudyError(f"{path} has no [[corner]] tables")
    return corners


# kit headers

def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error.strerror}") from None


def lib_sections(path):
    sections = {}
    name = None
    for line in read_text(path).splitlines():
        match = SECTION.match(line.strip())
        if match:
            name = match.group(1)
            sections[name] = []
        elif line.strip().lower().startswith(".endl"):
            name = None
        elif name:
            sections[name].append(line.strip())
    return sections


def sky130_models(corner, sample):
    combined = pdk_root() / "sky130A/libs.tech/combined"
    library = combined / "sky130.lib.spice"
    section = corner["process"] + ("_mm" if sample else "")
    sections = lib_sections(library)
    if section not in sections:
        raise StudyError(f"{library} has no section {section}")

    # The library's sections hold nominal passives only, so we swap in the corner's own files.
    res = corner.get("res")
    cap = corner.get("cap")
    swaps = {
        "parameters_res_nom": f"parameters_res_{res or 'nom'}",
        "parameters_cap_nom": f"parameters_cap_{cap or 'nom'}",
        "res_typical__cap_typical": f"res_{res or 'typical'}__cap_{cap or 'typical'}",
    }
    lines = []
    for line in sections[section]:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".include":
            name = words[1].strip("\"'")
            for old, new in swaps.items():
                name = name.replace(old, new)
            path = combined / name
            if not path.is_file():
                raise StudyError(f"corner {corner['name']} needs {path}, which is missing")
            lines.append(f".include {path}")
        else:
            lines.append(line)

    text = "\n".join(lines)
    for new in swaps.values():
        if new not in text:
            raise StudyError(f"section {section} of {library} has no {new} for corner {corner['name']}")
    if f".param MC_MM_SWITCH={1 if sample else 0}" not in lines:
        raise StudyError(f"section {section} of {library} does not set MC_MM_SWITCH={1 if sample else 0}")
    return lines


# corner key of each device group of the IHP corner libraries; None is typical
SG13G2_VARIANTS = {"mos": "process", "dio": "process", "res": "res", "cap": "cap", "hbt": None}


def sg13g2_models(corner, sample):
    models = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    libraries = sorted(models.glob("corner*.lib"))
    if not libraries:
        raise StudyError(f"no corner libraries in {models}")
    lines = []
    for library in libraries:
        sections = lib_sections(library)
        prefixes = {name.split("_")[0].lower() for name in sections}
        if len(prefixes) != 1 or next(iter(prefixes)) not in SG13G2_VARIANTS:
            raise StudyError(f"{library} has sections {', '.join(sorted(sections))}, "
                             "which we have no corner rule for")
        prefix = prefixes.pop()
        key = SG13G2_VARIANTS[prefix]
        variant = corner.get(key) if key else None
        section = f"{prefix}_{variant or 'typ'}"
        if sample and f"{section}_mismatch" in sections:
            section += "_mismatch"
        if section not in sections:
            raise StudyError(f"{library} has no section {section} for corner {corner['name']}")
        lines.append(f".lib {library} {section}")
    return lines


def sky130_init():
    path = pdk_root() / "sky130A/libs.tech/ngspice/spinit"
    lines = [line.strip() for line in read_text(path).splitlines()
             if line.strip() and not line.lstrip().startswith("*")]
    return lines + ["set num_threads=1"]


def sg13g2_init():
    root = pdk_root()
    path = root / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

    # The kit's lines name $PDK, which our shell sets to the other kit, so we write both paths out.
    lines = []
    for line in read_text(path).splitlines():
        if line.split()[:1] == ["osdi"]:
            line = line.strip().replace("$PDK_ROOT", str(root)).replace("$PDK", "ihp-sg13g2")
            if "$" in line:
                raise StudyError(f"{path}: {line} names a variable we do not set")
            lines.append(line)
    if not lines:
        raise StudyError(f"{path} has no osdi lines")
    return lines + ["set num_threads=1"]


KITS = {
    "sky130A": (sky130_models, sky130_init),
    "ihp-sg13g2": (sg13g2_models, sg13g2_init),
}


def kit_rules(kit):
    if kit not in KITS:
        raise StudyError(f"no model rule for kit {kit}; known kits are {', '.join(KITS)}")
    return KITS[kit]


# run deck

def describe(corner):
    words = [corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
    for key in ("res", "cap"):
        if key in corner:
            words.append(f"{key} {corner[key]}")
    return ", ".join(words)


def deck_body(text):
    lines = text.splitlines()[1:]
    while lines and not lines[-1].strip():
        lines.pop()
    if lines and lines[-1].strip().lower() == ".end":
        lines.pop()
    return lines


def run_deck(title, models, corner, sample, netlists, deck_text):
    lines = [f"* {title}", *models]
    if sample:
        lines.append(f".option seed={sample}")
    lines.append(f".temp {corner['temp']:g}")
    lines += [f".include {netlist}" for netlist in netlists]
    lines += deck_body(deck_text)

    # The decks set their own nominal supply, and ngspice keeps the last definition.
    lines.append(f".param vdd={corner['vdd']:g}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


# runs

@dataclass
class Run:
    kit: str
    candidate: str
    bench: str
    corner: str
    sample: int
    folder: Path
    deck: str = ""
    init: str = ""
    problem: str = ""

    def name(self):
        return f"{self.kit} {self.candidate} {self.bench} {self.corner} sample {self.sample}"


def pick(names, chosen, what):
    if not chosen:
        return list(names)
    unknown = [name for name in chosen if name not in names]
    if unknown:
        raise StudyError(f"no {what} {', '.join(unknown)} in the study")
    return [name for name in names if name in chosen]


def new_run(kit, candidate, bench, corner, sample, header, args, netlists, init):
    folder = args.build / kit / candidate / bench["name"] / f"{corner['name']}_sample_{sample}"
    run = Run(kit, candidate, bench["name"], corner["name"], sample, folder, init=init)
    deck = bench["decks"][kit]
    missing = [str(path) for path in [deck, *netlists] if not path.is_file()]
    if missing:
        run.problem = f"missing {', '.join(missing)}"
        return run
    title = f"{kit} {candidate} {bench['name']} at {corner['name']} ({describe(corner)}), sample {sample}"
    # decks name files of the build from the project's root, which each run folder is not
    deck_text = read_text(deck).replace("$ROOT", str(Path.cwd()))
    run.deck = run_deck(title, header, corner, sample, [path.resolve() for path in netlists], deck_text)
    return run


def plan(study, args):
    kits = pick(study["kits"], args.kit, "kit")
    benches = pick([bench["name"] for bench in study["benches"]], args.bench, "bench")
    candidates = pick(sorted({name for kit in study["kits"].values() for name in kit["candidates"]}),
                      args.candidate, "candidate")

    runs = []
    for kit in kits:
        models, init = kit_rules(kit)
        init_text = "\n".join(init()) + "\n"
        limits = study["kits"][kit]["limits"]
        corners = load_corners(limits)
        unknown = [corner for corner in args.corner or [] if corner not in corners]
        if unknown:
            raise StudyError(f"no corner {', '.join(unknown)} in {limits}")
        headers = {}
        for bench in study["benches"]:
            if bench["name"] not in benches or kit not in bench["decks"]:
                continue
            unknown = [corner for corner in bench["corners"] if corner not in corners]
            if unknown:
                raise StudyError(f"bench {bench['name']} names corners {', '.join(unknown)}, which {limits} lacks")
            samples = [0] if bench["samples"] == 0 else list(range(1, bench["samples"] + 1))
            for candidate in bench["candidates"]:
                netlists = study["kits"][kit]["candidates"].get(candidate)
                if netlists is None:
                    raise StudyError(f"bench {bench['name']} names candidate {candidate}, which kit {kit} lacks")
                if candidate not in candidates:
                    continue
                for corner in [corner for corner in bench["corners"] if not args.corner or corner in args.corner]:
                    for sample in samples:
                        if args.sample is not None and sample not in args.sample:
                            continue
                        key = (corner, sample > 0)
                        if key not in headers:
                            headers[key] = models(corners[corner], sample)
                        runs.append(new_run(kit, candidate, bench, corners[corner], sample, headers[key],
                                            args, netlists, init_text))
    if not runs:
        raise StudyError("the options leave nothing to run")
    return runs


def read_log(text, returncode):
    """Figures printed as name = number, and the first sign of a failed run."""
    figures = {}
    problem = "" if returncode == 0 else f"ngspice exited with {returncode}"
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
                continue
            except ValueError:
                pass
        if not problem and FAILURE.search(line):
            problem = line.strip()
    if not problem and not figures:
        problem = "no figure in run.log"
    return figures, problem


def execute(run, timeout):
    if run.problem:
        return run, {}, math.nan
    log = run.folder / "run.log"
    try:
        run.folder.mkdir(parents=True, exist_ok=True)
        (run.folder / "run.sp").write_text(run.deck)
        (run.folder / ".spiceinit").write_text(run.init)
    except OSError as error:
        run.problem = f"cannot write {run.folder}: {error.strerror}"
        return run, {}, math.nan
    start = time.monotonic()
    try:
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run.folder, stdout=output,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=timeout)
    except FileNotFoundError:
        run.problem = "ngspice not found"
        return run, {}, math.nan
    except subprocess.TimeoutExpired:
        run.problem = f"no result within {timeout:g} s"
        return run, {}, time.monotonic() - start
    seconds = time.monotonic() - start
    figures, run.problem = read_log(log.read_text(errors="replace"), result.returncode)
    return run, figures, seconds


def open_records(path):
    """Append to a records file, or start one with its header line."""
    path.parent.mkdir(parents=True, exist_ok=True)
    if path.is_file() and path.stat().st_size:
        text = path.read_text(errors="replace")
        if tuple(next(csv.reader([text.split("\n", 1)[0]]), [])) != COLUMNS:
            raise StudyError(f"{path} does not begin with the header {','.join(COLUMNS)}")
        if not text.endswith("\n"):
            raise StudyError(f"{path} ends in a partial line")
        return open(path, "a", newline="")
    records = open(path, "w", newline="")
    csv.writer(records, lineterminator="\n").writerow(COLUMNS)
    return records


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eucrest.study.run",
                                     description="Run the comparator study's decks with ngspice.")
    parser.add_argument("--study", type=Path, default=STUDY, help="study plan (%(default)s)")
    parser.add_argument("--build", type=Path, default=BUILD, help="run folders and records (%(default)s)")
    parser.add_argument("--kit", action="append", help="run this kit only (repeatable)")
    parser.add_argument("--candidate", action="append", help="run this candidate only (repeatable)")
    parser.add_argument("--bench", action="append", help="run this bench only (repeatable)")
    parser.add_argument("--corner", action="append", help="run this corner only (repeatable)")
    parser.add_argument("--sample", action="append", type=int,
                        help="run this sample only, 0 for none (repeatable)")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="runs side by side (%(default)s)")
    parser.add_argument("--timeout", type=float, help="seconds a run may take before it counts as failed")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("-j needs at least one worker")

    try:
        runs = plan(load_study(args.study), args)
        kits = dict.fromkeys(run.kit for run in runs)
        records = {kit: open_records(args.build / kit / "records.csv") for kit in kits}
    except StudyError as error:
        print(f"study: {error}", file=sys.stderr)
        return 2

    failed = 0
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(execute, run, args.timeout) for run in runs]
        for future in as_completed(futures):
            run, figures, seconds = future.result()
            if run.problem:
                failed += 1
                figures = {"run_failed": math.nan}
            writer = csv.writer(records[run.kit], lineterminator="\n")
            for figure, value in figures.items():
                writer.writerow([run.kit, run.candidate, run.bench, run.corner, run.sample,
                                 figure, repr(value), f"{seconds:.3f}"])
            records[run.kit].flush()
            if run.problem:
                print(f"{run.name()}: run_failed, {run.problem}", flush=True)
            else:
                shown = ", ".join(f"{figure} {value:.4g}" for figure, value in figures.items())
                print(f"{run.name()}: {shown} ({seconds:.1f} s)", flush=True)
    for output in records.values():
        output.close()
    if failed:
        print(f"study: {failed} of {len(runs)} runs failed", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
