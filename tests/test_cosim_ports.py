"""Port lists of a d_cosim wrapper against the module that Icarus compiles."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cosim"
SCRIPT = ROOT / "scripts" / "cosim_ports.py"


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    output = tmp_path_factory.mktemp("cosim") / "case.vvp"
    command = ["iverilog", "-g2012", "-s", "cosim_case", "-o", str(output), str(CASES / "case.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return output


def check(vvp, wrapper):
    command = [sys.executable, str(SCRIPT), "--vvp", str(vvp), "--module", "cosim_case", "--wrapper", str(wrapper)]
    return subprocess.run(command, capture_output=True, text=True)


def test_wrapper_in_module_order_passes(vvp):
    result = check(vvp, CASES / "case.spice")
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("old, new, message", [
    ("Artl [d_clk d_qb2 d_qb1 d_qb0", "Artl [d_clk d_qb0 d_qb1 d_qb2", "Artl inputs differ"),
    ("+ [d_trim1 d_trim0 d_ready] case_rtl", "+ [d_trim1 d_trim0] case_rtl", "Artl outputs differ"),
    ("[trim1_bridge trim0_bridge ready_bridge]", "[trim0_bridge trim1_bridge ready_bridge]",
     "Abridge_out joins nets of different names"),
    ("[clk_buf qb2_buf", "[clk_buf qb1_buf", "Abridge_in joins nets of different names"),
    ("Xin_qb1 qb1_buf qb1 vdd vss sg13g2_buf_1\n", "", "qb1 has no kit buffer"),
    ("Xout_ready ready ready_bridge", "Xout_ready ready ready_buf", "ready has no kit buffer"),
    ("Abridge_out [d_trim1 d_trim0 d_ready]\n+ [trim1_bridge trim0_bridge ready_bridge]",
     "Abridge_out [d_trim1 d_trim0]\n+ [trim1_bridge trim0_bridge]", "ready has no bridge"),
])
def test_slip_in_the_wrapper_fails(vvp, tmp_path, old, new, message):
    text = (CASES / "case.spice").read_text()
    assert old in text
    wrapper = tmp_path / "case.spice"
    wrapper.write_text(text.replace(old, new))
    result = check(vvp, wrapper)
    assert result.returncode == 1
    assert message in result.stderr
