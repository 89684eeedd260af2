# ============================================================================
# runlog.py  Failed operating points in an ngspice log
# ============================================================================

import re
from pathlib import Path

LOG = "run.log"

# ngspice goes on after these and prints figures from whatever it reached,
# so each one voids the run. A singular matrix or an iteration limit on the
# way is only a warning while a later method still converges.
FAILURES = (
    ("Transient op started",   "an operating point was replaced by a transient one"),
    ("source stepping failed", "an operating point did not converge"),
    ("Transient op failed",    "an operating point did not converge"),
    ("timestep too small",     "the time step fell below its least value"),
)
PATTERN = re.compile("|".join(re.escape(text) for text, _ in FAILURES), re.I)


class RunLogError(Exception):
    pass


def failures(text):
    """(line number, reason, line) of every failure the log reports."""
    reasons = {text.lower(): reason for text, reason in FAILURES}
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        match = PATTERN.search(line)
        if match:
            found.append((number, reasons[match.group(0).lower()], line.strip()))
    return found


def check_text(text, name):
    if not text.strip():
        raise RunLogError(f"{name} is empty")
    found = failures(text)
    if found:
        number, reason, line = found[0]
        more = f", and {len(found) - 1} more such lines" if len(found) > 1 else ""
        raise RunLogError(f"{name} line {number}: {reason} ({line!r}){more}")


def check(folder, name=LOG):
    """Fails on a missing or empty log, or one that reports a failed operating point."""
    path = Path(folder) / name
    if not path.is_file():
        raise RunLogError(f"{name} is missing from {path.parent}")
    check_text(path.read_text(errors="replace"), path)
