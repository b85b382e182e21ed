"""Run ngspice decks that the project writes and read back their figures."""

import os
import re
import subprocess

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SimulationError(Exception):
    """ngspice failed or left out a figure that the caller needs."""


def run(deck_text, folder, name, timeout=3600):
    """Write folder/name.sp, run it in folder and return its figures and log."""
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    try:
        result = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=folder,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice timed out after {timeout} s") from error
    text = result.stdout + result.stderr
    with open(log, "w") as handle:
        handle.write(text)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if "error" in lowered and "errors: 0" not in lowered and "reltol" not in lowered:
            raise SimulationError(f"{name}: {line.strip()} (see {log})")
        if "timestep too small" in lowered:
            raise SimulationError(f"{name}: timestep too small (see {log})")
    return figures(text), log


def figures(text):
    """Every 'name = number' line of a log, later values winning."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def need(found, names, what):
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{what}: no figure {missing}")
    return [found[name] for name in names]
