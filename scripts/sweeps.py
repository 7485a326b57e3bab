#!/usr/bin/env python3
# Crossing and wire-load runs outside CI

import argparse
import concurrent.futures
import csv
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/mdll.toml"


@dataclass(frozen=True)
class Case:
    name: str
    corner: str
    settings: tuple
    about: str


# Each block's shortest bench, with the blocks it carries
BLOCK_BENCHES = {
    "pump": "pfd, charge_pump, loop_filter",
    "detector": "sampling_detector, output_buffer",
    "divider": "divider, select_logic (pfd as load)",
    "ring": "delay_stage, mux_stage, replica_bias, ref_buffer, ring_to_cmos",
    "model": "every block's short runs at the crossing, then the loop model",
}

# Decks that set no resistor or capacitor in their own text, for which signoff refuses res_scale and
# cap_scale. The pump's filter is scaled inside its cell, so the model bench carries it at those crossings.
NO_PASSIVES = ("detector", "divider", "pump")

CROSSINGS = (
    Case("slow_cold", "ss", (("temp", "0"),), "ss devices at 0 °C, 0.665 V, passives +20 %"),
    Case("fast_hot_low", "ff", (("temp", "105"), ("vdd", "0.665")), "ff devices at 105 °C and 0.665 V, passives −20 %"),
    Case("fast_hot", "ff", (("temp", "105"),), "ff devices at 105 °C, 0.735 V, passives −20 %"),
    Case("passives_low_slow", "ss", (("res_scale", "0.8"), ("cap_scale", "0.8")),
         "ss devices at 105 °C, 0.665 V, passives −20 %"),
    Case("passives_high_fast", "ff", (("res_scale", "1.2"), ("cap_scale", "1.2")),
         "ff devices at 0 °C, 0.735 V, passives +20 %"),
)

# Figures of the model bench worth a crossing's table; its parameter list runs to over 150 lines
MODEL_FIGURES = ("lock_time_us", "supply_jitter_ps", "rj_ps", "rj_ring_ps", "rj_pump_filter_ps", "rj_reference_ps",
                 "rj_output_buffer_ps", "noise_g", "noise_kappa", "icp_dn_a", "kappa", "pfd_reset_s", "path_offset_s",
                 "detector_offset_s", "pushing_pct_per_pct", "model_bench_cpu_s")

WIRE_CAP = "0.3e-15"
WIRELOAD_BENCHES = ("pump", "detector", "divider", "ripple", "ring", "model", "injection", "kappa", "loop")


def progress(text):
    print(f"sweeps: {text}", file=sys.stderr, flush=True)


def spec_rows():
    """Every [[spec]] row by name, from the locked limits and the project's configuration."""
    found = {}
    for path in (ROOT / "signoff" / "mdll.limits.toml", ROOT / CONFIG):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            found[row["name"]] = row
    return found


def simulate(bench, corner, settings, out, reuse=False):
    """One signoff sim of a bench at a corner with settings; returns its printed figures and the values it judged.

    With reuse, a finished run's folder is read again instead of run.
    """
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out)]
    for name, value in settings:
        command += ["--at", f"{name}={value}"]
    log = out.parent / f"{out.name}.log"
    status_file = out.parent / f"{out.name}.status"
    if reuse and status_file.exists():
        status = int(status_file.read_text())
        progress(f"reading {' '.join(command[2:])}")
    else:
        out.mkdir(parents=True, exist_ok=True)
        progress(f"running {' '.join(command[2:])}")
        with open(log, "w") as stream:
            status = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT).returncode
        status_file.write_text(f"{status}\n")
    # Take the figures from the bench's own log (a deck's run.log, a command's command.log), because the
    # summary line that signoff prints is cut short.
    figures = {}
    for path in sorted(out.glob(f"spec/{bench}/*/run.log")) + sorted(out.glob(f"spec/{bench}/*/command.log")):
        text = path.read_text(errors="replace")
        figures |= dict(re.findall(r"(?m)^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?|nan|inf)\s*$", text))
    values = {}
    table = out / "spec" / "values.csv"
    if table.exists():
        with open(table) as stream:
            for record in csv.DictReader(stream):
                values[record["row"]] = float(record["value"])
    progress(f"{bench} at {corner} {settings}: exit {status}, {len(figures)} figures, {len(values)} rows")
    return status, figures, values, log


def margin(row, value):
    """Distance from the row's bound, positive when met, in the row's unit; None for a row with no bound."""
    if "max" in row:
        return row["max"] - value
    if "min" in row:
        return value - row["min"]
    return None


def number(value, digits=4):
    return "" if value is None else f"{value:.{digits}g}"


def run_all(jobs, parallel, reuse):
    with concurrent.futures.ThreadPoolExecutor(parallel) as pool:
        futures = {key: pool.submit(simulate, *job, reuse) for key, job in jobs.items()}
        return {key: future.result() for key, future in futures.items()}


def crossings(arguments):
    benches = arguments.benches or list(BLOCK_BENCHES)
    base = ROOT / "build" / "crossings"
    skipped = set(arguments.skip or ())
    skipped |= {f"{case.name}/{bench}" for case in CROSSINGS for bench in NO_PASSIVES
                if any(name in ("res_scale", "cap_scale") for name, _ in case.settings)}
    jobs = {(case.name, bench): (bench, case.corner, case.settings, base / case.name / bench)
            for case in CROSSINGS for bench in benches if f"{case.name}/{bench}" not in skipped}
    results = run_all(jobs, arguments.jobs, arguments.reuse)
    rows = spec_rows()

    lines = ["# Crossings", "",
             "Generated by scripts/sweeps.py (make crossings) from the runs listed below, on the schematic. Each block's",
             "shortest bench runs once at each crossing of the specification's ranges, outside CI, through",
             "`signoff sim` with the settings shown.", "",
             "| Crossing | Corner and settings | Conditions |", "|---|---|---|"]
    for case in CROSSINGS:
        settings = ", ".join(f"{name}={value}" for name, value in case.settings)
        lines.append(f"| {case.name} | {case.corner}, {settings} | {case.about} |")
    for bench in benches:
        ran = [case for case in CROSSINGS if (case.name, bench) in results]
        lines += ["", f"## {bench}", "", f"Blocks: {BLOCK_BENCHES.get(bench, bench)}.", ""]
        missing = [case.name for case in CROSSINGS if case not in ran]
        if missing and bench in NO_PASSIVES:
            lines += [f"Not run at {', '.join(missing)}, because the deck's own text sets no resistor or capacitor "
                      "that res_scale or cap_scale would scale, and signoff refuses such a setting for it.", ""]
        elif missing:
            lines += [f"Not run at {', '.join(missing)}.", ""]
        names = sorted({name for case in ran for name in results[case.name, bench][1]})
        if bench == "model":
            names = [name for name in MODEL_FIGURES if name in names]
        lines += ["| Figure | " + " | ".join(case.name for case in ran) + " |", "|---|" + "---|" * len(ran)]
        for name in names:
            cells = [results[case.name, bench][1].get(name, "") for case in ran]
            lines.append(f"| {name} | " + " | ".join(number(float(cell)) if cell else "" for cell in cells) + " |")
        judged = sorted({row for case in ran for row in results[case.name, bench][2]})
        if judged:
            lines += ["", "| Row | Limit | " + " | ".join(case.name for case in ran) + " |",
                      "|---|---|" + "---|" * len(ran)]
            for name in judged:
                row = rows.get(name, {})
                bound = " and ".join(f"{key} {row[key]:g}" for key in ("min", "max") if key in row) or "reported"
                cells = []
                for case in ran:
                    value = results[case.name, bench][2].get(name)
                    if value is None:
                        cells.append("not measured")
                    else:
                        left = margin(row, value)
                        cells.append(number(value) + ("" if left is None else (" (met)" if left >= 0 else " (missed)")))
                lines.append(f"| {name} | {bound} | " + " | ".join(cells) + " |")
        failed = [case.name for case in ran if results[case.name, bench][0]]
        if failed:
            lines += ["", f"signoff sim ended nonzero, with a row missed or a run failed, at {', '.join(failed)}. "
                      "The logs are under build/crossings."]
    Path(arguments.output).write_text("\n".join(lines) + "\n")
    progress(f"wrote {arguments.output}")


def baseline_values(path):
    found = {}
    with open(path) as stream:
        for record in csv.DictReader(stream):
            found[record["row"], record["where"]] = float(record["value"])
    return found


def wireload(arguments):
    benches = arguments.benches or list(WIRELOAD_BENCHES)
    corners = arguments.corners
    base = ROOT / "build" / "wireload"
    skipped = set(arguments.skip or ())
    jobs = {(bench, corner): (bench, corner, (("wire_cap", WIRE_CAP),), base / f"{bench}_{corner}")
            for bench in benches for corner in corners if f"{bench}/{corner}" not in skipped}
    results = run_all(jobs, arguments.jobs, arguments.reuse)
    before = baseline_values(arguments.baseline)
    rows = spec_rows()

    lines = ["# Doubled wire load", "",
             f"Generated by scripts/sweeps.py (make wireload). Every net's wire load goes from 0.15 fF to {float(WIRE_CAP) * 1e15:.2f} fF",
             f"(`signoff sim ... --at wire_cap={WIRE_CAP}`), on the schematic, {arguments.label}. The figures at 0.15 fF come",
             f"from {arguments.baseline_label}.",
             "A margin is the distance from the row's bound in the row's unit, positive when met.", "",
             "| Row | Bench | Corner | Limit | At 0.15 fF | Margin | At 0.30 fF | Margin | Move |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, row in rows.items():
        bench = row["figure"].split(".")[0]
        if bench not in benches:
            continue
        bound = " and ".join(f"{key} {row[key]:g}" for key in ("min", "max") if key in row) or "reported"
        for corner in corners:
            if "corners" in row and corner not in row["corners"]:
                continue
            if (bench, corner) in results:
                status, _, values, _ = results[bench, corner]
            else:
                status, values = None, {}
            old, new = before.get((name, corner)), values.get(name)
            move = None if old is None or new is None else new - old
            if new is not None:
                new_text = number(new)
            else:
                new_text = {None: "not run", 0: "not measured"}.get(status, "bench failed")
            lines.append(f"| {name} | {bench} | {corner} | {bound} | {number(old)} | "
                         f"{number(None if old is None else margin(row, old))} | {new_text} | "
                         f"{number(None if new is None else margin(row, new))} | {number(move)} |")
    left_out = [bench for bench in WIRELOAD_BENCHES if bench not in benches]
    if left_out:
        lines += ["", f"Benches not rerun at 0.30 fF in this run: {', '.join(left_out)}."]
    if skipped:
        lines += ["", f"Bench and corner pairs not rerun: {', '.join(sorted(skipped))}."]
    Path(arguments.output).write_text("\n".join(lines) + "\n")
    progress(f"wrote {arguments.output}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    crossing = commands.add_parser("crossings")
    crossing.add_argument("--benches", nargs="*")
    crossing.add_argument("--jobs", type=int, default=3)
    crossing.add_argument("--reuse", action="store_true", help="read finished runs again instead of running them")
    crossing.add_argument("--skip", nargs="*", help="crossing/bench pairs not run, listed as such")
    crossing.add_argument("--output", default=str(ROOT / "doc" / "crossings.md"))
    load = commands.add_parser("wireload")
    load.add_argument("--benches", nargs="*")
    load.add_argument("--corners", nargs="*", default=["tt", "ss", "ff"])
    load.add_argument("--jobs", type=int, default=3)
    load.add_argument("--reuse", action="store_true", help="read finished runs again instead of running them")
    load.add_argument("--skip", nargs="*", help="bench/corner pairs not run, listed as such")
    load.add_argument("--label", default="with the project's circuits and decks as they stand", help="names the runs")
    load.add_argument("--baseline", default=str(ROOT / "build" / "signoff" / "mdll" / "spec" / "values.csv"))
    load.add_argument("--baseline-label", default="the last full sign-off run in build/signoff")
    load.add_argument("--output", default=str(ROOT / "doc" / "wireload.md"))
    arguments = parser.parse_args()
    {"crossings": crossings, "wireload": wireload}[arguments.command](arguments)


if __name__ == "__main__":
    main()
