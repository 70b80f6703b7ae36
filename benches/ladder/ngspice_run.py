from pathlib import Path

from abode_tiles import sim
from abode_tiles.sim import SimulationError as BenchError  # noqa: F401


def run_deck(run_dir, stem, deck, expected=None, timeout=600):
    """Runs one deck in its own folder and returns its echoed rows as {name: [numbers]}."""
    log = Path(run_dir) / f"{stem}.log"
    rows = sim.rows(sim.run(run_dir, stem, deck, timeout=timeout), log)
    if expected is not None:
        sim.missing(rows, expected, log)
    return rows
