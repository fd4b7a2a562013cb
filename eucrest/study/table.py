"""Comparison table of the study's records against signoff's limits."""
import argparse
import csv
import math
import statistics
import sys
from pathlib import Path

from eucrest.study.run import COLUMNS, STUDY, StudyError, load_study, read_toml

HEADINGS = ("candidate", "kit", "figure", "corners", "worst", "limit", "margin", "verdict")


# records

def read_records(paths, kits):
    """Figures by run (kit, candidate, bench, corner, sample).

    A run appears as one block of lines with one seconds value, and a later block of the same
    run replaces an earlier one, so that a rerun of a part supersedes what it reran. A block
    ends where a figure comes again, and a failed run's block holds run_failed alone.
    """
    runs = {}
    for path in paths:
        try:
            lines = Path(path).read_text().splitlines()
        except OSError as error:
            raise StudyError(f"cannot read {path}: {error.strerror}") from None
        except UnicodeDecodeError:
            raise StudyError(f"{path} is not text") from None
        rows = list(csv.reader(lines))
        if not rows or tuple(rows[0]) != COLUMNS:
            raise StudyError(f"{path}: line 1 is not the header {','.join(COLUMNS)}")

        previous = None
        for number, row in enumerate(rows[1:], start=2):
            where = f"{path}: line {number}"
            if len(row) != len(COLUMNS):
                raise StudyError(f"{where} has {len(row)} fields, not {len(COLUMNS)}")
            kit, candidate, bench, corner, sample, figure, value, seconds = row
            if not all((kit, candidate, bench, corner, figure)):
                raise StudyError(f"{where} has an empty name")
            if kit not in kits:
                raise StudyError(f"{where} names kit {kit}, which the study lacks")
            if not sample.isdigit():
                raise StudyError(f"{where}: sample {sample!r} is not a whole number")
            for text in (value, seconds):
                try:
                    float(text)
                except ValueError:
                    raise StudyError(f"{where}: {text!r} is not a number or nan") from None
            key = (kit, candidate, bench, corner, int(sample))
            block = runs.get(key, {})
            mixed = ("run_failed" in block) != (figure == "run_failed")
            if (key, seconds) != previous or figure in block or mixed:
                runs[key] = block = {}
                previous = (key, seconds)
            block[figure] = float(value)
    return runs


# signoff rows

def number_or_none(spec, key, where):
    value = spec.get(key)
    if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))):
        raise StudyError(f"{where}: {key} = {value!r} is not a number")
    return value


def load_rows(study):
    """The judged rows of each kit: (row name, figure, row) in the study's order."""
    judged = {}
    for kit, entry in study["kits"].items():
        configuration = read_toml(entry["configuration"])
        specs = list(configuration.get("spec", []))
        includes = configuration.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            specs = read_toml(include).get("spec", []) + specs
        rows = {spec.get("name"): spec for spec in specs}

        items = [(name, None) for name in study["rows"]] + [(row, figure) for figure, row in study["judged"]]
        judged[kit] = []
        for name, figure in items:
            where = f"row {name} of {entry['configuration']}"
            if name not in rows:
                raise StudyError(f"{entry['configuration']} and its include have no row {name}")
            spec = rows[name]
            if number_or_none(spec, "min", where) is None and number_or_none(spec, "max", where) is None:
                raise StudyError(f"{where} has neither min nor max")
            if not isinstance(spec.get("corners"), list) or not spec["corners"]:
                raise StudyError(f"{where} has no corners")
            if spec.get("statistic") not in (None, "sigma", "mean"):
                raise StudyError(f"{where}: statistic {spec['statistic']} is not sigma or mean")
            figure = figure or spec.get("figure", "")
            if figure.count(".") != 1:
                raise StudyError(f"{where}: figure {figure!r} is not BENCH.NAME")
            judged[kit].append((name, figure, spec))
    return judged


# figures and verdicts

def margin(value, spec):
    margins = []
    if spec.get("max") is not None:
        margins.append(spec["max"] - value)
    if spec.get("min") is not None:
        margins.append(value - spec["min"])
    return min(margins)


def worst(values, spec):
    """The value farthest outside the limit, or least inside it; nan if any value is nan."""
    if not values or any(not math.isfinite(value) for value in values):
        return math.nan
    return min(values, key=lambda value: margin(value, spec))


def corner_figure(runs, key, name, spec):
    """A row's figure at one corner and a note on a nan, or None where no run of the bench is recorded."""
    kit, candidate, bench, corner = key
    if not spec.get("samples"):
        figures = runs.get((kit, candidate, bench, corner, 0))
        if figures is None:
            return None
        if "run_failed" in figures:
            return math.nan, "run failed"
        return figures.get(name, math.nan), ""

    samples = [figures for (run_kit, run_candidate, run_bench, run_corner, sample), figures in runs.items()
               if (run_kit, run_candidate, run_bench, run_corner) == key and sample > 0]
    if not samples:
        return None
    values = [figures.get(name, math.nan) for figures in samples]
    finite = sum(math.isfinite(value) for value in values)
    if finite < spec["samples"] or finite < len(values):
        return math.nan, f"{finite} of {max(spec['samples'], len(values))} samples"
    if spec.get("statistic") == "sigma":
        return statistics.stdev(values), ""
    if spec.get("statistic") == "mean":
        return statistics.fmean(values), ""
    return worst(values, spec), ""


def number(value):
    return f"{value:.4g}"


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if high is not None:
        return f"<= {high:g}{unit}"
    return f">= {low:g}{unit}"


def applies(study, bench, kit, candidate, runs):
    """A bench of the plan applies to the candidates it names; any other bench wherever it has records."""
    for entry in study["benches"]:
        if entry["name"] == bench:
            return kit in entry["decks"] and candidate in entry["candidates"]
    return any(key[:3] == (kit, candidate, bench) for key in runs)


def corner_order(study, corners):
    known = [corner for corner in study["corners"] if corner in corners]
    return known + sorted(corner for corner in corners if corner not in study["corners"])


def judged_lines(study, runs, kit, candidate, judged):
    lines = []
    for name, figure, spec in judged:
        bench, value_name = figure.split(".")
        if not applies(study, bench, kit, candidate, runs):
            continue
        corners = list(spec["corners"])
        corners += [corner for corner in study["corners"] if corner not in corners]
        shown = []
        for corner in corners:
            found = corner_figure(runs, (kit, candidate, bench, corner), value_name, spec)
            if found is None and corner not in spec["corners"]:
                continue
            shown.append((corner, *(found or (math.nan, "missing"))))
        low = worst([value for _, value, _ in shown], spec)
        left = margin(low, spec)
        lines.append({
            "candidate": candidate, "kit": kit, "figure": f"{name} ({figure})",
            "corners": ", ".join(f"{corner} {number(value)}" + (f" ({note})" if note else "")
                                 for corner, value, note in shown),
            "worst": number(low), "limit": limit_text(spec), "margin": number(left),
            "verdict": "pass" if left >= 0 else "fail",
        })
    return lines


def extra_lines(study, runs, kit, candidate, judged, failures_only=False):
    """Figures that no row judges, and every failed run, by bench."""
    taken = {figure for _, figure, _ in judged}
    figures = {}
    failures = {}
    for (run_kit, run_candidate, bench, corner, sample), values in runs.items():
        if (run_kit, run_candidate) != (kit, candidate):
            continue
        if "run_failed" in values:
            failures.setdefault(bench, {}).setdefault(corner, 0)
            failures[bench][corner] += 1
            continue
        for name, value in values.items():
            if f"{bench}.{name}" not in taken:
                label = f"{bench}.{name}" + (", mean of samples" if sample else "")
                figures.setdefault(label, {}).setdefault(corner, []).append(value)

    lines = []
    for label in [] if failures_only else sorted(figures):
        values = figures[label]
        lines.append({
            "candidate": candidate, "kit": kit, "figure": label,
            "corners": ", ".join(f"{corner} {number(statistics.fmean(values[corner]))}"
                                 for corner in corner_order(study, values)),
            "worst": "", "limit": "", "margin": "", "verdict": "",
        })
    for bench in sorted(failures):
        counts = failures[bench]
        lines.append({
            "candidate": candidate, "kit": kit, "figure": f"{bench}.run_failed",
            "corners": ", ".join(f"{corner} {counts[corner]}" for corner in corner_order(study, counts)),
            "worst": str(sum(counts.values())), "limit": "", "margin": "", "verdict": "fail",
        })
    return lines


def table_lines(study, runs, judged_only=False):
    judged = load_rows(study)
    lines = []
    for kit in study["kits"]:
        candidates = list(study["kits"][kit]["candidates"])
        recorded = {key[1] for key in runs if key[0] == kit}
        for candidate in candidates + sorted(recorded - set(candidates)):
            if candidate not in recorded:
                continue
            lines += judged_lines(study, runs, kit, candidate, judged[kit])
            lines += extra_lines(study, runs, kit, candidate, judged[kit], failures_only=judged_only)
    return lines


def list_table(lines):
    text = [".. list-table:: Comparator study", "   :header-rows: 1", ""]
    for cells in [dict(zip(HEADINGS, HEADINGS))] + lines:
        for index, heading in enumerate(HEADINGS):
            bullet = "   * -" if index == 0 else "     -"
            text.append(f"{bullet} {cells[heading]}".rstrip())
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eucrest.study.table",
                                     description="Compare the study's candidates against signoff's limits.")
    parser.add_argument("records", nargs="+", type=Path, help="records.csv files of the runner")
    parser.add_argument("--study", type=Path, default=STUDY, help="study plan (%(default)s)")
    parser.add_argument("--csv", type=Path, help="write the table as CSV here too")
    parser.add_argument("--judged", action="store_true", help="only the rows' figures and the failed runs")
    args = parser.parse_args(argv)

    try:
        study = load_study(args.study)
        lines = table_lines(study, read_records(args.records, study["kits"]), judged_only=args.judged)
    except StudyError as error:
        print(f"table: {error}", file=sys.stderr)
        return 2

    sys.stdout.write(list_table(lines))
    if args.csv:
        try:
            with open(args.csv, "w", newline="") as output:
                writer = csv.DictWriter(output, HEADINGS, lineterminator="\n")
                writer.writeheader()
                writer.writerows(lines)
        except OSError as error:
            print(f"table: cannot write {args.csv}: {error.strerror}", file=sys.stderr)
            return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
