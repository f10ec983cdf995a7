"""Model bench: fit the model to the whole macro, compare it, and calibrate it with the logic."""

import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dibtank import cosim, fit, measure, model, raw  # noqa: E402
from dibtank.bench import BenchError, emit, environment, run_deck, write_deck  # noqa: E402

JOBS = int(os.environ.get("MODEL_JOBS", "3"))


# TRANSISTOR RUNS

def point_name(code, vtune):
    return f"code{code}_{vtune:.1f}v".replace(".", "p")


def write_point(folder, code, vtune):
    return write_deck(folder / point_name(code, vtune), f"dibtank model point, code {code} at {vtune} V tuning",
                      environment("SIGNOFF_NETLIST"), {"code": code, "vtune_v": vtune}, "benches/model_point.spice")


def run_point(run):
    run_deck(run)
    wave = raw.read(run / "point.raw")
    try:
        return measure.point_frequency(wave["time"], wave["v(tp)"] - wave["v(tn)"])
    except measure.MeasureError as error:
        raise BenchError(f"{run}: {error}") from error


def transistor_frequencies(folder, points):
    runs = {point: write_point(folder, *point) for point in points}
    with ThreadPoolExecutor(max_workers=max(JOBS, 1)) as pool:
        futures = {point: pool.submit(run_point, run) for point, run in runs.items()}
        return {point: future.result() for point, future in futures.items()}


# BENCH

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--fit-only", action="store_true", help="stop after the fit")
    arguments = parser.parse_args()

    folder = Path(environment("SIGNOFF_DIR"))
    vaon = float(environment("SIGNOFF_VAON"))

    # Fit
    started = time.monotonic()
    seconds = {}
    points = list(fit.FIT_POINTS)
    if not arguments.fit_only:
        points += [point for point in fit.COMPARE_POINTS if point not in points]
    transistors = transistor_frequencies(folder / "transistors", points)
    params = fit.fit(transistors)
    seconds["transistor_runs"] = time.monotonic() - started
    (folder / "fit.json").write_text(json.dumps(params.as_dict(), indent=2) + "\n")
    (folder / "transistors.json").write_text(json.dumps(
        [{"code": code, "vtune_v": vtune, "f_hz": f_hz} for (code, vtune), f_hz in transistors.items()], indent=2) + "\n")

    emit("c_fixed_ff", params.c_fixed * 1e15)
    for bit, value in enumerate(params.c_bit):
        emit(f"c_bit{bit}_ff", value * 1e15)
    for name in ("var_low0", "var_low15", "var_high0", "var_high15"):
        emit(f"{name}_ff", getattr(params, name) * 1e15)
    if arguments.fit_only:
        return

    def record_times():
        seconds["whole_bench"] = time.monotonic() - started
        (folder / "seconds.json").write_text(json.dumps({name: round(value, 1) for name, value in seconds.items()},
                                                        indent=2) + "\n")

    # Agreement at 0.9 V, and at code 15 and 1.3 V beside it
    checks = list(fit.COMPARE_POINTS) + [(15, model.VTUNE_HIGH), (8, model.VTUNE_MID)]
    mark = time.monotonic()
    simulated = cosim.model_frequencies(params, checks, folder / "model")
    seconds["model_runs"] = time.monotonic() - mark
    errors = {point: abs(simulated[point] / transistors[point] - 1) * 100
              for point in checks if point in transistors}
    for code, vtune in fit.COMPARE_POINTS:
        emit(f"error_code{code}_pct", errors[(code, vtune)])
    emit("error_pct", max(errors[point] for point in fit.COMPARE_POINTS))
    emit("error_code15_1v3_pct", errors[(15, model.VTUNE_HIGH)])
    emit("f_code8_ghz", simulated[(8, model.VTUNE_MID)] / 1e9)
    (folder / "agreement.json").write_text(json.dumps(
        [{"code": code, "vtune_v": vtune, "model_hz": simulated[(code, vtune)], "transistors_hz": transistors.get((code, vtune))}
         for code, vtune in checks], indent=2) + "\n")

    # Calibration with the logic
    mark = time.monotonic()
    results = cosim.calibrate(params, model.CAL_TARGETS_HZ, folder / "calibration", vaon=vaon)
    seconds["co_simulation"] = time.monotonic() - mark
    record_times()
    hits, times, window_errors = 0, [], []
    lines = []
    for f_target, result in zip(model.CAL_TARGETS_HZ, results):
        vtune = None if result.code is None else model.tuning_voltage(params, result.code, f_target)
        hits += vtune is not None and result.done and not result.err and not result.out_of_band
        if result.t_done_us is not None:
            times.append(result.t_done_us)
        first_code, first_count, _ = result.trials[0]
        if first_code != 8:
            raise BenchError(f"the first trial for {f_target / 1e9:.2f} GHz was code {first_code}, not 8")
        if result.first_window_count is None:
            raise BenchError(f"no model frequency in the first window for {f_target / 1e9:.2f} GHz: {result.note}")
        window_errors.append(abs(first_count - result.first_window_count))
        lines.append(f"{f_target / 1e9:.2f} GHz: code {result.code}, "
                     f"vtune {'none' if vtune is None else f'{vtune:.3f} V'}, "
                     f"done {result.t_done_us if result.t_done_us is None else round(result.t_done_us, 3)} us, "
                     f"out_of_band {'high' if result.out_of_band else 'low'}")
    print("\n".join(lines))
    (folder / "calibration.json").write_text(json.dumps([
        {"target_hz": f_target, "target_count": result.target_count, "guard": result.guard, "code": result.code,
         "trials": result.trials, "done": result.done, "err": result.err, "out_of_band": result.out_of_band,
         "t_done_us": result.t_done_us,
         "vtune_v": None if result.code is None else model.tuning_voltage(params, result.code, f_target)}
        for f_target, result in zip(model.CAL_TARGETS_HZ, results)], indent=2) + "\n")

    emit("cal_hits", hits)
    emit("window_count_error", max(window_errors))
    if len(times) < len(model.CAL_TARGETS_HZ):
        raise BenchError(f"done never rose for {len(model.CAL_TARGETS_HZ) - len(times)} of the targets")
    emit("cal_time_us", max(times))
    if max(window_errors) > 1:
        raise BenchError(f"a window at code 8 counted {max(window_errors):.2f} away from the model's own f T/16 "
                         "in that window, so the bridge does not count fdiv's edges once each")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, model.ModelError, measure.MeasureError, raw.RawFileError, cosim.CosimError) as error:
        sys.exit(f"model bench: {error}")
