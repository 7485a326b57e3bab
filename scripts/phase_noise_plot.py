#!/usr/bin/env python3
# Phase noise plot of the worst corner
"""Writes doc/phase_noise.png from the noise_budget.csv files that the model bench's noise budget
leaves in each corner's folder, for the corner with the largest random jitter estimate."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.noise import NoiseError, read_table, worst  # noqa: E402

LABELS = {"ring": "ring", "pump_filter": "pump and filter", "reference": "reference path",
          "output_buffer": "output buffer", "total": "total"}


def estimate_ps(comments, path):
    for line in comments:
        match = re.search(r"rj_ps\s+(\S+)", line)
        if match:
            try:
                return float(match[1])
            except ValueError:
                break
    raise NoiseError(f"{path}: no rj_ps line among its comments")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tables", nargs="+", type=Path, help="noise_budget.csv of each corner")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "phase_noise.png")
    arguments = parser.parse_args()

    # read every corner and pick the worst
    tables = {}
    for path in arguments.tables:
        comments, frequency, columns = read_table(path)
        tables[str(path)] = (comments, frequency, columns)
        print(f"phase_noise_plot: {path}: rj {estimate_ps(comments, path):.3f} ps")
    name, rj = worst((path, estimate_ps(table[0], path)) for path, table in tables.items())
    comments, frequency, columns = tables[name]
    corner = re.search(r"at (\w+),", comments[0])
    label = corner[1] if corner else Path(name).parent.name
    print(f"phase_noise_plot: worst corner {label} ({name}), {rj:.3f} ps")

    # draw each source and the total
    figure, axes = plt.subplots(figsize=(6, 4))
    for column, values in columns.items():
        axes.semilogx(frequency, values, linewidth=2.0 if column == "total" else 1.2,
                      color="black" if column == "total" else None, label=LABELS.get(column, column))
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"Phase noise estimate at {label}, N = 16, schematic: {rj:.2f} ps rms")
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=8)
    figure.tight_layout()
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out, dpi=90)
    print(f"phase_noise_plot: wrote {arguments.out}")


if __name__ == "__main__":
    try:
        main()
    except NoiseError as error:
        sys.exit(f"phase_noise_plot: {error}")
