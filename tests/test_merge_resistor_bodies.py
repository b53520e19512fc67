import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import merge_resistor_bodies as merger  # noqa: E402

CASES = ROOT / "tests" / "cases" / "merge"


def capacitors(lines):
    return {tuple(line.split()[:3]): float(line.split()[3]) for line in lines if line.startswith("C")}


def test_bodies_go_to_the_rail_they_couple_to_most():
    out, merged, dropped, total = merger.merge((CASES / "two_bars.spice").read_text().splitlines(),
                                               ["vdd", "vss"])
    caps = capacitors(out)
    assert merged == 2
    # body_up sits over vdd, body_down over vss, whichever rail comes first in the list
    assert caps[("C2", "vdd", "vss")] == pytest.approx(1e-16)
    assert caps[("C4", "vss", "vdd")] == pytest.approx(2e-16)
    assert caps[("C5", "vdd", "vss")] == pytest.approx(4e-16)
    assert caps[("C6", "vdd", "a")] == pytest.approx(3e-17)
    assert caps[("C7", "a", "c")] == pytest.approx(5e-16)
    assert dropped == pytest.approx(15e-15)
    assert total == pytest.approx(16.23e-15)


def test_rail_order_does_not_change_the_choice():
    lines = (CASES / "two_bars.spice").read_text().splitlines()
    first = capacitors(merger.merge(lines, ["vdd", "vss"])[0])
    second = capacitors(merger.merge(lines, ["vss", "vdd"])[0])
    assert first == second


def test_ties_of_merged_nodes_go():
    out, *_ = merger.merge((CASES / "two_bars.spice").read_text().splitlines(), ["vdd", "vss"])
    assert not [line for line in out if line.startswith("Rfloat")]


def test_devices_are_kept_as_written():
    out, *_ = merger.merge((CASES / "two_bars.spice").read_text().splitlines(), ["vdd", "vss"])
    assert "X1 a b vdd rhigh l=10u w=0.7u" in out
    assert "X2 b c vss rhigh l=10u w=0.7u" in out
    assert out[0] == ".subckt pair vdd vss a b c"
    assert out[-1] == ".ends pair"


@pytest.mark.parametrize("case, message", [
    ("unplaced.spice", "couples to no rail"),
    ("garbled.spice", "needs two nodes and a value"),
    ("no_subckt.spice", "no .subckt"),
])
def test_bad_netlists_fail(case, message):
    with pytest.raises(merger.NetlistError, match=message):
        merger.merge((CASES / case).read_text().splitlines(), ["vdd", "vss"])


def test_a_rail_that_is_no_port_fails():
    with pytest.raises(merger.NetlistError, match="not ports"):
        merger.merge((CASES / "two_bars.spice").read_text().splitlines(), ["vdd", "vcc"])


def test_command_exits_non_zero_on_a_bad_netlist(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_resistor_bodies.py"),
                             str(CASES / "unplaced.spice"), "-o", str(tmp_path / "out.spice"),
                             "--rail", "vdd", "--rail", "vss"], capture_output=True, text=True)
    assert result.returncode == 1
    assert "couples to no rail" in result.stderr
    assert not (tmp_path / "out.spice").exists()
