"""Comparator noise: the .noise integral against a hand calculation, and the two-level post script."""
import math
import os
import re
from pathlib import Path

import pytest

from eucrest import kit as kits
from eucrest import library
from eucrest.benches import levels
from spice_run import run_deck

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
IHP_MODELS = PDK / "ihp-sg13g2/libs.tech/ngspice"
KITS = {
    "sky130A": dict(
        bench="benches/noise.sp", vdd=1.8,
        models=[PDK / "sky130A/libs.tech/combined/sky130.lib.spice"],
        header=".lib {0} tt", osdi=[], init=["set ngbehavior=hsa"],
        probe="@m.xdut.xpre_{device}.msky130_fd_pr__nfet_01v8[{param}]", current="id"),
    "ihp-sg13g2": dict(
        bench="benches/sg13g2/noise.sp", vdd=1.2,
        models=[IHP_MODELS / "models/cornerMOSlv.lib", IHP_MODELS / "models/cornerRES.lib"],
        header=".lib {0} mos_tt\n.lib {1} res_typ",
        osdi=[IHP_MODELS / "osdi/psp103.osdi", IHP_MODELS / "osdi/r3_cmc.osdi"], init=[],
        probe="@n.xdut.xpre_{device}.nsg13_lv_nmos[{param}]", current="ids"),
}
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 300.15


def hand_noise_uv(gm, drain_current, load, bandwidth):
    """Pair (gamma = n/2, weak inversion) and loads, referred to the input, over the noise bandwidth."""
    thermal = 4 * BOLTZMANN * KELVIN
    slope = drain_current / (gm * BOLTZMANN * KELVIN / CHARGE)
    pair = 2 * thermal * (slope / 2) / gm
    loads = 2 * thermal / (gm ** 2 * load)
    return math.sqrt((pair + loads) * bandwidth) * 1e6


def comparator_netlist(kitname, folder):
    kit = kits.load(kitname)
    sizes = library.load_spec(ROOT / "specs/flash5.yaml", kitname)["kits"][kitname]["sizes"]
    cell = library.CELLS["comparator"](kit, preamp=sizes["preamp"], latch=sizes["latch"])
    path = folder / "comparator.spice"
    cell.schematic.write(path)
    return path


@pytest.mark.parametrize("kitname", sorted(KITS))
def test_noise_matches_hand_calculation(tmp_path, kitname):
    setup = KITS[kitname]
    for model in setup["models"] + setup["osdi"]:
        assert model.is_file(), f"no model file {model}"
    # the kits' own ngspice settings, as sign-off runs them
    lines = setup["init"] + [f"osdi {path}" for path in setup["osdi"]]
    (tmp_path / ".spiceinit").write_text("".join(line + "\n" for line in lines))
    netlist = comparator_netlist(kitname, tmp_path)
    title, body = (ROOT / setup["bench"]).read_text().split("\n", 1)
    probe = setup["probe"]
    probes = " ".join(probe.format(device=device, param=param)
                      for device in ("m1", "m2") for param in ("gm", setup["current"]))
    assert "\nop\n" in body
    body = body.replace("\nop\n", f"\nop\nprint {probes}\n", 1)
    header = setup["header"].format(*setup["models"])
    text = f"{title}\n{header}\n.include {netlist}\n{body}"
    figures = run_deck(tmp_path, text)

    for name in ("input_uv", "noise_bw_mhz", "pre_p_mv", "pre_n_mv"):
        assert math.isfinite(figures.get(name, math.nan)), f"{name} missing"
    devices = []
    for device, output in (("m1", "pre_n_mv"), ("m2", "pre_p_mv")):
        gm = figures[probe.format(device=device, param="gm")]
        current = figures[probe.format(device=device, param=setup["current"])]
        load = (setup["vdd"] - figures[output] / 1e3) / current
        devices.append((gm, current, load))

    # the pair is symmetric at mid-scale, so either side gives the hand figure
    gm, current, load = devices[0]
    assert devices[1][0] == pytest.approx(gm, rel=0.01)
    hand = hand_noise_uv(gm, current, load, figures["noise_bw_mhz"] * 1e6)
    ratio = figures["input_uv"] / hand
    print(f"noise at tt on {kitname}, schematic: .noise {figures['input_uv']:.1f} uV, hand {hand:.1f} uV, "
          f"ratio {ratio:.2f} (limit 1.4 either way)")
    assert 1 / 1.4 <= ratio <= 1.4, (
        f".noise {figures['input_uv']:.1f} uV against hand {hand:.1f} uV (ratio {ratio:.2f}; "
        f"gm {gm * 1e6:.1f} uS, Id {current * 1e6:.2f} uA, R {load / 1e3:.1f} kOhm)")


def test_hand_calculation_load_term():
    # 100 uS, 5 uA (n = 1.93), 100 kOhm, 100 MHz
    pair = 2 * 4 * BOLTZMANN * KELVIN * (5e-6 / (100e-6 * BOLTZMANN * KELVIN / CHARGE) / 2) / 100e-6
    loads = 2 * 4 * BOLTZMANN * KELVIN / (100e-6 ** 2 * 1e5)
    assert hand_noise_uv(100e-6, 5e-6, 1e5, 1e8) == pytest.approx(math.sqrt((pair + loads) * 1e8) * 1e6)
    assert hand_noise_uv(100e-6, 5e-6, 1e5, 1e8) > hand_noise_uv(100e-6, 5e-6, 1e9, 1e8)


def test_sigma_of_one_sigma_apart():
    normal = levels.NormalDist()
    low, high = round(250 * normal.cdf(-1)), round(250 * normal.cdf(1))
    sigma = levels.transition_sigma(400.0, 250, low, high)
    assert sigma == pytest.approx(200.0, rel=0.02)


@pytest.mark.parametrize("low, high, finite", [
    (0, 160, False), (1, 160, True),
    (20, 250, False), (20, 249, True),
    (100, 100, False), (100, 101, True),
])
def test_shares_at_their_limits(low, high, finite):
    assert math.isfinite(levels.transition_sigma(500.0, 250, low, high)) == finite


def test_levels_in_both_orders():
    assert levels.transition_sigma(500.0, 250, 30, 200) > 0
    assert math.isnan(levels.transition_sigma(500.0, 250, 200, 30))


def test_decisions_at_the_minimum():
    assert math.isfinite(levels.transition_sigma(500.0, 200, 20, 160))
    assert math.isnan(levels.transition_sigma(500.0, 199, 20, 160))


def test_counts_out_of_range_fail():
    with pytest.raises(levels.LevelsError):
        levels.transition_sigma(500.0, 250, 20, 251)
    with pytest.raises(levels.LevelsError):
        levels.transition_sigma(500.0, 250, 20.5, 160)


LOG = """searches_found = 2.000000e+00
delta_uv = 6.160780e+02
decisions = 2.500000e+02
high_low = 2.000000e+01
high_high = 1.600000e+02
"""


def run_post(tmp_path, text, capsys):
    (tmp_path / "run.log").write_text(text)
    status = levels.main([str(tmp_path)])
    return status, capsys.readouterr().out


def test_post_script_reads_the_log(tmp_path, capsys):
    status, out = run_post(tmp_path, LOG, capsys)
    assert status == 0
    sigma = float(re.search(r"transition_sigma_uv = (\S+)", out).group(1))
    assert sigma == pytest.approx(349.3, rel=1e-3)


@pytest.mark.parametrize("text", [
    LOG.replace("high_high = 1.600000e+02\n", ""),
    LOG.replace("high_low = 2.000000e+01", "high_low = abc"),
    LOG.replace("delta_uv = 6.160780e+02", "delta_uv = nan"),
    "",
])
def test_post_script_fails_on_missing_or_garbled_log(tmp_path, capsys, text):
    status, out = run_post(tmp_path, text, capsys)
    assert status != 0
    assert "transition_sigma_uv = nan" in out


def test_post_script_fails_without_a_log(tmp_path, capsys):
    status = levels.main([str(tmp_path / "absent")])
    assert status != 0
    assert "transition_sigma_uv = nan" in capsys.readouterr().out


def test_post_script_fails_when_a_search_missed(tmp_path, capsys):
    status, out = run_post(tmp_path, LOG.replace("searches_found = 2.000000e+00",
                                                 "searches_found = 1.000000e+00"), capsys)
    assert status == 0
    assert "transition_sigma_uv = nan" in out
