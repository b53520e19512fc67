#!/usr/bin/env python3
"""Records too long for transistors, run on the model: calibration over mismatch draws and the droop map."""

import argparse
import concurrent.futures
import math
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
MODEL = ["rds_ladder.sv", "rds_cell.sv", "rds_core_model.sv"]
LOGIC = ["rds_ctrl.sv", "rds_keep.sv", "rds_encoder.sv", "rds_logic.sv"]

# Printed name in the model bench against the model's plusarg
PARAMETERS = {
    "tau_ns": "tau_ns",
    "ratio8": "ratio8",
    "trim_step": "trim_step",
    "rho": "share",
    "node_tau_ns": "node_tau_ns",
    "kick": "kick",
    "delay_floor_ns": "delay_floor_ns",
    "delay_charge": "delay_charge",
}


class RecordError(Exception):
    pass


def read_parameters(log):
    """The model's plusargs from the 'name = value' lines of a model bench run."""
    text = Path(log).read_text()
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in PARAMETERS:
            try:
                value = float(match.group(2))
            except ValueError:
                raise RecordError(f"{log}: {match.group(1)} is not a number: {match.group(2)}")
            if not math.isfinite(value):
                raise RecordError(f"{log}: {match.group(1)} is {match.group(2)}")
            found[PARAMETERS[match.group(1)]] = value
    missing = sorted(set(PARAMETERS.values()) - set(found))
    if missing:
        raise RecordError(f"{log}: no value for {', '.join(missing)}")
    return found


def read_trim_code(log):
    codes = re.findall(r"^\s*trim_code\s*=\s*(\S+)\s*$", Path(log).read_text(), re.MULTILINE)
    if len(codes) != 1:
        raise RecordError(f"{log}: expected one trim_code line, found {len(codes)}")
    try:
        return int(float(codes[0]))
    except ValueError:
        raise RecordError(f"{log}: trim_code is not a number: {codes[0]}")


def plusargs(parameters):
    return [f"+{name}={value:.9g}" for name, value in sorted(parameters.items())]


def compile_bench(top, sources, output, kit=False):
    command = ["iverilog", "-g2012", "-o", str(output), "-s", top] + [str(s) for s in sources]
    if kit:
        for name in ("sg13g2_stdcell.v", "sg13g2_udp.v"):
            path = KIT_VERILOG / name
            if not path.is_file():
                raise RecordError(f"{path} not found")
            command += ["-l", str(path)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        errors = [l for l in result.stderr.splitlines() if "sorry: ifnone" not in l]
        raise RecordError("iverilog failed:\n" + "\n".join(errors))


def run_bench(vvp, arguments, timeout):
    result = subprocess.run(["vvp", "-n", str(vvp)] + arguments, capture_output=True, text=True,
                            timeout=timeout)
    if result.returncode != 0:
        raise RecordError(f"vvp exited with {result.returncode}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def parse_draws(text):
    draws = []
    done = False
    for line in text.splitlines():
        if line == "DONE":
            done = True
        elif line.startswith("DRAW "):
            fields = line.split()
            if len(fields) != 12 or fields[2::2] != ["cal_ok", "trim", "droop_mv", "offset3_mv", "offset4_mv"]:
                raise RecordError(f"unparsed line: {line}")
            draws.append({"draw": int(fields[1]), "cal_ok": fields[3] == "1", "cal_ok_known": fields[3] in "01",
                          "trim": fields[5], "droop_mv": float(fields[7])})
    if not done:
        raise RecordError("the calibration bench did not finish")
    return draws


def parse_map(text):
    rows = []
    done = False
    for line in text.splitlines():
        if line == "MAP done":
            done = True
        elif line.startswith("MAP "):
            fields = line.split()
            if len(fields) != 5 or fields[1] != "depth_mv" or fields[3] != "width_ns":
                raise RecordError(f"unparsed line: {line}")
            width = None if fields[4] == "none" else float(fields[4])
            rows.append((float(fields[2]), width))
    if not done:
        raise RecordError("the droop map bench did not finish")
    return rows


def percentile(values, share):
    ordered = sorted(values)
    index = min(len(ordered) - 1, max(0, math.ceil(share * len(ordered)) - 1))
    return ordered[index]


def calibration(arguments, parameters, work):
    vvp = work / "calibration.vvp"
    sources = [ROOT / "model/calibration_tb.sv"]
    sources += [ROOT / "model" / f for f in MODEL + ["rds_retain.sv", "rds_model.sv"]]
    sources += [ROOT / "rtl" / f for f in LOGIC]
    compile_bench("calibration_tb", sources, vvp, kit=True)
    slices = []
    size = math.ceil(arguments.draws / arguments.jobs)
    for first in range(0, arguments.draws, size):
        count = min(size, arguments.draws - first)
        slices.append(plusargs(parameters) + [f"+first={first}", f"+draws={count}",
                                              f"+sigma_mv={arguments.sigma_mv}"])
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        outputs = list(pool.map(lambda a: run_bench(vvp, a, arguments.timeout), slices))
    draws = [d for text in outputs for d in parse_draws(text)]
    if len(draws) != arguments.draws:
        raise RecordError(f"{len(draws)} draws came back of {arguments.draws}")
    (work / "calibration.txt").write_text("".join(outputs))

    unknown = [d["draw"] for d in draws if not d["cal_ok_known"]]
    accepted = [d for d in draws if d["cal_ok"]]
    moved = [d["droop_mv"] for d in draws if d["droop_mv"] > 0]
    print(f"draws = {len(draws)}")
    print(f"sigma_mv = {arguments.sigma_mv}")
    print(f"cal_ok_unknown = {len(unknown)}")
    print(f"cal_ok_yield_pct = {100.0 * len(accepted) / len(draws):.2f}")
    print(f"droop_none = {len(draws) - len(moved)}")
    if moved:
        print(f"droop_mean_mv = {statistics.fmean(moved):.1f}")
        print(f"droop_sigma_mv = {statistics.pstdev(moved):.2f}")
        print(f"droop_min_mv = {min(moved):.1f}")
        print(f"droop_p99_mv = {percentile(moved, 0.99):.1f}")
        print(f"droop_max_mv = {max(moved):.1f}")
    print(f"droop_over_130mv = {sum(1 for d in draws if d['droop_mv'] > 130 or d['droop_mv'] < 0)}")
    edges = [0, 60, 70, 80, 90, 100, 110, 120, 130, 1000]
    for low, high in zip(edges, edges[1:]):
        count = sum(1 for value in moved if low < value <= high)
        print(f"histogram {low} to {high} mV: {count}")


def droop_map(arguments, parameters, work):
    vvp = work / "droop_map.vvp"
    sources = [ROOT / "model/droop_map_tb.sv"] + [ROOT / "model" / f for f in MODEL]
    compile_bench("droop_map_tb", sources, vvp)
    text = run_bench(vvp, plusargs(parameters) + [f"+code={arguments.code}"], arguments.timeout)
    rows = parse_map(text)
    (work / "droop_map.txt").write_text(text)
    print(f"code = {arguments.code}")
    print("| Depth (mV) | Shortest droop flagged (ns) |")
    print("|---|---|")
    for depth, width in rows:
        print(f"| {depth:.0f} | {'none within 1 us' if width is None else f'{width:.2f}'} |")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["calibration", "map"])
    parser.add_argument("--parameters", required=True, help="command.log of a model bench run")
    parser.add_argument("--work", default="build/model")
    parser.add_argument("--draws", type=int, default=1000)
    parser.add_argument("--sigma-mv", type=float, default=3.52)
    parser.add_argument("--code", type=int, help="trim code of the map; the bench run's trim_code by default")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--timeout", type=float, default=7200)
    arguments = parser.parse_args()
    if arguments.draws < 1 or arguments.jobs < 1 or arguments.sigma_mv < 0:
        parser.error("draws and jobs must be positive, code 0 to 15 and sigma not negative")
    work = Path(arguments.work)
    work.mkdir(parents=True, exist_ok=True)
    try:
        parameters = read_parameters(arguments.parameters)
        if arguments.code is None:
            arguments.code = read_trim_code(arguments.parameters)
        if not 0 <= arguments.code <= 15:
            raise RecordError(f"trim code {arguments.code} is outside 0 to 15")
        if arguments.record == "calibration":
            calibration(arguments, parameters, work)
        else:
            droop_map(arguments, parameters, work)
    except (RecordError, OSError, subprocess.TimeoutExpired) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
