#!/usr/bin/env python3
"""Engine reset in Icarus: output bits left unknown after reset."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tdcmeas import icarus  # noqa: E402

FIGURE = re.compile(r"^unknown_outputs = (\d+)$")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    program = icarus.compile_bench(folder, "reset", [ROOT / "benches" / "reset_tb.sv", ROOT / "rtl" / "tdc_cde.sv"])
    lines = icarus.run_bench(folder, "reset", program)
    figures = [match.group(1) for match in map(FIGURE.match, lines) if match]
    if len(figures) != 1:
        sys.exit(f"the reset bench printed {len(figures)} unknown_outputs lines, not one")
    print(f"unknown_outputs = {figures[0]}")


if __name__ == "__main__":
    main()
