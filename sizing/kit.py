"""The kit's ngspice models and a runner for the tool's own decks."""

import os
import re
import subprocess
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SECTIONS = ("typ", "wcs", "bcs")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# a log line that makes a run worthless; a singular-matrix warning that gmin stepping then clears is not one
ERROR = re.compile(
    r"^\s*(error|fatal)\b|\berror:|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"unknown model type|unable to find definition|could not find|no such (command|vector)|is not a valid|"
    r"undefined parameter|unable to open|too (few|many) parameters|(?<!warning: )singular matrix|no convergence|"
    r"gmin stepping failed|source stepping failed",
    re.I,
)


class SpiceError(RuntimeError):
    """ngspice failed, or its log holds an error."""


def root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def models():
    return root() / "libs.tech" / "ngspice" / "models"


def header(process, temp, res=None, cap=None):
    """Model sections and temperature of a deck."""
    if process not in PROCESSES:
        raise ValueError(f"unknown process corner {process!r}")
    for section in (res, cap):
        if section is not None and section not in SECTIONS:
            raise ValueError(f"unknown resistor or capacitor section {section!r}")
    lines = [f".lib {models() / 'cornerMOShv.lib'} mos_{process}"]
    if res is not None:
        lines.append(f".lib {models() / 'cornerRES.lib'} res_{res}")
    if cap is not None:
        lines.append(f".lib {models() / 'cornerCAP.lib'} cap_{cap}")
    lines.append(f".temp {temp:g}")
    return "\n".join(lines) + "\n"


def spiceinit(folder, extra=()):
    osdi = root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {osdi / name}" for name in OSDI]
    lines += [f"osdi {Path(path).resolve()}" for path in extra]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def errors(log):
    return [line.strip() for line in log.splitlines() if ERROR.search(line)]


def run(deck, folder, name="run", osdi=()):
    """Run a deck in batch mode in its own folder, one thread. Returns the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in osdi:
        if not Path(path).is_file():
            raise SpiceError(f"{path}: no such compiled model")
    spiceinit(folder, osdi)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.out").write_text(log)
    found = errors(log)
    if done.returncode != 0 or found:
        first = found[0] if found else f"exit status {done.returncode}"
        raise SpiceError(f"{folder / name}.sp: {first}")
    return log


def values(log):
    """The 'name = number' lines of a log."""
    found = {}
    for name, text in re.findall(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$", log, re.M):
        try:
            found[name.lower()] = float(text)
        except ValueError:
            continue
    return found
