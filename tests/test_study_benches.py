"""The study's decks against figures worked from the operating point, and on an ideal comparator."""
import math
from pathlib import Path

import pytest

from eucrest import kit as kits
from eucrest import library
from eucrest.study import run
from spice_run import run_deck

ROOT = Path(__file__).resolve().parents[1]
STAND_IN = ROOT / "tests/cases/study/clocked_comparator.spice"
LIMITS = ROOT / "signoff/flash5_sky130.limits.toml"
SKY130 = "sky130_fd_pr__{0}fet_01v8"


def simulate(folder, deck, netlists, extra=""):
    """One deck at tt on sky130A with the study's own header."""
    corner = run.load_corners(LIMITS)["tt"]
    models, init = run.kit_rules("sky130A")
    text = run.run_deck("test deck", models(corner, 0), corner, 0, netlists, (ROOT / deck).read_text())
    if extra:
        text = text.replace(".endc", extra + "\n.endc", 1)
    (folder / ".spiceinit").write_text("".join(line + "\n" for line in init()))
    return run_deck(folder, text)


def built_netlists(folder):
    kit = kits.load("sky130A")
    sizes = library.load_spec(ROOT / "specs/flash5.yaml", "sky130A")["kits"]["sky130A"]["sizes"]
    paths = []
    for name, args in (("comparator", dict(preamp=sizes["preamp"], latch=sizes["latch"])),
                       ("preamp", sizes["preamp"])):
        path = folder / f"{name}.spice"
        library.CELLS[name](kit, **args).schematic.write(path)
        paths.append(path)
    return paths


def probe(device, param, kind="n"):
    return f"@m.xdut.xpre_{device}.m{SKY130.format(kind)}[{param}]"


def test_static_power_is_tail_current_times_supply(tmp_path):
    netlists = built_netlists(tmp_path)
    power = simulate(tmp_path, "benches/study/power.sp", netlists)
    (tmp_path / "gain").mkdir()
    preamp = simulate(tmp_path / "gain", "benches/preamp.sp", netlists)
    hand = preamp["tail_ua"] * 1.8
    assert power["static_uw"] == pytest.approx(hand, rel=0.05)
    assert power["total_uw"] > power["static_uw"]


def test_pload_gain_matches_its_output_conductance(tmp_path):
    netlist = ROOT / "benches/study/sky130A/pload.spice"
    figures = simulate(tmp_path, "benches/preamp.sp", [netlist])
    (tmp_path / "op").mkdir()
    deck = (ROOT / "benches/offset.sp").read_text()
    probes = [probe("m1", "gm"), probe("m1", "gds"), probe("m5", "gds", "p"), probe("m7", "gds", "p")]
    op = simulate(tmp_path / "op", "benches/offset.sp", [netlist],
                  extra="op\nprint " + " ".join(probes))
    assert "vtap=1.04" in deck
    # half circuit: the output sees the pair, the load and the sense device to the virtual ground
    hand = op[probes[0]] / (op[probes[1]] + op[probes[2]] + op[probes[3]])
    assert figures["gain_mid"] == pytest.approx(hand, rel=0.15)


def test_integrating_gain_matches_its_drop(tmp_path):
    netlist = ROOT / "benches/study/sky130A/integrating.spice"
    figures = simulate(tmp_path, "benches/study/gain.sp", [netlist])
    (tmp_path / "op").mkdir()
    probes = [probe("m1", "gm"), probe("m1", "id")]
    op = simulate(tmp_path / "op", "benches/offset.sp", [netlist], extra="op\nprint " + " ".join(probes))
    # a pair at constant current integrates its spread in the ratio gm/Id to its common-mode drop
    hand = op[probes[0]] / op[probes[1]] * figures["drop_mv"] / 1000
    assert 0.6 * hand < figures["gain_mid"] < 1.2 * hand


def stand_in(folder, deck, stuck):
    title, body = (ROOT / deck).read_text().split("\n", 1)
    return run_deck(folder, f"{title}\n.param stuck={stuck}\n.include {STAND_IN}\n{body}")


@pytest.mark.parametrize("deck", ["benches/study/gain.sp", "benches/study/sg13g2/gain.sp"])
def test_gain_without_latch_clock_prints_nan(tmp_path, deck):
    figures = stand_in(tmp_path, deck, 0)
    assert math.isnan(figures["gain"])


@pytest.mark.parametrize("deck", ["benches/study/power.sp", "benches/study/sg13g2/power.sp"])
def test_power_of_a_working_comparator(tmp_path, deck):
    figures = stand_in(tmp_path, deck, 0)
    assert math.isfinite(figures["total_uw"])
    assert figures["static_uw"] == pytest.approx(0, abs=1)


@pytest.mark.parametrize("deck", ["benches/study/power.sp", "benches/study/sg13g2/power.sp"])
def test_power_of_a_stuck_comparator_prints_nan(tmp_path, deck):
    figures = stand_in(tmp_path, deck, 1)
    assert math.isnan(figures["total_uw"])


@pytest.mark.parametrize("deck", ["benches/speed_comparator.sp", "benches/sg13g2/speed_comparator.sp"])
def test_decision_time_without_preamp_response(tmp_path, deck):
    figures = stand_in(tmp_path, deck, 0)
    assert math.isfinite(figures["decision_ns"]) and figures["decision_ns"] > 0
    assert math.isnan(figures["preamp_tau_ns"])


@pytest.mark.parametrize("deck", ["benches/speed_comparator.sp", "benches/sg13g2/speed_comparator.sp"])
def test_decision_time_of_a_stuck_comparator_prints_nan(tmp_path, deck):
    figures = stand_in(tmp_path, deck, 1)
    assert math.isnan(figures["decision_ns"])
