#!/usr/bin/env python3
"""Records too long for transistors, run on the model: calibration, fine trips, droop map and recovery map."""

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
LOGIC = ["rds_ctrl.sv", "rds_keep.sv", "rds_encoder.sv", "rds_recover.sv", "rds_logic.sv"]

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


FINE_FIELDS = ["cal_ok", "step", "trim", "low", "high", "code_01", "code_10", "droop_00_mv", "over_00_mv",
               "droop_01_mv", "over_01_mv", "droop_10_mv", "over_10_mv"]


def parse_fine(text):
    draws = []
    done = False
    for line in text.splitlines():
        if line == "DONE":
            done = True
        elif line.startswith("FINE "):
            fields = line.split()
            if len(fields) != 2 + 2 * len(FINE_FIELDS) or fields[2::2] != FINE_FIELDS:
                raise RecordError(f"unparsed line: {line}")
            draw = {"draw": int(fields[1]), "cal_ok": fields[3] == "1", "cal_ok_known": fields[3] in "01"}
            try:
                for name, value in zip(FINE_FIELDS[1:7], fields[5:16:2]):
                    draw[name] = int(value)
                for name, value in zip(FINE_FIELDS[7:], fields[17::2]):
                    draw[name] = float(value)
            except ValueError:
                raise RecordError(f"unparsed line: {line}")
            draws.append(draw)
    if not done:
        raise RecordError("the calibration bench did not finish")
    return draws


def fine_codes(trim, low, high, step, cal_ok):
    """Trims of sense 01 and 10 by rds_ctrl's rule: edge distances saturated to 2..5, sums clamped."""
    if not cal_ok:
        return trim, trim
    below = min(max(trim - low, 2), 5)
    above = min(max(high - trim, 2), 5)
    return min(max(trim + step - below, 0), 15), min(max(trim + above - step, 0), 15)


def parse_recover(text):
    setup = None
    cases = []
    releases = []
    done = False
    for line in text.splitlines():
        fields = line.split()
        if line == "DONE":
            done = True
        elif line.startswith("SETUP "):
            if len(fields) != 17 or fields[1::2] != ["sense", "cal_ok", "trim", "core_trim", "droop_trip_mv",
                                                      "over_trip_mv", "hold_clocks", "period_ns"]:
                raise RecordError(f"unparsed line: {line}")
            setup = {"sense": fields[2], "cal_ok": fields[4] == "1", "trim": int(fields[6]),
                     "core_trim": int(fields[8]), "droop_trip_mv": float(fields[10]),
                     "over_trip_mv": float(fields[12]), "hold_clocks": int(fields[14]),
                     "period_ns": float(fields[16])}
        elif line.startswith("CASE "):
            names = ["depth_mv", "width_ns", "rises", "rise_ns", "first_fall_ns", "fall_ns", "over_ns", "stuck",
                     "released"]
            if len(fields) != 19 or fields[1::2] != names:
                raise RecordError(f"unparsed line: {line}")
            case = dict(zip(names, fields[2::2]))
            try:
                for name in ("depth_mv", "width_ns"):
                    case[name] = float(case[name])
                case["rises"] = int(case["rises"])
                for name in ("rise_ns", "first_fall_ns", "fall_ns", "over_ns"):
                    case[name] = None if case[name] == "none" else float(case[name])
            except ValueError:
                raise RecordError(f"unparsed line: {line}")
            if case["stuck"] not in "01" or case["released"] not in "01":
                raise RecordError(f"unparsed line: {line}")
            case["stuck"] = case["stuck"] == "1"
            case["released"] = case["released"] == "1"
            cases.append(case)
        elif line.startswith("RELEASE "):
            if len(fields) != 5 or fields[1] != "depth_mv" or fields[3] != "width_ns":
                raise RecordError(f"unparsed line: {line}")
            releases.append((float(fields[2]), None if fields[4] == "none" else float(fields[4])))
    if not done or setup is None:
        raise RecordError("the recovery map bench did not finish")
    return setup, cases, releases


def hold_cell(case):
    """One cell of the recovery map: the droop pin's fall against the end of the droop, in ns."""
    if case["stuck"]:
        return "stuck"
    if case["rise_ns"] is None:
        return "none"
    if case["rises"] > 1:
        return f"{case['rises']} rises"
    fall = case["fall_ns"]
    if fall is None:
        return "no fall"
    text = f"{fall:+.0f}" if abs(fall) >= 10 else f"{fall:+.1f}"
    return "r" + text if case["released"] else text


def release_estimate(depth_mv, trip_mv, tau_ns):
    """Droop time after which the return reaches the overshoot trip, as architecture.md estimates it."""
    if trip_mv <= 0 or depth_mv <= trip_mv:
        return None
    return tau_ns * math.log(1.36 / (1.0 - trip_mv / depth_mv))


def percentile(values, share):
    ordered = sorted(values)
    index = min(len(ordered) - 1, max(0, math.ceil(share * len(ordered)) - 1))
    return ordered[index]


def draw_slices(arguments, parameters, extra=()):
    """Plusargs of each job's share of the mismatch draws, with the threshold noise if there is any."""
    slices = []
    size = math.ceil(arguments.draws / arguments.jobs)
    for first in range(0, arguments.draws, size):
        count = min(size, arguments.draws - first)
        common = [f"+first={first}", f"+draws={count}", f"+sigma_mv={arguments.sigma_mv}"]
        if arguments.noise_mv > 0:
            common.append(f"+noise_mv={arguments.noise_mv}")
        slices.append(plusargs(parameters) + common + list(extra))
    return slices


def calibration(arguments, parameters, work):
    vvp = work / "calibration.vvp"
    compile_bench("calibration_tb", macro_sources("calibration_tb.sv"), vvp, kit=True)
    slices = draw_slices(arguments, parameters)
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
    print(f"noise_mv = {arguments.noise_mv}")
    print(f"cal_ok_unknown = {len(unknown)}")
    print(f"cal_ok_yield_pct = {100.0 * len(accepted) / len(draws):.2f}")
    print(f"droop_none = {len(draws) - len(moved)}")
    if moved:
        print(f"droop_mean_mv = {statistics.fmean(moved):.1f}")
        print(f"droop_sigma_mv = {statistics.pstdev(moved):.2f}")
        print(f"droop_min_mv = {min(moved):.1f}")
        print(f"droop_p99_mv = {percentile(moved, 0.99):.1f}")
        print(f"droop_max_mv = {max(moved):.1f}")
    print(f"droop_over_130mv = {sum(1 for d in draws if d['droop_mv'] > 130 or d['droop_mv'] <= 0)}")
    edges = [0, 60, 70, 80, 90, 100, 110, 120, 130, 1000]
    for low, high in zip(edges, edges[1:]):
        count = sum(1 for value in moved if low < value <= high)
        print(f"histogram {low} to {high} mV: {count}")


def macro_sources(bench):
    sources = [ROOT / "model" / bench]
    sources += [ROOT / "model" / f for f in MODEL + ["rds_retain.sv", "rds_model.sv"]]
    return sources + [ROOT / "rtl" / f for f in LOGIC]


def trip_row(name, values, limit_mv):
    """Lowest, mean and highest of the trips that moved above rest, and the draws that fail the limit."""
    moved = [v for v in values if v > 0]
    at_rest = sum(1 for v in values if v == 0)
    none = sum(1 for v in values if v < 0)
    if moved:
        figures = f"{min(moved):.1f} | {statistics.fmean(moved):.1f} | {max(moved):.1f}"
    else:
        figures = "none | none | none"
    if limit_mv is None:
        return f"| {name} | none | {figures} | none | {at_rest} | {none} |"
    over = sum(1 for v in values if v > limit_mv) + none
    return f"| {name} | {limit_mv:.0f} | {figures} | {over} | {at_rest} | {none} |"


def fine(arguments, parameters, work):
    vvp = work / "fine.vvp"
    compile_bench("calibration_tb", macro_sources("calibration_tb.sv"), vvp, kit=True)
    slices = draw_slices(arguments, parameters, ["+fine=1"])
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        outputs = list(pool.map(lambda a: run_bench(vvp, a, arguments.timeout), slices))
    draws = [d for text in outputs for d in parse_fine(text)]
    if len(draws) != arguments.draws:
        raise RecordError(f"{len(draws)} draws came back of {arguments.draws}")
    (work / "fine.txt").write_text("".join(outputs))

    steps = sorted({d["step"] for d in draws})
    unknown = [d["draw"] for d in draws if not d["cal_ok_known"]]
    mismatched = [d["draw"] for d in draws
                  if fine_codes(d["trim"], d["low"], d["high"], d["step"], d["cal_ok"])
                  != (d["code_01"], d["code_10"])]
    print(f"draws = {len(draws)}")
    print(f"sigma_mv = {arguments.sigma_mv}")
    print(f"fine_step = {', '.join(str(s) for s in steps)}")
    print(f"cal_ok_unknown = {len(unknown)}")
    print(f"cal_ok_yield_pct = {100.0 * sum(1 for d in draws if d['cal_ok']) / len(draws):.2f}")
    print(f"code_rule_mismatch = {len(mismatched)}")
    for draw in mismatched[:10]:
        print(f"code rule mismatch in draw {draw}")
    print()
    print("| Trip | Limit (mV) | Lowest (mV) | Mean (mV) | Highest (mV) | Over the limit | Moved at rest |"
          " None within 250 mV |")
    print("|---|---|---|---|---|---|---|---|")
    print(trip_row("Droop, sense 00", [d["droop_00_mv"] for d in draws], 130))
    print(trip_row("Droop, sense 01", [d["droop_01_mv"] for d in draws], 50))
    print(trip_row("Droop, sense 10", [d["droop_10_mv"] for d in draws], 130))
    print(trip_row("Overshoot, sense 00", [d["over_00_mv"] for d in draws], None))
    print(trip_row("Overshoot, sense 01", [d["over_01_mv"] for d in draws], None))
    print(trip_row("Overshoot, sense 10", [d["over_10_mv"] for d in draws], 50))
    print()
    edges = [0, 10, 20, 30, 40, 50, 60, 1000]
    print("| Fine trip (mV) | " + " | ".join(f"{a} to {b}" for a, b in zip(edges, edges[1:-1])) + " | over 60 |")
    print("|---|" + "---|" * (len(edges) - 1))
    for name, key in (("Droop, sense 01", "droop_01_mv"), ("Overshoot, sense 10", "over_10_mv")):
        counts = [sum(1 for d in draws if low < d[key] <= high) for low, high in zip(edges, edges[1:])]
        print(f"| {name} | " + " | ".join(str(c) for c in counts) + " |")
    print()
    accepted = [d for d in draws if d["cal_ok"]]
    print("| Window, draws with cal_ok | Lowest | Mean | Highest |")
    print("|---|---|---|---|")
    for name, values in (("lo", [d["low"] for d in accepted]), ("hi", [d["high"] for d in accepted]),
                         ("m", [d["trim"] for d in accepted]),
                         ("m - lo", [d["trim"] - d["low"] for d in accepted]),
                         ("hi - m", [d["high"] - d["trim"] for d in accepted]),
                         ("m - code of sense 01", [d["trim"] - d["code_01"] for d in accepted]),
                         ("code of sense 10 - m", [d["code_10"] - d["trim"] for d in accepted])):
        if values:
            print(f"| {name} | {min(values)} | {statistics.fmean(values):.2f} | {max(values)} |")
    print()
    print("| Edge distance | " + " | ".join(str(v) for v in range(0, 9)) + " |")
    print("|---|" + "---|" * 9)
    for name, key in (("m - lo", "low"), ("hi - m", "high")):
        values = [abs(d["trim"] - d[key]) for d in accepted]
        print(f"| {name} | " + " | ".join(str(values.count(v)) for v in range(0, 9)) + " |")
    saturated = sum(1 for d in accepted
                    if not 2 <= d["trim"] - d["low"] <= 5 or not 2 <= d["high"] - d["trim"] <= 5)
    print(f"distance_saturated = {saturated}")


def recover_map(arguments, parameters, work):
    vvp = work / "recover_map.vvp"
    compile_bench("recover_map_tb", macro_sources("recover_map_tb.sv"), vvp, kit=True)
    senses = ["00", "10"]
    runs = [plusargs(parameters) + [f"+sense={int(s, 2)}"] for s in senses]
    with concurrent.futures.ThreadPoolExecutor(min(arguments.jobs, len(runs))) as pool:
        outputs = list(pool.map(lambda a: run_bench(vvp, a, arguments.timeout), runs))
    (work / "recover_map.txt").write_text("".join(outputs))
    results = [parse_recover(text) for text in outputs]
    tau = parameters["tau_ns"]
    print(f"tau_ns = {tau:.1f}")
    for sense, (setup, cases, releases) in zip(senses, results):
        if setup["sense"] != sense:
            raise RecordError(f"the bench of sense {sense} ran sense {setup['sense']}")
        if not setup["cal_ok"]:
            raise RecordError(f"calibration failed in the bench of sense {sense}")
        print()
        print(f"sense {sense}: trim {setup['trim']}, core trim {setup['core_trim']}, droop trip "
              f"{setup['droop_trip_mv']:.1f} mV, overshoot trip {setup['over_trip_mv']:.1f} mV, hold "
              f"{setup['hold_clocks']} clocks of {setup['period_ns']:.0f} ns")
        stuck = sum(1 for c in cases if c["stuck"])
        delays = [c["fall_ns"] - c["over_ns"] for c in cases if c["released"]]
        print(f"stuck = {stuck}")
        if delays:
            print(f"release_delay_max_ns = {max(delays):.3f}")
        widths = sorted({c["width_ns"] for c in cases})
        depths = sorted({c["depth_mv"] for c in cases})
        table = {(c["depth_mv"], c["width_ns"]): c for c in cases}
        print("| Depth (mV) | " + " | ".join(f"{w:.0f} ns" for w in widths) + " |")
        print("|---|" + "---|" * len(widths))
        for depth in depths:
            print(f"| {depth:.0f} | " + " | ".join(hold_cell(table[(depth, w)]) if (depth, w) in table else "missing"
                                                  for w in widths) + " |")
    print()
    print("| Depth (mV) | " + " | ".join(f"Released after, sense {s} | Estimate, sense {s}" for s in senses) + " |")
    print("|---|" + "---|---|" * len(senses))
    depths = [depth for depth, _ in results[0][2]]
    for depth in depths:
        cells = []
        for setup, cases, releases in results:
            width = dict(releases).get(depth)
            flagged = any(c["rise_ns"] is not None for c in cases if c["depth_mv"] == depth)
            if not flagged:
                cells.append("not flagged")
            else:
                cells.append("none within 2 us" if width is None else f"{width:.0f} ns, {width / tau:.2f} tau")
            estimate = release_estimate(depth, setup["over_trip_mv"], tau)
            cells.append("none" if estimate is None else f"{estimate:.0f} ns, {estimate / tau:.2f} tau")
        print(f"| {depth:.0f} | " + " | ".join(cells) + " |")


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
    parser.add_argument("record", choices=["calibration", "fine", "map", "recover"])
    parser.add_argument("--parameters", required=True, help="command.log of a model bench run")
    parser.add_argument("--work", default="build/model")
    parser.add_argument("--draws", type=int, default=1000)
    parser.add_argument("--sigma-mv", type=float, default=3.52)
    parser.add_argument("--noise-mv", type=float, default=0.0, help="threshold noise of every decision, rms")
    parser.add_argument("--code", type=int, help="trim code of the map; the bench run's trim_code by default")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--timeout", type=float, default=7200)
    arguments = parser.parse_args()
    if arguments.draws < 1 or arguments.jobs < 1 or arguments.sigma_mv < 0 or arguments.noise_mv < 0:
        parser.error("draws and jobs must be positive, sigma and noise not negative")
    work = Path(arguments.work)
    work.mkdir(parents=True, exist_ok=True)
    try:
        parameters = read_parameters(arguments.parameters)
        if arguments.code is None:
            arguments.code = read_trim_code(arguments.parameters)
        if not 0 <= arguments.code <= 15:
            raise RecordError(f"trim code {arguments.code} is outside 0 to 15")
        records = {"calibration": calibration, "fine": fine, "map": droop_map, "recover": recover_map}
        records[arguments.record](arguments, parameters, work)
    except (RecordError, OSError, subprocess.TimeoutExpired) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
