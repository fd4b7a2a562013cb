"""ngspice in batch mode on a test's own deck, and the figures it prints as name = number."""
import re
import subprocess

FIGURE = re.compile(r"^([@A-Za-z_][\w@.\[\]]*)\s*=\s*(\S+)\s*$")


def run_deck(folder, text):
    deck = folder / "deck.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                            timeout=600, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "Fatal" not in result.stdout + result.stderr, result.stdout[-2000:]
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures
