"""The trip deck's control loop on a behavioural block of ideal, edge-sampled comparators."""
import shutil
import subprocess
from pathlib import Path

import pytest

from eucrest.benches import trip

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/trip.sp"
LOOP_STOP = "    stop when time ge $&tstop\n"


def block(shifts):
    """flash5 with comparator k switching at k + shifts[k] LSB above refn."""
    lines = [".subckt flash5 vin refp refn ibias clk " + " ".join(f"d{k}" for k in range(1, 32)) + " vdd vss",
             "Rbias ibias vss 100k",
             "Rdelay clk late 1k", "Cdelay late vss 0.2p",
             "Bwindow window vss v = (v(clk) > 0.9 && v(late) < 0.9) ? 1 : 0",
             ".model sample sw vt=0.5 vh=0.1 ron=100 roff=1e12"]
    for k in range(1, 32):
        level = k + shifts.get(k, 0.0)
        lines += [f"Bcompare{k} compare{k} vss v = v(vin) > v(refn) + {level} * (v(refp) - v(refn)) / 32 ? v(vdd) : 0",
                  f"Ssample{k} compare{k} held{k} window vss sample",
                  f"Chold{k} held{k} vss 0.05p",
                  f"Bout{k} d{k} vss v = v(held{k})"]
    return "\n".join(lines + [".ends flash5"]) + "\n"


def run(folder, shifts, deck_text=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = deck_text or DECK.read_text()
    title, body = text.split("\n", 1)
    (folder / "flash5.sp").write_text(block(shifts))
    (folder / "run.sp").write_text(f"{title}\n.include flash5.sp\n{body}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stderr[-2000:]
    return trip.read_run((folder / "run.log").read_text(), (folder / "trip.txt").read_text())


def test_every_bracket_holds_its_transition(tmp_path):
    shifts = {5: 0.3, 20: -0.45, 31: -0.2}
    brackets = trip.brackets(run(tmp_path, shifts))
    low, high = brackets[0], brackets[1]
    assert len(low) == len(high) == 31
    for k in range(1, 32):
        where = k + shifts.get(k, 0.0)
        assert low[k - 1] <= where <= high[k - 1], (k, low[k - 1], high[k - 1])
        assert high[k - 1] - low[k - 1] <= 1 / 16 + 1e-9


def test_a_stop_that_is_never_met_prints_no_figure(tmp_path):
    text = DECK.read_text()
    assert text.count(LOOP_STOP) == 1
    broken = text.replace(LOOP_STOP, "    stop when time ge 1\n")
    with pytest.raises(trip.TripError):
        run(tmp_path, {}, broken)
    assert "ran past the read of cycle" in (tmp_path / "run.log").read_text()
