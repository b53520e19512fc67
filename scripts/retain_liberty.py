#!/usr/bin/env python3
"""Liberty of one rds_retain bit at slow and fast, and a structural rds_retain for STA, from the
'name = value' lines that the block's transistor bench prints at each corner."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

GENERATOR = "scripts/retain_liberty.py"

# Figures of benches/retain.sp, each printed once a corner
FIGURES = {
    "write_ns": "strobe open to q at 90%, worst bit and edge",
    "gate_q_ns": "gate_n falling 50% to q 50%, worst",
    "data_q_ns": "d 50% to q 50% with the strobe open, worst",
    "reset_q_ns": "reset_n falling 50% to q 50%, worst",
    "close_ns": "gate_n rising 50% to the pass gate off",
    "q_rise_ns": "q 10 to 90% with the bench's load",
    "q_fall_ns": "q 90 to 10% with the bench's load",
    "cap_gate_ff": "gate_n input capacitance of one bit",
    "cap_data_ff": "d input capacitance of one bit",
    "cap_reset_ff": "reset_n input capacitance of one bit",
}

# The kit's Liberty measures slews from 20 to 80%, and the bench from 10 to 90%. For a linear edge the
# first is 0.75 of the second, and for an exponential one less, so 0.75 errs on the slow side.
SLEW_SHARE = 0.75

# Bits in the order of the schematic: instance, data, strobe, reset and output nets
BANK_WIDTH = 8
BITS = [(f"bank{bank}_{bit}_bit", f"bank_data[{bit}]", f"bank{bank}_gate_n", "bank_reset_n",
         f"bank{bank}[{bit}]") for bank in (0, 1) for bit in range(BANK_WIDTH)]
BITS += [("select_bit", "select_data", "select_gate_n", "select_reset_n", "select"),
         ("cal_ok_bit", "cal_ok_data", "cal_ok_gate_n", "cal_ok_reset_n", "cal_ok")]

PORTS = [("input", "", name) for name in ("bank0_gate_n", "bank1_gate_n", "select_gate_n", "cal_ok_gate_n")]
PORTS += [("input", f"[{BANK_WIDTH - 1}:0] ", "bank_data")]
PORTS += [("input", "", name) for name in ("select_data", "cal_ok_data", "bank_reset_n", "select_reset_n",
                                           "cal_ok_reset_n")]
PORTS += [("output", f"[{BANK_WIDTH - 1}:0] ", name) for name in ("bank0", "bank1")]
PORTS += [("output", "", name) for name in ("select", "cal_ok")]


class FigureError(Exception):
    pass


def read_figures(log):
    """Each figure of FIGURES exactly once, a finite number and not negative."""
    found = {}
    for line in Path(log).read_text().splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if match is None:
            continue
        name, text = match.groups()
        # a run whose own checks or measurements failed gives no figures
        if name in ("errors", "measure_failures") and text not in ("0", "0.0"):
            raise FigureError(f"{log}: the bench reports {name} = {text}")
        if name not in FIGURES:
            continue
        if name in found:
            raise FigureError(f"{log}: {name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise FigureError(f"{log}: {name} is not a number: {text}")
        if not math.isfinite(value) or value < 0:
            raise FigureError(f"{log}: {name} is {text}")
        found[name] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise FigureError(f"{log}: no value for {', '.join(missing)}")
    for name in ("gate_q_ns", "data_q_ns", "reset_q_ns", "write_ns", "q_rise_ns", "q_fall_ns"):
        if found[name] == 0:
            raise FigureError(f"{log}: {name} is 0")
    if found["write_ns"] < found["gate_q_ns"]:
        raise FigureError(f"{log}: write_ns {found['write_ns']} is less than gate_q_ns {found['gate_q_ns']}")
    return found


def corner_conditions(config, corner):
    """Process, voltage and temperature of a corner of the block's signoff configuration."""
    corners = {c["name"]: c for c in tomllib.loads(Path(config).read_text()).get("corner", [])}
    if corner not in corners:
        raise FigureError(f"{config}: no corner {corner}")
    entry = corners[corner]
    for key in ("process", "vdd", "temp"):
        if key not in entry:
            raise FigureError(f"{config}: corner {corner} has no {key}")
    return entry


def number(value):
    return f"{value:.4f}"


def picofarad(femtofarad):
    return f"{femtofarad / 1000:.6f}"


def scalar(group, value):
    return [f"{group} (scalar) {{", f'  values ("{number(value)}");', "}"]


def timing(related, kind, lines, sense=None):
    body = [f'related_pin : "{related}";', f"timing_type : {kind};"]
    if sense:
        body.append(f"timing_sense : {sense};")
    return ["timing () {"] + ["  " + line for line in body + lines] + ["}"]


def liberty(figures, corner, conditions, run):
    """Liberty text of rds_retain_bit at one corner."""
    setup = figures["data_q_ns"]
    hold = figures["close_ns"]
    rise = SLEW_SHARE * figures["q_rise_ns"]
    fall = SLEW_SHARE * figures["q_fall_ns"]
    gate_q = figures["gate_q_ns"]
    data_q = figures["data_q_ns"]
    transitions = scalar("rise_transition", rise) + scalar("fall_transition", fall)

    d_pin = [f"capacitance : {picofarad(figures['cap_data_ff'])};"]
    for kind, value in (("setup_rising", setup), ("hold_rising", hold)):
        d_pin += timing("gate_n", kind, scalar("rise_constraint", value) + scalar("fall_constraint", value))
    gate_pin = ["clock : true;", f"capacitance : {picofarad(figures['cap_gate_ff'])};"]
    gate_pin += timing("gate_n", "min_pulse_width", scalar("fall_constraint", figures["write_ns"]))
    reset_pin = [f"capacitance : {picofarad(figures['cap_reset_ff'])};"]
    q_pin = ['function : "IQ";']
    for related, kind, delay, sense in (("d", "combinational", data_q, "positive_unate"),
                                        ("gate_n", "falling_edge", gate_q, "non_unate")):
        arcs = scalar("cell_rise", delay) + scalar("cell_fall", delay) + transitions
        q_pin += timing(related, kind, arcs, sense)
    clear = scalar("cell_fall", figures["reset_q_ns"]) + scalar("fall_transition", fall)
    q_pin += timing("reset_n", "clear", clear, "positive_unate")

    def pin(name, direction, body):
        return [f"pin ({name}) {{", f"  direction : {direction};"] + ["  " + line for line in body] + ["}"]

    cell = ["dont_touch : true;", "dont_use : true;"]
    cell += pin("d", "input", d_pin) + pin("gate_n", "input", gate_pin) + pin("reset_n", "input", reset_pin)
    cell += pin("q", "output", q_pin)
    cell += ["latch (IQ, IQN) {", '  enable : "!gate_n";', '  data_in : "d";', '  clear : "!reset_n";', "}"]

    name = f"rds_retain_{corner}"
    header = [
        'delay_model : table_lookup;',
        'time_unit : "1ns";',
        'voltage_unit : "1V";',
        'current_unit : "1uA";',
        'pulling_resistance_unit : "1kohm";',
        'leakage_power_unit : "1pW";',
        'capacitive_load_unit (1, pf);',
        'nom_process : 1;',
        f'nom_temperature : {conditions["temp"]};',
        f'nom_voltage : {conditions["vdd"]};',
        'default_max_fanout : 8;',
        'input_threshold_pct_rise : 50;',
        'input_threshold_pct_fall : 50;',
        'output_threshold_pct_rise : 50;',
        'output_threshold_pct_fall : 50;',
        'slew_lower_threshold_pct_rise : 20;',
        'slew_lower_threshold_pct_fall : 20;',
        'slew_upper_threshold_pct_rise : 80;',
        'slew_upper_threshold_pct_fall : 80;',
        'slew_derate_from_library : 1;',
        f'operating_conditions ({name}) {{',
        '  process : 1;',
        f'  temperature : {conditions["temp"]};',
        f'  voltage : {conditions["vdd"]};',
        '}',
        f'default_operating_conditions : {name};',
    ]
    lines = [f"/* {run}, {corner} ({conditions['process']}, {conditions['vdd']} V, {conditions['temp']} C), "
             f"written by {GENERATOR} */",
             f"/* Setup is data_q_ns and hold close_ns. Slews are {SLEW_SHARE} of the bench's 10 to 90% "
             "figures. */",
             f"library ({name}) {{"]
    lines += ["  " + line for line in header]
    lines += ["  cell (rds_retain_bit) {"] + ["    " + line for line in cell] + ["  }", "}"]
    return "\n".join(lines) + "\n"


def verilog(run):
    """rds_retain as eighteen rds_retain_bit cells, with the model's ports."""
    lines = [f"// {run}, written by {GENERATOR}", "module rds_retain ("]
    lines += [f"  {direction:<6} {width:<6}{name}," for direction, width, name in PORTS]
    lines[-1] = lines[-1].rstrip(",")
    lines += [");", ""]
    for instance, data, gate, reset, output in BITS:
        pins = f".d({data}), .gate_n({gate}), .reset_n({reset}), .q({output})"
        lines.append(f"  rds_retain_bit {instance} ({pins});")
    lines += ["", "endmodule"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slow", required=True, help="log of the bench at the slow corner")
    parser.add_argument("--fast", required=True, help="log of the bench at the fast corner")
    parser.add_argument("--config", required=True, help="the block's signoff configuration, for the corners")
    parser.add_argument("--run", required=True, help="the run that printed the logs, for the first line")
    parser.add_argument("--output", required=True, help="folder for rds_retain_slow.lib, _fast.lib and .v")
    arguments = parser.parse_args(argv)
    if "\n" in arguments.run or "*/" in arguments.run:
        parser.error("--run takes one line of plain text")
    try:
        texts = {}
        for corner, log in (("slow", arguments.slow), ("fast", arguments.fast)):
            conditions = corner_conditions(arguments.config, corner)
            texts[f"rds_retain_{corner}.lib"] = liberty(read_figures(log), corner, conditions, arguments.run)
        texts["rds_retain.v"] = verilog(arguments.run)
    except (FigureError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"retain_liberty: {error}", file=sys.stderr)
        return 1
    output = Path(arguments.output)
    output.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (output / name).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
