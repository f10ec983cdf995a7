"""Core swing at codes 0 and 15 on the full resistive extraction and on the macro's own lumped one."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dibtank import measure, netlist, raw  # noqa: E402
from dibtank.bench import BenchError, emit, environment, run_deck, write_deck  # noqa: E402

CODES = (0, 15)


def lumped_netlist(folder):
    """The signoff netlist with vco_core replaced by the lumped one that the macro's testbenches use."""
    source = Path(environment("SIGNOFF_NETLIST"))
    text = source.read_text()
    core = netlist.subcircuit(text, "vco_core", source)
    (folder / "vco_core_full.spice").write_text(core)
    lumped, counts = netlist.lump_tank(netlist.read(folder / "vco_core_full.spice"))
    netlist.write(lumped, folder / "vco_core_tank.spice")
    emit("route_resistors", counts["resistors_after"])
    whole = folder / "netlist_tank.spice"
    whole.write_text(text.replace(core.rstrip("\n"), (folder / "vco_core_tank.spice").read_text().rstrip("\n")))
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
