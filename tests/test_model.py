import math
import shutil

import pytest

from dibtank import cosim, model

# Per side: 1 nH with 1.5 pF fixed, 50 fF bank unit, varactor 10 to 20 fF below and 100 to 200 fF above 0.9 V
KNOWN = model.Params(
    l_tank=1e-9,
    c_fixed=1.5e-12,
    c_bit=[50e-15, 100e-15, 200e-15, 400e-15],
    var_low0=10e-15,
    var_low15=20e-15,
    var_high0=100e-15,
    var_high15=200e-15,
    t_start=15e-9,
)

# Tank capacitance by hand: code 5 is a third of the bank, so its varactor has a third of the span
KNOWN_TANKS = {
    (0, 0.9): 1.5e-12,
    (15, 1.3): 1.5e-12 + 750e-15 + 200e-15,
    (5, 0.5): 1.5e-12 + 250e-15 - (10e-15 + 10e-15 / 3),
}


def lc_frequency(c):
    return 1 / (2 * math.pi * math.sqrt(1e-9 * c))


@pytest.fixture(scope="session")
def frequencies_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("frequencies")
    return folder, cosim.model_frequencies(KNOWN, list(KNOWN_TANKS), folder)


@pytest.fixture(scope="session")
def calibration_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("calibration")
    return folder, cosim.calibrate(model.Params(), [3.9e9], folder)


# The default model spans about 3.55 to 4.41 GHz at 0.9 V
@pytest.fixture(scope="session")
def out_of_band_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("out_of_band")
    return folder, cosim.calibrate(model.Params(), [4.8e9, 3.1e9], folder)


# KNOWN TANK

@pytest.mark.parametrize("point", list(KNOWN_TANKS))
def test_python_model_gives_lc_frequency(point):
    assert model.frequency(KNOWN, *point) == pytest.approx(lc_frequency(KNOWN_TANKS[point]), rel=1e-3)


def test_verilog_a_model_gives_lc_frequency(frequencies_run):
    _, simulated = frequencies_run
    assert sorted(simulated) == sorted(KNOWN_TANKS)
    for point, c in KNOWN_TANKS.items():
        assert simulated[point] == pytest.approx(lc_frequency(c), rel=1e-3), point


# COUNTING

def test_first_window_counts_model_frequency_once(calibration_run):
    _, (result,) = calibration_run
    code, count, _ = result.trials[0]
    assert code == 8
    assert result.first_window_hz == pytest.approx(model.frequency(model.Params(), 8, 0.9), rel=1e-3)
    assert abs(count - result.first_window_count) <= 1


def test_calibration_ends_on_a_code_that_holds_the_target(calibration_run):
    _, (result,) = calibration_run
    assert result.done and not result.err and not result.out_of_band
    assert len(result.trials) == 4
    assert result.t_done_us < 10
    assert model.tuning_voltage(model.Params(), result.code, 3.9e9) is not None


def test_target_above_the_band_is_flagged_after_code_0_is_counted(out_of_band_run):
    _, (above, _) = out_of_band_run
    assert above.out_of_band and above.err and not above.done
    assert above.code == 0 and above.t_done_us is None
    assert [trial[0] for trial in above.trials] == [8, 4, 2, 1, 0]
    assert "above code 0's reach" in above.note


def test_target_below_the_band_is_flagged_on_code_15(out_of_band_run):
    _, (_, below) = out_of_band_run
    assert below.out_of_band and below.err and not below.done
    assert below.code == 15
    assert [trial[0] for trial in below.trials] == [8, 12, 14, 15]
    assert "below code 15's reach" in below.note


def test_report_gives_the_flag_and_fails_out_of_band(calibration_run, out_of_band_run):
    _, (inside,) = calibration_run
    _, (above, below) = out_of_band_run
    lines, status = cosim._report(model.Params(), inside)
    assert "done high, err low, out_of_band low" in lines and status == 0
    for result in (above, below):
        lines, status = cosim._report(model.Params(), result)
        assert "done low, err high, out_of_band high" in lines and status == 1


def test_dead_fdiv_ends_in_err_with_a_note(tmp_path):
    asleep = model.Params(t_start=20e-6)
    (result,) = cosim.calibrate(asleep, [3.9e9], tmp_path)
    assert result.err and not result.done and not result.out_of_band
    assert result.code is None and result.t_done_us is None
    assert [trial[:2] for trial in result.trials] == [(8, 0)]
    assert "err rose" in result.note


# FAILED RUNS

def test_truncated_raw_file_is_an_error(frequencies_run, tmp_path):
    folder, _ = frequencies_run
    data = (folder / "frequencies.raw").read_bytes()
    (tmp_path / "frequencies.raw").write_bytes(data[: len(data) // 2])
    plan = cosim.plan_frequencies(KNOWN, list(KNOWN_TANKS))
    with pytest.raises(cosim.CosimError, match="truncated"):
        cosim.read_frequencies(tmp_path / "frequencies.raw", plan)


def test_missing_raw_file_is_an_error(tmp_path):
    plan = cosim.plan_frequencies(KNOWN, list(KNOWN_TANKS))
    with pytest.raises(cosim.CosimError, match="no such raw file"):
        cosim.read_frequencies(tmp_path / "frequencies.raw", plan)


def test_log_without_the_logic_is_an_error(calibration_run):
    folder, _ = calibration_run
    log = (folder / "calibration.log").read_text()
    plan = cosim.plan_calibration(model.Params(), [3.9e9])
    with pytest.raises(cosim.CosimError, match="never started"):
        cosim.read_calibration_log(log.replace("dibtank_cal_bank", "bank"), plan)


def test_unknown_code_in_log_is_an_error(calibration_run):
    folder, _ = calibration_run
    log = (folder / "calibration.log").read_text()
    plan = cosim.plan_calibration(model.Params(), [3.9e9])
    with pytest.raises(cosim.CosimError, match="unparsed line"):
        cosim.read_calibration_log(log.replace("trial code 4 ", "trial code X "), plan)


def test_flag_of_a_copy_not_run_is_an_error(out_of_band_run):
    folder, _ = out_of_band_run
    log = (folder / "calibration.log").read_text()
    plan = cosim.plan_calibration(model.Params(), [4.8e9, 3.1e9])
    with pytest.raises(cosim.CosimError, match="log names copy 7"):
        cosim.read_calibration_log(log.replace("cal 1 out_of_band", "cal 7 out_of_band"), plan)


def test_flag_without_err_is_noted(out_of_band_run):
    folder, _ = out_of_band_run
    log = "\n".join(line for line in (folder / "calibration.log").read_text().splitlines()
                    if not line.strip().startswith("cal 1 err"))
    plan = cosim.plan_calibration(model.Params(), [4.8e9, 3.1e9])
    (_, below), _ = cosim.read_calibration_log(log, plan)
    assert below.out_of_band and not below.err
    assert "without err" in below.note


def test_run_that_stops_early_is_an_error(tmp_path):
    (tmp_path / "broken.spice").write_text("broken deck\nv1 a 0 1\nr1 a 0 1k\n.control\ntran 1n 10n\nquit\n.endc\n.end\n")
    with pytest.raises(cosim.CosimError, match="stopped early"):
        cosim.run_ngspice(tmp_path, "broken.spice")


@pytest.mark.parametrize("target", ["6e9", "2.9e9", "fast", "nan"])
def test_command_refuses_a_bad_target(target, tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        cosim.main(["cal", "--params", str(tmp_path / "none.json"), "--target", target, "--folder", str(tmp_path)])
    assert stop.value.code == 2
    assert "--target" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_tools_are_installed():
    for tool in ("ngspice", "openvaf", "iverilog"):
        assert shutil.which(tool), f"{tool} is not installed"
