import argparse
import json
import math
import numbers
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import measure, model, raw

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCE = ROOT / "model" / "dibtank.va"
BANK_SOURCE = ROOT / "model" / "dibtank_cal_bank.sv"
LOGIC_SOURCE = ROOT / "rtl" / "dibtank_cal.sv"
CELL_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")

EN_RISE_S = 1e-9
CLOCK_PERIOD_S = 1 / model.REF_HZ
CLOCK_FIRST_RISE_S = 20e-9
RELEASE_S = 80e-9               # midway between the clk_ref rises at 60 and 100 ns
BUDGET_S = 10e-6
CODE0_TRIAL_S = 46 * CLOCK_PERIOD_S     # settling, window and ripple of code 0's own trial
BRIDGE_DELAY_S = 10e-12
LOGIC_DELAY_S = 100e-12
CODE_EDGE_S = 100e-12
TARGET_BITS = 12
MAX_COPIES = 32                 # the Icarus shim carries at most 32 bits a port

# The model's phase has no truncation error, so nothing but these bounds keeps the steps short
# enough to sample every fdiv edge.
FREQUENCY_STEPS = 64            # steps an fdiv period in the model-only run
FREQUENCY_PERIODS = 80          # fdiv periods of the slowest point that are measured
CAL_STEPS = 8                   # steps an fdiv period of the fastest band

DONE_MARK = "dibtank run complete"


class CosimError(Exception):
    pass


@dataclass
class Calibration:
    target_hz: float
    target_count: int
    code: int | None = None
    trials: list = field(default_factory=list)
    done: bool = False
    err: bool = False
    out_of_band: bool = False
    t_done_us: float | None = None
    first_window_hz: float | None = None
    guard: int | None = None
    note: str = ""

    @property
    def first_window_count(self):
        # Counts the first window should read by the model's own frequency
        if self.first_window_hz is None:
            return None
        return model.window_count(self.first_window_hz)


# TOOLS

def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise CosimError(f"{name} is not installed on this machine (not found on PATH)")
    return path


def _call(command, folder, what):
    try:
        run = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise CosimError(f"{what} could not start: {error.strerror}") from None
    if run.returncode != 0:
        tail = "\n".join((run.stdout + run.stderr).strip().splitlines()[-20:])
        raise CosimError(f"{what} failed with exit status {run.returncode}:\n{tail}")
    return run


def build_model(folder):
    folder = Path(folder).resolve()
    target = folder / "dibtank.osdi"
    _call([_tool("openvaf"), str(MODEL_SOURCE), "-o", str(target)], folder, "openvaf")
    if not target.is_file():
        raise CosimError(f"openvaf wrote no {target}")
    return target


def build_logic(folder, counts):
    folder = Path(folder).resolve()
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CosimError("PDK_ROOT is not set, so the kit's cell models can't be found")
    cells = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    sources = [cells / name for name in CELL_MODELS] + [LOGIC_SOURCE, BANK_SOURCE]
    for source in sources:
        if not source.is_file():
            raise CosimError(f"{source} is missing")

    # UNIT_DELAY is defined empty because the kit's cells leave it to the user
    targets = sum(count << (TARGET_BITS * index) for index, count in enumerate(counts))
    target = folder / "cal.vvp"
    command = [
        _tool("iverilog"), "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=",
        "-s", "dibtank_cal_bank",
        f"-Pdibtank_cal_bank.COPIES={len(counts)}",
        f"-Pdibtank_cal_bank.TARGETS={TARGET_BITS * len(counts)}'h{targets:x}",
        "-o", str(target),
    ] + [str(source) for source in sources]
    _call(command, folder, "iverilog")
    return target


def run_ngspice(folder, deck):
    folder = Path(folder).resolve()
    run = _call([_tool("ngspice"), "-b", deck], folder, "ngspice")
    log = run.stdout + run.stderr
    (folder / (Path(deck).stem + ".log")).write_text(log)
    check_log(log)
    return log


def check_log(log):
    errors = [line.strip() for line in log.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if errors:
        raise CosimError("ngspice reported errors:\n" + "\n".join(errors[:10]))
    if DONE_MARK not in log:
        raise CosimError(f"the ngspice log ends without {DONE_MARK!r}, so the run stopped early")


def read_waveforms(path, names, t_stop):
    try:
        vectors = raw.read(path)
    except raw.RawFileError as error:
        raise CosimError(f"unusable results: {error}") from None
    missing = [name for name in ["time"] + names if name not in vectors]
    if missing:
        raise CosimError(f"{path}: no vector {', '.join(missing)}")
    time = vectors["time"]
    if time[-1] < t_stop * (1 - 1e-9):
        raise CosimError(f"{path}: the run ends at {time[-1]:.4g} s, before its stop time {t_stop:.4g} s")
    return vectors


# DECKS

def _number(value):
    return f"{float(value):.10g}"


def model_card(params):
    values = params.as_dict()
    bits = values.pop("c_bit")
    values.update({f"c_bit{k}": bit for k, bit in enumerate(bits)})
    fields = [f"{name}={float(values[name])!r}" for name in (
        "l_tank", "c_fixed", "c_bit0", "c_bit1", "c_bit2", "c_bit3",
        "var_low0", "var_low15", "var_high0", "var_high15", "t_start",
    )]
    return ".model tank dibtank_model\n" + "".join(f"+ {item}\n" for item in fields)


def _band_top(params):
    return model.frequency(params, 0, model.VTUNE_LOW)


def _band_bottom(params):
    return model.frequency(params, 15, model.VTUNE_HIGH)


def _check_params(params):
    if not isinstance(params, model.Params):
        raise CosimError(f"params must be dibtank.model.Params, not {type(params).__name__}")
    if not params.t_start > 0:
        raise CosimError(f"t_start must be positive, not {params.t_start}")
    for code in (0, 15):
        for vtune in (model.VTUNE_LOW, model.VTUNE_HIGH):
            try:
                model.frequency(params, code, vtune)
            except model.ModelError as error:
                raise CosimError(f"params give no band: {error}") from None


def _real(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def _check_vaon(vaon):
    if not _real(vaon) or not 1.0 <= vaon <= 2.0:
        raise CosimError(f"vaon must be a supply from 1.0 to 2.0 V, not {vaon!r}")


# MODEL FREQUENCIES

@dataclass
class FrequencyPlan:
    points: list
    t_begin: float
    t_stop: float
    step: float
    level: float


def plan_frequencies(params, points, vaon=1.8):
    _check_params(params)
    _check_vaon(vaon)
    checked = []
    for point in points:
        try:
            code, vtune = point
        except (TypeError, ValueError):
            raise CosimError(f"a point is (code, vtune), not {point!r}") from None
        try:
            model.bits(code)
        except model.ModelError as error:
            raise CosimError(str(error)) from None
        if not _real(vtune) or not 0 <= vtune <= vaon:
            raise CosimError(f"vtune must be a voltage from 0 to {vaon} V, not {vtune!r}")
        checked.append((int(code), float(vtune)))
    if not checked:
        raise CosimError("no points to simulate")

    # The gate is fully open 1.4 t_start after en rises
    fastest = max([_band_top(params)] + [model.frequency(params, *point) for point in checked])
    slowest = min([_band_bottom(params)] + [model.frequency(params, *point) for point in checked])
    t_begin = EN_RISE_S + 1.5 * params.t_start + 1e-9
    t_stop = t_begin + FREQUENCY_PERIODS * model.DIVIDE / slowest
    step = model.DIVIDE / fastest / FREQUENCY_STEPS
    return FrequencyPlan(checked, t_begin, t_stop, step, vaon / 2)


def frequency_deck(params, plan):
    vaon = 2 * plan.level
    lines = [
        "dibtank model frequencies at constant code and vtune",
        ".option num_threads=1",
        "",
        ".control",
        "pre_osdi dibtank.osdi",
        ".endc",
        "",
        model_card(params),
        f"vaon vaon 0 {_number(vaon)}",
        f"ven en 0 pwl(0 0 {_number(EN_RISE_S - 25e-12)} 0 {_number(EN_RISE_S + 25e-12)} {_number(vaon)})",
        "",
    ]
    for index, (code, vtune) in enumerate(plan.points):
        pins = " ".join("vaon" if bit else "0" for bit in model.bits(code))
        lines += [
            f"* POINT {index}, CODE {code}, {vtune} V",
            f"vtune{index} vtune{index} 0 {_number(vtune)}",
            f"n{index} vaon 0 vtune{index} en {pins} fdiv{index} tank",
            "",
        ]
    saved = " ".join(f"v(fdiv{index})" for index in range(len(plan.points)))
    lines += [
        ".control",
        f"tran {_number(plan.step)} {_number(plan.t_stop)} 0 {_number(plan.step)}",
        f"write frequencies.raw {saved}",
        f"echo {DONE_MARK}",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_frequencies(path, plan):
    names = [f"v(fdiv{index})" for index in range(len(plan.points))]
    vectors = read_waveforms(path, names, plan.t_stop)
    frequencies = {}
    for name, point in zip(names, plan.points):
        try:
            fdiv = measure.frequency(vectors["time"], vectors[name], plan.level, t_start=plan.t_begin)
        except measure.MeasureError as error:
            raise CosimError(f"code {point[0]} at {point[1]} V: {error}") from None
        frequencies[point] = float(model.DIVIDE * fdiv)
    return frequencies


def model_frequencies(params, points, folder, vaon=1.8):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    plan = plan_frequencies(params, points, vaon)
    build_model(folder)
    (folder / "frequencies.raw").unlink(missing_ok=True)
    (folder / "frequencies.spice").write_text(frequency_deck(params, plan))
    run_ngspice(folder, "frequencies.spice")
    return read_frequencies(folder / "frequencies.raw", plan)


# CALIBRATION

@dataclass
class CalibrationPlan:
    targets: list
    counts: list
    t_stop: float
    step: float
    vaon: float


def target_count(f_target):
    return round(f_target * model.WINDOW_S / model.DIVIDE)


def plan_calibration(params, targets, vaon=1.8):
    _check_params(params)
    _check_vaon(vaon)
    checked = []
    for target in targets:
        if not _real(target) or not target > 0:
            raise CosimError(f"a target is a frequency in Hz, not {target!r}")
        count = target_count(target)
        if not 0 < count < 2 ** TARGET_BITS:
            raise CosimError(f"target {target:.4g} Hz gives {count} counts, outside the {TARGET_BITS}-bit port")
        checked.append(float(target))
    if not checked:
        raise CosimError("no targets to calibrate")
    if len(checked) > MAX_COPIES:
        raise CosimError(f"{len(checked)} targets in one run, at most {MAX_COPIES}")

    # A search that ends on code 0 may count code 0 itself after the budget
    step = model.DIVIDE / _band_top(params) / CAL_STEPS
    t_stop = RELEASE_S + BUDGET_S + CODE0_TRIAL_S + CLOCK_PERIOD_S
    return CalibrationPlan(checked, [target_count(target) for target in checked], t_stop, step, float(vaon))


def calibration_deck(params, plan):
    vaon = _number(plan.vaon)
    copies = len(plan.targets)
    half = plan.vaon / 2
    clock_delay = CLOCK_FIRST_RISE_S - 0.5e-9
    lines = [
        "dibtank band calibration, model and logic co-simulated",
        ".option num_threads=1",
        "",
        ".control",
        "pre_osdi dibtank.osdi",
        ".endc",
        "",
        model_card(params),
        "* SUPPLY, HOLD AND CONTROLS",
        f"vaon vaon 0 {vaon}",
        f"vtune vtune 0 {_number(model.VTUNE_MID)}",
        f"vclk clk 0 pulse(0 {vaon} {_number(clock_delay)} 1n 1n {_number(CLOCK_PERIOD_S / 2 - 1e-9)} "
        f"{_number(CLOCK_PERIOD_S)})",
        f"vrst rst 0 pwl(0 0 {_number(RELEASE_S - 0.5e-9)} 0 {_number(RELEASE_S + 0.5e-9)} {vaon})",
        "",
        "* BRIDGES",
        "* A level between in_low and in_high reaches Icarus as x, and x counts as an edge both ways,",
        "* so both thresholds sit at vaon/2.",
        f".model to_logic adc_bridge in_low={_number(half)} in_high={_number(half)}",
        f"+ rise_delay={_number(BRIDGE_DELAY_S)} fall_delay={_number(BRIDGE_DELAY_S)}",
        f".model to_code dac_bridge out_low=0 out_high={vaon} out_undef={_number(half)}",
        f"+ t_rise={_number(CODE_EDGE_S)} t_fall={_number(CODE_EDGE_S)}",
        "aref [clk rst vaon] [clk_d rst_d high_d] to_logic",
        "",
    ]

    for index, (target, count) in enumerate(zip(plan.targets, plan.counts)):
        analog = " ".join(f"code{index}_{bit}" for bit in range(4))
        digital = " ".join(f"code{index}_{bit}_d" for bit in range(4))
        lines += [
            f"* COPY {index}, {target / 1e9:.4f} GHz, {count} COUNTS",
            f"n{index} vaon 0 vtune vaon {analog} fdiv{index} tank",
            f"afdiv{index} [fdiv{index}] [fdiv{index}_d] to_logic",
            f"acode{index} [{digital}] [{analog}] to_code",
            "",
        ]

    def vector(name):
        return [name.format(index) for index in reversed(range(copies))]

    inputs = ["clk_d", "rst_d", "high_d"] + vector("fdiv{}_d")
    outputs = []
    for name in ("code{}_0_d", "code{}_1_d", "code{}_2_d", "code{}_3_d", "hold{}_d", "done{}_d", "err{}_d",
                 "out_of_band{}_d"):
        outputs += vector(name)
    lines += [
        "* LOGIC",
        "* d_cosim maps the nodes in port order, each vector from its MSB down.",
        "acal [" + " ".join(inputs) + "]",
        "+ [" + " ".join(outputs) + "] logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["cal.vvp"] delay={_number(LOGIC_DELAY_S)}',
        "",
    ]
    saved = " ".join(f"v(fdiv{index})" for index in range(copies))
    lines += [
        ".control",
        f"tran {_number(plan.step)} {_number(plan.t_stop)} 0 {_number(plan.step)}",
        f"write calibration.raw {saved}",
        f"echo {DONE_MARK}",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


_BANK_LINE = re.compile(r"dibtank_cal_bank copies (\d+) guard (\d+)$")
_RELEASE_LINE = re.compile(r"reset released at (\d+\.\d+) ns$")
_TARGET_LINE = re.compile(r"cal (\d+) target (\d+)$")
_TRIAL_LINE = re.compile(r"cal (\d+) trial code (\d+) count (\d+) window (\d+\.\d+) (\d+\.\d+) ns$")
_END_LINE = re.compile(r"cal (\d+) (done|err|out_of_band) code (\d+) at (\d+\.\d+) ns$")


def read_calibration_log(log, plan):
    copies = len(plan.targets)
    results = [Calibration(target, count) for target, count in zip(plan.targets, plan.counts)]
    windows = [None] * copies
    seen_targets = [None] * copies
    errors = [None] * copies
    flags = [None] * copies
    header = None
    release = None

    for line in log.splitlines():
        line = line.strip()
        if match := _BANK_LINE.match(line):
            header = (int(match[1]), int(match[2]))
        elif match := _RELEASE_LINE.match(line):
            release = float(match[1]) * 1e-9
        elif match := _TARGET_LINE.match(line):
            seen_targets[_copy(match[1], copies, line)] = int(match[2])
        elif match := _TRIAL_LINE.match(line):
            index = _copy(match[1], copies, line)
            result = results[index]
            result.trials.append((int(match[2]), int(match[3]), (float(match[5]) * 1e-9 - RELEASE_S) * 1e6))
            if windows[index] is None:
                windows[index] = (float(match[4]) * 1e-9, float(match[5]) * 1e-9)
        elif match := _END_LINE.match(line):
            index = _copy(match[1], copies, line)
            result = results[index]
            when = float(match[4]) * 1e-9
            if match[2] == "done":
                result.done = True
                result.code = int(match[3])
                result.t_done_us = (when - RELEASE_S) * 1e6
            elif match[2] == "err":
                result.err = True
                errors[index] = (when, int(match[3]))
            else:
                # The code tells which side of the band the target lies on
                result.out_of_band = True
                result.code = int(match[3])
                flags[index] = when
        elif line.startswith(("cal ", "dibtank_cal_bank", "reset released")):
            raise CosimError(f"unparsed line in the logic's log: {line!r}")

    if header is None:
        raise CosimError("the log has no dibtank_cal_bank line, so the logic never started")
    if header[0] != copies:
        raise CosimError(f"the logic ran {header[0]} copies, not {copies}")
    for result in results:
        result.guard = header[1]
    if seen_targets != plan.counts:
        raise CosimError(f"the logic's targets read {seen_targets}, not {plan.counts}")
    if release is None:
        raise CosimError("the log has no reset release line")
    if abs(release - RELEASE_S) > plan.step + 2 * BRIDGE_DELAY_S:
        raise CosimError(f"the logic saw reset released at {release * 1e9:.3f} ns, "
                         f"not at {RELEASE_S * 1e9:.3f} ns")

    for result, error, flag in zip(results, errors, flags):
        if error is not None:
            result.note = f"err rose {(error[0] - RELEASE_S) * 1e6:.3f} us after reset release on code {error[1]}"
        if flag is not None and error is not None and error[0] == flag:
            side = {0: "above code 0's reach", 15: "below code 15's reach"}.get(result.code, "on no edge of the band")
            result.note = (f"out_of_band and err rose {(flag - RELEASE_S) * 1e6:.3f} us after reset release "
                           f"on code {result.code}, so the target lies {side}")
        elif flag is not None:
            result.note = "; ".join(filter(None, [
                result.note, f"out_of_band rose {(flag - RELEASE_S) * 1e6:.3f} us after reset release on "
                             f"code {result.code} without err at the same time"]))
        if not result.done and not result.err and not result.out_of_band:
            result.note = (f"done never rose within {(plan.t_stop - RELEASE_S) * 1e6:.2f} us "
                           f"of reset release, after {len(result.trials)} trials")
    return results, windows


def _copy(text, copies, line):
    index = int(text)
    if index >= copies:
        raise CosimError(f"log names copy {index} of {copies}: {line!r}")
    return index


def read_calibration(log, path, plan):
    results, windows = read_calibration_log(log, plan)
    names = [f"v(fdiv{index})" for index in range(len(plan.targets))]
    vectors = read_waveforms(path, names, plan.t_stop)
    for result, window, name in zip(results, windows, names):
        if window is None:
            continue
        try:
            fdiv = measure.frequency(vectors["time"], vectors[name], plan.vaon / 2,
                                     t_start=window[0], t_stop=window[1])
        except measure.MeasureError as error:
            # A dead fdiv is an outcome of the run (err), so it is noted, not raised
            result.note = "; ".join(filter(None, [result.note, f"no model frequency in the first window: {error}"]))
            continue
        result.first_window_hz = float(model.DIVIDE * fdiv)
    return results


def calibrate(params, targets, folder, vaon=1.8):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    plan = plan_calibration(params, targets, vaon)
    build_model(folder)
    build_logic(folder, plan.counts)
    (folder / "calibration.raw").unlink(missing_ok=True)
    (folder / "calibration.spice").write_text(calibration_deck(params, plan))
    log = run_ngspice(folder, "calibration.spice")
    return read_calibration(log, folder / "calibration.raw", plan)


# COMMAND LINE

def _load_params(path):
    try:
        values = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CosimError(f"{path}: no such parameters file") from None
    except json.JSONDecodeError as error:
        raise CosimError(f"{path}: not JSON ({error})") from None
    if not isinstance(values, dict):
        raise CosimError(f"{path}: the parameters must be a JSON object")
    # make model-fit writes the parameters under a note that says where they came from
    if "params" in values:
        values = values["params"]
    try:
        return model.Params.from_dict(values)
    except (model.ModelError, TypeError) as error:
        raise CosimError(f"{path}: {error}") from None


def _target(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(value) or not 3.0e9 <= value <= 5.0e9:
        raise argparse.ArgumentTypeError(f"{text} Hz is outside 3.0 to 5.0 GHz")
    return value


def _report(params, result):
    lines = [f"target {result.target_hz / 1e9:.4f} GHz, {result.target_count} counts a window"]
    lines.append(f"guard {result.guard} counts, so a bit is kept at {result.target_count + result.guard} counts or more")
    for number, (code, count, closed) in enumerate(result.trials, 1):
        lines.append(f"trial {number}: code {code:2d} count {count}, window closed {closed:.3f} us after reset release")
    if result.first_window_count is not None:
        lines.append(f"first window: model at {result.first_window_hz / 1e9:.4f} GHz, "
                     f"f T/16 = {result.first_window_count:.2f} counts")
    lines.append("done {}, err {}, out_of_band {}".format(
        *("high" if pin else "low" for pin in (result.done, result.err, result.out_of_band))))
    if not result.done:
        lines.append(f"no code chosen: {result.note}")
        return lines, 1

    lines.append(f"chosen code {result.code}, done {result.t_done_us:.3f} us after reset release")
    vtune = model.tuning_voltage(params, result.code, result.target_hz)
    if vtune is None:
        low = model.frequency(params, result.code, model.VTUNE_HIGH)
        high = model.frequency(params, result.code, model.VTUNE_LOW)
        lines.append(f"code {result.code} can't hold the target, it spans {low / 1e9:.4f} to "
                     f"{high / 1e9:.4f} GHz from 1.3 to 0.5 V")
        return lines, 1
    lines.append(f"vtune {vtune:.3f} V holds the target on code {result.code}")
    return lines, 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dibtank.cosim")
    commands = parser.add_subparsers(dest="command", required=True)
    cal = commands.add_parser("cal", help="calibrate the model for one target with the logic")
    cal.add_argument("--params", required=True, help="JSON file of the model parameters")
    cal.add_argument("--target", required=True, type=_target, help="tank frequency in Hz, 3.0e9 to 5.0e9")
    cal.add_argument("--folder", default="build/cal", help="work folder for the decks and results")
    arguments = parser.parse_args(argv)

    try:
        params = _load_params(arguments.params)
        result = calibrate(params, [arguments.target], arguments.folder)[0]
    except (CosimError, model.ModelError) as error:
        print(f"cosim: {error}", file=sys.stderr)
        return 1
    lines, status = _report(params, result)
    print("\n".join(lines))
    return status


if __name__ == "__main__":
    sys.exit(main())
