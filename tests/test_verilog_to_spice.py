"""Tests of scripts/verilog_to_spice.py on small netlists"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "verilog_to_spice.py"
KIT_SPICE = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" /
             "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice")

sys.path.insert(0, str(ROOT / "scripts"))
import verilog_to_spice  # noqa: E402


def run(netlist, kit, tmp_path):
    output = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), "--kit-spice", str(kit), "-o",
                             str(output), str(CASES / netlist)], capture_output=True, text=True)
    return result, output


def test_kit_netlist_present():
    assert KIT_SPICE.is_file(), f"kit netlist missing: {KIT_SPICE}"


def test_known_netlist(tmp_path):
    result, output = run("v2s_small.v", KIT_SPICE, tmp_path)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == (CASES / "v2s_small.spice").read_text()


def test_pins_follow_kit_order(tmp_path):
    result, output = run("v2s_small.v", CASES / "v2s_kit_reordered.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    assert "Xg1 a_0 a_1 n1 VDD VSS sg13g2_nand2_1" in lines
    assert "Xg2 n1 y VDD VSS sg13g2_inv_1" in lines
    assert "Xr n1 b one q VDD VSS sg13g2_dfrbpq_1" in lines
    assert output.read_text() != (CASES / "v2s_small.spice").read_text()


@pytest.mark.parametrize("netlist, message", [
    ("v2s_wrong_pin.v", "has no pin Z"),
    ("v2s_missing_cell.v", "sg13g2_inv_9 is not in the kit netlist"),
    ("v2s_unparsed.v", "cannot parse"),
    ("v2s_positional.v", "is not by pin name"),
])
def test_errors(tmp_path, netlist, message):
    result, output = run(netlist, KIT_SPICE, tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_open_input_fails():
    text = (CASES / "v2s_small.v").read_text().replace("    .RESET_B(one)\n", "").replace(
        ".Q(q),", ".Q(q)")
    kit = verilog_to_spice.read_kit(KIT_SPICE)
    with pytest.raises(verilog_to_spice.ConversionError, match="input pin RESET_B"):
        verilog_to_spice.convert(text, kit)


def test_constant_goes_to_supply():
    text = (CASES / "v2s_small.v").read_text().replace(".RESET_B(one)", ".RESET_B(1'h1)")
    kit = verilog_to_spice.read_kit(KIT_SPICE)
    assert "Xr q b n1 VDD VDD VSS sg13g2_dfrbpq_1" in verilog_to_spice.convert(text, kit)


def test_port_short_fails():
    text = (CASES / "v2s_small.v").read_text().replace("assign n2 = n1;", "assign y = b;")
    kit = verilog_to_spice.read_kit(KIT_SPICE)
    with pytest.raises(verilog_to_spice.ConversionError, match="shorts"):
        verilog_to_spice.convert(text, kit)


def test_generate_block_names(tmp_path):
    result, output = run("v2s_generate.v", KIT_SPICE, tmp_path)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    assert ".subckt clamps a_0 a_1 b y_0 y_1 VDD VSS" in lines
    assert "Xclamp_0__gate y_0 a_0 b VDD VSS sg13g2_nor2_1" in lines
    assert "Xclamp_1__gate y_1 a_1 b VDD VSS sg13g2_nor2_1" in lines
