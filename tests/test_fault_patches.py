import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CONFIG = REPO / "signoff" / "bdqfg.toml"


def fault_patches():
    faults = tomllib.loads(CONFIG.read_text()).get("fault", [])
    return sorted({fault["patch"] for fault in faults})


def dry_run(patch, cwd):
    return subprocess.run(["patch", "-p1", "--dry-run", "-f", "-s", "-i", str(patch)], cwd=cwd,
                          capture_output=True, text=True)


def test_configuration_lists_fault_patches():
    assert len(fault_patches()) >= 3


# Each planted bug must still apply to today's sources, or the fault run fails for the wrong reason.
@pytest.mark.parametrize("patch", fault_patches())
def test_fault_patch_applies_to_the_sources(patch):
    path = REPO / patch
    assert path.is_file(), patch
    lines = path.read_text().splitlines()
    assert lines and lines[0].startswith("Deliberate test bug"), patch
    done = dry_run(path, REPO)
    assert done.returncode == 0, done.stdout + done.stderr


def test_stale_patch_fails(tmp_path):
    source = REPO / "abode_tiles" / "primitives" / "pair_cc.py"
    copy = tmp_path / "abode_tiles" / "primitives"
    copy.mkdir(parents=True)
    shutil.copy(source, copy / "pair_cc.py")
    stale = (REPO / "tests" / "faults" / "guard_ring.patch").read_text().replace(
        'dv.ring(drawer, "ptap", outer)', 'dv.ring(d, "ptap", outer)')
    (tmp_path / "stale.patch").write_text(stale)
    assert dry_run(tmp_path / "stale.patch", tmp_path).returncode != 0
