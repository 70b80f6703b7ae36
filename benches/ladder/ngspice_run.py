import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"
ROW = re.compile(r"^row (\S+) (.*)$")


class BenchError(RuntimeError):
    pass


def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not (Path(pdk_root) / KIT).is_dir():
        raise BenchError(f"set PDK_ROOT to the folder that holds {KIT}")
    return Path(pdk_root)


def model_libraries(mos, res, cap):
    return [f".lib cornerMOSlv.lib mos_{mos}",
            f".lib cornerRES.lib res_{res}",
            f".lib cornerCAP.lib cap_{cap}"]


def run_deck(run_dir, stem, deck, expected=None, timeout=600):
    """Runs one deck in its own folder and returns its echoed rows as {name: [numbers]}."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    root = kit_root()
    shutil.copy(root / KIT / "libs.tech" / "ngspice" / ".spiceinit", run_dir / ".spiceinit")
    (run_dir / f"{stem}.sp").write_text(deck)
    env = dict(os.environ, PDK=KIT, PDK_ROOT=str(root), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=run_dir, env=env,
                                capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise BenchError("ngspice is not on the PATH") from None
    log = run_dir / f"{stem}.log"
    log.write_text(result.stdout + result.stderr)
    rows = {}
    for line in result.stdout.splitlines():
        match = ROW.match(line.strip())
        if not match:
            continue
        try:
            rows[match.group(1)] = [float(field) for field in match.group(2).split()]
        except ValueError:
            raise BenchError(f"{log}: garbled row {line.strip()!r}") from None
    if result.returncode != 0:
        raise BenchError(f"ngspice returned {result.returncode} on {stem}.sp, see {log}")
    if re.search(r"^\s*(Error|error):", result.stdout + result.stderr, re.M):
        raise BenchError(f"ngspice reported an error on {stem}.sp, see {log}")
    if expected is not None:
        missing = [name for name in expected if name not in rows]
        if missing:
            raise BenchError(f"{log}: {len(missing)} of {len(expected)} rows missing, first {missing[0]}")
    for name, values in rows.items():
        if any(value != value for value in values):
            raise BenchError(f"{log}: row {name} holds NaN")
    return rows
