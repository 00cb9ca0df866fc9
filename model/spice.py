"""Running ngspice on the model's decks and reading what they print or write."""
import re
import subprocess
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
ERROR = re.compile(r"\berror\b|aborted|fatal|singular matrix|timestep too small", re.IGNORECASE)


class SimulationError(RuntimeError):
    """A deck that failed, or output without the figure asked of it."""


def run(deck_text, name, work):
    """Write the deck into work, run it in batch, and return its standard output."""
    work = Path(work)
    deck = work / f"{name}.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (work / f"{name}.log").write_text(text)
    errors = [line for line in text.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or errors:
        raise SimulationError(f"{name}: ngspice failed: {'; '.join(errors[:5]) or 'exit ' + str(result.returncode)}"
                              f" (see {work / (name + '.log')})")
    return result.stdout


def figures(text, names, source="deck output"):
    """The named figures of 'name = value' lines, each finite; a missing one is an error."""
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    values = {}
    for name in names:
        if name not in found:
            raise SimulationError(f"{source}: no figure {name}")
        if not np.isfinite(found[name]):
            raise SimulationError(f"{source}: {name} is {found[name]}")
        values[name] = found[name]
    return values


def columns(path, count):
    """Time and count signals of a wrdata file (each signal written with its own time column)."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from error
    if data.shape[1] != 2 * count or data.shape[0] < 2:
        raise SimulationError(f"{path}: expected {2 * count} columns and two rows or more")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: holds nan or inf")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]
