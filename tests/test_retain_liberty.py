"""Liberty and structural netlist of rds_retain from the retain bench's figures."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import retain_liberty  # noqa: E402

CASES = ROOT / "tests" / "cases" / "retain"
RUN = "fixture run of tests/test_retain_liberty.py"


def generate(tmp_path, slow=CASES / "slow.log", fast=CASES / "fast.log"):
    output = tmp_path / "out"
    status = retain_liberty.main(["--slow", str(slow), "--fast", str(fast), "--config",
                                  str(CASES / "corners.toml"), "--run", RUN, "--output", str(output)])
    return status, output


def group(text, related, kind):
    """The body of the one timing group with this related pin and type, up to the next group or pin."""
    end = r"(?=timing \(\)|pin \(|latch \()"
    found = re.findall(rf'related_pin : "{related}";\s*timing_type : {kind};(.*?){end}', text, re.S)
    assert len(found) == 1, (related, kind)
    return dict((name, float(value)) for name, value in
                re.findall(r'(\w+) \(scalar\) \{\s*values \("([-0-9.]+)"\)', found[0]))


def pin_capacitance(text, pin):
    return float(re.search(rf"pin \({pin}\) \{{[^{{}}]*?capacitance : ([0-9.]+);", text).group(1))


def test_known_figures_give_known_liberty(tmp_path):
    status, output = generate(tmp_path)
    assert status == 0
    slow = (output / "rds_retain_slow.lib").read_text()
    fast = (output / "rds_retain_fast.lib").read_text()
    assert slow.startswith(f"/* {RUN}, slow (ss, 1.08 V, -20 C), written by scripts/retain_liberty.py */\n")
    assert "nom_temperature : 105;" in fast and "nom_voltage : 1.32;" in fast
    # setup is data_q_ns and hold close_ns, for both data edges
    assert group(slow, "gate_n", "setup_rising") == {"rise_constraint": 2.3923, "fall_constraint": 2.3923}
    assert group(slow, "gate_n", "hold_rising") == {"rise_constraint": 0.3105, "fall_constraint": 0.3105}
    assert group(fast, "gate_n", "setup_rising") == {"rise_constraint": 0.845, "fall_constraint": 0.845}
    assert group(fast, "gate_n", "hold_rising") == {"rise_constraint": 0.1502, "fall_constraint": 0.1502}
    # the strobe stays open for the write, to 90% at q
    assert group(slow, "gate_n", "min_pulse_width") == {"fall_constraint": 2.9783}
    # slews are 0.75 of the bench's 10 to 90% figures
    assert group(slow, "gate_n", "falling_edge") == {"cell_rise": 2.7771, "cell_fall": 2.7771,
                                                     "rise_transition": 0.4541, "fall_transition": 0.2994}
    assert group(slow, "d", "combinational")["cell_rise"] == 2.3923
    assert group(fast, "reset_n", "clear") == {"cell_fall": 0.8625, "fall_transition": 0.155}
    assert pin_capacitance(slow, "gate_n") == 0.00369
    assert pin_capacitance(fast, "d") == 0.00089
    assert pin_capacitance(fast, "reset_n") == 0.00235


def test_netlist_has_eighteen_bits_on_the_schematic_nets(tmp_path):
    status, output = generate(tmp_path)
    assert status == 0
    netlist = (output / "rds_retain.v").read_text()
    bits = re.findall(r"^  rds_retain_bit (\w+) \(\.d\(([^)]*)\), \.gate_n\((\w+)\), \.reset_n\((\w+)\), "
                      r"\.q\(([^)]*)\)\);$", netlist, re.M)
    assert len(bits) == 18
    assert len(set(bit[0] for bit in bits)) == 18
    assert len(set(bit[4] for bit in bits)) == 18
    assert ("bank1_3_bit", "bank_data[3]", "bank1_gate_n", "bank_reset_n", "bank1[3]") in bits
    assert ("bank0_4_bit", "bank_data[4]", "bank0_gate_n", "bank_reset_n", "bank0[4]") in bits
    assert ("bank1_7_bit", "bank_data[7]", "bank1_gate_n", "bank_reset_n", "bank1[7]") in bits
    assert ("select_bit", "select_data", "select_gate_n", "select_reset_n", "select") in bits
    assert ("cal_ok_bit", "cal_ok_data", "cal_ok_gate_n", "cal_ok_reset_n", "cal_ok") in bits


def test_netlist_ports_follow_the_schematic(tmp_path):
    status, output = generate(tmp_path)
    assert status == 0
    netlist = (output / "rds_retain.v").read_text()
    ports = re.findall(r"^  (input|output)\s+(\[7:0\] )?\s*(\w+),?$", netlist, re.M)
    assert [(direction, width.strip(), name) for direction, width, name in ports] == [
        ("input", "", "bank0_gate_n"), ("input", "", "bank1_gate_n"), ("input", "", "select_gate_n"),
        ("input", "", "cal_ok_gate_n"), ("input", "[7:0]", "bank_data"), ("input", "", "select_data"),
        ("input", "", "cal_ok_data"), ("input", "", "bank_reset_n"), ("input", "", "select_reset_n"),
        ("input", "", "cal_ok_reset_n"), ("output", "[7:0]", "bank0"), ("output", "[7:0]", "bank1"),
        ("output", "", "select"), ("output", "", "cal_ok")]


@pytest.mark.parametrize("old, new, message", [
    ("close_ns = 0.3105\n", "", "no value for close_ns"),
    ("cap_data_ff = 0.94\n", "", "no value for cap_data_ff"),
    ("data_q_ns = 2.3923", "data_q_ns = 2.39x3", "data_q_ns is not a number"),
    ("gate_q_ns = 2.7771", "gate_q_ns = nan", "gate_q_ns is nan"),
    ("reset_q_ns = 2.7279", "reset_q_ns = -2.7279", "reset_q_ns is -2.7279"),
    ("q_rise_ns = 0.6054", "q_rise_ns = 0", "q_rise_ns is 0"),
    ("write_ns = 2.9783\n", "write_ns = 2.9783\nwrite_ns = 3.1\n", "write_ns printed twice"),
    ("write_ns = 2.9783", "write_ns = 1.5", "write_ns 1.5 is less than gate_q_ns"),
    ("errors = 0", "errors = 2", "the bench reports errors = 2"),
])
def test_missing_or_garbled_figure_fails(tmp_path, capsys, old, new, message):
    text = (CASES / "slow.log").read_text()
    assert old in text
    log = tmp_path / "slow.log"
    log.write_text(text.replace(old, new))
    status, output = generate(tmp_path, slow=log)
    assert status == 1
    assert message in capsys.readouterr().err
    assert not output.exists()


def test_missing_log_fails(tmp_path):
    status, output = generate(tmp_path, fast=tmp_path / "none.log")
    assert status == 1
    assert not output.exists()


def test_opensta_reads_the_liberty_without_warning(tmp_path):
    if shutil.which("sta") is None:
        pytest.fail("sta is not installed")
    status, output = generate(tmp_path)
    assert status == 0
    for corner in ("slow", "fast"):
        script = tmp_path / f"{corner}.tcl"
        script.write_text(f"read_liberty {output}/rds_retain_{corner}.lib\n"
                          f"read_verilog {output}/rds_retain.v\n"
                          "link_design rds_retain\n"
                          "report_lib_cell rds_retain_bit\n"
                          "puts \"cells [llength [get_cells *]]\"\n")
        result = subprocess.run(["sta", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                                timeout=60)
        log = result.stdout + result.stderr
        assert result.returncode == 0, log
        assert "cells 18" in log, log
        assert not re.search(r"warning|error", log, re.I), log
