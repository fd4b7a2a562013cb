"""Hand figure of the comparators' kickback into the ladder taps, and the kickback deck's log."""
import argparse
import math
import re
import sys
from pathlib import Path

SEGMENTS = 32
TAPS = SEGMENTS - 1
DELAYS_NS = (0.0, 0.5, 1.0, 1.5, 2.0, 3.0, 5.0)
FIGURES = ("ladder_ohm", "tap_error_mv", "tap_error_tap", "tap_error_at_ns", "tap_error_edge_mv", "cycle_s")
INPUTS = ("cgd_f", "cgs_f", "cgb_f", "drain_swing_v", "source_swing_v", "rise_ns", "segment_ohm")

# With the other gate held, the pair's tail follows half of a move on one gate, so the tap
# sees half of Cgs.
FOLLOW = 0.5

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ROW = re.compile(r"^tap(\d+)\s+(.*)$")


class KickbackError(ValueError):
    pass


def need_positive(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise KickbackError(f"{name} = {value!r} is not a positive number")
    return value


def need_not_negative(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
        raise KickbackError(f"{name} = {value!r} is not zero or a positive number")
    return value


def need_finite(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value)):
        raise KickbackError(f"{name} = {value!r} is not a number")
    return value


def need_tap(tap, segments):
    if isinstance(tap, bool) or not isinstance(tap, int) or not 0 < tap < segments:
        raise KickbackError(f"tap {tap!r} is not one of 1 to {segments - 1}")
    return tap


# hand figure

def pair_charge(cgd, drain_swing, cgs=0.0, source_swing=0.0):
    """Charge a pair's gate draws from its tap while drain and source fall by the swings."""
    need_positive("cgd", cgd)
    need_not_negative("cgs", cgs)
    need_finite("drain swing", drain_swing)
    need_finite("source swing", source_swing)
    return cgd * drain_swing + cgs * source_swing


def gate_load(cgd, cgs, cgb, follow=FOLLOW):
    need_positive("cgd", cgd)
    need_positive("cgs", cgs)
    need_positive("cgb", cgb)
    if not 0 <= follow < 1:
        raise KickbackError(f"follow = {follow!r} is not from 0 up to 1")
    return cgd + cgb + cgs * (1 - follow)


def transfer_resistance(segment_ohm, tap, segments=SEGMENTS):
    """Resistance at a tap of a ladder held at both ends."""
    need_positive("segment resistance", segment_ohm)
    need_tap(tap, segments)
    return segment_ohm * tap * (segments - tap) / segments


def uniform_resistance(segment_ohm, tap, segments=SEGMENTS):
    """Volts at a tap per ampere drawn from every tap, with both ends held: R k (N - k) / 2."""
    need_positive("segment resistance", segment_ohm)
    need_tap(tap, segments)
    return segment_ohm * tap * (segments - tap) / 2


def time_constant(resistance, capacitance):
    return need_positive("resistance", resistance) * need_positive("capacitance", capacitance)


def ramp_response(charge, resistance, capacitance, rise):
    """Volts across R parallel C at the end of a constant current that carries charge over rise."""
    need_finite("charge", charge)
    need_positive("rise", rise)
    tau = time_constant(resistance, capacitance)
    return charge / rise * resistance * -math.expm1(-rise / tau)


def single_error(charge, capacitance, segment_ohm, rise, tap=SEGMENTS // 2, segments=SEGMENTS):
    """One comparator's kick at its own tap.

    The charge spreads to the neighbouring taps faster than the lumped time constant says,
    so this is an upper bound.
    """
    return ramp_response(charge, transfer_resistance(segment_ohm, tap, segments), capacitance, rise)


def common_error(charge, capacitance, segment_ohm, rise, tap=SEGMENTS // 2, segments=SEGMENTS):
    """Every comparator's kick at once, seen at a tap."""
    return ramp_response(charge, uniform_resistance(segment_ohm, tap, segments), capacitance, rise)


def hand_figure(inputs, wiring, tap=SEGMENTS // 2, segments=SEGMENTS):
    """Every step of the hand figure, in mV, fF, fC, Ohm and ns."""
    missing = [name for name in INPUTS if name not in inputs]
    if missing:
        raise KickbackError(f"the inputs lack {', '.join(missing)}")
    charge = pair_charge(inputs["cgd_f"], inputs["drain_swing_v"], inputs["cgs_f"], inputs["source_swing_v"])
    gate = gate_load(inputs["cgd_f"], inputs["cgs_f"], inputs["cgb_f"])
    capacitance = need_positive("wiring", wiring) + gate
    segment = inputs["segment_ohm"]
    rise = need_positive("rise_ns", inputs["rise_ns"]) * 1e-9
    single_ohm = transfer_resistance(segment, tap, segments)
    common_ohm = uniform_resistance(segment, tap, segments)
    return {
        "charge_fc": charge * 1e15,
        "wiring_ff": wiring * 1e15,
        "gate_ff": gate * 1e15,
        "tap_ff": capacitance * 1e15,
        "transfer_ohm": single_ohm,
        "tau_ns": time_constant(single_ohm, capacitance) * 1e9,
        "single_mv": single_error(charge, capacitance, segment, rise, tap, segments) * 1e3,
        "common_ohm": common_ohm,
        "common_tau_ns": time_constant(common_ohm, capacitance) * 1e9,
        "common_mv": common_error(charge, capacitance, segment, rise, tap, segments) * 1e3,
    }


# inputs

def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise KickbackError(f"{text!r} is not a number")
    value = float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise KickbackError(f"{text!r} is not a finite number")
    return value


def read_inputs(text, where="inputs"):
    """The hand figure's inputs, one name = value a line."""
    inputs = {}
    for count, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        match = FIGURE.match(line)
        if not match:
            raise KickbackError(f"{where}: line {count} is not name = value")
        name, value = match.groups()
        if name not in INPUTS:
            raise KickbackError(f"{where}: line {count} names {name}, which is no input")
        if name in inputs:
            raise KickbackError(f"{where}: line {count} gives {name} again")
        try:
            inputs[name] = number(value)
        except KickbackError as error:
            raise KickbackError(f"{where}: line {count}: {error}") from None
    missing = [name for name in INPUTS if name not in inputs]
    if missing:
        raise KickbackError(f"{where} lacks {', '.join(missing)}")
    return inputs


def node_tap(node):
    """The tap a node of the extracted ladder belongs to, or None."""
    match = re.fullmatch(r"tap(\d+)(?:__\d+)?", node, re.IGNORECASE)
    return int(match.group(1)) if match else None


def wiring_capacitance(text, tap, where="ladder"):
    """Extracted capacitance from a tap's pieces to every other net."""
    if not re.search(r"^\s*\.subckt\s+ladder\b", text, re.IGNORECASE | re.MULTILINE):
        raise KickbackError(f"{where} holds no .subckt ladder")
    total = 0.0
    found = False
    for count, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise KickbackError(f"{where}: line {count} is a capacitor without a value")
        first, second = node_tap(words[1]), node_tap(words[2])
        if (first == tap) == (second == tap):
            continue
        try:
            value = number(words[3])
        except KickbackError as error:
            raise KickbackError(f"{where}: line {count}: {error}") from None
        if value < 0:
            raise KickbackError(f"{where}: line {count} has a negative capacitance")
        total += value
        found = True
    if not found:
        raise KickbackError(f"{where} has no capacitance on tap{tap}")
    return total


# deck log

def read_log(text, where="log"):
    """The deck's figures and its table of tap moves in mV, by tap and delay."""
    figures = {}
    rows = {}
    table = False
    for count, line in enumerate(text.splitlines(), start=1):
        if line.startswith("tap_mv:"):
            table = True
            continue
        match = ROW.match(line)
        if table and match:
            tap = int(match.group(1))
            if not 0 < tap <= TAPS:
                raise KickbackError(f"{where}: line {count} names tap{tap}, which the ladder lacks")
            try:
                values = [number(word) for word in match.group(2).split()]
            except KickbackError as error:
                raise KickbackError(f"{where}: line {count}: {error}") from None
            if len(values) != len(DELAYS_NS):
                raise KickbackError(f"{where}: line {count} holds {len(values)} moves, not {len(DELAYS_NS)}")
            if tap in rows:
                raise KickbackError(f"{where}: line {count} gives tap{tap} again")
            rows[tap] = values
            continue
        match = FIGURE.match(line)
        if match and match.group(1) in FIGURES:
            text_value = match.group(2)
            if text_value.lower() == "nan":
                raise KickbackError(f"{where}: {match.group(1)} is nan")
            try:
                figures[match.group(1)] = number(text_value)
            except KickbackError as error:
                raise KickbackError(f"{where}: line {count}: {error}") from None
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise KickbackError(f"{where} lacks {', '.join(missing)}")
    if not table:
        raise KickbackError(f"{where} has no tap_mv table")
    lost = [str(tap) for tap in range(1, TAPS + 1) if tap not in rows]
    if lost:
        raise KickbackError(f"{where} has no row for tap {', '.join(lost)}")
    return figures, rows


def simulated_move(rows, tap, delay_ns):
    """A tap's move in mV from the edge to a delay after it, without what earlier cycles left."""
    if delay_ns not in DELAYS_NS:
        raise KickbackError(f"the deck prints no move {delay_ns:g} ns after the edge")
    return rows[tap][DELAYS_NS.index(delay_ns)] - rows[tap][0]


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise KickbackError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise KickbackError(f"{path} is not text") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eucrest.study.kickback",
                                     description="Hand figure of the comparators' kickback into the ladder.")
    parser.add_argument("inputs", type=Path, help="name = value lines: " + ", ".join(INPUTS))
    parser.add_argument("--ladder", type=Path, required=True, help="extracted ladder netlist")
    parser.add_argument("--tap", type=int, default=SEGMENTS // 2, help="tap to work (%(default)s)")
    parser.add_argument("--log", type=Path, help="kickback deck log to compare with")
    args = parser.parse_args(argv)

    try:
        inputs = read_inputs(read_text(args.inputs), str(args.inputs))
        ladder = read_text(args.ladder)
        log = read_text(args.log) if args.log else None
        need_tap(args.tap, SEGMENTS)
        figures = hand_figure(inputs, wiring_capacitance(ladder, args.tap, str(args.ladder)), args.tap)
        if log is not None:
            deck, rows = read_log(log, str(args.log))
            simulated = simulated_move(rows, args.tap, inputs["rise_ns"])
            if simulated == 0:
                raise KickbackError(f"{args.log}: tap{args.tap} does not move {inputs['rise_ns']:g} ns after the edge")
            figures["simulated_mv"] = abs(simulated)
            figures["ratio"] = figures["common_mv"] / abs(simulated)
    except KickbackError as error:
        print(f"kickback: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
