#!/usr/bin/env python3
"""Towlo self-test flow"""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import flow_reports as reports

FLOW_DIR = Path(__file__).resolve().parent
ROOT = FLOW_DIR.parent
PLATFORM = "sky130hd"
DESIGN = "towlo_selftest"
CORNER_LIBS = {
    "slow": ["sky130_fd_sc_hd__ss_n40C_1v60.lib", "sky130_fd_sc_hd__ss_100C_1v60.lib"],
    "fast": ["sky130_fd_sc_hd__ff_n40C_1v95.lib", "sky130_fd_sc_hd__ff_100C_1v95.lib"],
}
STAGE_FOLDERS = ("logs", "objects", "reports", "results")


class FlowError(Exception):
    pass


def environment_folder(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_dir():
        raise FlowError(f"{name} is not set to a folder")
    return Path(value)


def run_logged(step, command, log_path, cwd, env):
    print(f"flow: {step}, log in {log_path}", flush=True)
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-25:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log_path}")
    return log_path.read_text(errors="replace")


def read_report(path):
    if not path.is_file():
        raise reports.ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def run(work, cores):
    flow_home = environment_folder("FLOW_HOME")
    pdk_root = environment_folder("PDK_ROOT")
    openroad = shutil.which("openroad")
    if openroad is None:
        raise FlowError("openroad is not on the PATH")

    # Start from an empty work folder
    work.mkdir(parents=True, exist_ok=True)
    for folder in STAGE_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    env = dict(os.environ, TMPDIR="/tmp")

    # Run the stock flow to the final stage
    make = ["make", "-f", str(flow_home / "Makefile"),
            f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
            f"WORK_HOME={work}", f"NUM_CORES={cores}"]
    run_logged("running the stock flow", make, work / "flow.log", work, env)
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    report_dir = work / "reports" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow ended without {results / name}")
    print("flow: routed through the final stage", flush=True)

    # Check antennas and write the cell netlist
    env_final = dict(env, TOWLO_RESULTS=str(results),
                     TOWLO_CELL_NETLIST=str(work / "towlo_selftest_cells.v"))
    checks = run_logged("checking antennas", [openroad, "-exit", "-no_init", "-threads", "1",
                         str(FLOW_DIR / "final_checks.tcl")],
                        work / "final_checks.log", work, env_final)
    missing = reports.missing_clock_gates(read_report(work / "towlo_selftest_cells.v"))
    if missing:
        raise FlowError(f"the routed netlist lost {', '.join(missing)}")
    antenna_nets, antenna_pins = reports.antenna_violations(checks)
    drc = reports.route_violations(read_report(logs / "5_2_route.log"),
                                   read_report(report_dir / "5_route_drc.rpt"))
    print(f"flow: {drc} routing violations, {antenna_nets} antenna nets ({antenna_pins} pins)",
          flush=True)

    # Time each corner's views, one Liberty loaded at a time
    slacks = {}
    for corner, libraries in CORNER_LIBS.items():
        views = []
        for library in libraries:
            view = library.removeprefix("sky130_fd_sc_hd__").removesuffix(".lib")
            env_view = dict(env, TOWLO_RESULTS=str(results), TOWLO_SDC=str(FLOW_DIR / "constraint.sdc"),
                            TOWLO_LIB=str(pdk_root / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / library))
            log = run_logged(f"timing {view}", [openroad, "-exit", "-no_init", "-threads", "1",
                              str(FLOW_DIR / "sta_corner.tcl")],
                             work / f"sta_{view}.log", work, env_view)
            problems = reports.setup_problems(log, reports.tester_pins())
            if problems:
                raise FlowError(f"{view}: " + "; ".join(problems))
            view_slacks = reports.worst_slacks(log)
            print(f"flow: {corner} corner, {view}: setup slack {view_slacks['setup']:.4f} ns, "
                  f"hold slack {view_slacks['hold']:.4f} ns", flush=True)
            views.append(view_slacks)
        slacks[corner] = reports.corner_slack(views)

    print(f"violations = {drc + antenna_nets}")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")


def main(argv):
    parser = argparse.ArgumentParser(description="Route the self-test logic and time it per corner")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow",
                        help="work folder for the flow's logs, objects, reports and results")
    parser.add_argument("--cores", type=int, default=3, help="cores for OpenROAD, at most 3")
    args = parser.parse_args(argv[1:])
    if not 1 <= args.cores <= 3:
        parser.error("--cores takes 1 to 3")
    try:
        run(args.work.resolve(), args.cores)
    except (FlowError, reports.ReportError) as error:
        print(f"flow: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
