import argparse
import re
import sys
from datetime import datetime, timezone
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dibtank import record  # noqa: E402

CONFIG = "crossings/dibtank.toml"

BLOCKS = {"span_low": "core", "span_high": "core", "startup": "core", "swing": "core",
          "sleep": "headers and drivers", "buffer_loop": "buffer bias loop",
          "wake_short": "isolation", "wake": "core", "chain": "whole chain", "presc_low": "prescaler",
          "presc_high": "prescaler"}

FIGURE_LINE = re.compile(r"^(\w+) (\w+)((?: \w+=\S+)*): (.*)$")
PINNED = re.compile(r"--at (\w+)=(\S+)")
ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (.*)$")


# CONFIGURATION

def load(path):
    """Corners and rows of a configuration, with its includes."""
    data = tomllib.loads((ROOT / path).read_text())
    corners, rows = {}, {}
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        more_corners, more_rows = load(name)
        corners.update(more_corners)
        rows.update(more_rows)
    corners.update({corner["name"]: corner for corner in data.get("corner", [])})
    rows.update({row["name"]: row for row in data.get("spec", [])})
    return corners, rows


def limit_text(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "min" in row:
        return f"at least {row['min']}{unit}"
    return f"at most {row['max']}{unit}"


def number(value):
    return f"{value:.0f}" if value == round(value) and abs(value) < 1000 else f"{value:#.4g}"


def corner_text(corner):
    passives = corner.get("res", "typical")
    return (f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['params']['vaon']} "
            f"| {corner['temp']} | {passives} |")


# RUN LOGS

def read_log(path, bench, crossing):
    """Command, figures, row verdicts, other lines and exit status of one logged run."""
    run = {"command": "", "figures": {}, "rows": {}, "other": [], "exit": None}
    if not path.exists():
        run["other"].append("no log, the run never started")
        return run
    lines = path.read_text().splitlines()
    run["command"] = lines[0] if lines else ""
    # The run that the command pinned, not the other points that the rows add to the bench
    pinned = {name: float(value) for name, value in PINNED.findall(run["command"])}
    for line in lines[1:]:
        figure = FIGURE_LINE.match(line)
        row = ROW_LINE.match(line)
        point = {}
        if figure:
            point = {name: float(value) for name, _, value in
                     (item.partition("=") for item in figure[3].split())}
        if line.startswith("exit "):
            run["exit"] = int(line.split()[1])
        elif row:
            run["rows"][row[1]] = (row[2], row[3])
        elif figure and figure[1] == bench and figure[2] == crossing and point != pinned:
            continue
        elif figure and figure[1] == bench and figure[2] == crossing and "=" in figure[4]:
            for item in figure[4].split(", "):
                name, _, value = item.partition("=")
                try:
                    run["figures"][name] = float(value)
                except ValueError:
                    run["other"].append(f"unreadable figure {item}")
        elif line.strip() and not line.startswith("Not a sign-off"):
            run["other"].append(line.strip())
    if run["exit"] is None:
        run["other"].append("the log has no exit status, so the run was cut short")
    return run


def run_trouble(run):
    """Why a run as a whole can't be trusted, or None."""
    if run["exit"] is None or not run["figures"]:
        return "; ".join(run["other"]) or "no figure printed"
    explained = any(not status.startswith("met") for status, _ in run["rows"].values())
    if run["exit"] != 0 and not explained:
        return f"exit {run['exit']} with every row met: " + ("; ".join(run["other"]) or "no message")
    return None


# TABLE

def run_date(logs):
    stamps = [log.stat().st_mtime for log in logs.glob("*/*.log")]
    if not stamps:
        sys.exit(f"crossings: {logs} holds no run logs")
    return datetime.fromtimestamp(max(stamps), timezone.utc).strftime("%Y-%m-%d")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--benches", required=True)
    parser.add_argument("--crossings", required=True)
    parser.add_argument("logs", type=Path)
    parser.add_argument("out", type=Path)
    args = parser.parse_args()
    benches, crossings = args.benches.split(), args.crossings.split()
    corners, rows = load(CONFIG)
    judged = {name: row for name, row in rows.items() if "samples" not in row}

    runs = {(bench, crossing): read_log(args.logs / bench / f"{crossing}.log", bench, crossing)
            for bench in benches for crossing in crossings}
    results, misses = [], []
    for (bench, crossing), run in runs.items():
        if run_trouble(run):
            misses.append(f"{BLOCKS.get(bench, bench)}, {crossing}, {bench}: run failed, {run_trouble(run)}")

    for bench in benches:
        figures = []
        for crossing in crossings:
            figures += [name for name in runs[bench, crossing]["figures"] if name not in figures]
        figures += [row["figure"].split(".")[1] for row in judged.values()
                    if row["figure"].startswith(bench + ".") and row["figure"].split(".")[1] not in figures]
        if not figures:
            cells = ["failed"] * len(crossings)
            results.append(f"| {BLOCKS.get(bench, bench)} | {bench} |  | " + " | ".join(cells) + " |")

        for figure in figures:
            own_rows = [name for name, row in judged.items() if row["figure"] == f"{bench}.{figure}"]
            limit = ", ".join(limit_text(judged[name]) for name in own_rows)
            cells = []
            for crossing in crossings:
                run = runs[bench, crossing]
                value = run["figures"].get(figure)
                verdicts = [run["rows"].get(name, ("not judged", "")) for name in own_rows]
                where = f"{BLOCKS.get(bench, bench)}, {crossing}, {bench}.{figure}"
                if run_trouble(run):
                    cells.append("failed")
                elif value is None:
                    cells.append("none, miss")
                    misses.append(f"{where}: no figure printed")
                elif all(status.startswith("met") for status, _ in verdicts):
                    cells.append(f"{number(value)}" + (" pass" if own_rows else ""))
                else:
                    cells.append(f"{number(value)} miss")
                    for name, (status, _) in zip(own_rows, verdicts):
                        if not status.startswith("met"):
                            set_at = ""
                            if "corners" in judged[name]:
                                set_at = (f" The row itself is set at {', '.join(judged[name]['corners'])} "
                                          f"alone ({judged[name].get('reason', 'no reason given')}).")
                            misses.append(f"{where} = {number(value)} against {limit_text(judged[name])} "
                                          f"(row {name}, {status}).{set_at}")
            results.append(f"| {BLOCKS.get(bench, bench)} | {bench}.{figure} | {limit} | " + " | ".join(cells) + " |")

    failed_runs = sum(run_trouble(run) is not None for run in runs.values())
    text = [
        "# Corner crossings",
        "",
        "This file is generated by crossings/table.py from the runs of `make crossings` made on "
        f"{run_date(args.logs)} at commit {record.commit()}.",
        "",
        "dibtank is signed off at a typical corner and two extremes, slow (ss, 1.71 V, -40 C, high R and C) "
        "and fast (ff, 1.89 V, 85 C, low R and C), which move process, supply, temperature and the passives "
        "together. A block can still fail where these part. Before the corners count as closed, we run the "
        "shortest testbench of each block once at every crossing that the ranges of 1.71 to 1.89 V and "
        "-40 to 85 C allow:",
        "",
        "- slow process at 1.71 V, cold (the signoff slow corner itself) and hot",
        "- fast process at 1.71 V, cold and hot",
        "- the passives against the transistors, slow process with low R and C and fast process with high R and C",
        "- vdd and vaon at opposite ends of the supply range, both ways round, at the typical process and 27 C",
        "",
        "The crossings are corners of crossings/dibtank.toml. It includes signoff/dibtank.toml, so the "
        "testbenches, cells and rows are those of CI, while `make test` leaves the crossings out. The "
        "core is simulated from its resistive extraction, lumped on the tank's nets as in CI, and the other "
        "blocks from their schematics with estimated wire loads.",
        "",
        "| Crossing | Process | vdd (V) | vaon (V) | Temperature (C) | R and C |",
        "|---|---|---|---|---|---|",
        *[corner_text(corners[crossing]) for crossing in crossings],
        "",
        "## Results",
        "",
        "Each figure is held to every row that names it, also where the row itself is "
        "set at fewer corners, since `--corner` puts the crossing in place of each row's corners. The verdict "
        "is that of `signoff sim`. Rows under mismatch are left out with `--samples 0`. The swing, startup "
        "and wake testbenches run at the crossing's own temperature, in place of their rows' own points "
        "(the swing's sweep of both ends, the slow process at 85 C), and the wake with the coil's own "
        "resistance, not the margin rows' quarter more. A run that crashes "
        "or prints no figure reads failed. Every testbench is meaningful at every crossing. Note that "
        "buffer_loop feeds the buffer from vdd alone, so at the two supply crossings it differs only in vdd.",
        "",
        "| Block | Figure | Limit | " + " | ".join(crossings) + " |",
        "|---|---|---|" + "---|" * len(crossings),
        *results,
        "",
        "## Misses",
        "",
        f"Of {len(runs)} runs, {failed_runs} failed. Every miss and failure is listed below, "
        f"{len(misses)} in all.",
        "",
        *[f"- {miss}" for miss in misses],
        "",
        "## Commands",
        "",
        "Each run is one `signoff sim` of one testbench at one crossing, and `make crossings` runs three at a "
        "time. Its log is build/crossings/BENCH/CROSSING.log, and the exit status below is that of the command.",
        "",
        "| Bench | Crossing | Exit | Command |",
        "|---|---|---|---|",
        *[f"| {bench} | {crossing} | {run['exit'] if run['exit'] is not None else 'none'} | `{run['command']}` |"
          for (bench, crossing), run in runs.items()],
        "",
    ]
    args.out.write_text("\n".join(text))
    print(f"crossings: {len(misses)} misses or failures in {args.out}")
    sys.exit(1 if misses else 0)


if __name__ == "__main__":
    try:
        main()
    except record.RecordError as error:
        sys.exit(f"crossings: {error}")
