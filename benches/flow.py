#!/usr/bin/env python3
"""Flow bench: mdll_ctrl through the stock OpenROAD flow, timed and checked on the routed layout."""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.flow_report import (FlowReportError, corner_slack, layout_figures, lib_files,  # noqa: E402
                                 route_violations, run_time)

# Sign-off corners, taken from the platform rather than from the flow's own corner list
CORNERS = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES"}
CORES = 3

# Priority below the whole-loop runs of the sign-off run
NICENESS = 10


class BenchError(FlowReportError):
    """A flow run or a timing run that gives no figures."""


def progress(text):
    print(f"flow: {text}", flush=True)


def openroad(script, folder, log_name, environment):
    """Run an OpenROAD script and return its output; a failed run gives no figures."""
    command = ["openroad", "-no_init", "-threads", str(CORES), "-exit", str(script)]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=os.environ | environment)
    log = folder / log_name
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"{script.name} exited with {done.returncode}, see {log}")
    return done.stdout


def run_flow(folder):
    """Run flow/run.sh into folder, passing on its progress lines."""
    command = [str(ROOT / "flow" / "run.sh"), str(folder)]
    with subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          env=os.environ | {"NUM_CORES": str(CORES)}) as process:
        for line in process.stdout:
            print(line.rstrip(), flush=True)
    if process.returncode:
        raise BenchError(f"the flow exited with {process.returncode}")


def corner_libs(folder):
    """Liberty files of each corner, as the ASAP7 platform lists them."""
    variables = [f"print-{name}" for name in CORNERS.values()]
    command = ["make", "-s", "-f", str(Path(os.environ.get("FLOW_HOME", "")) / "Makefile"),
               f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={folder}", *variables]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if done.returncode:
        raise BenchError(f"the flow's make could not print the corners' Liberty files (exit {done.returncode})")
    libs = {corner: lib_files(done.stdout, name) for corner, name in CORNERS.items()}
    missing = [name for files in libs.values() for name in files if not Path(name).is_file()]
    if missing:
        raise BenchError(f"Liberty files missing: {', '.join(missing)}")
    return libs


def measure(folder):
    """Figures of the routed design in a finished run folder."""
    results = folder / "results" / "asap7" / "mdll_ctrl" / "base"
    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            raise BenchError(f"{path} is missing, so the flow did not finish")

    # Time each corner in a session of its own
    figures = {}
    for corner, libs in corner_libs(folder).items():
        environment = {"MDLL_CORNER": corner, "MDLL_LIBS": " ".join(libs), "MDLL_ODB": str(odb),
                       "MDLL_SPEF": str(spef), "MDLL_SDC": str(ROOT / "flow" / "mdll_ctrl.sdc"),
                       "MDLL_REPORT": str(folder / f"slack_{corner}.rpt")}
        text = openroad(ROOT / "flow" / "slack.tcl", folder, f"slack_{corner}.log", environment)
        setup, hold = corner_slack(text, corner, f"slack_{corner}.log")
        progress(f"{corner}: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns, see slack_{corner}.rpt")
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold

    # Check the routing and count the cells
    text = openroad(ROOT / "flow" / "layout.tcl", folder, "layout.log",
                    {"MDLL_ODB": str(odb), "MDLL_REPORT": str(folder / "route_drc.rpt")})
    layout = layout_figures(text, "layout.log")
    progress(f"route check: {layout['drc_markers']} DRC markers, {layout['antenna_nets']} antenna nets, "
             f"{layout['unrouted_nets']} unrouted nets")
    progress(f"{layout['logic_cells']} cells of {layout['cell_area_um2']:.1f} um2 in a core of "
             f"{layout['core_area_um2']:.1f} um2")
    figures["route_violations"] = route_violations(layout)
    figures["cells"] = layout["logic_cells"]
    figures["cell_area_um2"] = layout["cell_area_um2"]
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder (default build/flow/run, or flow/ under $SIGNOFF_DIR)")
    parser.add_argument("--measure-only", action="store_true", help="measure a finished run folder without running the flow")
    arguments = parser.parse_args()
    start = time.monotonic()

    # yield the cores to the whole-loop runs, which set the sign-off run's length
    os.nice(NICENESS)

    if arguments.folder:
        folder = Path(arguments.folder).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        folder = (Path(os.environ["SIGNOFF_DIR"]) / "flow").resolve()
    else:
        folder = ROOT / "build" / "flow" / "run"

    try:
        if not arguments.measure_only:
            run_flow(folder)
        wall, cpu = run_time((folder / "time.txt").read_text() if (folder / "time.txt").is_file() else "",
                             str(folder / "time.txt"))
        figures = measure(folder)
    except FlowReportError as error:
        progress(f"cannot give figures: {error}")
        return 1

    progress(f"flow run {wall:.0f} s wall, {cpu:.0f} s CPU; bench {time.monotonic() - start:.0f} s")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"flow_wall_s = {wall:.1f}")
    print(f"flow_cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
