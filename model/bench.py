#!/usr/bin/env python3
"""Model bench: fit the core model to the transistors at one corner, and time both after the detection step."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = PDK / "libs.tech/ngspice/osdi"
MODEL_SOURCES = ["step_tb.sv", "rds_ladder.sv", "rds_cell.sv", "rds_core_model.sv"]

# The detection row steps the rail from 1.2 V to 1.0 V at every corner, whatever the corner's own vdd.
RAIL = 1.2
DROOP = 0.2
SEGMENTS = 15
TAP = 7
HELD_NET = f"tap{TAP}"
CODES = range(16)

STEP_AT = 10e-9

# Overdrives of the delay runs, as shares of the one the core sees
OVERDRIVE_SHARES = (0.7, 1.0, 1.3)
OVERDRIVE_MIN = 0.015
PLACES = ("low", "mid", "high")
MODEL_PARAMETERS = ("tau_ns", "ratio8", "trim_step", "share", "node_tau_ns", "kick", "delay_floor_ns", "delay_charge")

# The tap's first ns carry the kick and the cell's switching, which the ladder's modes leave out.
FIT_SKIP_NS = 20.0
FIT_GRID_NS = 1.0
TAU_RANGE_NS = (30.0, 3000.0)
# rms residual of the tap fit over the decay that it fits
TAU_FIT_LIMIT = 0.01
# The fitted decay, taken back to the step, against the droop's share at the tap
AMPLITUDE_LIMIT = 0.1
# largest residual of the delay law, over the measured delay
DELAY_FIT_LIMIT = 0.05

SANE = {
    "ratio8": (0.4, 0.6),
    "trim_step": (-0.03, 0.03),
    "share": (0.3, 0.8),
    "node_tau_ns": (1.0, 1000.0),
    "kick": (-0.1, 0.1),
    "delay_floor_ns": (0.0, 20.0),
    "delay_charge": (1e-4, 1.0),
    "tau_ns": TAU_RANGE_NS,
}

SPICE_ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|^Too (few|many) parameters for subcircuit|failed!", re.MULTILINE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")


class BenchError(Exception):
    pass


# Measurement

def figures(text, names):
    """The last 'name = number' line of each name, as floats. A name missing or not a finite number fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            found[match[1]] = match[2]
    values = {}
    for name in names:
        if name not in found:
            raise BenchError(f"no value printed for {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise BenchError(f"{name} is not a number: '{found[name]}'") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} is {found[name]}")
        values[name] = value
    return values


def read_table(path, columns):
    """Columns of an ngspice wrdata file with a single scale and vector names, as arrays by name."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if not lines:
        raise BenchError(f"{path} is empty")
    header = lines[0].split()
    if header[0] != "time" or sorted(header[1:]) != sorted(columns):
        raise BenchError(f"{path} holds {' '.join(header)}, not time and {' '.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}:{number} is not numbers: {line.strip()[:80]}") from None
        if len(row) != len(header) or not all(map(math.isfinite, row)):
            raise BenchError(f"{path}:{number} is garbled: {line.strip()[:80]}")
        rows.append(row)
    if len(rows) < 10:
        raise BenchError(f"{path} holds only {len(rows)} rows")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(header)}


def crossing(time, value, level, edge, after=-math.inf):
    """First time after 'after' where value crosses level on a 'fall' or a 'rise', interpolated."""
    if edge not in ("fall", "rise"):
        raise BenchError(f"unknown edge {edge}")
    sign = -1.0 if edge == "fall" else 1.0
    above = sign * (np.asarray(value) - level) > 0
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        if above[index] and not above[index - 1]:
            t0, t1 = time[index - 1], time[index]
            v0, v1 = value[index - 1], value[index]
            found = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if found > after:
                return found
    raise BenchError(f"no {edge} through {level:.4g} after {after:.4g}")


def step_delay(time, rail, output, step_at):
    """Delay in ns from the rail's 50% point to the output's fall through half the rail after the step."""
    before = float(np.interp(step_at - 5e-9, time, rail))
    after = float(rail[-1])
    if before - after < 0.5 * DROOP:
        raise BenchError(f"the rail went from {before:.4f} V to {after:.4f} V, which is no droop")
    resting = float(np.interp(step_at - 1e-9, time, output))
    if resting < 0.9 * before:
        raise BenchError(f"the output rests at {resting:.3f} V before the step, not high")
    start = step_at - 1e-9
    middle = crossing(time, rail, (before + after) / 2, "fall", start)
    fall = crossing(time, output, after / 2, "fall", start)
    return (fall - middle) * 1e9, middle


def threshold_line(thresholds, vdd):
    """ratio8 and trim_step (signed, per code, as shares of vdd) from the thresholds at codes 7, 8 and 9."""
    low, middle, high = (thresholds[code] for code in (7, 8, 9))
    if not (low < middle < high or low > middle > high):
        raise BenchError(f"the thresholds at codes 7, 8 and 9 are not monotonic: {low:.4f}, {middle:.4f}, {high:.4f} V")
    return middle / vdd, (high - low) / 2 / vdd


def trim_window(ratio8, trim_step):
    """Lowest and highest code whose threshold lies between 7/15 and 8/15 of vdd, and the code between them."""
    valid = [code for code in CODES if 7 / 15 < ratio8 + (code - 8) * trim_step < 8 / 15]
    if not valid:
        raise BenchError(f"no trim code puts the threshold between taps 7 and 8 (ratio8 {ratio8:.4f}, step {trim_step:.5f})")
    low, high = min(valid), max(valid)
    if valid != list(range(low, high + 1)):
        raise BenchError(f"the valid codes {valid} are not contiguous")
    return low, high, (low + high) // 2


def ladder_modes(segments=SEGMENTS, tap=TAP):
    """Weights at the tap and time constants over tau_1 of the modes of a uniform ladder, as rds_ladder.sv has them."""
    modes = np.arange(1, segments)
    nodes = np.arange(1, segments)
    sine = 2.0 / segments * (nodes / segments)[None, :] * np.sin(np.outer(modes, nodes) * np.pi / segments)
    weights = sine.sum(axis=1) * np.sin(modes * np.pi * tap / segments)
    scales = (1.0 - np.cos(np.pi / segments)) / (1.0 - np.cos(modes * np.pi / segments))
    return weights, scales


def tap_shape(time_ns, tau_ns, segments=SEGMENTS, tap=TAP):
    """The tap's response to a unit drop of the drive, less its final value: sum of w_n exp(-t / tau_n)."""
    weights, scales = ladder_modes(segments, tap)
    time_ns = np.asarray(time_ns, dtype=float)
    return (weights[None, :] * np.exp(-time_ns[:, None] / (tau_ns * scales[None, :]))).sum(axis=1)


def _tap_residual(time_ns, volts, tau_ns):
    shape = tap_shape(time_ns, tau_ns)
    basis = np.column_stack([np.ones_like(shape), shape])
    (offset, amplitude), *_ = np.linalg.lstsq(basis, volts, rcond=None)
    rms = float(np.sqrt(np.mean((volts - basis @ np.array([offset, amplitude])) ** 2)))
    return rms, offset, amplitude


def fit_tau(time_ns, volts, skip_ns=FIT_SKIP_NS):
    """Fit a + b g(t; tau) to the tap after skip_ns, on a uniform grid. Returns tau, a, b and the rms residual."""
    time_ns, volts = np.asarray(time_ns, dtype=float), np.asarray(volts, dtype=float)
    if time_ns[-1] < skip_ns + 100 * FIT_GRID_NS:
        raise BenchError(f"the tap record ends {time_ns[-1]:.0f} ns after the step, too short to fit")
    grid = np.arange(skip_ns, time_ns[-1], FIT_GRID_NS)
    samples = np.interp(grid, time_ns, volts)
    # log-spaced search, then golden-section refinement between the best point's neighbours
    taus = np.geomspace(*TAU_RANGE_NS, 121)
    errors = [_tap_residual(grid, samples, tau)[0] for tau in taus]
    best = int(np.argmin(errors))
    if best in (0, len(taus) - 1):
        raise BenchError(f"the tap fit runs to the edge of its range, {taus[best]:.0f} ns")
    low, high = math.log(taus[best - 1]), math.log(taus[best + 1])
    golden = (math.sqrt(5) - 1) / 2
    a, b = high - golden * (high - low), low + golden * (high - low)
    fa, fb = (_tap_residual(grid, samples, math.exp(x))[0] for x in (a, b))
    while high - low > 1e-6:
        if fa < fb:
            high, b, fb = b, a, fa
            a = high - golden * (high - low)
            fa = _tap_residual(grid, samples, math.exp(a))[0]
        else:
            low, a, fa = a, b, fb
            b = low + golden * (high - low)
            fb = _tap_residual(grid, samples, math.exp(b))[0]
    tau = math.exp((low + high) / 2)
    rms, offset, amplitude = _tap_residual(grid, samples, tau)
    return {"tau_ns": tau, "offset": offset, "amplitude": amplitude, "rms": rms,
            "span": abs(amplitude * tap_shape([skip_ns], tau)[0])}


def judge_tau_fit(fit, droop=DROOP, segments=SEGMENTS, tap=TAP):
    """Fail a tap fit that is poor, or whose decay does not start at the droop's share of the tap."""
    if fit["span"] <= 0 or fit["rms"] > TAU_FIT_LIMIT * fit["span"]:
        raise BenchError(f"the tap fit is poor: rms {1e3 * fit['rms']:.3f} mV over a decay of {1e3 * fit['span']:.2f} mV")
    start = fit["amplitude"] * tap_shape([0.0], fit["tau_ns"], segments, tap)[0]
    expected = droop * tap / segments
    if abs(start - expected) > AMPLITUDE_LIMIT * expected:
        raise BenchError(f"the fitted decay starts at {1e3 * start:.1f} mV, not near the droop's {1e3 * expected:.1f} mV at the tap")
    low, high = SANE["tau_ns"]
    if not low < fit["tau_ns"] < high:
        raise BenchError(f"tau_ns {fit['tau_ns']:.1f} is outside {low:g} to {high:g}")


def fit_delay_law(overdrives, delays):
    """Least-squares floor and charge of delay = floor + charge / overdrive, and the largest relative residual."""
    overdrives, delays = np.asarray(overdrives, dtype=float), np.asarray(delays, dtype=float)
    if len(overdrives) != len(delays) or len(set(overdrives.tolist())) < 3:
        raise BenchError("the delay law needs three distinct overdrives")
    if np.any(overdrives <= 0) or np.any(delays <= 0):
        raise BenchError(f"overdrives {overdrives} V and delays {delays} ns must be positive")
    basis = np.column_stack([np.ones_like(overdrives), 1.0 / overdrives])
    (floor, charge), *_ = np.linalg.lstsq(basis, delays, rcond=None)
    residual = float(np.max(np.abs(basis @ np.array([floor, charge]) - delays) / delays))
    return float(floor), float(charge), residual


def node_tau(share_5ns, share_50ns, ratio):
    """Time constant in ns of the threshold share's relaxation to the rest ratio, from its values at 5 and 50 ns."""
    early, late = share_5ns - ratio, share_50ns - ratio
    if early * late <= 0 or abs(late) >= abs(early):
        raise BenchError(f"the share does not relax toward the rest ratio {ratio:.4f}: {share_5ns:.4f} at 5 ns, "
                         f"{share_50ns:.4f} at 50 ns")
    return 45.0 / math.log(early / late)


def check_sane(name, value):
    low, high = SANE[name]
    if not low <= value <= high:
        raise BenchError(f"{name} {value:.6g} is outside {low:g} to {high:g}")
    return value


# Simulation

class Corner:
    def __init__(self):
        missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
                   if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set; signoff runs this bench")
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        for path in (self.header, self.netlist, STDCELLS):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        self.folder.mkdir(parents=True, exist_ok=True)
        lines = ["set num_threads=1"] + [f"osdi {OSDI / name}" for name in
                                          ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def deck(self, name, title, parts, parameters, netlist=None):
        """Write a deck: the corner's header at the bench rail, the cells, the given parts, then parameters."""
        text = [f"* {title}", f".include {self.header}",
                f"* every corner runs at the detection row's {RAIL} V rail", f".param vdd={RAIL}",
                f".include {netlist or self.netlist}", f".include {STDCELLS}"]
        for part in parts:
            body = part.read_text() if isinstance(part, Path) else part
            body = re.sub(r"(?mi)^\.end[ \t]*$", "", body)
            text.append(re.sub(r"\$ROOT\b", str(ROOT), body))
        text += [f".param {key}={value:.9g}" if isinstance(value, float) else f".param {key}={value}"
                 for key, value in parameters.items()]
        # ngspice loses one of the last parameters for each that is defined twice, so spares take the loss.
        text.append(".param " + " ".join(f"model_spare{n}=0" for n in range(40)))
        text.append(".end")
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(text) + "\n")
        return path

    def spice(self, deck):
        log = deck.with_suffix(".log")
        environment = {**os.environ, "SPICE_USERINIT_DIR": str(self.folder), "OMP_NUM_THREADS": "1"}
        try:
            # Without stdbuf a message on stderr can land in the middle of a printed number.
            done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=self.folder, env=environment, text=True,
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=900)
        except subprocess.TimeoutExpired:
            raise BenchError(f"ngspice ran over 15 minutes on {deck}") from None
        log.write_text(done.stdout)
        errors = [line.strip() for line in done.stdout.splitlines() if SPICE_ERROR.search(line)]
        if errors or done.returncode != 0:
            cause = errors[0] if errors else f"exit code {done.returncode}"
            raise BenchError(f"ngspice failed on {deck.name}: {cause}; see {log}")
        return done.stdout


def strip_core_include(text):
    """core_load.inc without its include of the schematic core, since the netlist brings the extracted one."""
    pattern = re.compile(r"(?m)^\.include\s+\S*spice/rds_core\.spice\s*\n")
    if len(pattern.findall(text)) != 1:
        raise BenchError("benches/core_load.inc no longer includes spice/rds_core.spice once")
    return pattern.sub("", text)


def tap_core(text, net=HELD_NET):
    """The netlist with a net of rds_core brought out as its last port."""
    lines = text.splitlines(keepends=True)
    starts = [index for index, line in enumerate(lines) if re.match(r"(?i)\s*\.subckt\s+rds_core\s", line)]
    if len(starts) != 1:
        raise BenchError(f"the netlist defines rds_core {len(starts)} times, not once")
    header = starts[0]
    while header + 1 < len(lines) and lines[header + 1].startswith("+"):
        header += 1
    ends = [index for index in range(header + 1, len(lines)) if re.match(r"(?i)\s*\.(ends|subckt)\b", lines[index])]
    if not ends or not re.match(r"(?i)\s*\.ends\b", lines[ends[0]]):
        raise BenchError("rds_core has no .ends")
    ports = [word.lower() for line in lines[starts[0]:header + 1] for word in line.lstrip("+").split()][2:]
    if any("=" in port or port == "params:" for port in ports):
        raise BenchError("rds_core takes parameters, after which no port can follow")
    if net.lower() in ports:
        raise BenchError(f"{net} is a port of rds_core already")
    nodes = {word.lower() for line in lines[header + 1:ends[0]] if not line.lstrip().startswith("*")
             for word in line.split()}
    if net.lower() not in nodes:
        raise BenchError(f"rds_core has no net {net}")
    lines[header] = lines[header].rstrip("\r\n") + f" {net}\n"
    return "".join(lines)


def hold_tap(load, node="held_tap"):
    """The core load with its rds_core instance given the node of the held tap as its last port."""
    pattern = re.compile(r"(?mi)^(Xcore[ \t][^\n]*?)[ \t]+(rds_core)[ \t]*$")
    if len(pattern.findall(load)) != 1:
        raise BenchError("benches/core_load.inc no longer instantiates rds_core as Xcore on one line")
    return pattern.sub(rf"\1 {node} \2", load)


def held_taps(threshold, share, kick):
    """The core's overdrive just after the droop, in the model's terms, and the held taps' overdrives and levels."""
    if not all(map(math.isfinite, (threshold, share, kick))):
        raise BenchError(f"threshold {threshold}, share {share} and kick {kick} must be numbers")
    stepped = threshold - DROOP * share
    # The held taps carry no kick, while the core's tap 7 does.
    overdrive = TAP / SEGMENTS * RAIL - DROOP * kick - stepped
    if overdrive * OVERDRIVE_SHARES[0] < OVERDRIVE_MIN:
        raise BenchError(f"the core's cell sees only {1e3 * overdrive:.1f} mV of overdrive after the droop")
    overdrives = [part * overdrive for part in OVERDRIVE_SHARES]
    return overdrive, overdrives, [stepped + level for level in overdrives]


def held_level(table, level, name):
    """Fail unless the held tap sat at its level through the run."""
    held = table["v(held_tap)"]
    if np.max(np.abs(held - level)) > 1e-4:
        raise BenchError(f"the {name} tap sat between {held.min():.4f} and {held.max():.4f} V, not at {level:.4f} V")


def run_model(folder, code, parameters):
    binary = folder / "step_tb.vvp"
    sources = [str(ROOT / "model" / name) for name in MODEL_SOURCES]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "step_tb", *sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()[:400]}")
    arguments = [f"+code={code}"] + [f"+{name}={value:.9g}" for name, value in parameters.items()]
    try:
        done = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        raise BenchError("the model bench ran over 5 minutes") from None
    (folder / "step_tb.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise BenchError(f"the model bench failed: {(done.stdout + done.stderr).strip()[-400:]}")
    read = figures(done.stdout, [f"{name}_read" for name in parameters] + ["model_delay_ns"])
    for name, value in parameters.items():
        if not math.isclose(read[f"{name}_read"], value, rel_tol=1e-6, abs_tol=1e-12):
            raise BenchError(f"the model took {name} = {read[name + '_read']}, not {value}")
    return read["model_delay_ns"]


def check_code(levels, code, rail=RAIL):
    """Fail unless the trim lines that a deck printed carry the code."""
    for bit in range(4):
        level = levels[f"trim_level{bit}"]
        expected = rail * ((code >> bit) & 1)
        if abs(level - expected) > 0.1 * rail:
            raise BenchError(f"trim{bit} sits at {level:.3f} V, which is not code {code}")


def check_rail(level, what):
    if abs(level - RAIL) > 0.005:
        raise BenchError(f"{what} started at {level:.4f} V, not {RAIL} V")


def cell_parameters(corner):
    """Threshold line, trim code, share and kick of the schematic cell."""
    text = corner.spice(corner.deck("trim_sweep", "threshold at codes 7 to 9", [ROOT / "benches/trim_sweep.sp"],
                                    {"codes_from": 7, "codes_to": 9, "settle_check": 0}))
    read = figures(text, ["th7_mv", "th8_mv", "th9_mv", "offset_mv"])
    check_rail((read["th8_mv"] - read["offset_mv"]) / 500, "the trim sweep")
    ratio8, trim_step = threshold_line({code: read[f"th{code}_mv"] / 1e3 for code in (7, 8, 9)}, RAIL)
    found = {"ratio8": check_sane("ratio8", ratio8), "trim_step": check_sane("trim_step", trim_step)}
    found["trim_low"], found["trim_high"], code = trim_window(ratio8, trim_step)
    found["trim_code"] = code
    ratio = ratio8 + (code - 8) * trim_step
    threshold = ratio * RAIL
    levels = [f"trim_level{bit}" for bit in range(4)]

    states = ["rail_0", "rail_5ns", "rail_50ns", "master_0", "master_5ns", "master_50ns"]
    text = corner.spice(corner.deck("cell_track", "share and kick", [ROOT / "model/cell_track.sp"],
                                    {"code": code, "threshold": threshold}))
    track = figures(text, ["kick"] + states + levels)
    check_code(track, code)
    check_rail(track["rail_0"], "the share run")
    text = corner.spice(corner.deck("cell_frozen", "frozen threshold", [ROOT / "model/cell_frozen.sp"],
                                    {"code": code, **{name: track[name] for name in states}}))
    frozen = figures(text, ["frozen_threshold_0", "frozen_threshold_5ns", "frozen_threshold_50ns"] + levels)
    check_code(frozen, code, track["rail_0"])
    shares = {}
    for moment in ("5ns", "50ns"):
        step = track[f"rail_{moment}"] - track["rail_0"]
        if abs(step + DROOP) > 0.01:
            raise BenchError(f"the rail moved {step:.4f} V by {moment}, not -{DROOP} V")
        shares[moment] = (frozen[f"frozen_threshold_{moment}"] - frozen["frozen_threshold_0"]) / step
    found["share"] = check_sane("share", shares["5ns"])
    found["share_50ns"] = shares["50ns"]
    found["node_tau_ns"] = check_sane("node_tau_ns", node_tau(shares["5ns"], shares["50ns"], ratio))
    found["kick"] = check_sane("kick", track["kick"])

    found["threshold_v"] = threshold
    return found


def delay_law(corner, found):
    """Delay law of the cell on tap 7 of the extracted core, with the tap held at three overdrives."""
    overdrive, overdrives, taps = held_taps(found["threshold_v"], found["share"], found["kick"])
    netlist = corner.folder / f"cells_{HELD_NET}.spice"
    netlist.write_text(tap_core(corner.netlist.read_text()))
    code = found["trim_code"]
    bits = {f"trim_b{bit}": (code >> bit) & 1 for bit in range(4)}
    load = hold_tap(strip_core_include((ROOT / "benches/core_load.inc").read_text()))
    written = corner.folder / "core_delay.txt"
    delays = []
    for name, tap in zip(PLACES, taps):
        written.unlink(missing_ok=True)
        deck = corner.deck(f"core_delay_{name}", f"extracted core with tap 7 held, {name} overdrive",
                           [load, ROOT / "model/core_delay.sp"],
                           {"trim_sweep": 0, **bits, "step_at": STEP_AT, "tap": tap}, netlist)
        check_code(figures(corner.spice(deck), [f"trim_level{bit}" for bit in range(4)]), code)
        table = read_table(written, ["v(vdd)", "v(qb3)", "v(held_tap)"])
        written.replace(deck.with_suffix(".txt"))
        check_rail(table["v(vdd)"][0], f"the {name} delay run")
        held_level(table, tap, name)
        delays.append(step_delay(table["time"], table["v(vdd)"], table["v(qb3)"], STEP_AT)[0])
    floor, charge, residual = fit_delay_law(overdrives, delays)
    if residual > DELAY_FIT_LIMIT:
        raise BenchError(f"the delay law misses a measured delay by {100 * residual:.1f}%: delays "
                         f"{', '.join(f'{d:.3f}' for d in delays)} ns at "
                         f"{', '.join(f'{1e3 * x:.1f}' for x in overdrives)} mV")
    law = {"delay_floor_ns": check_sane("delay_floor_ns", floor), "delay_charge": check_sane("delay_charge", charge),
           "delay_law_residual_pct": 100 * residual, "core_overdrive_mv": 1e3 * overdrive}
    for name, level, delay in zip(PLACES, overdrives, delays):
        law[f"held_overdrive_{name}_mv"] = 1e3 * level
        law[f"held_delay_{name}_ns"] = delay
    return law


def core_figures(corner, code):
    """Delay to qb3 and tau of tap 7 in the extracted core at the code."""
    bits = {f"trim_b{bit}": (code >> bit) & 1 for bit in range(4)}
    load = strip_core_include((ROOT / "benches/core_load.inc").read_text())
    text = corner.spice(corner.deck("core_step", "extracted core after the droop", [load, ROOT / "model/core_step.sp"],
                                    {"trim_sweep": 0, **bits, "step_at": STEP_AT}))
    check_code(figures(text, [f"trim_level{bit}" for bit in range(4)]), code)
    table = read_table(corner.folder / "core_step.txt", ["v(vdd)", "v(qb3)", "v(xcore.tap7)"])
    check_rail(table["v(vdd)"][0], "the core run")
    delay, middle = step_delay(table["time"], table["v(vdd)"], table["v(qb3)"], STEP_AT)
    fit = fit_tau((table["time"] - middle) * 1e9, table["v(xcore.tap7)"])
    judge_tau_fit(fit)
    return {"transistor_delay_ns": delay, "tau_ns": fit["tau_ns"], "tau_fit_rms_mv": 1e3 * fit["rms"]}


def main():
    corner = Corner()
    found = cell_parameters(corner)
    found |= delay_law(corner, found)
    found |= core_figures(corner, found["trim_code"])
    parameters = {name: found[name] for name in MODEL_PARAMETERS}
    found["model_delay_ns"] = run_model(corner.folder, found["trim_code"], parameters)
    error = 100 * (found["model_delay_ns"] - found["transistor_delay_ns"]) / found["transistor_delay_ns"]
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    found |= {"delay_error_pct": abs(error), "delay_error_signed_pct": error, "rho": found.pop("share"),
              "cpu_s": used.ru_utime + used.ru_stime}
    first = ["delay_error_pct", "delay_error_signed_pct", "tau_ns", "rho", "kick", "model_delay_ns",
             "transistor_delay_ns", "trim_code"]
    for name in first + sorted(set(found) - set(first)):
        value = found[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
