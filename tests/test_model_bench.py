"""Measurements and fits of the model bench, on signals with known answers."""
import importlib.util
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "model" / "bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


# figures and tables

def test_figures_reads_whole_lines_only():
    values = bench.figures((CASES / "trim_sweep.log").read_text(), ["th7_mv", "th9_mv", "offset_mv"])
    assert values == {"th7_mv": 587.528, "th9_mv": 608.445, "offset_mv": -2.118}
    # a line that carries more than the number is not a figure
    with pytest.raises(bench.BenchError, match="vtop"):
        bench.figures((CASES / "trim_sweep.log").read_text(), ["vtop"])


def test_figures_fail_on_empty_missing_or_nan():
    text = (CASES / "trim_sweep_failed.log").read_text()
    with pytest.raises(bench.BenchError, match="th8_mv"):
        bench.figures(text, ["th7_mv", "th8_mv"])
    with pytest.raises(bench.BenchError, match="kick"):
        bench.figures(text, ["kick"])
    with pytest.raises(bench.BenchError, match="nan"):
        bench.figures("kick = nan\n", ["kick"])
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.figures("kick = 0.01.5\n", ["kick"])


def test_table_and_delay_of_a_known_step():
    table = bench.read_table(CASES / "step.txt", ["v(vdd)", "v(qb3)"])
    delay, middle = bench.step_delay(table["time"], table["v(vdd)"], table["v(qb3)"], 10e-9)
    # rail through 1.1 V at 10.1 ns, output through 0.5 V at 12.4 + 0.2 * 0.7 / 1.2 ns
    assert middle == pytest.approx(10.1e-9, abs=1e-15)
    assert delay == pytest.approx(12.4 + 0.2 * 0.7 / 1.2 - 10.1, abs=1e-6)


@pytest.mark.parametrize("name, message", [("step_garbled.txt", "not numbers"), ("step_short_row.txt", "garbled"),
                                           ("no_such_table.txt", "not written")])
def test_table_fails_on_garbled_or_missing_file(name, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.read_table(CASES / name, ["v(vdd)", "v(qb3)"])


def test_table_fails_on_other_vectors():
    with pytest.raises(bench.BenchError, match="not time and"):
        bench.read_table(CASES / "step.txt", ["v(vdd)", "v(qb4)"])


def test_delay_fails_on_a_rising_output_or_no_droop():
    table = bench.read_table(CASES / "step.txt", ["v(vdd)", "v(qb3)"])
    time, rail, output = table["time"], table["v(vdd)"], table["v(qb3)"]
    with pytest.raises(bench.BenchError, match="not high"):
        bench.step_delay(time, rail, 1.2 - output, 10e-9)
    with pytest.raises(bench.BenchError, match="no droop"):
        bench.step_delay(time, 2.2 - rail, output, 10e-9)


def test_crossing_takes_the_asked_edge_after_the_start():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0, 0.0])
    assert bench.crossing(time, value, 0.25, "rise") == pytest.approx(0.25)
    assert bench.crossing(time, value, 0.25, "fall") == pytest.approx(1.75)
    assert bench.crossing(time, value, 0.25, "rise", after=1.0) == pytest.approx(2.25)
    assert bench.crossing(time, value, 0.25, "fall", after=2.0) == pytest.approx(3.75)
    with pytest.raises(bench.BenchError):
        bench.crossing(time, value, 0.25, "rise", after=3.0)


# trim code

@pytest.mark.parametrize("thresholds, ratio8, step", [
    ({7: 0.59, 8: 0.60, 9: 0.612}, 0.5, 0.011 / 1.2),
    ({7: 0.612, 8: 0.60, 9: 0.59}, 0.5, -0.011 / 1.2),
])
def test_threshold_line_keeps_the_sign(thresholds, ratio8, step):
    found = bench.threshold_line(thresholds, 1.2)
    assert found == pytest.approx((ratio8, step))


def test_threshold_line_fails_when_not_monotonic():
    with pytest.raises(bench.BenchError, match="monotonic"):
        bench.threshold_line({7: 0.59, 8: 0.61, 9: 0.60}, 1.2)


@pytest.mark.parametrize("step, window", [(0.01, (4, 10, 7)), (-0.01, (6, 12, 9))])
def test_trim_window_in_both_directions(step, window):
    # 0.51 + k step lies between 7/15 and 8/15 for k = -4..2 with a rising step and k = -2..4 with a falling one
    assert bench.trim_window(0.51, step) == window


def test_trim_window_fails_without_a_valid_code():
    with pytest.raises(bench.BenchError, match="no trim code"):
        bench.trim_window(0.60, 0.001)


# ladder fit

def test_ladder_modes_rest_at_the_divider_ratio():
    weights, scales = bench.ladder_modes()
    assert weights.sum() == pytest.approx(7 / 15, abs=1e-12)
    assert scales[0] == pytest.approx(1.0)
    assert np.all(np.diff(scales) < 0)
    assert bench.tap_shape([0.0], 300.0)[0] == pytest.approx(7 / 15, abs=1e-12)


def decay(tau, droop=0.2, kick=-0.004):
    """Tap 7 after a droop from 1.2 V, with a kick in the first ns that the fit must skip."""
    time = np.unique(np.concatenate([np.linspace(0, 30, 301), np.geomspace(30, 2500, 400)]))
    volts = 7 / 15 * (1.2 - droop) + droop * bench.tap_shape(time, tau)
    volts = volts + kick * np.exp(-time / 4.0)
    return time, volts


@pytest.mark.parametrize("tau", [180.0, 450.0])
def test_fit_tau_finds_the_time_constant(tau):
    time, volts = decay(tau)
    fit = bench.fit_tau(time, volts)
    assert fit["tau_ns"] == pytest.approx(tau, rel=1e-3)
    assert fit["offset"] == pytest.approx(7 / 15, abs=1e-5)
    bench.judge_tau_fit(fit)


def test_judge_fails_on_a_poor_fit():
    time, volts = decay(300.0)
    noisy = volts + 0.004 * np.sin(time / 7.0)
    with pytest.raises(bench.BenchError, match="poor"):
        bench.judge_tau_fit(bench.fit_tau(time, noisy))


def test_judge_fails_on_a_decay_of_the_wrong_size():
    time, volts = decay(300.0, droop=0.1)
    with pytest.raises(bench.BenchError, match="starts at"):
        bench.judge_tau_fit(bench.fit_tau(time, volts))


def test_fit_tau_fails_on_a_short_record():
    time, volts = decay(300.0)
    keep = time < 60
    with pytest.raises(bench.BenchError, match="too short"):
        bench.fit_tau(time[keep], volts[keep])


# delay law and threshold relaxation

@pytest.mark.parametrize("order", [(0, 1, 2), (2, 0, 1)])
def test_delay_law_recovers_floor_and_charge(order):
    overdrives = np.array([0.045, 0.065, 0.085])[list(order)]
    delays = 0.4 + 0.12 / overdrives
    floor, charge, residual = bench.fit_delay_law(overdrives, delays)
    assert floor == pytest.approx(0.4, abs=1e-9)
    assert charge == pytest.approx(0.12, rel=1e-9)
    assert residual < 1e-9


def test_delay_law_reports_its_worst_residual():
    floor, charge, residual = bench.fit_delay_law([0.045, 0.065, 0.085], [3.1, 2.2, 2.0])
    predicted = floor + charge / np.array([0.045, 0.065, 0.085])
    assert residual == pytest.approx(np.max(np.abs(predicted - [3.1, 2.2, 2.0]) / [3.1, 2.2, 2.0]))
    assert residual > 0.01


@pytest.mark.parametrize("overdrives", [[0.045, 0.065, 0.065], [-0.01, 0.065, 0.085]])
def test_delay_law_fails_on_bad_overdrives(overdrives):
    with pytest.raises(bench.BenchError):
        bench.fit_delay_law(overdrives, [3.0, 2.5, 2.0])


@pytest.mark.parametrize("ratio, start", [(0.5, 0.56), (0.5, 0.44)])
def test_node_tau_from_two_shares(ratio, start):
    share = [ratio + (start - ratio) * math.exp(-t / 30.0) for t in (5.0, 50.0)]
    assert bench.node_tau(*share, ratio) == pytest.approx(30.0, rel=1e-9)


@pytest.mark.parametrize("shares", [(0.51, 0.53), (0.53, 0.49)])
def test_node_tau_fails_unless_the_share_relaxes(shares):
    with pytest.raises(bench.BenchError, match="relax"):
        bench.node_tau(*shares, 0.5)


# decks and runs

def test_core_load_loses_only_its_schematic_core():
    text = (ROOT / "benches" / "core_load.inc").read_text()
    stripped = bench.strip_core_include(text)
    assert "rds_core.spice" not in stripped
    assert "rds_encoder.spice" in stripped and "Xcore" in stripped
    with pytest.raises(bench.BenchError):
        bench.strip_core_include(stripped)


def test_tap_core_brings_out_the_tap_last():
    text = (CASES / "core_netlist.spice").read_text()
    tapped = bench.tap_core(text)
    header = ".subckt rds_core vdd vss pd trim0 trim1 trim2 trim3 qb0 qb1 qb2 qb3 qb4 qb5 qb6"
    assert tapped == text.replace(header + "\n", header + " tap7\n")
    assert tapped != text


def test_tap_core_extends_a_continued_header():
    text = (CASES / "core_netlist.spice").read_text().replace(" qb0 qb1", "\n+ qb0 qb1")
    lines = bench.tap_core(text).splitlines()
    assert lines[1] == ".subckt rds_core vdd vss pd trim0 trim1 trim2 trim3"
    assert lines[2] == "+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 tap7"


@pytest.mark.parametrize("net, edit, message", [
    ("tap70", None, "no net tap70"),
    ("tap", None, "no net tap"),
    ("tap7", (" qb6\n", " qb6 tap7\n"), "port of rds_core already"),
    ("tap7", (".subckt rds_core", ".subckt rds_other"), "0 times"),
    ("tap7", (".ends rds_bcmp", ".ends rds_bcmp\n.subckt rds_core a b\nR1 a tap7 1\n.ends"), "2 times"),
    ("tap7", (".ends rds_core\n", ""), "no .ends"),
    ("tap7", (" qb6\n", " qb6 params: w=1\n"), "parameters"),
])
def test_tap_core_fails_on_a_net_it_cannot_bring_out(net, edit, message):
    text = (CASES / "core_netlist.spice").read_text()
    if edit:
        text = text.replace(*edit, 1)
    with pytest.raises(bench.BenchError, match=message):
        bench.tap_core(text, net)


def test_tap_core_and_the_held_load_agree_on_the_ports():
    load = bench.hold_tap(bench.strip_core_include((ROOT / "benches" / "core_load.inc").read_text()))
    instance = [line.split() for line in load.splitlines() if line.startswith("Xcore")]
    assert instance == [["Xcore", "vdd", "0", "pd", "trim0", "trim1", "trim2", "trim3",
                         "qb0", "qb1", "qb2", "qb3", "qb4", "qb5", "qb6", "held_tap", "rds_core"]]
    header = bench.tap_core((CASES / "core_netlist.spice").read_text()).splitlines()[1].split()
    assert len(header) - 2 == len(instance[0]) - 2
    assert header[-1] == "tap7"


@pytest.mark.parametrize("load", ["Xcore vdd 0 pd rds_other\n",
                                  "Xcore vdd 0 qb6 rds_core\nXcore vdd 0 qb6 rds_core\n",
                                  "Xcore vdd 0 pd trim0\n+ qb6 rds_core\n"])
def test_hold_tap_fails_unless_one_core_line(load):
    with pytest.raises(bench.BenchError, match="Xcore"):
        bench.hold_tap(load)


@pytest.mark.parametrize("kick, overdrive", [(0.05, 0.06), (-0.05, 0.08), (0.0, 0.07)])
def test_held_taps_in_the_model_terms(kick, overdrive):
    # threshold 0.6 V, stepped by 0.2 V times 0.55 to 0.49 V, against tap 7 at 0.56 V less the kick
    found, overdrives, taps = bench.held_taps(0.6, 0.55, kick)
    assert found == pytest.approx(overdrive, abs=1e-12)
    assert overdrives == pytest.approx([0.7 * overdrive, overdrive, 1.3 * overdrive], abs=1e-12)
    assert taps == pytest.approx([0.49 + x for x in overdrives], abs=1e-12)
    # the model's own overdrive once the edge is through, as law_delay below has it
    assert found == pytest.approx(0.56 - 0.6 + (0.55 - kick) * 0.2, abs=1e-12)


@pytest.mark.parametrize("threshold, share, kick, message", [
    (0.66, 0.55, 0.0, "sees only"),
    (0.6, 0.55, 0.3, "sees only"),
    (0.6, float("nan"), 0.0, "must be numbers"),
    (float("inf"), 0.55, 0.0, "must be numbers"),
])
def test_held_taps_fail_without_overdrive_or_numbers(threshold, share, kick, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.held_taps(threshold, share, kick)


def test_held_level_holds_within_a_tenth_of_a_millivolt():
    table = {"v(held_tap)": np.full(20, 0.55716278)}
    bench.held_level(table, 0.557163, "mid")
    with pytest.raises(bench.BenchError, match="mid tap"):
        bench.held_level(table, 0.5578, "mid")
    table["v(held_tap)"][12] = 0.5
    with pytest.raises(bench.BenchError, match="between 0.5000"):
        bench.held_level(table, 0.55716278, "mid")


def test_check_code_reads_the_bits():
    levels = {"trim_level0": 1.2, "trim_level1": 0.0, "trim_level2": 1.19, "trim_level3": 0.01}
    bench.check_code(levels, 5)
    with pytest.raises(bench.BenchError, match="trim1"):
        bench.check_code(levels, 7)


def test_bench_fails_outside_signoff():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_" in done.stderr
    assert " = " not in done.stdout


def test_spice_failure_raises(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nV1 a 0 1\nR1 a 0 unknown_value\n.control\nop\n.endc\n.end\n")
    corner = object.__new__(bench.Corner)
    corner.folder = tmp_path
    with pytest.raises(bench.BenchError, match="ngspice failed"):
        corner.spice(deck)


MODEL = {"tau_ns": 300.0, "ratio8": 0.5, "trim_step": 0.0087, "share": 0.55, "node_tau_ns": 1e6, "kick": 0.0,
         "delay_floor_ns": 0.4, "delay_charge": 0.12}


def law_delay(share, kick, floor=0.4, charge=0.12, edge=0.2):
    """Delay from the edge's midpoint, with the node frozen and the ladder too slow to move in a few ns."""
    step = 1e-5
    progress, time = 0.0, 0.0
    while progress < 1.0:
        time += step
        drop = 0.2 * min(time / edge, 1.0)
        overdrive = 0.56 - 0.6 + (share - kick) * drop
        if overdrive > 0:
            progress += step / (floor + charge / overdrive)
    return time - edge / 2


@pytest.mark.parametrize("kick", [0.0, 0.05])
def test_model_delay_follows_its_law(tmp_path, kick):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    delay = bench.run_model(tmp_path, 8, {**MODEL, "kick": kick})
    # the model steps by 20 ps while a cell is on its way
    assert delay == pytest.approx(law_delay(0.55, kick), abs=0.025)


def test_model_run_fails_on_a_parameter_it_does_not_read(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    with pytest.raises(bench.BenchError, match="unknown_gain"):
        bench.run_model(tmp_path, 8, {**MODEL, "unknown_gain": 1.0})
