"""Series resistance of the tank's branches in the core's resistive extraction."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dibtank import netlist  # noqa: E402


def main():
    source = os.environ.get("SIGNOFF_NETLIST")
    if not source:
        sys.exit("tank_loss: SIGNOFF_NETLIST is not set; run this bench through signoff")
    try:
        figures = list(netlist.branches(netlist.read(source, "vco_core")))
    except netlist.NetlistError as error:
        sys.exit(f"tank_loss: {error}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
