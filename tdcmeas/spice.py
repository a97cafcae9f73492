"""Run one ngspice deck in a bench's folder; a failed run ends the caller."""

import subprocess
import sys
from pathlib import Path

from . import probes


def run_deck(folder, name, text):
    """Write FOLDER/NAME.sp, run it in batch, and return the probes of its log. A non-zero exit
    or a log line starting with "error" ends the bench."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode:
        sys.exit(f"ngspice failed with {result.returncode}; see {log}")
    for line in log.read_text(errors="replace").splitlines():
        if line.lower().startswith("error"):
            sys.exit(f"ngspice reported: {line}; see {log}")
    return probes.read_probes(log)
