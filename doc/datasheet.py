"""Writes doc/datasheet.md and its plots from the last signoff runs and the recorded make runs."""

import csv
import json
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dibtank import model, raw, record  # noqa: E402

MACRO_RUN = ROOT / "build/signoff/dibtank"
CORE_RUN = ROOT / "build/signoff/core"
DOC = ROOT / "doc"
CORNERS = ["typical", "slow", "fast"]
CORNER_WORDS = {"typical": "tt, 1.8 V, 27 C", "slow": "ss, 1.71 V, -40 C, high R and C",
                "fast": "ff, 1.89 V, 85 C, low R and C"}
COLOURS = {"typical": "tab:blue", "slow": "tab:red", "fast": "tab:green"}


class DatasheetError(Exception):
    pass


def need(path, how):
    if not path.exists():
        raise DatasheetError(f"{path.relative_to(ROOT)} is missing; {how}")
    return path


def read_json(path, how):
    try:
        return json.loads(need(path, how).read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path.relative_to(ROOT)} is not JSON: {error}") from error


# INPUTS

SIGNOFF_HOW = "run `make test` (or `signoff run` on both configurations) first"


def macro_report():
    report = read_json(MACRO_RUN / "report.json", SIGNOFF_HOW)
    values = {}
    with need(MACRO_RUN / "spec/values.csv", SIGNOFF_HOW).open() as handle:
        for row in csv.DictReader(handle):
            values.setdefault(row["row"], []).append(row)
    return report, values


def spec_rows():
    rows = []
    for name in ("signoff/dibtank.limits.toml", "signoff/dibtank.toml"):
        rows += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return rows


def model_run(corner):
    folder = MACRO_RUN / "spec/model" / corner
    how = "the model bench of the last signoff run did not finish at this corner"
    params = model.Params.from_dict(read_json(folder / "fit.json", how))
    transistors = read_json(folder / "transistors.json", how)
    calibration = read_json(folder / "calibration.json", how)
    agreement = read_json(folder / "agreement.json", how)
    seconds = read_json(folder / "seconds.json", how)
    return params, transistors, calibration, agreement, seconds


def recorded_line(path, bench):
    text = need(path, f"run `make {path.stem}` to record it").read_text()
    for line in text.splitlines():
        if line.startswith(f"{bench} ") and ":" in line and "=" in line:
            return dict((name.strip(), float(value)) for name, value in
                        (item.split("=") for item in line.split(":", 1)[1].split(",")))
    raise DatasheetError(f"{path.relative_to(ROOT)} holds no figures of {bench}")


# PLOTS

def plot_tuning(fits, values, output):
    figure, axes = plt.subplots(1, 3, figsize=(11, 3.8), sharey=True)
    vtune = np.linspace(model.VTUNE_LOW, model.VTUNE_HIGH, 81)
    for axis, corner in zip(axes, CORNERS):
        params, transistors = fits[corner][0], fits[corner][1]
        for code in range(16):
            axis.plot(vtune, [model.frequency(params, code, v) / 1e9 for v in vtune], color="0.55", lw=0.8)
        axis.plot([p["vtune_v"] for p in transistors], [p["f_hz"] / 1e9 for p in transistors], "o",
                  color=COLOURS[corner], ms=4, label="transistors, fit and comparison runs")
        # A span run that gave no figure (its row is in signoff/pending) has no point.
        span = [(v, run_figure(values, name, corner)) for v, name in ((1.3, "coverage_low"), (0.5, "coverage_high"))
                if run_figure(values, name, corner) is not None]
        axis.plot([v for v, _ in span], [f for _, f in span], "s", mfc="none", color="k", ms=6,
                  label="transistors, span runs")
        axis.axhspan(3.7, 4.1, color="tab:orange", alpha=0.12)
        axis.set_title(f"{corner} ({CORNER_WORDS[corner].split(',')[0]})")
        axis.set_xlabel("vtune (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("tank frequency (GHz)")
    axes[0].legend(fontsize=7, loc="lower left")
    figure.suptitle("Tuning curves of codes 0 (top) to 15, model fitted to the macro with the core's lumped resistive extraction", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def plot_start(output):
    figure, axes = plt.subplots(1, 2, figsize=(11, 3.4))
    for corner in ("typical", "slow"):
        wave = raw.read(need(MACRO_RUN / f"spec/startup/{corner}/startup.raw", SIGNOFF_HOW))
        axes[0].plot(wave["time"] * 1e9, wave["v(tp)"] - wave["v(tn)"], lw=0.5, color=COLOURS[corner], label=corner)
        wave = raw.read(need(MACRO_RUN / f"spec/wake/{corner}/wake.raw", SIGNOFF_HOW))
        axes[1].plot(wave["time"] * 1e9, wave["v(tp)"] - wave["v(tn)"], lw=0.5, color=COLOURS[corner], label=corner)
        axes[1].plot(wave["time"] * 1e9, wave["v(fdiv)"] + 2.5, lw=0.8, color=COLOURS[corner])
    axes[0].set_title("first start-up, code 15 at 1.3 V (en rises at 1 ns)", fontsize=9)
    axes[1].set_title("sleep at 40 ns, wake at 100 ns, held code 15; fdiv above", fontsize=9)
    for axis in axes:
        axis.set_xlabel("time (ns)")
        axis.set_ylabel("V")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def plot_calibration(calibration, output, f_target=3.9e9):
    record = min(calibration, key=lambda item: abs(item["target_hz"] - f_target))
    threshold = record["target_count"] + record["guard"]
    figure, axis = plt.subplots(figsize=(7, 3.2))
    for code, count, closed in record["trials"]:
        kept = count >= threshold
        axis.hlines(code, closed - model.WINDOW_S * 1e6, closed, lw=5, color="tab:green" if kept else "tab:red")
        axis.annotate(f"{count}", (closed, code), textcoords="offset points", xytext=(4, -3), fontsize=8)
    axis.hlines(record["code"], record["t_done_us"], record["t_done_us"] + 0.6, lw=2, color="tab:blue", ls="--")
    axis.annotate(f"held code {record['code']}", (record["t_done_us"] + 0.6, record["code"]),
                  textcoords="offset points", xytext=(4, -3), fontsize=8)
    axis.axvline(record["t_done_us"], color="0.5", ls=":", lw=0.8)
    axis.set_xlim(0, record["t_done_us"] + 2.0)
    axis.set_ylim(-0.5, 15.5)
    axis.set_xlabel("time after reset release (us)")
    axis.set_ylabel("trial code")
    axis.set_title(f"Calibration for {record['target_hz'] / 1e9:.2f} GHz, typical corner, model with logic", fontsize=9)
    axis.text(0.1, 13.5, f"windows and their counts; a bit is kept (green) at {threshold} counts or more\n"
              f"(target {record['target_count']} plus a guard of {record['guard']})", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


# TABLES

def run_figure(values, name, corner):
    """The run's figure of a row at a corner, or None where it gave none (the row is then in signoff/pending).
    A row with its own point, such as a settled code, is read at that point of the corner."""
    for row in values.get(name, []):
        if row["where"].split()[0] == corner and row["value"]:
            return float(row["value"])
    return None


def row_value(values, name, corner):
    value = run_figure(values, name, corner)
    if value is None:
        raise DatasheetError(f"the last signoff run has no figure of {name} at {corner}")
    return value


def figure_text(values, name, corner, form):
    value = run_figure(values, name, corner)
    return "no figure" if value is None else format(value, form)


def corner_table(values, rows):
    lines = ["| Figure | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    for name, label in rows:
        lines.append(f"| {label} | " + " | ".join(figure_text(values, name, corner, ".3g") for corner in CORNERS) + " |")
    return lines


def margin(row, value):
    if "min" in row and "max" in row:
        return min(value - row["min"], row["max"] - value)
    return value - row["min"] if "min" in row else row["max"] - value


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def source(figure):
    bench = figure.split(".")[0]
    if bench == "model":
        return "model with logic, fitted to the macro with the lumped extraction"
    if bench == "logic":
        return "RTL in Icarus"
    if bench == "flow":
        return "routed logic"
    if bench in ("presc_low", "presc_high"):
        return "schematic, prescaler alone"
    if bench == "buffer_loop":
        return "schematic, buffer alone"
    return "core's lumped resistive extraction"


def rows_table(report, values):
    statuses = {item["name"]: item["status"] for item in report["checks"]["spec"]["items"]}
    lines = ["| Row | Limit | Worst | Where | Margin | Source | Status |", "|---|---|---|---|---|---|---|"]
    for row in spec_rows():
        unit = row.get("unit", "")
        measured = [(float(item["value"]), item["where"]) for item in values.get(row["name"], []) if item["value"]]
        if measured:
            worst_value, where = min(measured, key=lambda item: margin(row, item[0]))
            worst = f"{worst_value:.4g} {unit}".strip()
            room = f"{margin(row, worst_value):.3g}" + ("" if unit.startswith("of ") else f" {unit}".rstrip())
        else:
            worst, where, room = "not measured", "", ""
        status = statuses.get(row["name"], "not judged")
        kind = " (stretch)" if row.get("stretch") else ""
        lines.append(f"| {row['about']} | {limit_text(row)} {unit}{kind} | {worst} | {where} | {room} | "
                     f"{source(row['figure'])} | {status} |")
    return lines


def tuning_table(fits):
    lines = ["| Code | " + " | ".join(f"{corner} {v} V" for corner in CORNERS for v in (0.5, 0.9, 1.3)) + " |",
             "|---|" + "---|" * 9]
    for code in range(16):
        cells = [f"{model.frequency(fits[corner][0], code, v) / 1e9:.3f}" for corner in CORNERS for v in (0.5, 0.9, 1.3)]
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    return lines


def calibration_table(fits, values):
    lines = ["| Target (GHz) | " + " | ".join(f"{corner} code, vtune (V)" for corner in CORNERS) + " |",
             "|---|---|---|---|"]
    for index, record in enumerate(fits["typical"][2]):
        cells = []
        for corner in CORNERS:
            entry = fits[corner][2][index]
            vtune = "misses" if entry["vtune_v"] is None else f"{entry['vtune_v']:.3f}"
            cells.append(f"{entry['code']}, {vtune}")
        lines.append(f"| {record['target_hz'] / 1e9:.2f} | " + " | ".join(cells) + " |")
    lines += ["", "| Figure | " + " | ".join(CORNERS) + " |", "|---|---|---|---|"]
    for name, label in (("cal_targets", "targets held (of 11)"), ("cal_time", "reset release to done, worst (us)"),
                        ("model_agreement", "model against the lumped netlist's transistors, worst of codes 0, 7, 15 (%)")):
        lines.append(f"| {label} | " + " | ".join(f"{row_value(values, name, corner):.4g}" for corner in CORNERS) + " |")
    return lines


def agreement_table(fits):
    lines = ["| Corner | Code | vtune (V) | Transistors (GHz) | Model (GHz) | Error (%) |", "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for item in fits[corner][3]:
            if item["transistors_hz"] is None:
                continue
            error = (item["model_hz"] / item["transistors_hz"] - 1) * 100
            lines.append(f"| {corner} | {item['code']} | {item['vtune_v']} | {item['transistors_hz'] / 1e9:.4f} | "
                         f"{item['model_hz'] / 1e9:.4f} | {error:+.3f} |")
    return lines


def held_code_summary():
    text = need(DOC / "held_code.md", "run `make held-code` to record it").read_text()
    for line in text.splitlines():
        if line.startswith("The logic's guard was"):
            return line
    raise DatasheetError("doc/held_code.md has no summary line")


def code8_model(fits):
    for item in fits["typical"][3]:
        if item["code"] == 8 and item["vtune_v"] == model.VTUNE_MID:
            return item["model_hz"]
    raise DatasheetError("the typical model bench has no code 8 at 0.9 V")


def run_log(report, fits):
    lines = ["| Model bench corner | Transistor runs (s) | Model runs (s) | Co-simulation (s) | Whole bench (s) |",
             "|---|---|---|---|---|"]
    for corner in CORNERS:
        seconds = fits[corner][4]
        lines.append(f"| {corner} | " + " | ".join(f"{seconds[name]:.1f}" for name in
                     ("transistor_runs", "model_runs", "co_simulation", "whole_bench")) + " |")
    lines += ["", "| signoff check | Seconds |", "|---|---|"]
    lines += [f"| {name} | {check['seconds']:.0f} |" for name, check in report["checks"].items() if check["seconds"] > 0]
    return lines


def tuning_gain_table():
    record = read_json(DOC / "tuning_gain.json", "run `make tuning-gain` to record it")
    spans = ("0.5-0.9", "0.9-1.3")
    header = "| Code | " + " | ".join(f"{corner} {span.replace('-', ' to ')} V" for corner in CORNERS for span in spans) + " |"
    lines = [header, "|---|" + "---|" * (len(CORNERS) * len(spans))]
    by_code = {corner: {item["code"]: item for item in record["corners"][corner]["codes"]} for corner in CORNERS}
    for code in range(16):
        cells = [f"{by_code[corner][code]['gain_mhz_per_v'][span]:.0f}" for corner in CORNERS for span in spans]
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    return record, lines


def vtune_load_table():
    path = DOC / "runs/vtune_load.txt"
    text = need(path, "run `make vtune-load` to record it").read_text()
    figures = {}
    for line in text.splitlines():
        head, _, items = line.partition(": ")
        if head.startswith("vtune_load ") and head.split()[1] in CORNERS:
            figures[head.split()[1]] = {name.strip(): float(value) for name, value in
                                        (item.split("=") for item in items.split(","))}
    missing = [corner for corner in CORNERS if corner not in figures]
    if missing:
        raise DatasheetError(f"{path.relative_to(ROOT)} holds no figures at {', '.join(missing)}")
    lines = ["| Corner | Running, 0.5 / 0.9 / 1.3 V (pF) | Asleep, 0.5 / 0.9 / 1.3 V (pF) | Charge drawn at start-up (fC) |",
             "|---|---|---|---|"]
    for corner in CORNERS:
        figure = figures[corner]
        running = " / ".join(f"{figure[f'cin_{v}_pf']:.2f}" for v in ("0v5", "0v9", "1v3"))
        asleep = " / ".join(f"{figure[f'cin_sleep_{v}_pf']:.2f}" for v in ("0v5", "0v9", "1v3"))
        charge = " / ".join(f"{figure[f'q_start_{v}_fc']:.0f}" for v in ("0v5", "0v9", "1v3"))
        lines.append(f"| {corner} | {running} | {asleep} | {charge} |")
    return text.splitlines()[0].lstrip("# "), lines


# DOCUMENT

def main():
    report, values = macro_report()
    gain, gain_lines = tuning_gain_table()
    vtune_run, vtune_lines = vtune_load_table()
    core = read_json(CORE_RUN / "report.json", SIGNOFF_HOW)
    fits = {corner: model_run(corner) for corner in CORNERS}
    stress = recorded_line(DOC / "runs/stress.txt", "stress")
    commit = record.commit()
    when = datetime.fromtimestamp((MACRO_RUN / "report.json").stat().st_mtime, timezone.utc).strftime("%Y-%m-%d")

    plot_tuning(fits, values, DOC / "tuning_curves.png")
    plot_start(DOC / "startup_wake.png")
    plot_calibration(fits["typical"][2], DOC / "calibration.png")

    pending = (ROOT / "signoff/pending").read_text().strip().splitlines()
    figure = report["figures"]
    text = [
        "# dibtank datasheet",
        "",
        "dibtank is a self-calibrating LC VCO hard macro for 3.7 to 4.1 GHz on SKY130, with a divide-by-16 output",
        "(fdiv) and a band calibration that finds the 4-bit bank code from a 25 MHz reference. It sleeps between",
        "bursts and wakes on its held code.",
        "",
        f"Generated by `make datasheet` (doc/datasheet.py) at commit {commit} from `signoff run signoff/dibtank.toml` "
        f"(verdict SIGNOFF {report['verdict']}) and `signoff run signoff/core.toml` of {when} in build/signoff, and from",
        "the recorded runs named below. Transistor figures are from the whole macro with the core simulated from its",
        "resistive extraction, lumped on the tank's nets (the README's Drawn core section), and the tank, buffers and",
        "prescaler from their schematics with estimated wire loads. Calibration figures are from the Verilog-A model,",
        "fitted to those transistor runs at the same corner, co-simulated with the RTL of the logic. A row that the run",
        "left without a figure reads 'no figure' or 'not measured' and stands in signoff/pending (Open items).",
        "",
        "## Pins",
        "",
        "| Pin | Type | Domain | Function |",
        "|---|---|---|---|",
        "| vdd | supply | 1.71 to 1.89 V | gated supply of the core and the prescaler |",
        "| vaon | supply | 1.71 to 1.89 V | always-on supply of the bank bias, the isolation gate and the logic |",
        "| vss | ground | | common ground, inductor centre tap |",
        "| vtune | analog in | 0.5 to 1.3 V | varactor control, a higher vtune gives a lower frequency |",
        "| en | digital in | vaon | high runs, low sleeps |",
        "| code0 to code3 | digital in | vaon | band code, code 15 gives the lowest band |",
        "| fdiv | digital out | vaon | tank frequency divided by 16, held low in sleep |",
        "| tp, tn | analog | | tank nodes, to the 1 nH inductors outside the drawn core |",
        "",
        "The calibration logic (rtl/dibtank_cal.sv) runs on vaon.",
        "",
        "| Port | Direction | Function |",
        "|---|---|---|",
        "| clk_ref | in | 25 MHz reference |",
        "| rst_n | in | asynchronous reset, released synchronously; a release starts a calibration |",
        "| en | in | the macro's enable; low during a search discards it, and the search restarts when en is high |",
        "| fdiv | in | the macro's output |",
        "| target[11:0] | in | expected count of fdiv rises in one 1.6 us window, f_target x 1.6 us / 16 (390 at 3.9 GHz) |",
        "| code[3:0] | out | band code to the macro, held through sleep until rst_n (with out_of_band high, 0 for a target above the band and 15 for one below it) |",
        "| hold | out | asks the PLL to hold vtune at 0.9 V from reset until done, and stays high when the calibration fails |",
        "| done | out | the code is final |",
        "| err | out | the calibration failed and done stays low, after a window that counted under half the target (dead fdiv, out_of_band low) or with out_of_band high |",
        "| out_of_band | out | rises with err when code 0 cannot tune up to the target toward 0.5 V or code 15 cannot tune down to it toward 1.3 V |",
        "",
        "A PLL that reads only done and err treats a target out of the band's reach as a failed calibration.",
        "",
        "vtune must reach 0.9 V within 2 us of the release of rst_n, the wait before the first trial.",
        "",
        "## Operating conditions",
        "",
        "| Condition | Range |",
        "|---|---|",
        "| vdd, vaon | 1.71 to 1.89 V |",
        "| temperature | -40 to 85 C |",
        "| vtune | 0.5 to 1.3 V |",
        "| clk_ref | 25 MHz |",
        "| inductor | 1 nH a side, Q of 10, centre tap to vss |",
        "| route from tp and tn to the inductor | at most 0.1 ohm a side at 85 C, for example 50 um of 10 um wide met4 and met5 together |",
        "",
        "The corners of every figure are " + "; ".join(f"{corner} ({words})" for corner, words in CORNER_WORDS.items()) + ".",
        "",
        "## Specification rows",
        "",
        "Worst value over the corners of each row and its margin to the limit (positive is met).",
        "",
        *rows_table(report, values),
        "",
        "## Tuning",
        "",
        "![tuning curves](tuning_curves.png)",
        "",
        "Tank frequency in GHz of every code from the model of each corner (model bench of the signoff run). The",
        "transistor points of the fit runs and of the span testbenches are marked in the plot.",
        "",
        *tuning_table(fits),
        "",
        "The model against the transistors (model bench, whole macro with the core's lumped resistive extraction, 10 ns",
        "measured at the tank):",
        "",
        *agreement_table(fits),
        "",
        "The comparison is with the lumped netlist; the core's full resistive extraction runs faster than it at",
        "0.9 V, and more so toward 0.5 V.",
        "",
        f"At the typical corner the model puts code 8 at 0.9 V at {code8_model(fits) / 1e9:.4f} GHz, and the chain testbench counts",
        f"{row_value(values, 'function_typical', 'typical'):.4f} GHz at fdiv on the transistors over a longer record.",
        "",
        "## Start-up and wake",
        "",
        "![start-up and wake](startup_wake.png)",
        "",
        *corner_table(values, (("startup_time", "first start-up, code stepped in 0.9 ns before enable, to 10% of final swing (ns)"),
                              ("startup_settled", "first start-up on a code settled before enable (ns)"),
                              ("startup_small_charge", "the same with a tenth of the start-up charge (ns)"),
                              ("wake_time", "wake after 60 ns sleep to 10% of final swing (ns)"),
                              ("buffer_start", "buffers within 10% of each rail after wake (ns)"),
                              ("wake_fdiv", "first fdiv rise after wake (ns)"),
                              ("short_sleep_release", "isolation release after a 5 ns sleep (ns)"))),
        "",
        "These come from the startup, wake and wake_short testbenches of the signoff run (the core's lumped resistive",
        "extraction), all at code 15 and 1.3 V. The start-up with the code step also times the bank's settling, as a",
        "first calibration trial does; the settled code times the core alone. Each start-up has a charge of 0.85 fC a",
        "side at the enable edge (1 mV differential), or a tenth of it. Where a cell reads 'no figure', the tank did not",
        "start within the record.",
        "",
        "The isolation releases fdiv at the second fall of the prescaler's output after its RC timer trips, so the",
        "release and the first fdiv rise can come up to one fdiv period later than these figures, which are one",
        "run each.",
        "",
        "## Calibration",
        "",
        "![calibration](calibration.png)",
        "",
        "Chosen code and the tuning voltage that holds each target, by the model of each corner (model bench).",
        "",
        *calibration_table(fits, values),
        "",
        "A held code must also hold its target after the supply and temperature move to the other end of their",
        "range. `make held-code` repeats the search for every target word from 370 to 410 on transistor runs of the",
        "whole macro with the core's lumped resistive extraction at one end and checks the chosen code at the other,",
        f"both ways round, at each process corner. Its recorded result (held_code.md) reads: {held_code_summary()}",
        "",
        "## PLL integration",
        "",
        "### Tuning gain",
        "",
        "Gain in MHz/V of every code over the two halves of the tuning range at each corner, from transistor runs",
        f"of the whole macro with the core's lumped resistive extraction (`{gain['command']}`, {gain['date']}, commit",
        f"{gain['commit']}, {gain['bench']} testbench; frequencies in tuning_gain.md). The gain is negative, since a higher",
        "vtune gives a lower frequency. The table was made before the bit inverters were weighted, which moved no",
        "code's frequency at 0.9 V by more than 0.2 MHz in the bank-settling runs. The lumped netlist runs slower",
        "toward 0.5 V than the core's full resistive extraction, so the full extraction's gain is steeper than this",
        "table's, most from 0.5 to 0.9 V, at code 0 and at the slow corner. The table is not a bound for a loop",
        "design.",
        "",
        *gain_lines,
        "",
        "### Tuning input",
        "",
        "Large-signal capacitance of the vtune pin at code 8, from a 10 mV step against a run without it, each",
        "averaged over whole tank cycles from 20 to 32 ns, and the charge that the pin draws while the tank starts",
        f"(vtune_load testbench, `make vtune-load`, runs/vtune_load.txt: {vtune_run}).",
        "",
        *vtune_lines,
        "",
        "The leakage of the pin has no figure. The varactors' source, drain and well all sit on vtune, the",
        "extraction holds no n-well junction, and the kit's pfet_01v8 models no gate current, so the simulated DC",
        "current (at most 3.5 fA) is numerical residue and not a silicon figure.",
        "",
        "### Always-on supply",
        "",
        *corner_table(values, (("vaon_running", "vaon current running, code 15 at 1.3 V (uA)"),
                              ("vaon_asleep", "vaon current over the last 30 ns of a 60 ns sleep (uA)"))),
        "",
        "These come from the wake testbench of the signoff run, whose own control buffers and fdiv load run from a",
        "source of their own. The calibration logic is not in them.",
        "",
        "### Supply order",
        "",
        "- vaon must be up before en is raised, since the bank bias, the isolation gate and the logic run on it.",
        "- en must stay low until vdd and vaon are both within 1.71 to 1.89 V. vdd may be up before or after vaon",
        "  while en is low.",
        "- rst_n must be released only once clk_ref runs, vaon is up and the PLL can park vtune at 0.9 V.",
        "",
        "No testbench ramps the supplies, so this order is the design's intent and has not been simulated.",
        "",
        "### Calibration hook-up",
        "",
        "- The target word is round(f_target / 10 MHz), the expected count of fdiv rises in one 1.6 us window.",
        "  Rounding to the nearest count moves the target by at most 5 MHz. The held-code run's least room",
        "  (held_code.md) is counted from the word's own frequency, so up to 5 MHz of it is spent on rounding.",
        "- target[11:0] is read at every trial's compare without a synchroniser, so it must be stable from the",
        "  release of rst_n until done or err rises.",
        "- hold rises with reset. While it is high the PLL must hold vtune at 0.9 V, and vtune must be there within",
        "  2 us of the release of rst_n. When done rises, hold falls and the PLL closes its loop from 0.9 V. After err,",
        "  hold stays high.",
        "- A count is f x 1.6 us / 16 of a 25 MHz clk_ref, so an error of clk_ref's frequency moves the decision",
        "  point by the same fraction: 3.9 MHz at 3.9 GHz for each 0.1 %. A reference within 100 ppm costs under",
        "  0.4 MHz of the held code's room. The search's time scales with clk_ref's period (9.46 us at 25 MHz in",
        "  the model co-simulation).",
        "",
        "## Power, noise and pushing",
        "",
        "| Figure | Value | Run |",
        "|---|---|---|",
        f"| active power at 3.9 GHz, vtune trimmed, typical (mW) | {figure['spec.active_power']:.3g} | power testbench, core's lumped resistive extraction |",
        f"| sleep current from vdd, fast, 1.89 V, 85 C (uA) | {figure['spec.sleep_current']:.3g} | sleep testbench, core's lumped resistive extraction |",
        f"| phase noise at 1 MHz, typical (dBc/Hz) | {figure['spec.phase_noise']:.4g} | noise testbench: an estimate from .noise and the loaded tank Q in Leeson's formula, since ngspice has no periodic noise analysis |",
        f"| frequency pushing by vdd, code 7 at 0.9 V, vdd 1.75 to 1.85 V, typical (MHz/V) | {figure['spec.pushing']:.4g} | pushing testbench, core's lumped resistive extraction |",
        "",
        "Pushing changes with the tuning voltage, so a lock point other than the pushing testbench's reads another",
        "figure.",
        "",
        "## Device voltages",
        "",
        "Peak voltages at the fast corner over codes 0 and 15 at 0.5 and 1.3 V, and at a lock point (code 8 at 1.1 V),",
        "against the kit's 1.95 V rating of the 1.8 V devices. They come from the stress testbench with the core's",
        "lumped resistive extraction, recorded by `make stress` in runs/stress.txt. The bank switch's and the pair's",
        "peaks are above the rating, an open item.",
        "",
        "| Device | Voltage | Band corners (V) | Lock point (V) |",
        "|---|---|---|---|",
        *[f"| {device} | {what} | {stress[name]:.3g} | {stress['lock_' + name]:.3g} |"
          for device, what, name in (("bank switch, off", "gate to drain", "switch_vgd_v"),
                                     ("varactor", "gate oxide", "varactor_oxide_v"),
                                     ("pair", "source to gate", "pair_vgs_v"),
                                     ("pair", "gate to drain", "pair_vgd_v"),
                                     ("pair", "source to drain", "pair_vds_v"))],
        "",
        "## Area",
        "",
        f"The drawn core (pair, tail, header, varactors and bank) is {core['figures']['vco_core.area_um2']:.0f} um2, with "
        f"{core['figures']['vco_core.wiring_fF']:.0f} fF of extracted wiring (`signoff run signoff/core.toml`, "
        f"SIGNOFF {core['verdict']}).",
        "",
        "![layout](vco_core_layout.png)",
        "",
        "## Tank loss",
        "",
        "Resistance from each tank pin to each branch of the tank, all fingers together, read from the core's resistive",
        "extraction as a resistor network by the tank_loss testbench of `signoff run signoff/core.toml` (Magic's",
        "figures, which are the same at every corner), and the core's swing at the slow corner and 1.71 V on that",
        "extraction (core_swing testbench). The coil's own series resistance is 2.45 ohm a side, and every testbench",
        "adds the route's allowance of 0.1 ohm a side between the tank pin and the coil. The margin rows",
        "(wake_margin, wake_fdiv_margin and swing_margin) raise the coil's resistance by 25 %, since a metal",
        "coil gains about 23 % from 27 to 85 C.",
        "",
        "| Figure | Value |",
        "|---|---|",
        *[f"| {label} | {core['figures']['spec.' + name]:.3g} |"
          for name, label in (("varactor_branch", "tank pin to the varactor gates, a side (ohm)"),
                              ("pair_gate_branch", "tank pin to the pair's gates, a side (ohm)"),
                              ("bank_branch", "tank pin to the bank's MIM top plates, a side (ohm)"),
                              ("vtune_cross", "one side's varactor sources and drains to the other's, through vtune (ohm)"),
                              ("route_swing_code0", "lumped extraction's code 0 swing against the full one's, -40 C (%)"),
                              ("route_swing_code15", "lumped extraction's code 15 swing against the full one's, -40 C (%)"))],
        "",
        "## Run log",
        "",
        "Wall times of the signoff run behind this datasheet, on the machine that ran it. Every model bench runs",
        "its eleven transistor runs three at a time, and signoff runs its benches side by side.",
        "",
        *run_log(report, fits),
        "",
        "## Open items",
        "",
        "Every item of signoff/pending at generation:",
        "",
        *[f"- {line}" for line in pending if line.strip()],
        "",
    ]
    (DOC / "datasheet.md").write_text("\n".join(text))
    print(f"wrote {(DOC / 'datasheet.md').relative_to(ROOT)} and its plots from the runs of {when}")


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, model.ModelError, raw.RawFileError, record.RecordError, KeyError) as error:
        sys.exit(f"make datasheet: {error}")
