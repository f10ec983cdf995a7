"""What the command testbenches share: signoff's environment, figure lines and one ngspice run a folder."""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# One thread a run, as every testbench of the project; the sourcepath lets a deck include benches/.
SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
             f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def write_deck(folder, title, cell_netlist, params, deck):
    """Write run.sp in its own folder: signoff's model header, the cell netlist, the parameters and the deck."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    assignments = " ".join(f"{name}={value}" for name, value in params.items())
    (folder / "run.sp").write_text(
        f"{title}\n"
        f".include {environment('SIGNOFF_HEADER')}\n"
        f".include {cell_netlist}\n"
        f".param {assignments}\n"
        f".include {deck}\n"
        ".end\n"
    )
    return folder


def run_deck(folder):
    """Run folder/run.sp in ngspice; its log goes to run.log, and a failed run raises."""
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed in {folder} (exit {result.returncode})")
