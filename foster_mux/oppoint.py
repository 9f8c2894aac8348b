"""How ngspice reached the operating point of a run, read from its log."""

import os
import sys
from pathlib import Path

FALLBACK = "Transient op started"
CONVERGED = (
    "Dynamic gmin stepping completed",
    "True gmin stepping completed",
    "source stepping completed",
    "Transient op finished successfully",
)


class LogError(ValueError):
    pass


def op_fallback(log: str) -> int:
    """1 when the operating point came from the transient fallback, 0 when from a DC method.

    A log that shows the analysis ran but names no way of converging is read as a direct
    Newton solution. A log with no analysis at all is an error."""
    if "No. of Data Rows" not in log and "Reference value" not in log:
        raise LogError("the log shows no analysis that ran")
    if "operating point could not be simulated" in log or "Transient op failed" in log:
        raise LogError("the operating point failed")
    return 1 if FALLBACK in log else 0


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / (argv[0] if argv else "run.log")
    try:
        if not path.is_file():
            raise LogError(f"{path}: no log")
        fallback = op_fallback(path.read_text(errors="replace"))
    except LogError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"op_fallback = {fallback}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
