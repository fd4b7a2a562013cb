"""The comparator study's runner and table."""
import csv
import math
from pathlib import Path

import pytest

from eucrest.study import run, table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/study"
STUDY = ROOT / "benches/study/study.toml"
LIMITS = {
    "sky130A": ROOT / "signoff/flash5_sky130.limits.toml",
    "ihp-sg13g2": ROOT / "signoff/flash5_sg13g2.limits.toml",
}


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def kit_corners(kit):
    return run.load_corners(LIMITS[kit])


# kit headers

@pytest.mark.parametrize("sample", [0, 3])
@pytest.mark.parametrize("corner", sorted(kit_corners("sky130A")))
def test_sky130_header_sections(corner, sample):
    settings = kit_corners("sky130A")[corner]
    lines = run.sky130_models(settings, sample)
    text = "\n".join(lines)
    res, cap = settings.get("res"), settings.get("cap")
    assert f"continuous/parameters_fet_{settings['process']}.spice" in text
    assert f"continuous/parameters_res_{res or 'nom'}.spice" in text
    assert f"continuous/parameters_cap_{cap or 'nom'}.spice" in text
    assert f"rescap/res_{res or 'typical'}__cap_{cap or 'typical'}.spice" in text
    assert f"corners/{settings['process']}.spice" in text
    assert f".param MC_MM_SWITCH={1 if sample else 0}" in lines
    if res:
        assert "parameters_res_nom" not in text and "res_typical" not in text


@pytest.mark.parametrize("sample", [0, 3])
@pytest.mark.parametrize("corner", sorted(kit_corners("ihp-sg13g2")))
def test_sg13g2_header_sections(corner, sample):
    settings = kit_corners("ihp-sg13g2")[corner]
    lines = run.sg13g2_models(settings, sample)
    sections = {Path(line.split()[1]).name: line.split()[2] for line in lines}
    mismatch = "_mismatch" if sample else ""
    assert sections["cornerMOSlv.lib"] == f"mos_{settings['process']}{mismatch}"
    assert sections["cornerMOShv.lib"] == f"mos_{settings['process']}{mismatch}"
    assert sections["cornerRES.lib"] == f"res_{settings.get('res', 'typ')}{mismatch}"
    assert sections["cornerCAP.lib"] == f"cap_{settings.get('cap', 'typ')}{mismatch}"
    assert sections["cornerDIO.lib"] == f"dio_{settings['process']}"


def test_passives_corner_headers():
    sky130 = run.sky130_models(kit_corners("sky130A")["ss_passives_low"], 0)
    assert any(line.endswith("continuous/parameters_res_low.spice") for line in sky130)
    assert any(line.endswith("continuous/parameters_fet_ss.spice") for line in sky130)
    assert ".param MC_MM_SWITCH=0" in sky130
    sg13g2 = run.sg13g2_models(kit_corners("ihp-sg13g2")["ss_passives_low"], 5)
    assert any(line.endswith("cornerRES.lib res_bcs_mismatch") for line in sg13g2)


def test_sg13g2_init_names_the_kit():
    lines = run.sg13g2_init()
    assert lines[-1] == "set num_threads=1"
    assert all("$" not in line for line in lines)
    assert any("/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi" in line for line in lines)
    assert run.sky130_init()[-1] == "set num_threads=1"


@pytest.mark.parametrize("kit", sorted(LIMITS))
@pytest.mark.parametrize("sample", [0, 7])
def test_run_deck_order_seed_and_last_vdd(kit, sample):
    corner = kit_corners(kit)["ss_hot_low"]
    models = run.KITS[kit][0](corner, sample)
    deck = "* title of the deck\n.param vdd=1.8\nVdd vdd 0 {vdd}\n.end\n"
    lines = run.run_deck("title", models, corner, sample, [Path("/a/cells.spice")], deck).splitlines()
    assert lines[0] == "* title"
    assert "* title of the deck" not in lines
    assert (".option seed=7" in lines) == bool(sample)
    assert f".temp {corner['temp']:g}" in lines
    assert lines.index(".include /a/cells.spice") < lines.index(".param vdd=1.8")
    vdd = [line for line in lines if line.startswith(".param vdd=")]
    assert vdd[-1] == f".param vdd={corner['vdd']:g}"
    assert lines[-2:] == [vdd[-1], ".end"]


# run logs

@pytest.mark.parametrize("text, returncode, problem", [
    ("offset_mv = -1.25e+00\ntests = 7\n", 0, ""),
    ("bist_l2_error_lsb = 0.1\n", 0, ""),
    ("offset_mv = -1.25e+00\n", 1, "ngspice exited with 1"),
    ("offset_mv = 1\nngspice.c: fatal error\n", 0, "ngspice.c: fatal error"),
    ("Error: unknown subckt: x1 a 0 nothere\n", 0, "Error: unknown subckt: x1 a 0 nothere"),
    ("gain = 3\ndoAnalyses: TRAN:  Timestep too small\n", 0, "doAnalyses: TRAN:  Timestep too small"),
    ("No. of Data Rows : 117\n", 0, "no figure in run.log"),
])
def test_read_log(text, returncode, problem):
    figures, found = run.read_log(text, returncode)
    assert found == problem
    if not problem:
        assert figures


def test_read_log_keeps_nan():
    figures, problem = run.read_log('offset_mv = nan\ntests = 9.0000e+00\n', 0)
    assert problem == ""
    assert math.isnan(figures["offset_mv"]) and figures["tests"] == 9


# runner

def run_study(tmp_path, *options):
    return run.main(["--study", str(CASES / "study.toml"), "--build", str(tmp_path), *options])


def read_csv(path):
    with open(path, newline="") as records:
        return list(csv.DictReader(records))


def test_runner_brings_back_the_figure(tmp_path, capsys):
    assert run_study(tmp_path, "--bench", "current", "--candidate", "load") == 0
    folder = tmp_path / "ihp-sg13g2/load/current/tt_sample_0"
    assert {path.name for path in folder.iterdir()} >= {"run.sp", ".spiceinit", "run.log"}
    records = read_csv(tmp_path / "ihp-sg13g2/records.csv")
    assert [(record["figure"], record["sample"]) for record in records] == [("current_ma", "0")]

    # the deck's own 1.0 V gives way to the corner's 1.2 V over 1 kOhm
    assert float(records[0]["value"]) == pytest.approx(1.2, rel=1e-6)
    assert float(records[0]["seconds"]) > 0
    assert "current_ma 1.2" in capsys.readouterr().out


def test_runner_puts_the_root_into_a_deck(tmp_path):
    assert run_study(tmp_path, "--bench", "rooted") == 0
    deck = (tmp_path / "ihp-sg13g2/load/rooted/tt_sample_0/run.sp").read_text()
    assert "$ROOT" not in deck and f".include {ROOT}/tests/cases/study/load.spice" in deck
    records = read_csv(tmp_path / "ihp-sg13g2/records.csv")
    assert float(records[0]["value"]) == pytest.approx(1.2, rel=1e-6)


def test_runner_records_a_rejected_deck(tmp_path, capsys):
    assert run_study(tmp_path, "--bench", "broken") == 1
    records = read_csv(tmp_path / "ihp-sg13g2/records.csv")
    assert [(record["figure"], record["value"]) for record in records] == [("run_failed", "nan")]
    assert "run_failed" in capsys.readouterr().out


def test_runner_missing_netlist_and_timeout_fail(tmp_path):
    assert run_study(tmp_path, "--bench", "current", "--candidate", "absent") == 1
    assert run_study(tmp_path, "--bench", "current", "--candidate", "load", "--timeout", "0.001") == 1
    records = read_csv(tmp_path / "ihp-sg13g2/records.csv")
    assert [(record["candidate"], record["figure"]) for record in records] == [
        ("absent", "run_failed"), ("load", "run_failed")]


@pytest.mark.parametrize("options", [["--kit", "nokit"], ["--corner", "nocorner"], ["--bench", "nobench"]])
def test_runner_unknown_names_exit_2(tmp_path, options):
    assert run_study(tmp_path, *options) == 2
    assert not (tmp_path / "ihp-sg13g2").exists()


def test_runner_refuses_a_kit_without_models(tmp_path, capsys):
    assert run.main(["--study", str(CASES / "nokit_study.toml"), "--build", str(tmp_path)]) == 2
    assert "no model rule for kit nokit" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["name,value\n", ",".join(run.COLUMNS) + "\nihp-sg13g2,load,current"])
def test_runner_refuses_a_foreign_or_cut_records_file(tmp_path, text):
    (tmp_path / "ihp-sg13g2").mkdir()
    (tmp_path / "ihp-sg13g2/records.csv").write_text(text)
    assert run_study(tmp_path, "--bench", "current") == 2
    assert (tmp_path / "ihp-sg13g2/records.csv").read_text() == text


def test_study_plan_loads():
    study = run.load_study(STUDY)
    assert set(study["kits"]) == set(LIMITS)
    for bench in study["benches"]:
        for kit in bench["decks"]:
            corners = kit_corners(kit)
            assert set(bench["corners"]) <= set(corners)
            assert set(bench["candidates"]) <= set(study["kits"][kit]["candidates"])


# table

def write_records(tmp_path, records, name="records.csv"):
    path = tmp_path / name
    lines = [",".join(run.COLUMNS)] + [",".join(str(field) for field in record) for record in records]
    path.write_text("\n".join(lines) + "\n")
    return path


def table_lines(tmp_path, records):
    study = run.load_study(STUDY)
    return table.table_lines(study, table.read_records([write_records(tmp_path, records)], study["kits"]))


def line_of(lines, figure, kit="sky130A"):
    found = [line for line in lines if line["figure"] == figure and line["kit"] == kit]
    assert len(found) == 1, [line["figure"] for line in lines]
    return found[0]


def spec(name, kit="sky130A"):
    rows = table.load_rows(run.load_study(STUDY))[kit]
    return next(row for row_name, _, row in rows if row_name == name)


def record(bench, corner, figure, value, sample=0, candidate="resistor", kit="sky130A"):
    return (kit, candidate, bench, corner, sample, figure, value, 1.0)


# a safe value at every corner of the row, then one corner moved just past or just inside
@pytest.mark.parametrize("kit", sorted(LIMITS))
@pytest.mark.parametrize("name, bench, figure, side, step, verdict", [
    ("preamp_gain", "preamp", "gain", "min", -1e-6, "fail"),
    ("preamp_gain", "preamp", "gain", "min", 1e-6, "pass"),
    ("decision_time", "speed_comparator", "decision_ns", "max", 1e-6, "fail"),
    ("decision_time", "speed_comparator", "decision_ns", "max", -1e-6, "pass"),
    ("comparator_hysteresis", "hysteresis", "hysteresis_mv", "max", 1e-6, "fail"),
    ("comparator_hysteresis", "hysteresis", "hysteresis_mv", "max", -1e-6, "pass"),
    ("comparator_hysteresis", "hysteresis", "hysteresis_mv", "min", -1e-6, "fail"),
    ("comparator_hysteresis", "hysteresis", "hysteresis_mv", "min", 1e-6, "pass"),
])
def test_limits_just_past_and_inside(tmp_path, kit, name, bench, figure, side, step, verdict):
    row = spec(name, kit)
    if "min" in row and "max" in row:
        inside = (row["min"] + row["max"]) / 2
    else:
        inside = row[side] + (1 if side == "min" else -1)
    corners = row["corners"]
    records = [record(bench, corner, figure, inside, kit=kit) for corner in corners[:-1]]
    records.append(record(bench, corners[-1], figure, row[side] + step, kit=kit))
    line = line_of(table_lines(tmp_path, records), f"{name} ({bench}.{figure})", kit)
    assert line["verdict"] == verdict
    assert line["worst"] == table.number(row[side] + step)
    assert line["limit"].split()[-1] == row["unit"]


@pytest.mark.parametrize("values, worst", [((1.0, 2.0), 2.0), ((2.0, 1.0), 2.0)])
def test_worst_of_a_max_row_in_both_orders(tmp_path, values, worst):
    records = [record("speed_comparator", corner, "decision_ns", value)
               for corner, value in zip(("tt", "ss_hot_low"), values)]
    records.append(record("speed_comparator", "ff_cold_high", "decision_ns", 0.5))
    line = line_of(table_lines(tmp_path, records), "decision_time (speed_comparator.decision_ns)")
    assert line["worst"] == table.number(worst)
    assert line["margin"] == table.number(spec("decision_time")["max"] - worst)


@pytest.mark.parametrize("values, worst", [((9.0, 12.0), 9.0), ((12.0, 9.0), 9.0)])
def test_worst_of_a_min_row_in_both_orders(tmp_path, values, worst):
    corners = spec("preamp_gain")["corners"]
    records = [record("preamp", corner, "gain", value) for corner, value in zip(corners[:2], values)]
    records += [record("preamp", corner, "gain", 20.0) for corner in corners[2:]]
    line = line_of(table_lines(tmp_path, records), "preamp_gain (preamp.gain)")
    assert line["worst"] == table.number(worst)


@pytest.mark.parametrize("values, worst", [((-0.9, 0.5), -0.9), ((0.5, -0.9), -0.9), ((0.93, -0.2), 0.93)])
def test_worst_of_the_two_sided_row_in_both_orders(tmp_path, values, worst):
    records = [record("hysteresis", corner, "hysteresis_mv", value)
               for corner, value in zip(("tt", "ss_hot_low"), values)]
    line = line_of(table_lines(tmp_path, records), "comparator_hysteresis (hysteresis.hysteresis_mv)")
    assert line["worst"] == table.number(worst)
    assert line["corners"].startswith("tt ")
    assert "ss_hot_low" in line["corners"]


@pytest.mark.parametrize("values, worst", [((1.0, 3.0, 2.0), 3.0), ((3.0, 1.0, 2.0), 3.0), ((2.0, 1.0, 3.0), 3.0)])
def test_worst_helper(values, worst):
    assert table.worst(values, {"max": 2.5}) == worst
    assert table.worst(values, {"min": 1.5}) == 1.0
    assert math.isnan(table.worst(values + (math.nan,), {"max": 2.5}))


def offset_records(values, corner="tt"):
    return [record("offset", corner, "offset_mv", value, sample=sample)
            for sample, value in enumerate(values, start=1)]


def test_sigma_of_40_samples(tmp_path):
    # 20 samples at +1.5 mV and 20 at -1.5 mV: mean 0, sum of squares 90, sigma = sqrt(90 / 39)
    values = [1.5, -1.5] * 20
    line = line_of(table_lines(tmp_path, offset_records(values)), "offset_sigma (offset.offset_mv)")
    assert float(line["worst"]) == pytest.approx(1.5191, abs=1e-4)
    assert line["verdict"] == "pass"


def test_sigma_just_past_its_limit(tmp_path):
    limit = spec("offset_sigma")["max"]
    scale = limit / math.sqrt(40 / 39) + 1e-6
    line = line_of(table_lines(tmp_path, offset_records([scale, -scale] * 20)), "offset_sigma (offset.offset_mv)")
    assert line["verdict"] == "fail"


def test_missing_sample_fails(tmp_path):
    records = offset_records([1.0, -1.0] * 19 + [1.0])
    line = line_of(table_lines(tmp_path, records), "offset_sigma (offset.offset_mv)")
    assert line["worst"] == "nan" and line["verdict"] == "fail"
    assert "39 of 40 samples" in line["corners"]


def test_failed_sample_fails(tmp_path):
    records = offset_records([1.0, -1.0] * 20)
    records[-1] = record("offset", "tt", "run_failed", "nan", sample=40)
    lines = table_lines(tmp_path, records)
    line = line_of(lines, "offset_sigma (offset.offset_mv)")
    assert line["worst"] == "nan" and line["verdict"] == "fail"
    assert line_of(lines, "offset.run_failed")["verdict"] == "fail"


def test_nan_figure_and_missing_corner_fail(tmp_path):
    records = [record("speed_comparator", "tt", "decision_ns", 1.0),
               record("speed_comparator", "ss_hot_low", "decision_ns", "nan")]
    line = line_of(table_lines(tmp_path, records), "decision_time (speed_comparator.decision_ns)")
    assert line["verdict"] == "fail"
    assert "ff_cold_high nan (missing)" in line["corners"]


def test_rerun_replaces_a_failed_run(tmp_path):
    records = [record("preamp", corner, "gain", 12.0) for corner in spec("preamp_gain")["corners"]]
    records.insert(0, record("preamp", "tt", "run_failed", "nan"))
    lines = table_lines(tmp_path, records)
    assert line_of(lines, "preamp_gain (preamp.gain)")["verdict"] == "pass"
    assert not [line for line in lines if line["figure"] == "preamp.run_failed"]


def test_rerun_replaces_an_earlier_run(tmp_path):
    corners = spec("preamp_gain")["corners"]
    records = [record("preamp", corner, "gain", 12.0) for corner in corners]
    records += [record("preamp", "tt", "gain", 7.0), record("preamp", "tt", "run_failed", "nan")]
    records += [record("preamp", "ss_hot_low", "gain", 7.0)]
    lines = table_lines(tmp_path, records)
    line = line_of(lines, "preamp_gain (preamp.gain)")
    assert line["corners"].startswith("tt nan (run failed), ss_hot_low 7, ")
    assert line_of(lines, "preamp.run_failed")["corners"] == "tt 1"


def test_gain_bench_and_extra_figures(tmp_path):
    corners = spec("preamp_gain")["corners"]
    records = [record("gain", corner, "gain", 7.0, candidate="integrating") for corner in corners]
    records.append(record("power", "tt", "static_uw", 12.5, candidate="integrating"))
    lines = table_lines(tmp_path, records)
    assert line_of(lines, "preamp_gain (gain.gain)")["verdict"] == "fail"
    extra = line_of(lines, "power.static_uw")
    assert extra["corners"] == "tt 12.5" and extra["verdict"] == "" and extra["limit"] == ""
    assert not [line for line in lines if line["figure"] == "preamp_gain (preamp.gain)"]


def test_table_command_writes_csv(tmp_path, capsys):
    path = write_records(tmp_path, [record("hysteresis", "tt", "hysteresis_mv", 0.5)])
    assert table.main([str(path), "--study", str(STUDY), "--csv", str(tmp_path / "table.csv")]) == 0
    out = capsys.readouterr().out
    assert out.startswith(".. list-table::")
    rows = read_csv(tmp_path / "table.csv")
    assert [row["verdict"] for row in rows if row["figure"].startswith("comparator_hysteresis")] == ["pass"]


@pytest.mark.parametrize("name", ["garbled.csv", "nokit.csv", "not_a_number.csv", "absent.csv"])
def test_unreadable_records_exit_2(name, capsys):
    assert table.main([str(CASES / name), "--study", str(STUDY)]) == 2
    error = capsys.readouterr().err
    assert error.startswith("table: ") and error.count("\n") == 1


def test_judged_table_keeps_rows_and_failures_only(tmp_path):
    study = run.load_study(STUDY)
    records = [record("preamp", "tt", "gain", 9.0), record("preamp", "tt", "tail_ua", 14.5),
               record("power", "tt", "total_uw", 30.0), record("offset", "tt", "run_failed", "nan", sample=1)]
    runs = table.read_records([write_records(tmp_path, records)], study["kits"])
    full = {line["figure"] for line in table.table_lines(study, runs)}
    judged = {line["figure"] for line in table.table_lines(study, runs, judged_only=True)}
    assert {"preamp.tail_ua", "power.total_uw"} <= full
    assert not {"preamp.tail_ua", "power.total_uw"} & judged
    assert {"preamp_gain (preamp.gain)", "offset.run_failed"} <= judged
