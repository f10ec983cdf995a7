"""Core swing at codes 0 and 15 on the full resistive extraction and on the macro's own lumped one."""

import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dibtank import measure, netlist, raw  # noqa: E402
from dibtank.bench import BenchError, emit, environment, run_deck, write_deck  # noqa: E402

CODES = (0, 15)


def lumped_netlist(folder):
    """The signoff netlist with vco_core replaced by the lumped extraction that signoff/dibtank.toml
    gives the macro's testbenches, so that the rows compare the very file that they simulate."""
    config = tomllib.loads((ROOT / "signoff/dibtank.toml").read_text())
    cells = [cell for cell in config.get("cell", []) if cell.get("name") == "vco_core" and cell.get("extracted")]
    if len(cells) != 1:
        raise BenchError("signoff/dibtank.toml gives vco_core no single extracted netlist")
    route = ROOT / cells[0]["extracted"]
    if not route.exists():
        raise BenchError(f"{route} is missing; make extract writes it")
    emit("route_resistors", len(netlist.read(route, "vco_core").resistors))
    source = Path(environment("SIGNOFF_NETLIST"))
    text = source.read_text()
    core = netlist.subcircuit(text, "vco_core", source)
    whole = folder / "netlist_tank.spice"
    whole.write_text(text.replace(core.rstrip("\n"), route.read_text().rstrip("\n")))
    return whole


def run_swing(folder, cell_netlist, code):
    write_deck(folder, f"dibtank core swing, code {code} at 0.9 V tuning", cell_netlist,
               {"code": code, "vtune_v": 0.9}, "benches/core_swing.spice")
    run_deck(folder)
    wave = raw.read(folder / "swing.raw")
    t, v = wave["time"], wave["v(tp)"] - wave["v(tn)"]
    return measure.peak_swing(t, v, 20e-9, 30e-9)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        route = lumped_netlist(folder)
        runs = [(extraction, code, path) for code in CODES
                for extraction, path in (("full", environment("SIGNOFF_NETLIST")), ("route", route))]
        with ThreadPoolExecutor(len(runs)) as pool:
            swings = list(pool.map(lambda run: run_swing(folder / f"{run[0]}_code{run[1]}", run[2], run[1]), runs))
    except (BenchError, netlist.NetlistError, measure.MeasureError, raw.RawFileError) as error:
        print(f"core_swing: {error}", file=sys.stderr)
        sys.exit(1)

    result = {(extraction, code): swing for (extraction, code, _), swing in zip(runs, swings)}
    for code in CODES:
        full, route_swing = result["full", code], result["route", code]
        emit(f"swing{code}_v", full)
        emit(f"route_swing{code}_v", route_swing)
        emit(f"route_error{code}_pct", (route_swing / full - 1) * 100)


if __name__ == "__main__":
    main()
