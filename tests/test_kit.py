from pathlib import Path

import pytest
import yaml

from eucrest import kit
from eucrest.kit import KitError

CASES = Path(__file__).parent / "cases"
SMALL = ("poly.1a", "poly.2", "licon.1")


def folder_state(path):
    return sorted((str(item.relative_to(path)), item.stat().st_size) for item in path.rglob("*"))


def test_sky130A_loads_with_every_required_rule():
    sky130 = kit.load("sky130A")

    assert sky130.name == "sky130A"
    assert sky130.grid == pytest.approx(0.005)
    for name in kit.REQUIRED["sky130A"]:
        assert sky130.rule(name) > 0
    assert sky130.devices["nmos"] == "sky130_fd_pr__nfet_01v8"


def test_ihp_sg13g2_is_an_accepted_name():
    ihp = kit.parse("ihp-sg13g2", (CASES / "kit_small.yaml").read_text(), SMALL)
    assert ihp.name == "ihp-sg13g2"
    assert ihp.rule("poly.2") == pytest.approx(0.21)

    # Until its rule file lands, loading stops at the missing file, never at the name.
    if (kit.KIT_DIR / "ihp-sg13g2.yaml").exists():
        assert kit.load("ihp-sg13g2").name == "ihp-sg13g2"
    else:
        with pytest.raises(KitError, match="no rule file") as error:
            kit.load("ihp-sg13g2")
        assert "unknown kit" not in str(error.value)


def test_small_rule_file_parses_in_nm():
    small = kit.parse("sky130A", (CASES / "kit_small.yaml").read_text(), SMALL)

    assert small.layer("poly") == (66, 20)
    assert small.nm("poly.1a") == 150
    assert small.nm("licon.1") == 170


@pytest.mark.parametrize("path", [None, CASES / "kit_small.yaml"])
def test_nokit_is_refused_and_writes_nothing(tmp_path, monkeypatch, path):
    monkeypatch.chdir(tmp_path)
    before = folder_state(kit.KIT_DIR)

    with pytest.raises(KitError) as error:
        kit.load("nokit", path)

    message = str(error.value)
    assert "nokit" in message
    for name in kit.KITS:
        assert name in message
    assert list(tmp_path.iterdir()) == []
    assert folder_state(kit.KIT_DIR) == before


def test_missing_rule_is_named():
    with pytest.raises(KitError, match=r"rule poly\.2 is missing"):
        kit.parse("sky130A", (CASES / "kit_missing_rule.yaml").read_text(), SMALL)


def test_missing_required_rule_of_the_kit_is_named(tmp_path):
    data = yaml.safe_load((kit.KIT_DIR / "sky130A.yaml").read_text())
    del data["rules"]["licon.1"]
    path = tmp_path / "sky130A.yaml"
    path.write_text(yaml.safe_dump(data))

    with pytest.raises(KitError, match=r"rule licon\.1 is missing"):
        kit.load("sky130A", path)


@pytest.mark.parametrize("case", ["kit_text_rule.yaml", "kit_bool_rule.yaml", "kit_nan_rule.yaml"])
def test_non_numeric_rule_is_named(case):
    with pytest.raises(KitError, match=r"rule poly\.2 is not a number"):
        kit.parse("sky130A", (CASES / case).read_text(), SMALL)


def test_rule_asked_for_but_absent_is_named():
    small = kit.parse("sky130A", (CASES / "kit_small.yaml").read_text(), SMALL)

    with pytest.raises(KitError, match=r"rule m1\.1 is not in the rule file"):
        small.rule("m1.1")


def test_use_map_naming_a_missing_rule_fails():
    text = """grid: 0.005
layers: {Activ: [1, 0]}
devices: {nmos: n}
rules: {Cnt.a: 0.16}
use: {contact: Cnt.a, contact_space: Cnt.b}
"""
    with pytest.raises(kit.KitError, match="Cnt.b"):
        kit.parse("ihp-sg13g2", text)


def test_use_map_takes_the_largest_of_a_list():
    text = """grid: 0.005
layers: {diff: [65, 20]}
devices: {nmos: n}
rules: {nsd.5a: 0.125, psd.5a: 0.13}
use: {implant: [nsd.5a, psd.5a]}
"""
    for order in ("[nsd.5a, psd.5a]", "[psd.5a, nsd.5a]"):
        loaded = kit.parse("sky130A", text.replace("[nsd.5a, psd.5a]", order))
        assert loaded.rule("implant") == 0.13
        assert loaded.nm("implant") == 130


def test_role_naming_a_missing_layer_fails():
    text = """grid: 0.005
layers: {Activ: [1, 0]}
devices: {nmos: n}
rules: {Cnt.a: 0.16}
roles: {diff: Activ, poly: GatPoly, li1: null}
"""
    with pytest.raises(kit.KitError, match="GatPoly"):
        kit.parse("ihp-sg13g2", text)
    loaded = kit.parse("ihp-sg13g2", text.replace(", poly: GatPoly", ""))
    assert loaded.layer("li1") is None and not loaded.has("li1") and loaded.has("diff")
