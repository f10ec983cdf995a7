#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN_FILES = [FLOW / "config.mk", FLOW / "constraint.sdc", FLOW / "post_cts.tcl",
                FLOW / "tie_padding.tcl", FLOW / "clear_arcs.tcl", ROOT / "rtl" / "dibtank_cal.sv"]
CORNERS = ["slow", "fast"]


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def read_figure(pattern, text, source):
    found = re.findall(pattern, text, re.M)
    if not found:
        fail(f"no figure matching '{pattern}' in {source}")
    value = float(found[-1])
    if not math.isfinite(value) or abs(value) > 1e6:
        fail(f"figure {value} in {source} is not a slack or a count")
    return value


def main():
    # TOOLS
    for tool in ["make", "yosys", "openroad", "klayout"]:
        if shutil.which(tool) is None:
            fail(f"{tool} is not on the PATH")
    for variable in ["FLOW_HOME", "PDK_ROOT"]:
        if not os.environ.get(variable):
            fail(f"{variable} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    if not (flow_home / "Makefile").is_file():
        fail(f"no OpenROAD flow Makefile in {flow_home}")

    # WORK FOLDER
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    design = work / "design"
    for folder in ["design", "logs", "objects", "reports", "results"]:
        shutil.rmtree(work / folder, ignore_errors=True)
    for path in work.glob("timing_*"):
        path.unlink()
    design.mkdir(parents=True)
    for path in DESIGN_FILES:
        shutil.copy(path, design)

    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={design / 'config.mk'}",
            f"WORK_HOME={work}", "NUM_CORES=2"]
    base = "sky130hd/dibtank_cal/base"
    results, reports, logs = (work / kind / base for kind in ["results", "reports", "logs"])

    # STOCK FLOW
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        status = subprocess.run(make + ["finish"], cwd=work, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    seconds = time.monotonic() - start
    if status:
        fail(f"the flow stopped with status {status}, see {work / 'flow.log'}")
    for name in ["6_final.odb", "6_final.spef", "6_final.gds"]:
        if not (results / name).is_file():
            fail(f"the flow left no {name}")

    # ROUTING AND ANTENNA VIOLATIONS
    drc_report = reports / "5_route_drc.rpt"
    route_log = logs / "5_2_route.log"
    for path in [drc_report, route_log, reports / "drt_antennas.log"]:
        if not path.is_file():
            fail(f"missing {path}")
    drc_count = drc_report.read_text().count("violation type:")
    route_text = route_log.read_text()
    router_count = read_figure(r"Number of violations = (\d+)\.", route_text, route_log)
    if router_count != drc_count:
        fail(f"{drc_report.name} lists {drc_count} violations, the router's log {router_count:.0f}")
    antenna_count = read_figure(r"Found (\d+) net violations\.", route_text, route_log)

    # LIBERTY CORNERS
    printed = subprocess.run(make + [f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS],
                             cwd=work, capture_output=True, text=True)
    if printed.returncode:
        fail(f"make can't read the Liberty files from config.mk: {printed.stderr.strip()}")
    libraries = dict(re.findall(r"^(\w+)_LIB_FILES: (.+)$", printed.stdout, re.M))

    # ROUTED TIMING
    setup, hold = [], []
    for corner in CORNERS:
        files = libraries.get(corner.upper(), "").split()
        if not files or not all(Path(file).is_file() for file in files):
            fail(f"no Liberty file for the {corner} corner: {files}")
        environment = dict(os.environ, CAL_CORNER=corner, CAL_LIBERTY=" ".join(files),
                           CAL_RESULTS=str(results), CAL_SDC=str(design / "constraint.sdc"),
                           CAL_REPORT=str(work / f"timing_{corner}.rpt"))
        session = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit",
                                  str(FLOW / "sta.tcl")], cwd=work, env=environment,
                                 capture_output=True, text=True)
        (work / f"timing_{corner}.log").write_text(session.stdout + session.stderr)
        if session.returncode:
            fail(f"timing at the {corner} corner stopped with status {session.returncode}, "
                 f"see {work / f'timing_{corner}.log'}")
        setup_check = work / f"timing_{corner}.rpt.setup"
        if not setup_check.is_file():
            fail(f"check_setup left no report at the {corner} corner")
        unclean = setup_check.read_text().strip()
        if unclean:
            fail(f"check_setup at the {corner} corner is not clean:\n{unclean}")
        source = f"the {corner} timing session"
        setup.append(read_figure(rf"^{corner} setup_slack_ns = (\S+)$", session.stdout, source))
        hold.append(read_figure(rf"^{corner} hold_slack_ns = (\S+)$", session.stdout, source))

        if corner == CORNERS[0]:
            cells = read_figure(rf"^{corner} cells = (\d+)$", session.stdout, source)
            die = re.search(rf"^{corner} die_um = (.+)$", session.stdout, re.M)
            if not die:
                fail(f"no die size in {source}")

    print(f"flow: {seconds:.0f} s from RTL to GDS, {cells:.0f} cells without fill and taps, "
          f"die {die[1]} um; "
          f"setup {setup[0]:.3f} / {setup[1]:.3f} ns, hold {hold[0]:.3f} / {hold[1]:.3f} ns "
          f"(slow / fast)", file=sys.stderr)
    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")
    print(f"violations = {drc_count + antenna_count:.0f}")


main()
