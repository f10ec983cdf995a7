import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/dibtank_cal.sv"]

# top module, its own sources and the figure that its last line gives
BENCHES = [
    ("cal_tb", ["tb/osc_model.sv", "tb/cal_tb.sv"], "failures"),
    ("reset_tb", ["tb/reset_tb.sv"], "unknown_outputs"),
]

# The kit's models take FUNCTIONAL for cells without timing checks, and its flops need UNIT_DELAY.
DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]


class BenchError(Exception):
    pass


def check_tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH, so the logic can't be simulated")


def cell_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set, so the kit's cell models can't be found")
    folder = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise BenchError(f"cell models {model} not found")
    return models


def summary_value(name, lines, figure):
    pattern = re.compile(rf"^{figure} = (\d+)$")
    mentions = [line for line in lines if line.startswith(figure)]
    values = [int(match.group(1)) for match in map(pattern.match, mentions) if match]
    if not mentions:
        raise BenchError(f"{name} ended without its '{figure} = N' line")
    if len(mentions) != 1 or len(values) != 1:
        raise BenchError(f"{name} gave a garbled summary: {' | '.join(mentions)}")
    return values[0]


def run_bench(name, sources, figure, models, build):
    image = build / f"{name}.vvp"
    log = build / f"{name}.log"
    image.unlink(missing_ok=True)
    log.unlink(missing_ok=True)

    # COMPILE
    files = [str(model) for model in models] + [str(ROOT / source) for source in RTL + sources]
    command = ["iverilog", "-g2012", *DEFINES, "-s", name, "-o", str(image), *files]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"{name} does not compile:\n{result.stdout}{result.stderr}".rstrip())
    if result.stderr.strip():
        print(result.stderr.rstrip(), file=sys.stderr)

    # RUN
    result = subprocess.run(["vvp", "-n", str(image)], cwd=build, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    lines = result.stdout.splitlines()
    for line in lines:
        if not line.startswith(figure) and "$finish called" not in line:
            print(line)
    if result.returncode != 0:
        raise BenchError(f"{name} stopped with exit status {result.returncode}, log in {log}")

    # SUMMARY
    value = summary_value(name, lines, figure)
    if figure == "failures":
        cases = [line for line in lines if line.startswith(("PASS ", "FAIL "))]
        failed = sum(line.startswith("FAIL ") for line in cases)
        if not cases:
            raise BenchError(f"{name} reported no cases")
        if failed != value:
            raise BenchError(f"{name} printed {failed} FAIL lines but a summary of {value}")
    return value


def main():
    build = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    build.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    try:
        check_tools()
        models = cell_models()
        figures = [(figure, run_bench(name, sources, figure, models, build))
                   for name, sources, figure in BENCHES]
    except BenchError as error:
        print(f"tb/run.py: {error}", file=sys.stderr)
        print("tb/run.py: the logic benches did not complete, so they give no figures", file=sys.stderr)
        return 1

    print(f"logic benches ran in {time.monotonic() - start:.1f} s, logs in {build}")
    for figure, value in figures:
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
