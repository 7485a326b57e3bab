#!/usr/bin/env python3
# Datasheet plots
"""Writes doc/tuning_tt.png from its own ring runs at tt, and doc/lock_n16.png from the
waveforms of the last loop bench run at tt (make signoff or make loop CORNER=tt)."""

import concurrent.futures
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop as bench  # noqa: E402
from benches import deck  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402

TT = {"name": "tt", "vdd": 0.7, "model": "7nm_TT.pm", "temp": 25}
SWEEP_BELOW_VDD = (0.317, 0.343, 0.40, 0.44, 0.466)


def typical_corner():
    """A tt corner for runs outside signoff: the kit's models, and every block's netlist."""
    folder = ROOT / "build" / "plots"
    folder.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    header = folder / "header.spice"
    header.write_text(f".include {pdk}/asap7/models/ngspice/{TT['model']}\n.temp {TT['temp']}\n"
                      f".param vdd={TT['vdd']} res_scale=1 cap_scale=1 wire_cap=0.15e-15\n")
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(path.read_text() for path in sorted((ROOT / "circuits").glob("*.sp")) if path.stem != "mdll_core"))
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    return deck.Corner(TT["name"], TT["vdd"], header, netlist, folder)


def tuning(corner):
    print("plots: ring sweep at tt, every band")
    def sweep(band):
        return bench.ring_frequencies(corner, [(band, below) for below in SWEEP_BELOW_VDD], name=f"tuning_band{band}")

    found = {}
    with concurrent.futures.ThreadPoolExecutor(8) as pool:
        for points in pool.map(sweep, range(8)):
            found |= points
    figure, axes = plt.subplots(figsize=(6, 4))
    for band in range(8):
        below = np.array(SWEEP_BELOW_VDD)
        axes.plot(corner.vdd - below, [found[band, value] / 1e9 for value in below], marker="o", label=f"band {band}")
    for level in deck.window_below_vdd(corner.vdd):
        axes.axvline(corner.vdd - level, color="grey", linestyle="--", linewidth=0.8)
    for ghz in (3.0, 3.5, 4.0):
        axes.axhline(ghz, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title("Tuning curves at tt, schematic (dashed: control window)")
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "tuning_tt.png", dpi=100)


def lock_transient():
    runs = sorted((ROOT / "build").glob("**/spec/loop/tt*/loop_n16.txt"), key=lambda path: path.stat().st_mtime)
    if not runs:
        raise SystemExit("plots: no loop_n16.txt from a loop bench run at tt; run make loop CORNER=tt first")
    main_run, step_run = runs[-1], runs[-1].with_name("step_n16.txt")
    if not step_run.exists():
        raise SystemExit(f"plots: {step_run.relative_to(ROOT)} is missing beside {main_run.name}")
    print(f"plots: lock transient from {main_run.relative_to(ROOT)} and {step_run.name}")
    vdd = TT["vdd"]

    # pair the compared reference edges with fb in both runs
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 7))
    for axes, path, title in ((top, main_run, "settling from a warm start"), (middle, step_run, "20 ps reference step")):
        data = bench.read_wave(path)
        references = bench.rising(data, "xcore.ref_pfd", vdd)
        if path == main_run:
            references = references[references > bench.RESET_RELEASE_NS * 1e-9]
        errors = bench.paired_errors_ps(references, bench.rising(data, "xcore.fb", vdd))
        axes.plot(np.arange(errors.size), errors, marker=".")
        axes.set_ylabel("PFD error (ps)")
        axes.set_title(f"N = 16, tt, transistors: {title}", fontsize=9)
        if path == main_run:
            bottom.plot(data.time * 1e9, data["xcore.vctrl"] * 1e3, linewidth=0.6)
    middle.set_xlabel("reference cycle")
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time in the settling run (ns)")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "lock_n16.png", dpi=100)


def main():
    tuning(typical_corner())
    lock_transient()
    print("plots: wrote doc/tuning_tt.png and doc/lock_n16.png")


if __name__ == "__main__":
    main()
