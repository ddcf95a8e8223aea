#!/usr/bin/env python3
"""Fail a run whose operating point ngspice reached only by falling back to its transient one.

Runs after each run of a deck bench (the bench's post). ngspice falls back to a short transient
operating point when Newton iteration from the bench's guesses, gmin stepping and source stepping
have all failed; the run then starts from a guessed state, so its figures are not taken. A bench
that sets the transient operating point itself asks for a power-up of set length and checks its
end state, and does not fail here: with the first three steps off (optran 0 0 0 ...), or after
failed stepping with a supply ramp, which resets every node to 0 V first and which ngspice notes
as 'Ramptime enabled' on the line after 'Transient op started'.
"""
import os
import sys
from pathlib import Path

STEPPING_FAILED = "stepping failed"
TRANSIENT_OP = "Transient op started"
SET_POWER_UP = "Ramptime enabled"


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("start check: SIGNOFF_DIR is not set")
    log = Path(folder) / "run.log"
    if not log.is_file():
        sys.exit(f"start check: no ngspice log at {log}")
    failed = False
    lines = log.read_text(errors="replace").splitlines()
    for index, line in enumerate(lines):
        if STEPPING_FAILED in line:
            failed = True
        elif TRANSIENT_OP in line:
            ramped = index + 1 < len(lines) and SET_POWER_UP in lines[index + 1]
            if failed and not ramped:
                sys.exit("start check: the operating point was found only by ngspice's transient fallback, "
                         f"after its guesses, gmin and source stepping failed, so the run started from a "
                         f"guessed state; see {log}")
        elif "stepping completed" in line or line.startswith("Doing analysis"):
            failed = False


if __name__ == "__main__":
    main()
