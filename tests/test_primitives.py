"""Every primitive draws and writes on both kits; bad sizes and names fail before writing."""
import pytest

from eucrest import kit as kits
from eucrest import library


@pytest.mark.parametrize("kitname", ["sky130A", "ihp-sg13g2"])
@pytest.mark.parametrize("name", sorted(library.PRIMITIVES))
def test_each_primitive_writes(tmp_path, name, kitname):
    written = library.prim(name, kitname, {}, tmp_path)
    assert sorted(path.suffix for path in written) == [".cdl", ".gds", ".spice"]
    assert all(path.stat().st_size > 0 for path in written)


@pytest.mark.parametrize("name, params, word", [
    ("mos", {"w": 0.41}, "difftap.2"),
    ("mos", {"l": 0.14}, "poly.1a"),
    ("mos", {"fingers": 0}, "fingers"),
    ("mos", {"kind": "x"}, "kind"),
    ("resistor", {"l": 0}, "positive"),
    ("tapstrip", {"length": -1}, "positive"),
    ("guardring", {"kind": "q"}, "kind"),
    ("mirror", {"ratios": 0}, "whole number"),
    ("mirror", {"ratios": "1,2.5"}, "whole number"),
    ("mirror", {"fingers": 1, "ratios": 1}, "single finger"),
])
def test_bad_sizes_fail_and_write_nothing(tmp_path, name, params, word):
    with pytest.raises(ValueError, match=word):
        library.prim(name, "sky130A", params, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_a_name_that_is_a_path_fails(tmp_path):
    with pytest.raises(ValueError, match="cell name"):
        library.prim("mos", "sky130A", {"name": "../x"}, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_unknown_kit_fails_first(tmp_path):
    with pytest.raises(kits.KitError, match="sky130A, ihp-sg13g2"):
        library.prim("mos", "nokit", {}, tmp_path / "out")
    assert not (tmp_path / "out").exists()
