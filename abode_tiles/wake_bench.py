import os
import sys
from pathlib import Path

from .measure import BenchError

FALLBACK = "Transient op started"
TRANSIENT = "Initial Transient Solution"
USAGE = "python -m abode_tiles.wake_bench (reads run.log in $SIGNOFF_DIR)"


def check_log(text):
    """The wake bench's log must show every operating point found by Newton and the transient run.

    When Newton fails, ngspice falls back to a transient op that leaves the QFG nodes where the stepping left them,
    so a balance taken from it is no balance."""
    if not isinstance(text, str):
        raise BenchError(f"log must be text, got {type(text).__name__}")
    fallbacks = text.count(FALLBACK)
    if fallbacks:
        raise BenchError(f"Newton failed at {fallbacks} operating point(s) and ngspice fell back to its transient "
                         "op, so the balance is not the DC solution")
    if TRANSIENT not in text:
        raise BenchError("the log holds no transient run")
    return {"op_fallbacks": 0}


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if args:
        print(f"usage: {USAGE}", file=sys.stderr)
        return 2
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        if not path.is_file():
            raise BenchError(f"{path.name} is missing")
        found = check_log(path.read_text(errors="replace"))
    except BenchError as error:
        print(f"wake_bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value}" for name, value in found.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
