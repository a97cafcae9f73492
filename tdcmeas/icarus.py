"""Compile and run an Icarus Verilog bench; a failed step ends the caller."""

import subprocess
import sys
from pathlib import Path

DONE = "bench done"


def compile_bench(folder, name, sources):
    """iverilog -g2012 into FOLDER/NAME.vvp; returns its path."""
    folder = Path(folder)
    program = folder / f"{name}.vvp"
    log = folder / f"{name}.compile.log"
    command = ["iverilog", "-g2012", "-Wall", "-o", str(program), *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not program.is_file():
        sys.exit(f"iverilog failed with {result.returncode}; see {log}")
    return program


def run_bench(folder, name, program, plusargs=()):
    """vvp in FOLDER, output to FOLDER/NAME.log; returns its lines. The bench must print DONE."""
    folder = Path(folder)
    log = folder / f"{name}.log"
    command = ["vvp", "-n", str(program), *[f"+{arg}" for arg in plusargs]]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    lines = result.stdout.splitlines()
    if result.returncode != 0:
        sys.exit(f"vvp failed with {result.returncode}; see {log}")
    for line in lines + result.stderr.splitlines():
        if line.startswith(("FATAL", "ERROR", "Error")) or ": error:" in line:
            sys.exit(f"vvp reported: {line}; see {log}")
    if DONE not in (line.strip() for line in lines):
        sys.exit(f"the bench did not finish; see {log}")
    return lines
