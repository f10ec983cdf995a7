import importlib.util
import json

import pytest

from conftest import ROOT

_spec = importlib.util.spec_from_file_location("tuning_gain", ROOT / "model" / "tuning_gain.py")
tuning_gain = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(tuning_gain)

CONDITIONS = {"typical": (27, 1.8), "slow": (-40, 1.71), "fast": (85, 1.89)}


def test_gains_are_negative_and_per_span():
    # 40 MHz down over the lower span and 100 MHz over the upper one
    slopes = tuning_gain.gains({0.5: 4000e6, 0.9: 3960e6, 1.3: 3860e6})
    assert slopes["0.5-0.9"] == pytest.approx(-100)
    assert slopes["0.9-1.3"] == pytest.approx(-250)
    assert slopes["0.5-1.3"] == pytest.approx(-175)


def test_gains_refuse_a_missing_point():
    with pytest.raises(tuning_gain.TuningGainError, match="1.3 V"):
        tuning_gain.gains({0.5: 4000e6, 0.9: 3960e6, 1.3: None})


def test_corners_come_from_the_limits_file():
    assert tuning_gain.corner_conditions() == CONDITIONS


def test_corners_refuse_a_vaon_other_than_vdd(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "typical"\nvdd = 1.8\ntemp = 27\nparams = {vaon = 1.71}\n')
    with pytest.raises(tuning_gain.TuningGainError, match="vaon"):
        tuning_gain.corner_conditions(limits)


def test_corners_refuse_a_missing_corner(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "typical"\nvdd = 1.8\ntemp = 27\nparams = {vaon = 1.8}\n')
    with pytest.raises(tuning_gain.TuningGainError, match="slow, fast"):
        tuning_gain.corner_conditions(limits)


def write_points(runs, skip=None):
    values = {}
    for corner in CONDITIONS:
        for code in range(16):
            for vtune in tuning_gain.VTUNES:
                if (corner, code, vtune) != skip:
                    values[f"{corner}/{corner}/{code}/{vtune:.1f}"] = 4200e6 - 50e6 * code - 200e6 * (vtune - 0.5)
    runs.mkdir(exist_ok=True)
    (runs / "points.json").write_text(json.dumps(values))
    (runs / "run.json").write_text(json.dumps({"date": "2026-12-26", "commit": "0000000"}))


def test_report_writes_table_and_json(tmp_path):
    runs = tmp_path / "runs"
    write_points(runs)
    output = tmp_path / "tuning_gain.md"
    tuning_gain.report(runs, output, CONDITIONS)
    data = json.loads(output.with_suffix(".json").read_text())
    code = data["corners"]["slow"]["codes"][3]
    assert code["f_hz"]["0.9"] == pytest.approx(4200e6 - 150e6 - 80e6)
    assert code["gain_mhz_per_v"]["0.5-1.3"] == pytest.approx(-200)
    assert "| 3 | 4050.0 | 3970.0 | 3890.0 | -200 | -200 | -200 |" in output.read_text()


def test_report_refuses_a_missing_run(tmp_path):
    runs = tmp_path / "runs"
    write_points(runs, skip=("fast", 15, 0.9))
    with pytest.raises(tuning_gain.TuningGainError, match="fast corner, code 15"):
        tuning_gain.report(runs, tmp_path / "tuning_gain.md", CONDITIONS)


def test_report_refuses_runs_with_no_record_of_their_commit(tmp_path):
    runs = tmp_path / "runs"
    write_points(runs)
    (runs / "run.json").unlink()
    with pytest.raises(tuning_gain.TuningGainError, match="run.json"):
        tuning_gain.report(runs, tmp_path / "tuning_gain.md", CONDITIONS)
