"""Take the code-density engine through the stock OpenROAD flow and time it at both corners."""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
DESIGN = "tdc_cde"
PLATFORM = "ihp-sg13g2"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"{command[0]} exited with {result.returncode}, see {log}")


def need(path, empty=False):
    if not path.is_file():
        fail(f"missing {path}")
    if not empty and path.stat().st_size == 0:
        fail(f"empty {path}")
    return path


def route_violations(reports, logs):
    # The router writes its final report even when it is clean, so a missing file is an error.
    report = need(reports / "5_route_drc.rpt", empty=True).read_text()
    count = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    metrics = json.loads(need(logs / "5_2_route.json").read_text())
    if "detailedroute__route__drc_errors" not in metrics:
        fail("no detailed-route error count in 5_2_route.json")
    if metrics["detailedroute__route__drc_errors"] != count:
        fail(f"route report lists {count} violations, metrics say "
             f"{metrics['detailedroute__route__drc_errors']}")
    return count


def corner_timing(corner, liberty, results, work):
    reports = work / f"sta_{corner}"
    reports.mkdir()
    env = dict(os.environ,
               STA_LIBERTY=str(liberty),
               STA_ODB=str(need(results / "6_final.odb")),
               STA_SDC=str(FLOW_DIR / "constraint.sdc"),
               STA_SPEF=str(need(results / "6_final.spef")),
               STA_REPORTS=str(reports))
    log = work / f"sta_{corner}.log"
    run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW_DIR / "sta.tcl")], log, env)
    text = log.read_text()
    if re.search(r"^\[ERROR", text, re.MULTILINE):
        fail(f"openroad reported an error, see {log}")
    figures = {}
    for name in ("setup_slack", "hold_slack"):
        found = re.search(rf"^{name} (-?[0-9]+\.[0-9]+)$", text, re.MULTILINE)
        if not found:
            fail(f"no {name} at the {corner} corner in {log}")
        value = float(found.group(1))
        # OpenSTA gives an unconstrained design a slack of about 1e30.
        if abs(value) > 1e3:
            fail(f"no constrained path for {name} at the {corner} corner")
        figures[name] = value
    return figures


def main():
    if "SIGNOFF_DIR" not in os.environ:
        fail("SIGNOFF_DIR is not set")
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # stock flow
    make = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
            f"WORK_HOME={work}", "finish"]
    run(make, work / "make.log")

    tail = Path(PLATFORM) / DESIGN / "base"
    results = work / "results" / tail
    reports = work / "reports" / tail
    logs = work / "logs" / tail

    # corner timing, one Liberty loaded at a time
    figures = {"route_violations": route_violations(reports, logs)}
    for corner, name in CORNERS.items():
        timing = corner_timing(corner, flow_home / "platforms" / PLATFORM / "lib" / name,
                               results, work)
        figures[f"setup_slack_{corner}_ns"] = timing["setup_slack"]
        figures[f"hold_slack_{corner}_ns"] = timing["hold_slack"]

    # size for the datasheet
    final = json.loads(need(logs / "6_report.json").read_text())
    cells = final["finish__design__instance__count__stdcell"]
    cell_area = final["finish__design__instance__area__stdcell"]
    die_area = final["finish__design__die__area"]
    flops = final["finish__design__instance__count__class:sequential_cell"]
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {cells} cells ({flops} sequential, fill excluded), {cell_area:.0f} um2 of cells "
          f"on a {die_area:.0f} um2 die, {usage.ru_utime + usage.ru_stime:.0f} CPU s")

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
