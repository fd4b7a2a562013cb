"""Post script of the trip bench: brackets, missing codes, DNL and INL bounds, the estimator figures."""
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from eucrest.benches import trip
from eucrest.bist import check, histogram, loop

ROOT = Path(__file__).resolve().parents[1]
GRID = 1024
SUPPLY = 1.8
STEP = 1 / 64


def limit(name):
    rows = tomllib.loads((ROOT / "signoff/flash5_sky130.limits.toml").read_text())["spec"]
    return next(row for row in rows if row["name"] == name)["max"]


def exact(points):
    points = np.asarray(points, dtype=float)
    return points.copy(), points.copy()


def around(points, half=1 / 32, ends=True):
    """Brackets of half-width half about each point; the two end transitions exact if ends."""
    points = np.asarray(points, dtype=float)
    low, high = points - half, points + half
    if ends:
        low[[0, -1]] = high[[0, -1]] = points[[0, -1]]
    return low, high


def ideal():
    return np.arange(1, 32, dtype=float)


def log(transitions, levels, supply=SUPPLY, grid=GRID, outputs=None):
    """run.log and trip.txt as the deck writes them, each comparator high above its transition."""
    records = ["trip records: cycle, comparator tested (0 for a stair or a hold), level, d1 to d31"]
    for cycle, level in enumerate(levels):
        if outputs is None:
            row = [supply if level / grid > point else 0.0 for point in transitions]
        else:
            row = outputs(cycle, level)
        values = " ".join(f"{value:g}" for value in row)
        records.append(f'"trip_cycle {cycle} 0 {level} {values}"')
    lines = ["Circuit: * flash5 transitions", f"trip_cycles = {len(levels)}", f"trip_grid = {grid}",
             "trip_lsb_v = 0.015", "trip_refn_v = 0.8", "trip_refp_v = 1.28", f"trip_supply_v = {supply}"]
    return "\n".join(lines) + "\n", "\n".join(records) + "\n"


def staircase():
    return [int(step * GRID - GRID / 2) for step in range(34)]


def search(transitions):
    """The staircase, then two levels 1/32 LSB either side of each transition on the grid."""
    levels = staircase()
    for point in transitions:
        levels += [int(math.floor(point * GRID)) - GRID // 32, int(math.floor(point * GRID)) + GRID // 32]
    return levels


def post(tmp_path, files, capsys):
    for name, text in zip(("run.log", "trip.txt"), files):
        if text is not None:
            (tmp_path / name).write_text(text)
    status = trip.main([str(tmp_path), str(ROOT / "specs/flash5.yaml")])
    printed = capsys.readouterr().out
    values = {}
    for line in printed.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return status, values


# hand calculation: refn-referred transitions at k LSB, but the first at 0.9, the last at 31.2
# and the 16th at 16.4, so the endpoint LSB is 30.3 / 30 = 1.01 of the nominal one.
#   INL(16) = (16.4 - 0.9) / 1.01 - 15 = 0.34653
#   INL(k) = (0.11 - 0.01 k) / 1.01 elsewhere, largest in size at k = 30: -0.18812
#   DNL(15) = 1.4 / 1.01 - 1 = 0.38614, DNL(16) = 0.6 / 1.01 - 1 = -0.40594
#   DNL(1) = 1.1 / 1.01 - 1 = 0.08911, DNL(30) = 1.2 / 1.01 - 1 = 0.18812, others -0.00990
def test_hand_calculation():
    points = ideal()
    points[0], points[15], points[30] = 0.9, 16.4, 31.2
    dnl, inl = trip.bounds(*exact(points))
    assert dnl == pytest.approx(0.40594, abs=1e-5)
    assert inl == pytest.approx(0.34653, abs=1e-5)
    assert trip.missing_codes(*exact(points)) == 0


def dnl_case(past):
    # code 16 wide by d, the rest spread evenly so no other code or transition comes near a limit
    d = limit("dnl") - 1 / 16 + past
    points = ideal()
    below = np.arange(1, 17)
    above = np.arange(17, 32)
    points[:16] = below - d / 2 * (below - 1) / 15
    points[16:] = above + d / 2 * (31 - above) / 14
    return points


@pytest.mark.parametrize("past, fails", [(STEP, True), (-STEP, False)])
def test_dnl_at_the_worst_point_of_its_bracket(past, fails):
    points = dnl_case(past)
    dnl, inl = trip.bounds(*around(points))
    assert dnl == pytest.approx(limit("dnl") + past, abs=1e-9)
    assert (dnl > limit("dnl")) == fails
    assert inl < limit("inl")
    # the midpoints alone would read 1/16 LSB less
    assert trip.bounds(*exact(points))[0] == pytest.approx(limit("dnl") - 1 / 16 + past, abs=1e-9)


@pytest.mark.parametrize("past, fails", [(STEP, True), (-STEP, False)])
def test_inl_at_the_worst_point_of_its_bracket(past, fails):
    points = ideal()
    points[15] += limit("inl") - 1 / 32 + past
    dnl, inl = trip.bounds(*around(points))
    assert inl == pytest.approx(limit("inl") + past, abs=1e-9)
    assert (inl > limit("inl")) == fails
    assert dnl < limit("dnl")


@pytest.mark.parametrize("gap, fails", [(-STEP, True), (STEP, False)])
def test_missing_code_at_the_worst_point_of_its_brackets(gap, fails):
    low, high = around(ideal())
    low[15], high[15] = 16.5 - 1 / 16, 16.5
    low[16], high[16] = 16.5 + gap, 16.5 + gap + 1 / 16
    count = trip.missing_codes(low, high)
    assert (count > limit("missing_codes")) == fails
    assert count == (1 if fails else 0)
    # the midpoints are apart in both cases
    assert (low[16] + high[16]) / 2 > (low[15] + high[15]) / 2


@pytest.mark.parametrize("first, second", [(0.3, -0.5), (-0.5, 0.3)])
def test_largest_dnl_and_inl_in_either_order(first, second):
    points = ideal()
    points[9] += first
    points[19] += second
    dnl, inl = trip.bounds(*exact(points))
    assert dnl == pytest.approx(0.5)
    assert inl == pytest.approx(0.5)


@pytest.mark.parametrize("side", [-1, 1])
def test_worst_edge_on_either_side(side):
    low, high = exact(ideal())
    if side < 0:
        low[15] -= 0.2
    else:
        high[15] += 0.2
    dnl, inl = trip.bounds(low, high)
    assert dnl == pytest.approx(0.2)
    assert inl == pytest.approx(0.2)


@pytest.mark.parametrize("index", [0, 30])
def test_end_brackets_move_the_endpoint_lsb(index):
    # with the first or last transition anywhere in a 0.3 LSB bracket the LSB spans 30 to 30.3
    low, high = exact(ideal())
    if index == 0:
        low[0] -= 0.3
    else:
        high[30] += 0.3
    dnl, inl = trip.bounds(low, high)
    # the end code takes the whole 0.3 LSB over an LSB of 1.01, and the INL of the transition
    # next to the moved end is that code's DNL
    assert dnl == pytest.approx(1.3 / 1.01 - 1)
    assert inl == pytest.approx(1.3 / 1.01 - 1)


def test_end_to_end_log(tmp_path, capsys):
    points = ideal()
    points[9] += 0.25
    status, values = post(tmp_path, log(points, search(points)), capsys)
    assert status == 0
    assert values["missing_codes"] == 0
    assert values["transitions_found"] == 31
    assert values["widest_bracket_lsb"] == pytest.approx(1 / 16, abs=1 / GRID)
    # every bracket is 1/32 LSB either side of its transition. The worst DNL is code 9 from
    # 8 - 1/32 to 10.25 + 1/32 over the smallest endpoint LSB, (30 - 1/32 - 1 - 1/32) / 30; the
    # worst INL is transition 10 at 10.25 + 1/32 against the first at 1 - 1/32 and the last at
    # 31 - 1/32, whose LSB is exactly 1.
    assert values["dnl_lsb"] == pytest.approx(1.3125 / (29.9375 / 30) - 1, abs=1e-5)
    assert values["inl_lsb"] == pytest.approx(0.3125, abs=1e-5)
    for name in ("bist_l2_error_lsb", "bist_alpha_error_lsb"):
        assert math.isfinite(values[name]) and values[name] < 0.25
    assert values["bist_alpha_lsb"] == pytest.approx(check.read_settings(ROOT / "specs/flash5.yaml")["shift_lsb"], abs=0.25)


@pytest.mark.parametrize("wide", [4, 24])
def test_widest_bracket_in_either_order(tmp_path, capsys, wide):
    # comparator 5 and comparator 25 tested 1/16 LSB either side, the other one 1/32
    points = ideal()
    levels = staircase()
    for index, point in enumerate(points):
        half = GRID // 16 if index == wide else GRID // 32
        levels += [int(point * GRID) - half, int(point * GRID) + half]
    status, values = post(tmp_path, log(points, levels), capsys)
    assert status == 0
    assert values["widest_bracket_lsb"] == pytest.approx(1 / 8)


def test_brackets_do_not_depend_on_the_order_of_the_records(tmp_path, capsys):
    points = ideal()
    points[12] += 0.3
    levels = search(points)
    forward = post(tmp_path, log(points, levels), capsys)
    backward = post(tmp_path, log(points, levels[::-1]), capsys)
    assert forward[0] == backward[0] == 0
    assert forward[1] == backward[1]
    assert forward[1]["widest_bracket_lsb"] == pytest.approx(1 / 16, abs=1 / GRID)


@pytest.mark.parametrize("state", [0.0, SUPPLY])
def test_no_comparator_changes_state(tmp_path, capsys, state):
    text = log(ideal(), staircase(), outputs=lambda cycle, level: [state] * 31)
    status, values = post(tmp_path, text, capsys)
    assert status == 0
    assert values["missing_codes"] == 32
    assert values["missing_codes"] > limit("missing_codes")
    for name in trip.FIGURES[1:]:
        assert not math.isfinite(values[name])


def test_a_comparator_that_changes_twice_has_no_transition(tmp_path, capsys):
    points = ideal()

    def outputs(cycle, level):
        row = [SUPPLY if level / GRID > point else 0.0 for point in points]
        if level == staircase()[20]:
            row[10] = 0.0
        return row

    status, values = post(tmp_path, log(points, search(points), outputs=outputs), capsys)
    assert status == 0
    assert values["missing_codes"] == 2
    assert values["transitions_found"] == 30
    assert not math.isfinite(values["dnl_lsb"]) and not math.isfinite(values["inl_lsb"])


def test_an_undecided_output_leaves_no_transition(tmp_path, capsys):
    points = ideal()

    def outputs(cycle, level):
        row = [SUPPLY if level / GRID > point else 0.0 for point in points]
        if cycle == 40:
            row[30] = SUPPLY / 2
        return row

    status, values = post(tmp_path, log(points, search(points), outputs=outputs), capsys)
    assert status == 0
    # comparator 31 has no transition, so codes 30 and 31 may be missing
    assert values["missing_codes"] == 2
    assert values["transitions_found"] == 30


@pytest.mark.parametrize("missing", [0, 1])
def test_missing_log_or_records_fail(tmp_path, capsys, missing):
    points = ideal()
    files = list(log(points, search(points)))
    files[missing] = None
    status, values = post(tmp_path, files, capsys)
    assert status != 0
    assert all(math.isnan(values[name]) for name in trip.FIGURES)


# each damages run.log (0) or trip.txt (1)
GARBLED = {
    "short record": (1, lambda text: text.replace('"trip_cycle 5 0 4608 ', '"trip_cycle 5 0 ')),
    "word": (1, lambda text: text.replace('"trip_cycle 5 0 4608 ', '"trip_cycle 5 0 level ')),
    "gap": (1, lambda text: text.replace('"trip_cycle 5 ', '"trip_cycle 6 ')),
    "split record": (1, lambda text: text.replace(' 4608 1.8 ', ' 4608 1.8\n')),
    "no records": (1, lambda text: text.split("\n")[0] + "\n"),
    "half level": (1, lambda text: text.replace('"trip_cycle 5 0 4608 ', '"trip_cycle 5 0 4608.5 ')),
    "nan output": (1, lambda text: text.replace('"trip_cycle 5 0 4608 1.8', '"trip_cycle 5 0 4608 nan')),
    "count": (0, lambda text: text.replace("trip_cycles = 96", "trip_cycles = 97")),
    "unfinished": (0, lambda text: text.split("trip_cycles")[0]),
    "zero grid": (0, lambda text: text.replace("trip_grid = 1024", "trip_grid = 0")),
    "word figure": (0, lambda text: text.replace("trip_lsb_v = 0.015", "trip_lsb_v = lsb")),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_log_fails(tmp_path, capsys, name):
    points = ideal()
    files = list(log(points, search(points)))
    assert "trip_cycles = 96" in files[0]
    which, damage = GARBLED[name]
    garbled = damage(files[which])
    assert garbled != files[which]
    files[which] = garbled
    status, values = post(tmp_path, files, capsys)
    assert status != 0
    assert all(math.isnan(values[name]) for name in trip.FIGURES)


def test_bounds_reject_a_reversed_bracket():
    low, high = exact(ideal())
    high[4] -= 0.1
    with pytest.raises(trip.TripError):
        trip.bounds(low, high)


def test_trip_inl_against_the_ramp_histogram():
    # The ramp of the behavioural loop, with the comparator noise, against the endpoint INL of
    # the same transitions. The ramp has 256 samples a code, because at the 32 of the estimator
    # each end transition alone can be 1/64 LSB off and the INL error reaches 0.04 LSB.
    levels = check.read_case(ROOT / "tests/cases/flash5_transitions.txt")
    settings = check.read_settings(ROOT / "specs/flash5.yaml")
    lsb = (levels[-1] - levels[0]) / 30
    result = loop.measure(levels, settings["shift_lsb"] * lsb, np.random.default_rng(trip.SEED),
                          settings["margin_lsb"] * lsb, bits=settings["stimulus_bits"],
                          noise=trip.NOISE_V, per_code=256)
    error, _ = histogram.largest_error(result.ramp_inl, histogram.endpoint_inl(levels))
    assert error <= 1 / 32


# records of the tt run of the results document: trip.txt as the deck wrote it and the lines of
# run.log that start with trip_
RUN = ROOT / "tests/fixtures/trip_tt"
TT_FIGURES = {"missing_codes": 0, "dnl_lsb": 0.12863, "inl_lsb": 0.15593, "bist_l2_error_lsb": 0.080172,
              "bist_alpha_error_lsb": 0.077731, "bist_alpha_lsb": 6.0038, "widest_bracket_lsb": 0.0625}


def printed(capsys):
    """The figures that the post script printed, by name."""
    values = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def test_trip_inl_of_the_tt_run_against_the_ramp_histogram():
    # the same comparison on the bracket midpoints of the tt run
    run = trip.read_run((RUN / "run.log").read_text(), (RUN / "trip.txt").read_text())
    low, high, _ = trip.brackets(run)
    levels = (low + high) / 2
    settings = check.read_settings(ROOT / "specs/flash5.yaml")
    result = loop.measure(levels, settings["shift_lsb"], np.random.default_rng(trip.SEED),
                          settings["margin_lsb"], bits=settings["stimulus_bits"],
                          noise=trip.NOISE_V / run.lsb_v, per_code=256)
    error, _ = histogram.largest_error(result.ramp_inl, histogram.endpoint_inl(levels))
    assert error <= 1 / 32


# Records of the runs outside CI at commit 8495dba (RC extraction, the configuration that
# benches/trip_rc.sh writes), one folder a run: trip.txt as the deck wrote it and the lines of
# run.log that start with trip_. The figures are those that signoff sim printed for each run and
# that the results document gives.
RUNS = ROOT / "tests/fixtures/trip_8495dba"
CLEAN = {
    "tt": {"missing_codes": 0, "dnl_lsb": 0.12863, "inl_lsb": 0.15593, "bist_l2_error_lsb": 0.071243,
           "bist_alpha_error_lsb": 0.063837, "bist_alpha_lsb": 5.9995},
    "ss_hot_low": {"missing_codes": 0, "dnl_lsb": 0.12863, "inl_lsb": 0.158, "bist_l2_error_lsb": 0.077072,
                   "bist_alpha_error_lsb": 0.077679, "bist_alpha_lsb": 6.0032},
    "ff_cold_high": {"missing_codes": 0, "dnl_lsb": 0.12735, "inl_lsb": 0.125, "bist_l2_error_lsb": 0.081835,
                     "bist_alpha_error_lsb": 0.077411, "bist_alpha_lsb": 6.0081},
    "ss_cold_low": {"missing_codes": 0, "dnl_lsb": 0.2474, "inl_lsb": 0.2474, "bist_l2_error_lsb": 0.06322,
                    "bist_alpha_error_lsb": 0.062308, "bist_alpha_lsb": 6.0028},
}


# Records of the tt runs at commit 24132c3 made by benches/trip_rc.sh, one on signoff's RC netlist
# and one on our own RC extraction (EXTRACTION=own): trip.txt and the lines of run.log that start
# with trip_. The figures are those that signoff sim printed for each run.
OWN = ROOT / "tests/fixtures/trip_24132c3"
OWN_FIGURES = {
    "rc_tt": {"missing_codes": 0, "dnl_lsb": 0.12863, "inl_lsb": 0.15593, "bist_l2_error_lsb": 0.080172,
              "bist_alpha_error_lsb": 0.077731, "bist_alpha_lsb": 6.0038},
    "own_tt": {"missing_codes": 0, "dnl_lsb": 0.12735, "inl_lsb": 0.1875, "bist_l2_error_lsb": 0.076055,
               "bist_alpha_error_lsb": 0.073437, "bist_alpha_lsb": 6.01},
}


# Records of the trip runs of the CI run of commit 3e99fbb (.ci/run on a clean clone,
# signoff/flash5_sky130.toml, our own RC extraction), one folder a corner and one for the tt run of
# each block fault: trip.txt and the lines of run.log that start with trip_. The figures are those
# of its post.log.
CI = ROOT / "tests/fixtures/trip_3e99fbb"
CI_FIGURES = {
    "tt": {"missing_codes": 0, "dnl_lsb": 0.12735, "inl_lsb": 0.1875, "bist_l2_error_lsb": 0.075515,
           "bist_alpha_error_lsb": 0.073242, "bist_alpha_lsb": 6.0107},
    "ss_hot_low": {"missing_codes": 0, "dnl_lsb": 0.12863, "inl_lsb": 0.16424, "bist_l2_error_lsb": 0.079437,
                   "bist_alpha_error_lsb": 0.077882, "bist_alpha_lsb": 6.0018},
    "ff_cold_high": {"missing_codes": 0, "dnl_lsb": 0.1875, "inl_lsb": 0.21712, "bist_l2_error_lsb": 0.059805,
                     "bist_alpha_error_lsb": 0.073106, "bist_alpha_lsb": 6.0049},
}


RECORDS = {RUN: TT_FIGURES} | {RUNS / corner: figures | {"widest_bracket_lsb": 1 / 16}
                               for corner, figures in CLEAN.items()} \
    | {OWN / name: figures | {"widest_bracket_lsb": 1 / 16} for name, figures in OWN_FIGURES.items()} \
    | {CI / corner: figures | {"widest_bracket_lsb": 1 / 16} for corner, figures in CI_FIGURES.items()}


@pytest.mark.parametrize("folder", sorted(RECORDS), ids=lambda folder: folder.name)
def test_the_runs_outside_ci_give_the_figures_of_the_results(folder, capsys):
    status = trip.main([str(folder), str(ROOT / "specs/flash5.yaml")])
    values = printed(capsys)
    assert status == 0
    for name, wanted in RECORDS[folder].items():
        assert values[name] == pytest.approx(wanted, abs=5e-4), name


def test_the_ladder_fault_run_fails_the_dnl_row(capsys):
    # every strip of segment 16 at half width: the code across it is about 0.94 LSB too wide
    status = trip.main([str(RUNS / "ladder_half_width_dnl"), str(ROOT / "specs/flash5.yaml")])
    values = printed(capsys)
    assert status == 0
    assert values["missing_codes"] == 0
    assert values["dnl_lsb"] == pytest.approx(0.9375, abs=5e-4)
    assert values["dnl_lsb"] > limit("dnl_tt")


def test_the_input_short_run_fails_the_missing_codes_row(capsys):
    # comparator 16's inputs joined: it never changes state, and no DNL or INL can be formed
    status = trip.main([str(RUNS / "comparator_input_short"), str(ROOT / "specs/flash5.yaml")])
    values = printed(capsys)
    assert status == 0
    assert values["missing_codes"] == 21
    assert values["missing_codes"] > limit("missing_codes_tt")
    assert values["transitions_found"] == 30
    assert all(math.isnan(values[name]) for name in ("dnl_lsb", "inl_lsb"))


def folder_brackets(folder):
    run = trip.read_run((folder / "run.log").read_text(), (folder / "trip.txt").read_text())
    return trip.brackets(run)


def own_brackets(name):
    return folder_brackets(OWN / name)


def test_our_extraction_keeps_every_bracket_within_one_step():
    # every edge of every bracket equal on both netlists or one 1/16 LSB step apart
    own_low, own_high, own_reasons = own_brackets("own_tt")
    rc_low, rc_high, rc_reasons = own_brackets("rc_tt")
    assert not own_reasons and not rc_reasons
    for ours, theirs in ((own_low, rc_low), (own_high, rc_high)):
        steps = (ours - theirs) * 16
        assert np.all(np.abs(steps) <= 1 + 1e-9), steps
        assert np.allclose(steps, np.round(steps))


def listed_misses():
    rows = (ROOT / "signoff/pending").read_text().splitlines()
    return {row.split()[0] for row in rows if row.startswith("misses:")}


@pytest.mark.parametrize("corner", ["tt", "ss_hot_low", "ff_cold_high"])
def test_ci_brackets_against_signoffs_rc_netlist_of_the_same_layout(corner):
    # the CI run on our extraction (commit 3e99fbb) against the run on signoff's RC netlist of
    # commit 8495dba, whose layout and trip bench are the same: every edge equal or one 1/16 LSB
    # step apart, or the difference is a listed miss
    ours_low, ours_high, ours_reasons = folder_brackets(CI / corner)
    rc_low, rc_high, rc_reasons = folder_brackets(RUNS / corner)
    assert not ours_reasons and not rc_reasons
    steps = np.concatenate([(ours_low - rc_low) * 16, (ours_high - rc_high) * 16])
    assert np.allclose(steps, np.round(steps))
    if np.max(np.abs(steps)) > 1 + 1e-9:
        assert f"misses:flash5_rc_brackets_{corner}" in listed_misses(), steps


def test_the_ci_fault_runs_fail_their_rows(capsys):
    # the fault check of the same CI run: segment 16 with 6 of its 12 strips, and comparator
    # 16's inputs joined, each on our extraction of the patched block
    status = trip.main([str(CI / "ladder_half_width_dnl"), str(ROOT / "specs/flash5.yaml")])
    values = printed(capsys)
    assert status == 0
    assert values["missing_codes"] == 0
    assert values["dnl_lsb"] == pytest.approx(0.9375, abs=5e-4)
    assert values["dnl_lsb"] > limit("dnl_tt")
    status = trip.main([str(CI / "comparator_input_short"), str(ROOT / "specs/flash5.yaml")])
    values = printed(capsys)
    assert status == 0
    assert values["missing_codes"] == 22
    assert values["missing_codes"] > limit("missing_codes_tt")
    assert values["transitions_found"] == 30
