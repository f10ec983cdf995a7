#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

# LAYERS AND RATINGS
# Average current at Tj = 90 C (DCCURRENTDENSITY AVERAGE) from
# $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef, the same in its min
# and max files. li1 has no rating there, so a checkpoint on li cannot pass.
METALS = {  # mA/um
    "li": ((67, 20), None),
    "met1": ((68, 20), 2.8),
    "met2": ((69, 20), 2.8),
    "met3": ((70, 20), 6.8),
    "met4": ((71, 20), 6.8),
    "met5": ((72, 20), 10.17),
}
CUTS = {  # mA a cut
    "mcon": ((67, 44), 0.36),
    "via1": ((68, 44), 0.29),
    "via2": ((69, 44), 0.48),
    "via3": ((70, 44), 0.48),
    "via4": ((71, 44), 2.49),
}


class CheckError(Exception):
    pass


def sidecar_for(gds):
    gds = Path(gds)
    return gds.with_name(gds.stem + ".paths.json")


# RECORDING

class Checkpoints:
    """Places on the supply paths, in um in the top cell, written beside the GDS for the checker."""

    def __init__(self, cell):
        self.cell = cell
        self.entries = []

    def wire(self, path, place, layer, current_ma, start, end):
        """A section across the wire, from start to end, that must cross no other wire of that layer."""
        if layer not in METALS:
            raise ValueError(f"{place}: {layer} is not a metal layer")
        section = [[round(start[0], 3), round(start[1], 3)], [round(end[0], 3), round(end[1], 3)]]
        self._add(path, place, layer, current_ma, section=section)

    def cuts(self, path, place, layer, current_ma, box):
        """Every cut whose centre lies in box (x1, y1, x2, y2) counts."""
        if layer not in CUTS:
            raise ValueError(f"{place}: {layer} is not a cut layer")
        x1, y1, x2, y2 = (round(value, 3) for value in box)
        self._add(path, place, layer, current_ma, box=[min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)])

    def _add(self, path, place, layer, current_ma, **shape):
        if not current_ma > 0:
            raise ValueError(f"{place}: current must be positive, not {current_ma}")
        self.entries.append({"path": path, "place": place, "layer": layer, "current_ma": float(current_ma), **shape})

    def write(self, sidecar):
        lines = ",\n".join("  " + json.dumps(entry) for entry in self.entries)
        Path(sidecar).write_text(f'{{"cell": {json.dumps(self.cell)}, "checkpoints": [\n{lines}\n]}}\n')


# READING

def numbers(values, count):
    return isinstance(values, list) and len(values) == count and all(
        isinstance(value, (int, float)) and not isinstance(value, bool) for value in values)


def read_sidecar(sidecar):
    sidecar = Path(sidecar)
    if not sidecar.exists():
        raise CheckError(f"{sidecar} is missing, so the layout script has recorded no checkpoints")
    try:
        record = json.loads(sidecar.read_text())
        cell, checkpoints = record["cell"], record["checkpoints"]
    except (ValueError, KeyError, TypeError) as error:
        raise CheckError(f"{sidecar} is not a checkpoint record ({error})")
    if not isinstance(checkpoints, list) or not checkpoints:
        raise CheckError(f"{sidecar} holds no checkpoints")
    for number, point in enumerate(checkpoints, 1):
        if not isinstance(point, dict):
            raise CheckError(f"checkpoint {number} is not a record")
        name = point.get("place", f"checkpoint {number}")
        layer = point.get("layer")
        if layer in METALS:
            shape = point.get("section")
            wanted = "a section of two points"
            good = isinstance(shape, list) and len(shape) == 2 and all(numbers(end, 2) for end in shape)
        elif layer in CUTS:
            shape = point.get("box")
            wanted = "a box of four numbers"
            good = numbers(shape, 4)
        else:
            raise CheckError(f"{name}: unknown layer {layer!r}")
        if not good:
            raise CheckError(f"{name}: a {layer} checkpoint needs {wanted}")
        if not numbers([point.get("current_ma")], 1) or point["current_ma"] <= 0:
            raise CheckError(f"{name}: current_ma must be a positive number")
        if "path" not in point or "place" not in point:
            raise CheckError(f"checkpoint {number} needs a path and a place")
    return cell, checkpoints


def read_gds(gds, cell_name):
    gds = Path(gds)
    if not gds.exists():
        raise CheckError(f"{gds} is missing")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CheckError(f"{gds} cannot be read ({error})")
    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError(f"{gds} has no cell {cell_name}")
    return layout, cell


class Geometry:
    """Merged shapes of one layer, flattened through every instance below the top cell."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.regions = {}

    def region(self, layer):
        if layer not in self.regions:
            number, datatype = (METALS.get(layer) or CUTS[layer])[0]
            index = self.layout.find_layer(number, datatype)
            region = db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index))
            self.regions[layer] = region.merged()
        return self.regions[layer]

    def width(self, layer, section):
        (x1, y1), (x2, y2) = section
        edge = db.DEdge(x1, y1, x2, y2).to_itype(self.layout.dbu)
        inside = db.Edges([edge]) & self.region(layer)
        return inside.length() * self.layout.dbu

    def count(self, layer, box):
        # Cuts are counted after merging, so that a cut drawn twice counts once.
        frame = db.DBox(*box).to_itype(self.layout.dbu)
        return sum(1 for polygon in self.region(layer).each() if frame.contains(polygon.bbox().center()))


def check(gds, sidecar=None):
    cell_name, checkpoints = read_sidecar(sidecar or sidecar_for(gds))
    geometry = Geometry(*read_gds(gds, cell_name))
    rows = []
    for point in checkpoints:
        layer = point["layer"]
        if layer in METALS:
            amount = round(geometry.width(layer, point["section"]), 3)
            unit = METALS[layer][1]
        else:
            amount = geometry.count(layer, point["box"])
            unit = CUTS[layer][1]
        current = point["current_ma"]
        rating = None if unit is None else amount * unit
        if amount == 0:
            status = "EMPTY"
        elif rating is None:
            status = "NO RATING"
        else:
            status = "ok" if current <= rating else "OVER"
        rows.append({"path": point["path"], "place": point["place"], "layer": layer, "amount": amount,
                     "rating": rating, "current": current, "status": status})
    return rows


# REPORT

HEADINGS = ["Path", "Place", "Layer", "Width (um) or cuts", "Rating (mA)", "Current (mA)", "Margin (%)", "Status"]


def cells(row):
    amount = f"{row['amount']:.3f}" if row["layer"] in METALS else str(row["amount"])
    if row["rating"] is None:
        rating = margin = "-"
    else:
        rating = f"{row['rating']:.2f}"
        margin = f"{100 * (row['rating'] - row['current']) / row['current']:+.0f}"
    return [row["path"], row["place"], row["layer"], amount, rating, f"{row['current']:.2f}", margin, row["status"]]


def text_table(rows):
    lines = [HEADINGS] + [cells(row) for row in rows]
    widths = [max(len(line[k]) for line in lines) for k in range(len(HEADINGS))]
    return "\n".join("  ".join(value.ljust(width) for value, width in zip(line, widths)).rstrip() for line in lines)


def markdown_table(rows):
    lines = ["| " + " | ".join(HEADINGS) + " |", "|" + "---|" * len(HEADINGS)]
    lines += ["| " + " | ".join(cells(row)) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the supply-current checkpoints of a GDS against the kit's average-current ratings.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--sidecar", type=Path, help="checkpoint record, by default NAME.paths.json beside the GDS")
    parser.add_argument("--markdown", type=Path, help="also write the table to this file as Markdown")
    args = parser.parse_args(argv)

    try:
        rows = check(args.gds, args.sidecar)
    except CheckError as error:
        print(f"current_paths: {error}", file=sys.stderr)
        return 2

    print(text_table(rows))
    if args.markdown:
        args.markdown.write_text(markdown_table(rows))
    failed = [row for row in rows if row["status"] != "ok"]
    print(f"{len(rows) - len(failed)} of {len(rows)} places within their rating")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
