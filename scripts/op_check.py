#!/usr/bin/env python3
# ============================================================================
# op_check.py   rejects a run whose operating point was not found
# ============================================================================
# When Newton, gmin stepping and source stepping all fail, ngspice runs a
# short transient instead and takes its end as the operating point, noting
# it only in the log. That end need not be a DC solution (the filter
# capacitors and the start-up may still be moving), so a run that took it
# gives no figure.

import os
import sys
from pathlib import Path

FALLBACK = "Transient op started"


def check_log(path):
    """Raises ValueError when the log is missing or shows a transient operating point."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no simulator log")
    if FALLBACK in path.read_text(errors="replace"):
        raise ValueError(f"{path}: the operating point is the end of a transient, not a DC solution")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        check_log(folder / "run.log")
    except ValueError as error:
        print(f"op_check: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
