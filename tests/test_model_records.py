"""Parsing and statistics of the records on the model."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import records  # noqa: E402

CASES = ROOT / "tests" / "cases" / "records"


def test_parameters_map_printed_names_to_plusargs():
    parameters = records.read_parameters(CASES / "model_tt.log")
    assert parameters["share"] == pytest.approx(0.540984)
    assert parameters["tau_ns"] == pytest.approx(326.089)
    assert "rho" not in parameters
    assert records.plusargs(parameters)[0] == "+delay_charge=0.122304"
    assert records.read_trim_code(CASES / "model_tt.log") == 8


def test_missing_parameter_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text((CASES / "model_tt.log").read_text().replace("kick = 0.0145697\n", ""))
    with pytest.raises(records.RecordError, match="kick"):
        records.read_parameters(log)


def test_garbled_parameter_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text((CASES / "model_tt.log").read_text().replace("tau_ns = 326.089", "tau_ns = 3x6"))
    with pytest.raises(records.RecordError, match="tau_ns"):
        records.read_parameters(log)


def test_draws_parse_and_fail_when_cut_or_garbled():
    text = ("DRAW 0 cal_ok 1 trim 8 droop_mv 80.1 offset3_mv 1.188 offset4_mv -1.205\n"
            "DRAW 1 cal_ok 0 trim 8 droop_mv 95.0 offset3_mv 0.965 offset4_mv -0.250\nDONE\n")
    draws = records.parse_draws(text)
    assert [d["cal_ok"] for d in draws] == [True, False]
    assert draws[1]["droop_mv"] == 95.0
    with pytest.raises(records.RecordError, match="did not finish"):
        records.parse_draws(text.replace("DONE\n", ""))
    with pytest.raises(records.RecordError, match="unparsed"):
        records.parse_draws(text.replace("droop_mv 80.1", "droop 80.1"))


def test_map_keeps_depths_that_are_never_flagged():
    rows = records.parse_map("MAP depth_mv 60.0 width_ns none\nMAP depth_mv 80.0 width_ns 37.850\nMAP done\n")
    assert rows == [(60.0, None), (80.0, 37.85)]
    with pytest.raises(records.RecordError):
        records.parse_map("MAP depth_mv 60.0 width_ns none\n")


def test_percentile_in_either_order():
    values = [float(v) for v in range(1, 101)]
    assert records.percentile(values, 0.99) == 99.0
    assert records.percentile(list(reversed(values)), 0.99) == 99.0
    assert records.percentile([5.0, 1.0], 0.5) == 1.0
    assert records.percentile([1.0, 5.0], 1.0) == 5.0
