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
import re
import sys
from pathlib import Path

FALLBACK = "Transient op started"

# ngspice drops a .nodeset or .ic on a node that is not in the netlist with
# only a warning, so a guess that no longer matches the netlist goes unseen.
MISSING_NODE = re.compile(r"^Warning\s*:\s*(Nodeset|IC) on non-existent node - ([^\s,]+)", re.M)


def check_log(path):
    """Raises ValueError when the log is missing, shows a transient operating
    point or names a nodeset or initial condition on a missing node."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no simulator log")
    text = path.read_text(errors="replace")
    if FALLBACK in text:
        raise ValueError(f"{path}: the operating point is the end of a transient, not a DC solution")
    missing = MISSING_NODE.findall(text)
    if missing:
        nodes = ", ".join(node for _, node in missing)
        raise ValueError(f"{path}: {missing[0][0]} on a node that is not in the netlist ({nodes})")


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
