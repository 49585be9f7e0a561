import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ERROR_PATTERNS = (
    "error:",
    "timestep too small",
    "simulation(s) aborted",
    "no such vector",
    "could not find a valid modelname",
)
VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.#\[\]()]*)\s*=\s*(\S+)")
THREAD_SETTING = "set num_threads=1"


class NgspiceError(ValueError):
    pass


# SIGN-OFF INPUTS

def signoff_inputs():
    """Paths of the sign-off header and netlist named in the environment."""
    paths = []
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(variable)
        if not value:
            raise NgspiceError(f"{variable} is not set")
        path = Path(value)
        if not path.is_file():
            raise NgspiceError(f"{variable} points to {path}, which is not a file")
        paths.append(path)
    return tuple(paths)


# LOG PARSING

def parse_log(text, expect=()):
    """Values printed as 'name = number', lower-cased as ngspice prints them."""
    values = {}
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or any(pattern in lowered for pattern in ERROR_PATTERNS):
            raise NgspiceError(f"ngspice reported: {line.strip()}")
        if "failed!" in lowered:
            raise NgspiceError(f"measure failed: {line.strip()}")

        match = VALUE_LINE.match(line)
        if not match:
            continue
        name, token = match.group(1).lower(), match.group(2)
        if token.lower().startswith("failed"):
            raise NgspiceError(f"measure {name} failed")
        try:
            number = float(token)
        except ValueError:
            continue
        if not math.isfinite(number):
            raise NgspiceError(f"{name} = {token} is not finite")
        values[name] = number

    missing = [name for name in expect if name.lower() not in values]
    if missing:
        raise NgspiceError(f"ngspice printed no value for: {', '.join(missing)}")
    return values


# RUN

def run(deck_text, folder, name, timeout_s, expect=()):
    """Run a deck in batch mode and return (values, log_text)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    # A .spiceinit in the run folder would hide the one that signoff points ngspice
    # to, so the deck itself must hold the thread setting.
    if THREAD_SETTING not in deck_text:
        raise NgspiceError(f"deck {name} lacks '{THREAD_SETTING}' in its .control block")
    deck.write_text(deck_text)

    try:
        with open(log, "w") as stream:
            result = subprocess.run(
                ["ngspice", "-b", deck.name],
                cwd=folder,
                stdin=subprocess.DEVNULL,
                stdout=stream,
                stderr=subprocess.STDOUT,
                timeout=timeout_s,
            )
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"{deck} ran longer than {timeout_s} s") from None
    except OSError as exc:
        raise NgspiceError(f"cannot start ngspice: {exc}") from None

    log_text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise NgspiceError(f"ngspice exited with {result.returncode} on {deck}, see {log}")
    return parse_log(log_text, expect), log_text


# WRDATA TABLES

def read_table(path, columns):
    """Rows of an ngspice wrdata file as a (points, columns) array."""
    path = Path(path)
    if not path.is_file():
        raise NgspiceError(f"{path} does not exist")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise NgspiceError(f"{path}:{number} does not parse: {line.strip()!r}") from None
        if len(row) != columns:
            raise NgspiceError(f"{path}:{number} has {len(row)} columns, expected {columns}")
        rows.append(row)
    if not rows:
        raise NgspiceError(f"{path} is empty")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise NgspiceError(f"{path} contains nan or inf")
    return table
