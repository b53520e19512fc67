#!/usr/bin/env python3
"""Plots of the datasheet from the figures that signoff's runs printed, and curves of the model."""

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import records  # noqa: E402

CORNERS = ["tt", "slow", "fast", "sf", "fs"]
COLOURS = {"tt": "black", "slow": "tab:blue", "fast": "tab:red", "sf": "tab:green", "fs": "tab:orange"}
MODEL_SOURCES = ["model/curves_tb.sv", "model/rds_ladder.sv", "model/rds_cell.sv", "model/rds_core_model.sv"]


class PlotError(Exception):
    pass


def figures(log):
    values = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def run_log(runs, bench, corner):
    """The one log of a bench at a corner among the run folders."""
    found = []
    for run in runs:
        for folder in Path(run).glob(f"spec/{bench}/{corner}*"):
            if folder.name != corner and not folder.name.startswith(corner + "_"):
                continue
            for name in ("run.log", "command.log"):
                if (folder / name).is_file():
                    found.append(folder / name)
    if len(found) > 1:
        raise PlotError(f"{bench} at {corner}: more than one log ({', '.join(map(str, found))})")
    return found[0] if found else None


def need(runs, bench, corner, names):
    log = run_log(runs, bench, corner)
    if log is None:
        raise PlotError(f"no run of {bench} at {corner} in {', '.join(map(str, runs))}")
    values = figures(log)
    missing = [n for n in names if n not in values]
    if missing:
        raise PlotError(f"{log}: no value for {', '.join(missing)}")
    return values


def model_curves(runs, corner, work):
    """The model's curves with the parameters that its bench fitted at the corner."""
    log = run_log(runs, "model", corner)
    if log is None:
        raise PlotError(f"no run of model at {corner} in {', '.join(map(str, runs))}")
    arguments = records.plusargs(records.read_parameters(log)) + [f"+code={records.read_trim_code(log)}"]
    vvp = work / "curves.vvp"
    if not vvp.exists():
        subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + [str(ROOT / s) for s in MODEL_SOURCES],
                       check=True)
    text = subprocess.run(["vvp", "-n", str(vvp)] + arguments, check=True, capture_output=True,
                          text=True).stdout
    if "CURVES done" not in text:
        raise PlotError("the model's curves bench did not finish")
    delays = []
    wave = []
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["DELAY"] and fields[4] != "none":
            delays.append((int(fields[2]), float(fields[4])))
        elif fields[:1] == ["WAVE"]:
            wave.append((float(fields[2]), float(fields[6]), float(fields[8]), fields[10] == "0"))
    return delays, wave


def code_plot(runs, output):
    names = [f"level_tap{k}_mv" for k in (7, 6, 5, 4, 8, 9, 10)]
    fig, axes = plt.subplots(figsize=(5.5, 3.4))
    for corner in CORNERS:
        log = run_log(runs, "code_levels", corner)
        if log is None:
            continue
        values = figures(log)
        if any(n not in values for n in names):
            continue
        droops = sorted(values[f"level_tap{k}_mv"] for k in (7, 6, 5, 4))
        overshoots = sorted(values[f"level_tap{k}_mv"] for k in (8, 9, 10))
        # the code at the left of each level is one less than at its right
        steps = [(-v, 3 - i) for i, v in enumerate(overshoots)][::-1]
        steps += [(v, 4 + i) for i, v in enumerate(droops)]
        xs = [-500.0]
        ys = [0]
        for x, code in steps:
            xs += [x, x]
            ys += [ys[-1], code]
        xs.append(700.0)
        ys.append(ys[-1])
        axes.plot(xs, ys, color=COLOURS[corner], label=corner)
    if not axes.lines:
        raise PlotError("no run of code_levels with every level")
    axes.set_xlabel("Rail step from 1.2 V (mV, droop positive)")
    axes.set_ylabel("Code within 20 ns")
    axes.set_title("Code against droop size, extracted core")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(output, dpi=100)
    plt.close(fig)


def delay_plot(runs, work, output):
    fig, axes = plt.subplots(figsize=(5.5, 3.4))
    for corner in CORNERS:
        delays, _ = model_curves(runs, corner, work)
        axes.plot([d[0] for d in delays], [d[1] for d in delays], color=COLOURS[corner],
                  label=f"{corner}, model")
        step = need(runs, "droop_step", corner, ["delay_ns"])
        axes.plot([200], [step["delay_ns"]], "o", color=COLOURS[corner])
    axes.plot([], [], "o", color="grey", label="droop pin, extracted")
    axes.set_xlabel("Droop from 1.2 V (mV)")
    axes.set_ylabel("Delay to the droop bit (ns)")
    axes.set_ylim(0, 10)
    axes.set_title("Detection delay against droop size")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(output, dpi=100)
    plt.close(fig)


def hold_plot(runs, work, output):
    _, wave = model_curves(runs, "fast", work)
    hold = need(runs, "droop_step", "fast", ["hold_ns"])["hold_ns"]
    fig, axes = plt.subplots(figsize=(5.5, 3.4))
    axes.plot([w[0] for w in wave], [1e3 * w[1] for w in wave], label="tap 7, model")
    axes.plot([w[0] for w in wave], [1e3 * w[2] for w in wave], label="threshold of its cell, model")
    flagged = [w[0] for w in wave if w[3]]
    if flagged:
        axes.axvspan(min(flagged), max(flagged), color="tab:red", alpha=0.1, label="droop bit high, model")
    axes.axvline(hold, color="tab:red", linestyle="--", label=f"flag falls, extracted ({hold:.0f} ns)")
    axes.set_xlabel("Time after a 200 mV droop step (ns)")
    axes.set_ylabel("mV")
    axes.set_title("Flag hold at the fast corner, 105 C")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(output, dpi=100)
    plt.close(fig)


def trim_plot(runs, output):
    fig, axes = plt.subplots(figsize=(5.5, 3.4))
    for corner in CORNERS:
        values = need(runs, "trim_sweep", corner, [f"th{c}_mv" for c in range(16)])
        axes.plot(range(16), [values[f"th{c}_mv"] for c in range(16)], "o-", markersize=3,
                  color=COLOURS[corner], label=corner)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Cell threshold (mV)")
    axes.set_title("Trim sweep of the cell, schematic, each corner's supply")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(output, dpi=100)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="signoff output folders to search, such as build/signoff/rds")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        with tempfile.TemporaryDirectory() as scratch:
            work = Path(scratch)
            code_plot(arguments.runs, out / "code_vs_droop.png")
            delay_plot(arguments.runs, work, out / "delay_vs_droop.png")
            hold_plot(arguments.runs, work, out / "flag_hold.png")
            trim_plot(arguments.runs, out / "trim_sweep.png")
    except (PlotError, records.RecordError, OSError, subprocess.CalledProcessError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
