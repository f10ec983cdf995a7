"""Held code across supply and temperature: calibrate at one end, check at the other, on transistors."""

import argparse
import json
import math
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dibtank import fit, model, record  # noqa: E402

CONFIG = "signoff/dibtank.toml"
BENCH = "held_point"
RTL = ROOT / "rtl" / "dibtank_cal.sv"
CORNERS = ["typical", "slow", "fast"]
ENDS = {"cold_low": (-40, 1.71), "hot_high": (85, 1.89), "cold_high": (-40, 1.89), "hot_low": (85, 1.71)}
PAIRS = [("hot_high", "cold_low"), ("cold_low", "hot_high"), ("hot_low", "cold_high"), ("cold_high", "hot_low")]
WORDS = list(range(370, 411))
COUNT_HZ = model.DIVIDE / model.WINDOW_S


class HeldCodeError(Exception):
    pass


class Missing(Exception):
    def __init__(self, code):
        super().__init__(code)
        self.code = code


def describe(end):
    temp, supply = ENDS[end]
    return f"{temp} C, {supply} V"


def guard_from_rtl():
    match = re.search(r"parameter\s+int\s+GUARD\s*=\s*(\d+)", RTL.read_text())
    if not match:
        raise HeldCodeError(f"no GUARD parameter in {RTL}")
    return int(match.group(1))


# TRANSISTOR POINTS

class Points:
    """Tank frequencies of the whole macro, kept in runs/points.json so that a run can resume."""

    def __init__(self, runs, ends=None):
        self.runs = runs
        self.ends = ENDS if ends is None else ends  # name: (temp, supply)
        self.file = runs / "points.json"
        self.values = json.loads(self.file.read_text()) if self.file.is_file() else {}
        self.lock = threading.Lock()

    @staticmethod
    def key(corner, end, code, vtune):
        return f"{corner}/{end}/{code}/{vtune:.1f}"

    def get(self, corner, end, code, vtune):
        return self.values.get(self.key(corner, end, code, vtune))

    def table(self, corner, end, vtune):
        return {code: self.get(corner, end, code, vtune) for code in range(16)
                if self.get(corner, end, code, vtune) is not None}

    def simulate(self, corner, end, code, vtune):
        temp, supply = self.ends[end]
        where = f"{temp} C, {supply} V"
        folder = self.runs / "sims" / f"{corner}_{end}_code{code}_{vtune:.1f}v"
        command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--at", f"temp={temp}",
                   "--at", f"vdd={supply}", "--at", f"vaon={supply}", "--at", f"code={code}",
                   "--at", f"vtune_v={vtune}", "--samples", "0", "-j", "1", "--out", str(folder)]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "command.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
        match = re.search(rf"^{BENCH} .*: f_ghz=([-+0-9.eE]+)\s*$", result.stdout, re.M)
        # signoff sim also judges the held rows at this point, which is not theirs, and exits 1 when
        # one misses there. The point's own run gave a figure only if signoff printed its frequency.
        if result.returncode not in (0, 1) or not match:
            raise HeldCodeError(f"no frequency at {corner}, {where}, code {code}, {vtune} V; "
                                f"see {folder / 'command.log'}")
        f_hz = float(match.group(1)) * 1e9
        with self.lock:
            self.values[self.key(corner, end, code, vtune)] = f_hz
            self.file.write_text(json.dumps(self.values, indent=1, sort_keys=True) + "\n")
        print(f"{corner:8s} {where:13s} code {code:2d} at {vtune} V: {f_hz / 1e6:.1f} MHz", flush=True)

    def fill(self, wanted, jobs):
        todo = sorted({point for point in wanted if self.get(*point) is None})
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            for future in [pool.submit(self.simulate, *point) for point in todo]:
                future.result()
        return len(todo)


# SEARCH

def counts(f_hz):
    """The two counts that a window can read near f T/16, or one when it is whole."""
    exact = f_hz / COUNT_HZ
    return sorted({math.floor(exact), math.ceil(exact)})


def search(f_mid, word, guard):
    """Every code that the logic can end on, from the frequencies at 0.9 V by code."""
    finals = set()

    def trial(bit, kept):
        if bit == 0:
            finals.add(kept)
            return
        code = kept | bit
        if code not in f_mid:
            raise Missing(code)
        for fast_enough in sorted({count >= word + guard for count in counts(f_mid[code])}):
            trial(bit >> 1, code if fast_enough else kept)

    trial(8, 0)
    return sorted(finals)


def hotter(first, second):
    return ENDS[second][0] > ENDS[first][0]


def rooms(checked, code, word):
    """Room up and room down in Hz at the checking end, from {(code, vtune): Hz}."""
    target = word * COUNT_HZ
    up = checked.get((code, model.VTUNE_LOW))
    down = checked.get((code, model.VTUNE_HIGH))
    return (None if up is None else up - target), (None if down is None else target - down)


# RUN

def needed(points, corners, words, guard):
    """Points that the run needs: the searches' first, then the checks and the model's fit points."""
    wanted = set()
    for corner in corners:
        for end in ENDS:
            f_mid = points.table(corner, end, model.VTUNE_MID)
            for word in words:
                try:
                    search(f_mid, word, guard)
                except Missing as missing:
                    wanted.add((corner, end, missing.code, model.VTUNE_MID))
    if wanted:
        return wanted

    for corner in corners:
        for end in ENDS:
            wanted.update((corner, end, code, vtune) for code, vtune in fit.FIT_POINTS)
        for first, second in PAIRS:
            f_mid = points.table(corner, first, model.VTUNE_MID)
            vtune = model.VTUNE_LOW if hotter(first, second) else model.VTUNE_HIGH
            for word in words:
                wanted.update((corner, second, code, vtune) for code in search(f_mid, word, guard))
    return wanted


def run(runs, corners, words, jobs, guard):
    points = Points(runs)
    while True:
        wanted = needed(points, corners, words, guard)
        if not points.fill(wanted, jobs):
            return


# REPORT

def measured(points, corner, end):
    return {(code, vtune): points.get(corner, end, code, vtune)
            for code in range(16) for vtune in (model.VTUNE_LOW, model.VTUNE_MID, model.VTUNE_HIGH)
            if points.get(corner, end, code, vtune) is not None}


def fitted(points, corner, end):
    return fit.fit({point: points.get(corner, end, *point) for point in fit.FIT_POINTS})


def assess(points, corner, first, second, words, guard):
    """One calibrating and checking pair: per word, the codes and the transistor and model rooms."""
    f_mid = points.table(corner, first, model.VTUNE_MID)
    checked = measured(points, corner, second)
    params = fitted(points, corner, second)
    limiting = 0 if hotter(first, second) else 1
    rows = []
    for word in words:
        for code in search(f_mid, word, guard):
            room = rooms(checked, code, word)[limiting]
            if room is None:
                raise HeldCodeError(f"no transistor point for code {code} at {corner}, {describe(second)}")
            target = word * COUNT_HZ
            model_rooms = (model.frequency(params, code, model.VTUNE_LOW) - target,
                           target - model.frequency(params, code, model.VTUNE_HIGH))
            rows.append({"word": word, "code": code, "room": room, "model_room": model_rooms[limiting],
                         "other_model_room": model_rooms[1 - limiting],
                         "count": f_mid[code] / COUNT_HZ,
                         "next_count": f_mid[code + 1] / COUNT_HZ if code < 15 else None})
    return limiting, rows


def report(runs, output, corners, words, guard):
    points = Points(runs)
    missing = [point for point in needed(points, corners, words, guard) if points.get(*point) is None]
    if missing:
        raise HeldCodeError(f"{len(missing)} transistor points are missing; run the runs step first")

    commit = record.commit()
    rtl_guard = guard_from_rtl()
    guard_text = (f"{guard} counts read from the RTL" if guard == rtl_guard
                  else f"{guard} counts (a trial value, where the RTL has {rtl_guard})")
    lines = [
        "# Held code across supply and temperature",
        "",
        "Generated by `make held-code` (model/held_code.py) from transistor runs of the whole macro with the",
        f"core's lumped resistive extraction (held_point testbench), on {date.today().isoformat()} at commit {commit}.",
        "",
        "For each process corner and each end of the supply and temperature range, the testbench gives the",
        "tank frequency of every code that a search visits at 0.9 V tuning. The logic's search is then",
        f"repeated from those frequencies for every target word from {words[0]} to {words[-1]}, with a guard of",
        f"{guard_text}, and with both counts that a window can read wherever f T/16 lies",
        "between two whole counts, so every code that the search can end on is kept. Each such code is checked",
        "at the other end on transistors. A code calibrated cold and checked hot must still reach its target",
        "toward 0.5 V (room up), and one calibrated hot and checked cold toward 1.3 V (room down). The other",
        "room of each case comes from the model only, in the last column. One count is 10 MHz.",
        "",
        "The model column is the model fitted at the checking end to the same transistor runs (the nine fit",
        "points of the model bench) and read at the same codes, as a comparison only.",
        "",
        "## Least room",
        "",
        "| Corner | Calibrated at | Checked at | Room | Held words | Least room, transistors (MHz) | Set by word, code, counts of code and code + 1 at calibration | Least room, model (MHz) | Other room, least, model (MHz) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    worst = {}
    details = {}
    for corner in corners:
        for first, second in PAIRS:
            limiting, rows = assess(points, corner, first, second, words, guard)
            details[(corner, first, second)] = rows
            least = min(rows, key=lambda row: row["room"])
            held = len({row["word"] for row in rows} - {row["word"] for row in rows if row["room"] < 0})
            next_count = "none" if least["next_count"] is None else f"{least['next_count']:.1f}"
            lines.append(
                f"| {corner} | {describe(first)} | {describe(second)} | {('down', 'up')[limiting == 0]} | "
                f"{held} of {len(words)} | {least['room'] / 1e6:.1f} | {least['word']}, code {least['code']}, "
                f"{least['count']:.1f} and {next_count} | {min(row['model_room'] for row in rows) / 1e6:.1f} | "
                f"{min(row['other_model_room'] for row in rows) / 1e6:.1f} |")
            print(lines[-1], flush=True)
            direction = "up" if limiting == 0 else "down"
            worst[(corner, direction)] = min(worst.get((corner, direction), math.inf), least["room"])

    least = {direction: min((room, corner) for (corner, way), room in worst.items() if way == direction)
             for direction in ("up", "down")}
    lines += ["", f"The logic's guard was {guard} counts. Least room on transistors over every case: "
              f"{least['up'][0] / 1e6:.1f} MHz up ({least['up'][1]} corner) and "
              f"{least['down'][0] / 1e6:.1f} MHz down ({least['down'][1]} corner)."]

    lines += ["", "## Every word", "",
              "Each cell gives the code that the search ends on and its room on transistors in MHz, with both codes",
              "where the two counts of a window lead to different ones.", ""]
    for corner in corners:
        header = " | ".join(f"{describe(first)} to {describe(second)}" for first, second in PAIRS)
        lines += [f"### {corner.capitalize()}", "", f"| Word | {header} |", "|---" * (len(PAIRS) + 1) + "|"]
        for word in words:
            cells = []
            for first, second in PAIRS:
                cases = [row for row in details[(corner, first, second)] if row["word"] == word]
                cells.append(", ".join(f"{row['code']} ({row['room'] / 1e6:+.1f})" for row in cases))
            lines.append(f"| {word} | " + " | ".join(cells) + " |")
        lines.append("")

    lines += ["## Commands", "",
              "```",
              "make held-code",
              f"{Path(sys.executable).name} model/held_code.py runs --jobs 8",
              f"{Path(sys.executable).name} model/held_code.py report",
              "```", ""]
    output.write_text("\n".join(lines))
    for (corner, direction), room in sorted(worst.items()):
        print(f"{corner}: least room {direction} {room / 1e6:.1f} MHz")
    return min(worst.values())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("step", choices=["runs", "report"])
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "held-code")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "held_code.md")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--words", default=f"{WORDS[0]}-{WORDS[-1]}")
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--guard", type=int, help="try another guard than the RTL's, while choosing it")
    arguments = parser.parse_args()

    corners = arguments.corners.split(",")
    unknown = set(corners) - set(CORNERS)
    if unknown:
        parser.error(f"unknown corners: {', '.join(sorted(unknown))}")
    first, _, last = arguments.words.partition("-")
    words = list(range(int(first), int(last or first) + 1))
    guard = guard_from_rtl() if arguments.guard is None else arguments.guard

    try:
        if arguments.step == "runs":
            arguments.runs.mkdir(parents=True, exist_ok=True)
            run(arguments.runs, corners, words, arguments.jobs, guard)
        else:
            worst = report(arguments.runs, arguments.output, corners, words, guard)
            if worst < COUNT_HZ:
                sys.exit(f"held code: the least room is {worst / 1e6:.1f} MHz, under one count")
    except (HeldCodeError, record.RecordError) as error:
        sys.exit(f"held code: {error}")


if __name__ == "__main__":
    main()
