"""Parsing and statistics of the records on the model."""
import argparse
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


FINE = ("FINE 0 cal_ok 1 step 1 trim 8 low 5 high 12 code_01 6 code_10 11 droop_00_mv 81.1 over_00_mv 89.8 "
        "droop_01_mv 40.0 over_01_mv 133.8 droop_10_mv 138.7 over_10_mv 26.4\n"
        "FINE 1 cal_ok 0 step 1 trim 8 low 0 high 0 code_01 8 code_10 8 droop_00_mv 0.0 over_00_mv -1.0 "
        "droop_01_mv 0.0 over_01_mv -1.0 droop_10_mv 0.0 over_10_mv -1.0\nDONE\n")


def test_fine_draws_parse_and_fail_when_cut_or_garbled():
    draws = records.parse_fine(FINE)
    assert [d["cal_ok"] for d in draws] == [True, False]
    assert (draws[0]["low"], draws[0]["high"], draws[0]["code_01"], draws[0]["code_10"]) == (5, 12, 6, 11)
    assert draws[0]["over_10_mv"] == 26.4 and draws[1]["over_00_mv"] == -1.0
    with pytest.raises(records.RecordError, match="did not finish"):
        records.parse_fine(FINE.replace("DONE\n", ""))
    with pytest.raises(records.RecordError, match="unparsed"):
        records.parse_fine(FINE.replace("code_10 11", "code_10 eleven"))
    with pytest.raises(records.RecordError, match="unparsed"):
        records.parse_fine(FINE.replace(" over_10_mv 26.4", ""))


def test_fine_codes_follow_the_controller():
    assert records.fine_codes(8, 5, 12, 1, True) == (6, 11)
    assert records.fine_codes(8, 5, 12, 2, True) == (7, 10)
    # distances saturate to 2..5 before the step
    assert records.fine_codes(8, 7, 9, 1, True) == (7, 9)
    assert records.fine_codes(8, 1, 15, 1, True) == (4, 12)
    # sums clamp to the code range
    assert records.fine_codes(0, 0, 3, 1, True) == (0, 2)
    assert records.fine_codes(15, 13, 15, 1, True) == (14, 15)
    # without cal_ok the centred code stays
    assert records.fine_codes(9, 5, 12, 1, False) == (9, 9)


def test_trip_row_counts_failures_at_rest_and_none():
    row = records.trip_row("Droop, sense 01", [30.0, 55.0, 0.0, -1.0], 50)
    assert row == "| Droop, sense 01 | 50 | 30.0 | 42.5 | 55.0 | 2 | 1 | 1 |"
    assert records.trip_row("Overshoot", [90.0], None) == "| Overshoot | none | 90.0 | 90.0 | 90.0 | none | 0 | 0 |"


RECOVER = (
    "SETUP sense 00 cal_ok 1 trim 8 core_trim 8 droop_trip_mv 79.1 over_trip_mv 87.9 hold_clocks 128 period_ns 20.0\n"
    "CASE depth_mv 80.0 width_ns 20.0 rises 0 rise_ns none first_fall_ns none fall_ns none over_ns none "
    "stuck 0 released 0\n"
    "CASE depth_mv 150.0 width_ns 300.0 rises 1 rise_ns 3.332 first_fall_ns 27.258 fall_ns 27.258 "
    "over_ns 27.258 stuck 0 released 1\n"
    "CASE depth_mv 150.0 width_ns 3000.0 rises 1 rise_ns 3.330 first_fall_ns -443.100 fall_ns -443.100 "
    "over_ns 3.265 stuck 0 released 0\n"
    "RELEASE depth_mv 80.0 width_ns none\nRELEASE depth_mv 150.0 width_ns 273.8\nDONE\n")


def test_recover_map_parses_and_fails_when_cut_or_garbled():
    setup, cases, releases = records.parse_recover(RECOVER)
    assert setup["sense"] == "00" and setup["over_trip_mv"] == 87.9 and setup["hold_clocks"] == 128
    assert cases[0]["rise_ns"] is None and cases[1]["released"] and not cases[2]["released"]
    assert cases[2]["fall_ns"] == -443.1
    assert releases == [(80.0, None), (150.0, 273.8)]
    with pytest.raises(records.RecordError, match="did not finish"):
        records.parse_recover(RECOVER.replace("DONE\n", ""))
    with pytest.raises(records.RecordError, match="did not finish"):
        records.parse_recover(RECOVER.split("\n", 1)[1])
    with pytest.raises(records.RecordError, match="unparsed"):
        records.parse_recover(RECOVER.replace("stuck 0 released 1", "stuck 0 released yes"))
    with pytest.raises(records.RecordError, match="unparsed"):
        records.parse_recover(RECOVER.replace("rise_ns 3.332", "rise_ns 3.3.2"))


def test_hold_cells():
    _, cases, _ = records.parse_recover(RECOVER)
    assert [records.hold_cell(c) for c in cases] == ["none", "r+27", "-443"]
    held = dict(cases[1], fall_ns=2356.9, released=False)
    assert records.hold_cell(held) == "+2357"
    assert records.hold_cell(dict(cases[1], fall_ns=3.3)) == "r+3.3"
    assert records.hold_cell(dict(cases[1], stuck=True)) == "stuck"
    assert records.hold_cell(dict(cases[1], rises=2)) == "2 rises"


def test_release_estimate_of_the_plan():
    # architecture.md: a 150 mV droop against an 88 mV trip releases after about 1.25 tau
    assert records.release_estimate(150.0, 88.0, 1.0) == pytest.approx(1.19, abs=0.01)
    assert records.release_estimate(150.0, 104.0, 1.0) == pytest.approx(1.49, abs=0.01)
    assert records.release_estimate(80.0, 88.0, 326.0) is None
    assert records.release_estimate(80.0, 0.0, 326.0) is None


def test_draw_slices_cover_every_draw_and_carry_the_noise():
    arguments = argparse.Namespace(draws=10, jobs=3, sigma_mv=3.52, noise_mv=0.0)
    quiet = records.draw_slices(arguments, {"tau_ns": 300.0})
    assert [s[1:3] for s in quiet] == [["+first=0", "+draws=4"], ["+first=4", "+draws=4"],
                                       ["+first=8", "+draws=2"]]
    assert not any(a.startswith("+noise_mv") for s in quiet for a in s)
    arguments.noise_mv = 0.276
    noisy = records.draw_slices(arguments, {"tau_ns": 300.0}, ["+fine=1"])
    assert len(noisy) == 3
    assert all("+noise_mv=0.276" in s and s[-1] == "+fine=1" for s in noisy)


def test_negative_noise_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(sys, "argv", ["records.py", "calibration", "--parameters", str(CASES / "model_tt.log"),
                                      "--work", str(tmp_path), "--noise-mv", "-0.1"])
    with pytest.raises(SystemExit) as stopped:
        records.main()
    assert stopped.value.code != 0
