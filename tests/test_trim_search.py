"""Shared trim search of the benches, run on behavioural comparator outputs."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim_search"
EXPECT = re.compile(r"expects lo hi code accepted: (-?\d+) (-?\d+) (-?\d+) ([01])")
FIGURE = re.compile(r"^(trim_lo|trim_hi|trim_code|trim_accepted) = (-?[0-9.e+-]+)$", re.M)


def run_deck(deck: Path, tmp_path: Path) -> str:
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    text = deck.read_text().replace("$ROOT", str(ROOT))
    lines = text.splitlines()
    lines.insert(1, ".param vdd=1.2")
    run = tmp_path / deck.name
    run.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", run.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120, env={**os.environ, "SPICE_NO_DATASEEKER": "1"})
    return result.stdout + result.stderr


@pytest.mark.parametrize("deck", sorted(CASES.glob("case_*.sp")), ids=lambda p: p.stem)
def test_search_applies_controller_rules(deck, tmp_path):
    expected = EXPECT.search(deck.read_text().splitlines()[0])
    assert expected, f"{deck.name} has no expectation in its title"
    log = run_deck(deck, tmp_path)
    assert "rror" not in log, log
    figures = {name: float(value) for name, value in FIGURE.findall(log)}
    assert set(figures) == {"trim_lo", "trim_hi", "trim_code", "trim_accepted"}, log
    lo, hi, code, accepted = (int(v) for v in expected.groups())
    assert figures["trim_lo"] == lo
    assert figures["trim_hi"] == hi
    assert figures["trim_code"] == code
    assert figures["trim_accepted"] == accepted


def test_missing_comparator_output_is_an_error(tmp_path):
    log = run_deck(CASES / "broken_no_qb4.sp", tmp_path)
    assert "rror" in log
