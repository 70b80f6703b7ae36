import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from .sizing.corners import CAP_FACTOR, MOS_CORNERS, RES_CORNERS
from .tech import KIT

NGSPICE = Path(KIT, "libs.tech", "ngspice")
ERROR_LINE = re.compile(r"^\s*error\b", re.M | re.I)
FIGURE = re.compile(r"^([A-Za-z_][\w.]*) = (\S+)$")
ROW = re.compile(r"^row (\S+) (.*)$")

# CORNER LIBRARIES
LIBRARIES = (("mos", "cornerMOSlv.lib", MOS_CORNERS), ("res", "cornerRES.lib", RES_CORNERS),
             ("cap", "cornerCAP.lib", tuple(CAP_FACTOR)))


class SimulationError(RuntimeError):
    """A run that did not give what it should; the check that asked for it fails."""


# KIT
def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not (Path(pdk_root) / NGSPICE / ".spiceinit").is_file():
        raise SimulationError(f"set PDK_ROOT to the folder that holds {KIT}")
    return Path(pdk_root)


def ngspice_folder():
    return kit_root() / NGSPICE


def corner_libraries(mos=None, res=None, cap=None, mismatch=False):
    """.lib lines of the kit's corner libraries for the corners given, MOS first, then RES and CAP."""
    suffix = "_mismatch" if mismatch else ""
    lines = []
    for (kind, library, known), corner in zip(LIBRARIES, (mos, res, cap)):
        if corner is None:
            continue
        if corner not in known:
            raise ValueError(f"unknown {kind} corner {corner!r}, known: {', '.join(known)}")
        lines.append(f".lib {library} {kind}_{corner}{suffix}")
    if not lines:
        raise ValueError("no corner given for the model libraries")
    return lines


# RUN
def run(folder, stem, deck, timeout=600, files=None):
    """Writes stem.sp (and files) into folder, runs ngspice on one thread, returns its standard output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    root = kit_root()
    shutil.copy(root / NGSPICE / ".spiceinit", folder / ".spiceinit")
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    (folder / f"{stem}.sp").write_text(deck)
    env = dict(os.environ, PDK=KIT, PDK_ROOT=str(root), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, env=env, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran past {timeout} s on {folder / stem}.sp") from None
    log = folder / f"{stem}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"ngspice returned {result.returncode} on {stem}.sp, see {log}")
    if ERROR_LINE.search(result.stdout + result.stderr):
        raise SimulationError(f"ngspice reported an error on {stem}.sp, see {log}")
    return result.stdout


# OUTPUT
def echoed(text, pattern, kind, log):
    """Name and numbers of every line that pattern matches. A garbled, NaN or infinite number fails."""
    found = {}
    for line in text.splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        try:
            values = [float(field) for field in match.group(2).split()]
        except ValueError:
            raise SimulationError(f"{log}: garbled {kind} {line.strip()!r}") from None
        for value in values:
            if not math.isfinite(value):
                raise SimulationError(f"{log}: {kind} {match.group(1)} is {value}")
        found[match.group(1)] = values
    return found


def figures(text, log="the run"):
    """Every 'name = number' line as {name: number}."""
    return {name: values[0] for name, values in echoed(text, FIGURE, "figure", log).items()}


def rows(text, log="the run"):
    """Every 'row NAME numbers' line as {NAME: [numbers]}."""
    return echoed(text, ROW, "row", log)


def missing(found, expected, log="the run"):
    lost = [name for name in expected if name not in found]
    if lost:
        raise SimulationError(f"{log}: {len(lost)} of {len(expected)} figures missing, first {lost[0]}")
