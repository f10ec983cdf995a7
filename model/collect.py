"""Copies the fits of make model-fit into model/fit and prints them as a table."""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dibtank import model  # noqa: E402

CORNERS = ["typical", "slow", "fast"]
COLUMNS = [("c_fixed", "c_fixed"), ("c_bit0", "bit 0"), ("c_bit1", "bit 1"), ("c_bit2", "bit 2"), ("c_bit3", "bit 3"),
           ("var_low0", "0.9 to 0.5 V, code 0"), ("var_low15", "0.9 to 0.5 V, code 15"),
           ("var_high0", "0.9 to 1.3 V, code 0"), ("var_high15", "0.9 to 1.3 V, code 15")]


def load_fit(path):
    if not path.is_file():
        sys.exit(f"make model-fit: no fit at {path}; its run failed (see the log beside it)")
    try:
        return model.Params.from_dict(json.loads(path.read_text()))
    except (json.JSONDecodeError, TypeError, model.ModelError) as error:
        sys.exit(f"make model-fit: {path} is not a fit: {error}")


def flat(params):
    values = params.as_dict()
    for bit, value in enumerate(values.pop("c_bit")):
        values[f"c_bit{bit}"] = value
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path, help="folder of the runs, one subfolder a corner")
    parser.add_argument("output", type=Path, help="folder of the committed fits")
    arguments = parser.parse_args()

    arguments.output.mkdir(parents=True, exist_ok=True)
    rows = []
    for corner in CORNERS:
        params = load_fit(arguments.runs / corner / "spec" / "model_fit" / corner / "fit.json")
        record = {"generated": "by make model-fit from the model_fit testbench of signoff/dibtank.toml "
                               "(whole macro, extracted core); do not edit",
                  "corner": corner, "params": params.as_dict()}
        (arguments.output / f"{corner}.json").write_text(json.dumps(record, indent=2) + "\n")
        rows.append((corner, flat(params)))

    print("Fitted tank of the model, per side, fF (L = 1 nH)\n")
    print(f"| {'quantity':24s} | " + " | ".join(f"{corner:>8s}" for corner, _ in rows) + " |")
    print(f"|{'-' * 26}|" + "|".join("-" * 10 for _ in rows) + "|")
    for key, label in COLUMNS:
        print(f"| {label:24s} | " + " | ".join(f"{values[key] * 1e15:8.2f}" for _, values in rows) + " |")


if __name__ == "__main__":
    main()
