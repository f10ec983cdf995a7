"""Prints frequency, swing and start-up time from the chain bench's line of `signoff sim`."""

import re
import sys

text = sys.stdin.read()
figures = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", text))
wanted = {"f_vco_ghz": "frequency, counted at fdiv (GHz)", "swing_v": "differential swing, peak (V)",
          "t_settle_ns": "start-up to 10% of final swing (ns)", "divide_ratio": "tank over fdiv frequency"}
missing = [name for name in wanted if name not in figures]
if missing:
    sys.stdout.write(text)
    sys.exit(f"make sim: the run gave no {', '.join(missing)}")
for name, label in wanted.items():
    print(f"{label:40s} {float(figures[name]):.4g}")
