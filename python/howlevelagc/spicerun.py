"""Running ngspice decks from the project's command benches and scripts."""

import os
import re
import subprocess
from pathlib import Path

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
                   r"no such vector|Unable to open|^Undefined parameter|Too (few|many) parameters", re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\b", re.M)


class SimulationError(RuntimeError):
    pass


def signoff_inputs():
    """The corner's header and the cells' netlist that signoff hands a command bench."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set; run this through signoff") from None


def run(deck_text, folder, name, minutes=30):
    """Write and run one deck; return its log's values. Any error, failed measure or time-out raises."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck}: no result after {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0 or ERROR.search(text):
        found = ERROR.search(text)
        raise SimulationError(f"{deck}: ngspice failed ({found[0].strip() if found else f'exit {done.returncode}'}); see {log}")
    failed = re.findall(r"(?im)^\s*(\w+)\s*=\s*failed", text) + re.findall(r"(?i)measure\s+(\S+).*failed", text)
    if failed:
        raise SimulationError(f"{deck}: measure {', '.join(failed)} failed; see {log}")
    return {key.lower(): float(value) for key, value in VALUE.findall(text)}
