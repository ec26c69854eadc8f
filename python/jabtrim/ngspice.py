"""Run ngspice decks and read their printed figures."""

import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def read_figures(text, names):
    """Figures printed as `name = number`; every name must be present and numeric."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise ValueError(f"unreadable figure line: {line!r}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"figures not printed: {', '.join(missing)}")
    return found


def run_deck(deck_text, folder, name):
    """Write a deck, run ngspice in batch mode and return its output."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1800
    )
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck}: exit {result.returncode}")
    for line in log.splitlines():
        if re.search(r"^\s*Error\b|timestep too small|simulation\(s\) aborted", line, re.IGNORECASE):
            raise RuntimeError(f"ngspice reported a failure in {deck}: {line.strip()}")
    return log
