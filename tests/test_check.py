"""make check-estimator and make check-paper: their limits, the fixed case and bad input."""
from pathlib import Path

import numpy as np
import pytest

from eucrest.bist import check, paper

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)

PASSING = {"case_inl_lsb": 0.40, "stimulus_bits": 2.0, "shift_lsb": 6.0, "l2_alpha_lsb": 6.0,
           "alpha_first_alpha_lsb": 6.0, "l2_error_lsb": 0.1, "alpha_first_error_lsb": 0.1}


def figures(**changes):
    return dict(PASSING, **changes)


def test_fixed_case_passes(capsys):
    assert check.main([]) == 0
    assert "passed" in capsys.readouterr().out


def test_fixed_case_has_its_inl():
    levels = check.read_case(check.CASE)
    assert levels.size == 31
    place = np.arange(31)
    inl = (levels - levels[0]) / ((levels[-1] - levels[0]) / 30) - place
    assert np.abs(inl).max() == pytest.approx(0.40, abs=1e-3)


@pytest.mark.parametrize("name", ["l2_alpha_lsb", "alpha_first_alpha_lsb"])
def test_shift_limit(name):
    assert check.judge(figures(**{name: 6.0 + 0.2499})) == []
    assert check.judge(figures(**{name: 6.0 - 0.2499})) == []
    assert "shift" in check.judge(figures(**{name: 6.0 + 0.2501}))[0]
    assert "shift" in check.judge(figures(**{name: 6.0 - 0.2501}))[0]
    # alpha of the other sign, as swapped counts give it
    assert "shift" in check.judge(figures(**{name: -6.0}))[0]


@pytest.mark.parametrize("name", ["l2_error_lsb", "alpha_first_error_lsb"])
def test_inl_limit(name):
    assert check.judge(figures(**{name: 0.2499})) == []
    assert "ramp INL" in check.judge(figures(**{name: 0.2501}))[0]
    assert check.judge(figures(**{name: float("nan")}))


def test_flat_case_fails():
    assert "straight line" in check.judge(figures(case_inl_lsb=0.2499))[0]
    assert check.judge(figures(case_inl_lsb=0.2501)) == []


@pytest.mark.parametrize("text, message", [
    ("0.8\n0.9\nabc\n1.1\n", "is not a number"),
    ("0.8\n0.9\nnan\n1.1\n", "not finite"),
    ("0.8\n0.9\n", "at least 4"),
    ("0.8\n0.9\n0.85\n1.1\n", "do not rise"),
])
def test_garbled_case_fails(tmp_path, capsys, text, message):
    path = tmp_path / "case.txt"
    path.write_text(text)
    assert check.main([str(path)]) == 2
    assert message in capsys.readouterr().err


def test_missing_case_and_settings_fail(tmp_path, capsys):
    assert check.main([str(tmp_path / "none.txt")]) == 2
    spec = tmp_path / "spec.yaml"
    spec.write_text("resolution: 5\nbist: {shift_lsb: 6}\n")
    assert check.main(["--spec", str(spec)]) == 2
    assert "bist settings" in capsys.readouterr().err


LIMITS = """
[[spec]]
name = "paper_l2"
figure = "paper.l2_error_lsb"
max = 0.05

[[spec]]
name = "paper_alpha"
figure = "paper.alpha_error_lsb"
max = 0.3
"""


def test_paper_limits_read_from_the_locked_file():
    limits = paper.read_limits("signoff/flash5_sky130.limits.toml")
    assert limits == {"l2_error_lsb": ("paper_l2", 0.05), "alpha_error_lsb": ("paper_alpha", 0.3)}


@pytest.mark.parametrize("l2, alpha, failed", [
    (0.0499, 0.2999, []),
    (0.0501, 0.2999, ["paper_l2"]),
    (0.0499, 0.3001, ["paper_alpha"]),
    (0.0501, 0.3001, ["paper_l2", "paper_alpha"]),
    (float("nan"), 0.1, ["paper_l2"]),
])
def test_paper_limits(tmp_path, l2, alpha, failed):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    failures = paper.judge({"l2_error_lsb": l2, "alpha_error_lsb": alpha}, paper.read_limits(path))
    assert [message.split(":")[0].split()[1] for message in failures] == failed


@pytest.mark.parametrize("text, message", [
    (LIMITS.replace('name = "paper_alpha"', 'name = "other"'), "no row paper_alpha"),
    (LIMITS.replace("max = 0.3", 'max = "0.3"'), "no numeric max"),
    (LIMITS.replace("paper.l2_error_lsb", "trip.l2_error_lsb"), "not paper.l2_error_lsb"),
    ("[[spec]\nname = ", "not valid TOML"),
])
def test_paper_bad_limits(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(paper.LimitsError, match=message):
        paper.read_limits(path)
    assert paper.main(["--limits", str(path)]) == 2


def test_sweep_prints_every_shift(capsys):
    from eucrest.bist import sweep
    assert sweep.main(["--sets", "1"]) == 0
    rows = [line for line in capsys.readouterr().out.splitlines() if line[:1] == " "]
    assert len(rows) == len(sweep.SHIFTS_LSB) * len(sweep.NOISE_LSB)


def test_paper_draw_of_seed_20261223():
    rows = paper.draw(20261223, 10)
    l2 = np.array([row[1] for row in rows])
    alpha = np.array([row[2] for row in rows])
    assert [row[0] for row in rows] == list(range(10))
    assert int(np.sum(l2 > 0.05)) == 5
    assert l2.max() == pytest.approx(0.0613, abs=1e-4)
    assert alpha.max() == pytest.approx(0.0647, abs=1e-4)


@pytest.mark.parametrize("argv", [["--draw", "1", "--converters", "0"], ["--draw", "1", "--converters", "-3"]])
def test_paper_draw_needs_a_converter(argv, capsys):
    assert paper.main(argv) == 2
    assert "--converters must be at least 1" in capsys.readouterr().err


def test_paper_draw_garbled_seed():
    with pytest.raises(SystemExit) as stop:
        paper.main(["--draw", "twenty"])
    assert stop.value.code == 2
