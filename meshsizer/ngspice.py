"""Batch ngspice runs, one thread each, in a folder of their own."""

import re
import shutil
import subprocess
from pathlib import Path

from meshsizer import kit

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class SimulationError(RuntimeError):
    pass


def run(deck_text, folder, name="deck", kit_name="ihp-sg13g2", max_seconds=None):
    """Write the deck into its own folder, run ngspice in batch and return the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.spiceinit(kit_name), folder / ".spiceinit")
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=folder,
            env=kit.environment(kit_name),
            stdout=out,
            stderr=subprocess.STDOUT,
            timeout=max_seconds,
        )
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error\b|simulation\(s\) aborted|no such vector", text, re.M | re.I):
        raise SimulationError(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")
    return text


def figures(text):
    """Every 'name = value' line that the deck printed, last one wins."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found
