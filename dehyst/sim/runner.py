# ------------------------------------------------------------------------------
# runner.py   one ngspice process in its own run folder
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

from dehyst.layout.rules import kit_root

MODELS = "libs.tech/ngspice/models"
SPICEINIT = "libs.tech/ngspice/.spiceinit"

# ngspice reports most faults on stdout and still exits 0
ERROR_LINE = re.compile(
    r"^\s*(error\b|fatal\b|.*\bno such vector\b|.*\bfailed\b|.*timestep too small|"
    r".*singular matrix|.*unknown subckt|.*could not find|.*too few parameters|"
    r".*unable to find definition)", re.IGNORECASE)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")
STEPPING = re.compile(r"(gmin|source) stepping (failed|completed)", re.IGNORECASE)


class SimError(Exception):
    pass


def models_folder():
    return kit_root() / MODELS


def spiceinit():
    text = (kit_root() / SPICEINIT).read_text()
    return "set num_threads=1\nset ng_nomodcheck\n" + text


def run(deck, folder, *, cell, corner, bench, name="deck"):
    label = f"{cell} at {corner}, {bench}"
    if shutil.which("ngspice") is None:
        raise SimError(f"{label}: ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", path.name], cwd=folder, env=environment,
        stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = result.stdout
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimError(f"{label}: ngspice exited with {result.returncode}, see {folder / name}.log")
    errors = log_errors(log)
    if errors:
        raise SimError(f"{label}: {errors[0]} (in {folder / name}.log)")
    return log


def recovered(lines):
    for line in lines:
        if line.lstrip().startswith("Doing analysis"):
            return False
        stepping = STEPPING.search(line)
        if stepping and stepping.group(2).lower() == "completed":
            return True
    return False


def log_errors(log):
    # A failed gmin stepping that a later stepping method completes for the same
    # operating point is ngspice's normal fallback, not a fault.
    lines = log.splitlines()
    errors = []
    for index, line in enumerate(lines):
        if not ERROR_LINE.match(line):
            continue
        stepping = STEPPING.search(line)
        if stepping and stepping.group(2).lower() == "failed" and recovered(lines[index + 1:]):
            continue
        errors.append(line.strip())
    return errors


def figures(log, names, *, cell, corner, bench):
    found = {}
    for line in log.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimError(f"{cell} at {corner}, {bench}: {match.group(1)} is not a number: "
                               f"{match.group(2)!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SimError(f"{cell} at {corner}, {bench}: no value for {', '.join(missing)}")
    return found


def read_table(path, columns, *, cell, corner, bench):
    path = Path(path)
    if not path.is_file():
        raise SimError(f"{cell} at {corner}, {bench}: {path.name} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(value) for value in line.split()]
        except ValueError:
            raise SimError(f"{cell} at {corner}, {bench}: line {number} of {path.name} is garbled") from None
        if len(values) != columns:
            raise SimError(f"{cell} at {corner}, {bench}: line {number} of {path.name} "
                           f"has {len(values)} values, not {columns}")
        rows.append(values)
    if not rows:
        raise SimError(f"{cell} at {corner}, {bench}: {path.name} is empty")
    return [list(column) for column in zip(*rows)]


def subckt_ports(netlist, cell):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SimError(f"{cell}: netlist {netlist} is missing")
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise SimError(f"{cell}: netlist {netlist} has no .subckt {cell}")
