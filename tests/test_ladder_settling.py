"""The ladder decks' figures on an ideal ladder, with known segments and currents drawn from its taps."""
import re
import subprocess
from pathlib import Path

import pytest

from ladder_chain import TAPS, tap_moves as errors, transfer

ROOT = Path(__file__).resolve().parents[1]
DECKS = {"sky130A": ROOT / "benches/ladder_settling.sp", "ihp-sg13g2": ROOT / "benches/sg13g2/ladder_settling.sp"}
RESISTANCE = {"sky130A": ROOT / "benches/ladder.sp", "ihp-sg13g2": ROOT / "benches/sg13g2/ladder.sp"}
LSB_MV = {"sky130A": 15.0, "ihp-sg13g2": 12.5}
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")

# stand-ins for the kit diode and the comparator, so the deck's own control section runs alone
STAND_INS = """
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 nf=1
R1 d s 10k
.ends
.subckt sg13_lv_nmos d g s b w=1 l=1 ng=1
R1 d s 10k
.ends
.subckt comparator vinp vinn clk out bias vdd vss
R1 out vss 1meg
.ends
"""


def ladder(segments):
    ports = " ".join(f"tap{k}" for k in range(1, TAPS + 1))
    nodes = ["refn"] + [f"tap{k}" for k in range(1, TAPS + 1)] + ["refp"]
    lines = [f".subckt ladder refp refn {ports} vss"]
    lines += [f"R{k + 1} {nodes[k]} {nodes[k + 1]} {ohm}" for k, ohm in enumerate(segments)]
    return "\n".join(lines + [".ends"]) + "\n"


def injection(tap, amps, start, stop):
    """A current out of a tap while start < t < stop (ns)."""
    return (f"Iinj{tap}_{start} tap{tap} 0 pwl(0 0 {start}n 0 {start + 0.01}n {amps} "
            f"{stop}n {amps} {stop + 0.01}n 0)\n")


def run(folder, kitname, segments, injections, ladder_text=None, decks=DECKS):
    text = decks[kitname].read_text().replace(".end\n", "")
    text += STAND_INS + (ladder(segments) if ladder_text is None else ladder_text) + "".join(injections) + ".end\n"
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


@pytest.mark.parametrize("kitname", sorted(DECKS))
@pytest.mark.parametrize("first, second", [(3.0e-6, 1.0e-6), (1.0e-6, 3.0e-6)])
def test_worst_tap_in_either_order(tmp_path, kitname, first, second):
    segments = [100.0] * 32
    currents = {4: first, 28: second}
    # the step up is measured at 32 and 41 ns, the step down at 72 and 81 ns
    injections = [injection(tap, amps, 30, 45) for tap, amps in currents.items()]
    result, figures = run(tmp_path, kitname, segments, injections)
    assert result.returncode == 0, result.stdout[-2000:]
    expected = errors(segments, currents)
    tap = max(expected, key=expected.get)
    assert figures["up_10ns_tap"] == tap and figures["up_19ns_tap"] == tap
    assert figures["up_19ns_mv"] == pytest.approx(expected[tap] * 1e3, rel=0.01)
    assert figures["down_19ns_mv"] < 0.01 and figures["steady_mv"] < 0.01


@pytest.mark.parametrize("kitname", sorted(DECKS))
def test_error_just_past_a_sixteenth_of_an_lsb_reads_past_the_limit(tmp_path, kitname):
    segments = [100.0] * 32
    # tap 16 sits on 800 Ohm, so a current 2 % over the limit
    limit = LSB_MV[kitname] / 16
    amps = limit * 1.02e-3 / 800
    result, figures = run(tmp_path, kitname, segments, [injection(16, amps, 70, 85)])
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["limit_mv"] == pytest.approx(limit)
    assert figures["down_19ns_tap"] == 16
    assert figures["down_19ns_mv"] == pytest.approx(limit * 1.02, rel=0.005)
    assert figures["down_19ns_mv"] > figures["limit_mv"]
    assert figures["up_19ns_mv"] < 0.01


@pytest.mark.parametrize("kitname", sorted(DECKS))
@pytest.mark.parametrize("high, low", [(3, 30), (30, 3)])
def test_largest_and_smallest_segment_in_either_order(tmp_path, kitname, high, low):
    segments = [100.0] * 32
    segments[high - 1] = 110.0
    segments[low - 1] = 95.0
    result, figures = run(tmp_path, kitname, segments, [])
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["segment_max_ohm"] == pytest.approx(110.0, rel=1e-4)
    assert figures["segment_min_ohm"] == pytest.approx(95.0, rel=1e-4)
    assert figures["ladder_ohm"] == pytest.approx(3205.0, rel=1e-4)


@pytest.mark.parametrize("kitname", sorted(DECKS))
def test_a_ladder_without_a_tap_prints_no_figures(tmp_path, kitname):
    text = ladder([100.0] * 32).replace(" tap7 ", " tap7x ", 1)
    result, figures = run(tmp_path, kitname, [], [], ladder_text=text)
    assert result.returncode != 0 or all(figures.get(name) != figures.get(name) for name in
                                         ("segment_max_ohm", "up_19ns_mv", "down_19ns_mv"))


@pytest.mark.parametrize("kitname", sorted(RESISTANCE))
@pytest.mark.parametrize("high, low", [(2, 31), (31, 2)])
def test_resistance_deck_in_either_order(tmp_path, kitname, high, low):
    segments = [100.0] * 32
    segments[high - 1] = 150.5
    segments[low - 1] = 90.0
    result, figures = run(tmp_path, kitname, segments, [], decks=RESISTANCE)
    assert result.returncode == 0, result.stdout[-2000:]
    # just past the 150 Ohm of the ladder_segment row
    assert figures["segment_max_ohm"] == pytest.approx(150.5, rel=1e-5) and figures["segment_max_ohm"] > 150
    assert figures["segment_min_ohm"] == pytest.approx(90.0, rel=1e-5)
    assert figures["ladder_ohm"] == pytest.approx(3240.5, rel=1e-5)


@pytest.mark.parametrize("kitname", sorted(RESISTANCE))
def test_resistance_deck_without_a_tap_prints_no_figures(tmp_path, kitname):
    text = ladder([100.0] * 32).replace(" tap20 ", " tap20x ", 1)
    result, figures = run(tmp_path, kitname, [], [], ladder_text=text, decks=RESISTANCE)
    assert result.returncode != 0 or all(figures.get(name) != figures.get(name) for name in
                                         ("segment_max_ohm", "segment_min_ohm", "ladder_ohm"))
