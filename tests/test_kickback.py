"""Kickback deck on an ideal ladder with known injections, and the hand figure against it."""
import math
import re
import subprocess
from pathlib import Path

import pytest

from eucrest.study import kickback
from ladder_chain import TAPS, tap_moves as moves, transfer

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/kickback"
DECKS = {"sky130A": ROOT / "benches/study/kickback.sp", "ihp-sg13g2": ROOT / "benches/study/sg13g2/kickback.sp"}
INCLUDE = re.compile(r"^\.include\s+\S+\s*$", re.MULTILINE | re.IGNORECASE)
SEGMENT = 100.0

# stand-ins for the kit diode, so the deck's own control section runs alone
STAND_INS = """
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 nf=1
R1 d s 10k
.ends
.subckt sg13_lv_nmos d g s b w=1 l=1 ng=1
R1 d s 10k
.ends
"""
QUIET = """
.subckt comparator vinp vinn clk out bias vdd vss
R1 out vss 1meg
.ends
"""


def kicking(farad, volts, rise_ns):
    """A comparator whose input draws farad * volts from its tap over rise_ns from each rising edge."""
    return f"""
.subckt comparator vinp vinn clk out bias vdd vss
Ckick vinn kick {farad}
Vkick kick vss pulse(0 {-volts} 1n {rise_ns}n 50p 9n 20n)
R1 out vss 1meg
.ends
"""


def ladder(segments, farad=0.0):
    ports = " ".join(f"tap{k}" for k in range(1, TAPS + 1))
    nodes = ["refn"] + [f"tap{k}" for k in range(1, TAPS + 1)] + ["refp"]
    lines = [f".subckt ladder refp refn {ports} vss"]
    lines += [f"R{k + 1} {nodes[k]} {nodes[k + 1]} {ohm}" for k, ohm in enumerate(segments)]
    if farad:
        lines += [f"C{k} tap{k} vss {farad}" for k in range(1, TAPS + 1)]
    return "\n".join(lines + [".ends"]) + "\n"


def injection(tap, amps, start, stop):
    """A current out of a tap while start < t < stop (ns)."""
    return (f"Iinj{tap}_{start} tap{tap} 0 pwl(0 0 {start}n 0 {start + 0.01}n {amps} "
            f"{stop}n {amps} {stop + 0.01}n 0)\n")


def run(folder, kitname, ladder_text, comparator=QUIET, extra="", prepare=None):
    text = DECKS[kitname].read_text()
    assert len(INCLUDE.findall(text)) == 1
    text = INCLUDE.sub(lambda match: ladder_text.strip(), text).replace(".end\n", "")
    text += STAND_INS + comparator + extra + ".end\n"
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    if prepare:
        prepare(folder)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=300, stdin=subprocess.DEVNULL)
    figures = {}
    for line in result.stdout.splitlines():
        match = kickback.FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


# deck on an ideal ladder

@pytest.mark.parametrize("kitname", sorted(DECKS))
@pytest.mark.parametrize("first, second", [(3.0e-6, 1.0e-6), (1.0e-6, 3.0e-6)])
def test_worst_tap_and_instant_in_either_order(tmp_path, kitname, first, second):
    segments = [SEGMENT] * 32

    # tap 5 is drawn on only at 0.5 ns after the edge, tap 26 only at 3 ns
    extra = injection(5, first, 61.3, 61.7) + injection(26, second, 63.8, 64.2)
    result, figures = run(tmp_path, kitname, ladder(segments), extra=extra)
    assert result.returncode == 0, result.stdout[-2000:]
    early = moves(segments, {5: first})
    late = moves(segments, {26: second})
    if early[5] > late[26]:
        tap, delay, expected = 5, 0.5, early[5]
    else:
        tap, delay, expected = 26, 3.0, late[26]
    assert figures["tap_error_tap"] == tap
    assert figures["tap_error_at_ns"] == delay
    assert figures["tap_error_mv"] == pytest.approx(expected * 1e3, rel=0.01)
    assert figures["tap_error_edge_mv"] < 0.01
    assert figures["ladder_ohm"] == pytest.approx(3200.0, rel=1e-4)


@pytest.mark.parametrize("kitname", sorted(DECKS))
@pytest.mark.parametrize("first, second", [(0.6e-6, 0.3e-6), (0.3e-6, 0.6e-6)])
def test_edge_figure_reads_the_edge_alone(tmp_path, kitname, first, second):
    segments = [SEGMENT] * 32

    # two draws across the edge at 61 ns, and a larger one at 1 ns after it
    extra = injection(12, first, 60.8, 61.2) + injection(20, second, 60.8, 61.2) + injection(16, 2e-6, 61.8, 62.2)
    result, figures = run(tmp_path, kitname, ladder(segments), extra=extra)
    assert result.returncode == 0, result.stdout[-2000:]
    edge = moves(segments, {12: first, 20: second})
    assert figures["tap_error_edge_mv"] == pytest.approx(max(edge.values()) * 1e3, rel=0.01)
    assert figures["tap_error_tap"] == 16 and figures["tap_error_at_ns"] == 1.0
    assert figures["tap_error_mv"] == pytest.approx(moves(segments, {16: 2e-6})[16] * 1e3, rel=0.01)

    # the table agrees with the figures
    _, rows = kickback.read_log(result.stdout)
    assert max(abs(row[0]) for row in rows.values()) == pytest.approx(figures["tap_error_edge_mv"], rel=1e-4)


@pytest.mark.parametrize("kitname", sorted(DECKS))
def test_taps_just_in_order_print_figures(tmp_path, kitname):
    segments = [SEGMENT] * 32
    segments[9] = 1e-3
    result, figures = run(tmp_path, kitname, ladder(segments))
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["tap_error_mv"] < 0.01
    assert figures["cycle_s"] > 0


@pytest.mark.parametrize("kitname", sorted(DECKS))
def test_two_taps_at_one_level_print_no_figures(tmp_path, kitname):
    # tap 10 joined to tap 9 by a short instead of its segment
    text = ladder([SEGMENT] * 32).replace("R10 tap9 tap10 100.0", "V10 tap10 tap9 0")
    result, figures = run(tmp_path, kitname, text)
    assert result.returncode == 0, result.stdout[-2000:]
    for name in ("ladder_ohm", "tap_error_mv", "tap_error_tap", "tap_error_at_ns", "tap_error_edge_mv"):
        assert math.isnan(figures[name])
    with pytest.raises(kickback.KickbackError, match="is nan"):
        kickback.read_log(result.stdout)


@pytest.mark.parametrize("kitname", sorted(DECKS))
def test_a_ladder_without_a_tap_prints_no_figures(tmp_path, kitname):
    text = ladder([SEGMENT] * 32).replace(" tap7 ", " tap7x ", 1)
    result, figures = run(tmp_path, kitname, text)
    assert result.returncode != 0 or all(math.isnan(figures.get(name, math.nan))
                                         for name in ("tap_error_mv", "tap_error_edge_mv"))


@pytest.mark.parametrize("kitname", sorted(DECKS))
def test_no_rusage_line_prints_no_cycle_time(tmp_path, kitname):
    # a folder in the way of the rusage file
    result, figures = run(tmp_path, kitname, ladder([SEGMENT] * 32),
                          prepare=lambda folder: (folder / "kickback_rusage.txt").mkdir())
    assert math.isnan(figures["cycle_s"])
    assert figures["tap_error_mv"] < 0.01


# hand figure against the deck

@pytest.mark.parametrize("kitname", sorted(DECKS))
def test_common_error_of_a_quick_kick_on_slow_taps(tmp_path, kitname):
    # 1 pF taps hold a 50 ps kick as charge, and the ends reach the middle only after several ns
    farad, volts, tap_farad = 20e-15, 1.0, 1e-12
    result, _ = run(tmp_path, kitname, ladder([SEGMENT] * 32, tap_farad), kicking(farad, volts, 0.05))
    assert result.returncode == 0, result.stdout[-2000:]
    _, rows = kickback.read_log(result.stdout)
    simulated = -kickback.simulated_move(rows, 16, 0.5)
    hand = kickback.common_error(farad * volts, tap_farad + farad, SEGMENT, 0.05e-9) * 1e3
    assert 0.9 < hand / simulated < 1.1


@pytest.mark.parametrize("kitname", sorted(DECKS))
def test_common_error_of_a_slow_kick_on_quick_taps(tmp_path, kitname):
    farad, volts, tap_farad = 2e-15, 1.0, 1e-15
    result, _ = run(tmp_path, kitname, ladder([SEGMENT] * 32, tap_farad), kicking(farad, volts, 2))
    assert result.returncode == 0, result.stdout[-2000:]
    _, rows = kickback.read_log(result.stdout)
    for tap in (4, 16):
        simulated = -kickback.simulated_move(rows, tap, 2.0)
        hand = kickback.common_error(farad * volts, tap_farad + farad, SEGMENT, 2e-9, tap) * 1e3
        assert 0.9 < hand / simulated < 1.1


@pytest.mark.parametrize("kitname", sorted(DECKS))
def test_single_error_of_a_slow_kick(tmp_path, kitname):
    farad, volts, tap_farad = 2e-15, 1.0, 1e-15
    extra = f"Ckick9 tap9 kick9 {farad}\nVkick9 kick9 0 pulse(0 {-volts} 1n 2n 50p 9n 20n)\n"
    result, _ = run(tmp_path, kitname, ladder([SEGMENT] * 32, tap_farad), extra=extra)
    assert result.returncode == 0, result.stdout[-2000:]
    _, rows = kickback.read_log(result.stdout)
    simulated = -kickback.simulated_move(rows, 9, 2.0)
    hand = kickback.single_error(farad * volts, tap_farad + farad, SEGMENT, 2e-9, tap=9) * 1e3
    assert 0.9 < hand / simulated < 1.1


def test_hand_figure_of_the_integrating_candidate_against_its_run():
    # sky130A at tt, tap 16 two ns after the edge; the run gave 35.4 mV and the hand 28.4 mV
    inputs = kickback.read_inputs((CASES / "sky130A_integrating_tt.txt").read_text())
    _, rows = kickback.read_log((CASES / "sky130A_integrating_tt.log").read_text())
    figures = kickback.hand_figure(inputs, wiring=9.915764e-15)
    ratio = figures["common_mv"] / -kickback.simulated_move(rows, 16, inputs["rise_ns"])
    assert 0.7 < ratio < 1.3
    assert figures["charge_fc"] == pytest.approx(3.884, rel=1e-3)
    assert figures["tap_ff"] == pytest.approx(9.916 + 3.944 + 12.542 + 61.721 / 2, rel=1e-3)
    assert figures["common_tau_ns"] == pytest.approx(130.5921 * 128 * 57.262e-15 * 1e9, rel=1e-3)


# hand figure alone

def test_pair_charge_adds_drain_and_source():
    assert kickback.pair_charge(4e-15, 0.5, 60e-15, 0.01) * 1e15 == pytest.approx(2.6)
    assert kickback.pair_charge(4e-15, 0.5) * 1e15 == pytest.approx(2.0)


@pytest.mark.parametrize("arguments", [(0.0, 0.5), (-1e-15, 0.5), (4e-15, math.nan), (4e-15, 0.5, -1e-15, 0.1),
                                       ("4f", 0.5)])
def test_pair_charge_refuses_bad_input(arguments):
    with pytest.raises(kickback.KickbackError):
        kickback.pair_charge(*arguments)


def test_gate_load_takes_half_of_cgs():
    assert kickback.gate_load(4e-15, 60e-15, 12e-15) * 1e15 == pytest.approx(46.0)
    assert kickback.gate_load(4e-15, 60e-15, 12e-15, follow=0.0) * 1e15 == pytest.approx(76.0)
    with pytest.raises(kickback.KickbackError):
        kickback.gate_load(4e-15, 60e-15, 12e-15, follow=1.0)


@pytest.mark.parametrize("tap, ohm", [(1, 96.875), (16, 800.0), (31, 96.875)])
def test_transfer_resistance_at_the_first_middle_and_last_tap(tap, ohm):
    assert kickback.transfer_resistance(SEGMENT, tap) == pytest.approx(ohm)


@pytest.mark.parametrize("tap", [0, 32, 16.0, "16", True])
def test_transfer_resistance_refuses_a_tap_past_the_ends(tap):
    with pytest.raises(kickback.KickbackError):
        kickback.transfer_resistance(SEGMENT, tap)
    with pytest.raises(kickback.KickbackError):
        kickback.uniform_resistance(SEGMENT, tap)


def test_uniform_resistance_is_the_sum_over_every_tap():
    segments = [SEGMENT] * 32
    for tap in (1, 9, 16, 31):
        total = -sum(transfer(segments, tap, source) for source in range(1, TAPS + 1))
        assert kickback.uniform_resistance(SEGMENT, tap) == pytest.approx(total)
    assert kickback.uniform_resistance(SEGMENT, 16) == pytest.approx(SEGMENT * 32 ** 2 / 8)


def test_ramp_response_reaches_both_limits():
    charge, resistance, capacitance = 1e-15, 1e4, 1e-13
    assert kickback.ramp_response(charge, resistance, capacitance, 1e-12) == pytest.approx(charge / capacitance,
                                                                                            rel=1e-3)
    assert kickback.ramp_response(charge, resistance, capacitance, 1e-7) == pytest.approx(charge / 1e-7 * resistance,
                                                                                           rel=1e-3)
    for rise in (0.0, -1e-9):
        with pytest.raises(kickback.KickbackError):
            kickback.ramp_response(charge, resistance, capacitance, rise)


def test_common_error_is_larger_than_single_error_at_every_tap():
    for tap in range(1, TAPS + 1):
        single = kickback.single_error(1e-15, 60e-15, 130.0, 1e-9, tap)
        common = kickback.common_error(1e-15, 60e-15, 130.0, 1e-9, tap)
        assert common > single > 0


# inputs, ladder and log

def test_read_inputs_of_the_case():
    inputs = kickback.read_inputs((CASES / "sky130A_integrating_tt.txt").read_text())
    assert inputs["cgd_f"] * 1e15 == pytest.approx(3.943765)
    assert inputs["rise_ns"] == 2.0


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("cgb_f = 1.25415e-14\n", ""), "lacks cgb_f"),
    (lambda text: text.replace("rise_ns = 2", "rise_ns = two"), "not a number"),
    (lambda text: text.replace("rise_ns = 2", "rise_ns 2"), "not name = value"),
    (lambda text: text + "rise_ns = 3\n", "again"),
    (lambda text: text + "gain = 3\n", "no input"),
    (lambda text: text.replace("cgd_f = 3.943765e-15", "cgd_f = 3.943765e-15x"), "not a number"),
])
def test_read_inputs_refuses_garbled_input(change, message):
    text = change((CASES / "sky130A_integrating_tt.txt").read_text())
    with pytest.raises(kickback.KickbackError, match=message):
        kickback.read_inputs(text)


def test_wiring_capacitance_counts_every_piece_of_the_tap():
    text = (CASES / "ladder_pieces.spice").read_text()
    assert kickback.wiring_capacitance(text, 16) * 1e15 == pytest.approx(9.0)
    assert kickback.wiring_capacitance(text, 17) * 1e15 == pytest.approx(2.5)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("tap15", "tap14"), "no capacitance on tap15"),
    (lambda text: text.replace("4e-15", "4e-15e"), "not a number"),
    (lambda text: text.replace("C1 tap15 vss 4e-15", "C1 tap15 vss"), "without a value"),
    (lambda text: text.replace("C1 tap15 vss 4e-15", "C1 tap15 vss -4e-15"), "negative"),
    (lambda text: text.replace(".subckt ladder", ".subckt other"), "no .subckt ladder"),
])
def test_wiring_capacitance_refuses_garbled_input(change, message):
    text = change((CASES / "ladder_pieces.spice").read_text())
    with pytest.raises(kickback.KickbackError, match=message):
        kickback.wiring_capacitance(text, 15)


def test_read_log_of_the_case():
    figures, rows = kickback.read_log((CASES / "sky130A_integrating_tt.log").read_text())
    assert figures["tap_error_mv"] == pytest.approx(42.35802)
    assert figures["tap_error_tap"] == 8
    assert rows[8][3] == pytest.approx(-figures["tap_error_mv"], rel=1e-5)
    assert len(rows) == TAPS


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("tap_error_mv = 4.235802e+01", "tap_error_mv = nan"), "is nan"),
    (lambda text: text.replace("cycle_s = 5.090975e+00\n", ""), "lacks cycle_s"),
    (lambda text: re.sub(r"^tap12 .*\n", "", text, flags=re.MULTILINE), "no row for tap 12"),
    (lambda text: re.sub(r"^(tap12 \S+) \S+", r"\1 oops", text, flags=re.MULTILINE), "not a number"),
    (lambda text: re.sub(r"^(tap12 .*) \S+$", r"\1", text, flags=re.MULTILINE), "6 moves"),
    (lambda text: text + "tap32 0 0 0 0 0 0 0\n", "tap32"),
    (lambda text: text.replace("tap_mv:", "moves:"), "no tap_mv table"),
])
def test_read_log_refuses_garbled_input(change, message):
    text = change((CASES / "sky130A_integrating_tt.log").read_text())
    with pytest.raises(kickback.KickbackError, match=message):
        kickback.read_log(text)


def test_simulated_move_only_at_a_printed_delay():
    _, rows = kickback.read_log((CASES / "sky130A_integrating_tt.log").read_text())
    assert kickback.simulated_move(rows, 16, 2.0) == pytest.approx(-34.8175 - 0.596489)
    assert kickback.simulated_move(rows, 16, 0.0) == 0
    with pytest.raises(kickback.KickbackError, match="no move 2.5 ns"):
        kickback.simulated_move(rows, 16, 2.5)


# command line

def test_command_line_prints_the_hand_figure_and_ratio(capsys):
    inputs = CASES / "sky130A_integrating_tt.txt"
    ladder_path = CASES / "ladder_pieces.spice"
    log = CASES / "sky130A_integrating_tt.log"
    assert kickback.main([str(inputs), "--ladder", str(ladder_path), "--log", str(log)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = kickback.hand_figure(kickback.read_inputs(inputs.read_text()), 9e-15)
    assert float(printed["common_mv"]) == pytest.approx(expected["common_mv"], rel=1e-3)
    assert float(printed["ratio"]) == pytest.approx(expected["common_mv"] / (34.8175 + 0.596489), rel=1e-3)


@pytest.mark.parametrize("arguments", [
    ["missing.txt", "--ladder", "ladder_pieces.spice"],
    ["sky130A_integrating_tt.txt", "--ladder", "missing.spice"],
    ["sky130A_integrating_tt.txt", "--ladder", "ladder_pieces.spice", "--tap", "32"],
    ["sky130A_integrating_tt.txt", "--ladder", "ladder_pieces.spice", "--log", "ladder_pieces.spice"],
])
def test_command_line_fails_with_one_line(capsys, arguments):
    arguments = [str(CASES / word) if word.endswith((".txt", ".spice")) else word for word in arguments]
    assert kickback.main(arguments) == 2
    error = capsys.readouterr().err
    assert error.startswith("kickback: ") and error.count("\n") == 1
