# Loop model build and runs, shared by the model and loop benches

import subprocess
import sys
from pathlib import Path

from measure.params import write_params

ROOT = Path(__file__).resolve().parent.parent

SEED = 1
MODEL_TOP = "mdll_model"


class ModelError(RuntimeError):
    """A model that cannot be built or run."""


def progress(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def build_model(folder):
    """Build the loop model with Verilator into the bench's folder; returns the executable."""
    sources = sorted((ROOT / "model").glob("*.sv")) + sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.parent.name == "model" for path in sources):
        raise ModelError("model/ holds no SystemVerilog, so the loop model cannot be built")
    build = folder / "model_build"
    command = ["verilator", "--binary", "-O2", "-Wno-fatal", "--top-module", MODEL_TOP, "-Mdir", str(build),
               "-o", f"V{MODEL_TOP}", *map(str, sources)]
    log = folder / "model_build.log"
    progress(f"building the loop model ({len(sources)} sources)")
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    executable = build / f"V{MODEL_TOP}"
    if done.returncode or not executable.exists():
        raise ModelError(f"Verilator failed (exit {done.returncode}); see {log}")
    return executable


def run_model(executable, params, folder, name, **plusargs):
    """One run of the loop model; returns its output text, which is kept as a log."""
    arguments = [str(executable), f"+params={Path(params).resolve()}", f"+seed={SEED}"]
    arguments += [f"+{key}={value}" for key, value in plusargs.items()]
    done = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(" ".join(arguments) + "\n" + done.stdout + done.stderr)
    if done.returncode:
        raise ModelError(f"{name}: the model exited with {done.returncode}; see {folder / f'{name}.log'}")
    return done.stdout


def write_measured(corner, values, notes, path):
    comments = [f"Loop model parameters at {corner.name}, written by benches/model.py from the block runs of benches/blocks.py",
                "(ring, pump, levels, pushing, buffer, detector and kappa runs on the schematic, filter from the netlist).",
                f"kappa, the dip and the path offset: band {notes['kappa_band']}, vctrl held at mid-window, "
                f"offsets {notes['kappa_points']}."]
    write_params(path, values, comments)
