from __future__ import annotations

import os
import sys

__all__ = ["OpLogError", "fallbacks", "require_converged", "check_bench"]

# when Newton, gmin and source stepping fail, ngspice takes the operating point from
# a transient run and goes on without an error: nothing read around it can be trusted
FALLBACK = "Transient op started"
ANALYSIS = "Doing analysis at TEMP"


class OpLogError(Exception):
    """A log that is missing, holds no analysis, or shows the transient fallback."""


def fallbacks(text: str) -> int:
    """Number of operating points in the log that came from the transient fallback."""
    return sum(1 for line in text.splitlines() if FALLBACK in line)


def require_converged(path: str) -> int:
    """Raise OpLogError unless every operating point in the log at path converged by itself.

    Returns the number of analyses in the log. A log with no analysis at all is an error:
    it means the simulation did not run, not that it converged.
    """
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise OpLogError(f"cannot read the simulator log {path}: {error}") from error
    runs = sum(1 for line in text.splitlines() if line.startswith(ANALYSIS))
    if runs == 0:
        raise OpLogError(f"{path} records no analysis")
    count = fallbacks(text)
    if count:
        raise OpLogError(f"{count} operating point(s) in {path} converged only by ngspice's "
                         "transient fallback (gmin and source stepping failed)")
    return runs


def check_bench(bench: str, folder: str) -> None:
    """For a bench's post: exit with the bench's name and the reason when its log fails."""
    try:
        require_converged(os.path.join(folder, "run.log"))
    except OpLogError as error:
        sys.exit(f"{bench}: {error}")
