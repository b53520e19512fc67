"""Reset test of the synthesised logic beside the model of rds_retain, on the RTL and on copies where a
register or a kept bit loses its reset."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NO_RESET = ROOT / "tests" / "cases" / "logic" / "ctrl_count_no_reset.patch"
KEPT_NO_RESET = ROOT / "tests" / "cases" / "logic" / "keep_bank_no_reset.patch"
UNKNOWNS = re.compile(r"^unknowns = (\d+)$", re.M)


def reset_test(source: Path, work: Path) -> int:
    for tool in ("iverilog", "vvp", "yosys", "timeout"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    result = subprocess.run(["sh", "tests/logic/reset.sh", str(source), str(work)], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    found = UNKNOWNS.findall(result.stdout)
    assert len(found) == 1, log
    return int(found[0])


def test_rtl_leaves_no_unknown_output(tmp_path):
    assert reset_test(ROOT, tmp_path / "work") == 0


def patched_reset_test(patch: Path, tmp_path: Path) -> int:
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    source = tmp_path / "source"
    shutil.copytree(ROOT / "rtl", source / "rtl")
    patched = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=source, capture_output=True,
                             text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    return reset_test(source, tmp_path / "work")


def test_register_without_reset_leaves_unknown_outputs(tmp_path):
    assert patched_reset_test(NO_RESET, tmp_path) > 0


def test_kept_bit_without_reset_leaves_unknown_outputs(tmp_path):
    assert patched_reset_test(KEPT_NO_RESET, tmp_path) > 0
