import importlib.util
import json
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT

_spec = importlib.util.spec_from_file_location("current_paths", ROOT / "layout" / "current_paths.py")
current_paths = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(current_paths)

LAYERS = {name: layer for name, (layer, _) in {**current_paths.METALS, **current_paths.CUTS}.items()}


# TEST LAYOUT
# A 0.45 um met1 wire, two overlapping met2 shapes that merge to 0.88 um, a 0.17 um li strip, and a
# 3 x 4 via1 array with one cut drawn twice, in a cell of its own placed once in the top cell.

def box(cell, layout, name, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x1, y1, x2, y2))


@pytest.fixture
def gds(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    box(top, layout, "met1", 0.0, 0.0, 10.0, 0.45)
    box(top, layout, "met2", 0.0, 2.0, 2.0, 2.5)
    box(top, layout, "met2", 1.0, 2.2, 3.0, 2.88)
    box(top, layout, "li", 0.0, -3.0, 10.0, -2.83)
    array = layout.create_cell("array")
    for i in range(3):
        for j in range(4):
            box(array, layout, "via1", i * 0.32, j * 0.32, i * 0.32 + 0.15, j * 0.32 + 0.15)
    box(array, layout, "via1", 0.0, 0.0, 0.15, 0.15)
    top.insert(db.DCellInstArray(array.cell_index(), db.DTrans(5.0, 5.0)))
    box(top, layout, "via1", 9.0, 9.0, 9.15, 9.15)
    path = tmp_path / "core.gds"
    layout.write(str(path))
    return path


def record(gds, current=1.2):
    points = current_paths.Checkpoints("core")
    points.wire("vdd", "met1 wire", "met1", current, (5.0, -1.0), (5.0, 1.0))
    points.wire("vdd", "met2 overlap, across", "met2", current, (1.5, 1.0), (1.5, 4.0))
    points.wire("vdd", "met2 overlap, along", "met2", current, (-1.0, 2.3), (4.0, 2.3))
    points.cuts("vdd", "via1 array", "via1", current, (4.9, 4.9, 6.0, 6.2))
    points.write(current_paths.sidecar_for(gds))
    return current_paths.sidecar_for(gds)


def measured(rows):
    return {row["place"]: row["amount"] for row in rows}


# MEASUREMENT

def test_widths_and_counts_come_from_the_geometry(gds):
    record(gds)
    rows = current_paths.check(gds)
    assert measured(rows) == {
        "met1 wire": 0.45,
        "met2 overlap, across": 0.88,
        "met2 overlap, along": 3.0,
        "via1 array": 12,
    }


def test_ratings_follow_the_kit(gds):
    record(gds)
    rows = {row["place"]: row for row in current_paths.check(gds)}
    assert rows["met1 wire"]["rating"] == pytest.approx(0.45 * 2.8)
    assert rows["via1 array"]["rating"] == pytest.approx(12 * 0.29)


def test_numbers_in_the_sidecar_are_not_trusted(gds):
    sidecar = record(gds)
    data = json.loads(sidecar.read_text())
    data["checkpoints"][0]["width"] = 99.0
    sidecar.write_text(json.dumps(data))
    assert measured(current_paths.check(gds))["met1 wire"] == 0.45


# VERDICTS

def test_within_rating_passes_and_writes_markdown(gds, tmp_path, capsys):
    record(gds, current=1.2)
    markdown = tmp_path / "paths.md"
    assert current_paths.main([str(gds), "--markdown", str(markdown)]) == 0
    assert "OVER" not in capsys.readouterr().out
    lines = markdown.read_text().splitlines()
    assert lines[0].startswith("| Path | Place | Layer")
    assert "| vdd | met1 wire | met1 | 0.450 | 1.26 | 1.20 | +5 | ok |" in lines


def test_over_rating_fails(gds, capsys):
    record(gds, current=1.3)
    rows = {row["place"]: row["status"] for row in current_paths.check(gds)}
    assert rows["met1 wire"] == "OVER"
    assert rows["via1 array"] == "ok"
    assert current_paths.main([str(gds)]) == 1
    assert "OVER" in capsys.readouterr().out


def test_empty_section_and_empty_box_fail(gds):
    points = current_paths.Checkpoints("core")
    points.wire("vdd", "beside the wire", "met1", 1.0, (5.0, 1.0), (5.0, 2.0))
    points.wire("vdd", "layer not drawn", "met3", 1.0, (5.0, -1.0), (5.0, 1.0))
    points.cuts("vdd", "no cuts", "via2", 1.0, (4.9, 4.9, 6.0, 6.2))
    points.write(current_paths.sidecar_for(gds))
    assert [row["status"] for row in current_paths.check(gds)] == ["EMPTY"] * 3
    assert current_paths.main([str(gds)]) == 1


def test_li_has_no_rating_and_fails(gds):
    points = current_paths.Checkpoints("core")
    points.wire("vdd", "li strip", "li", 1.0, (5.0, -4.0), (5.0, -2.0))
    points.write(current_paths.sidecar_for(gds))
    [row] = current_paths.check(gds)
    assert (row["amount"], row["status"]) == (0.17, "NO RATING")
    assert current_paths.main([str(gds)]) == 1


# CHECKS THAT CANNOT RUN

def test_missing_sidecar_fails(gds):
    assert current_paths.main([str(gds)]) == 2


def test_missing_gds_fails(gds, tmp_path):
    sidecar = record(gds)
    assert current_paths.main([str(tmp_path / "other.gds"), "--sidecar", str(sidecar)]) == 2


def test_unknown_layer_or_cell_fails(gds):
    sidecar = record(gds)
    data = json.loads(sidecar.read_text())
    data["checkpoints"][0]["layer"] = "metal1"
    sidecar.write_text(json.dumps(data))
    assert current_paths.main([str(gds)]) == 2

    record(gds)
    data = json.loads(sidecar.read_text())
    data["cell"] = "vco_core"
    sidecar.write_text(json.dumps(data))
    assert current_paths.main([str(gds)]) == 2


def test_malformed_sidecar_fails(gds):
    sidecar = record(gds)
    data = json.loads(sidecar.read_text())
    data["checkpoints"][0]["section"] = [[5.0, "low"], [5.0, 1.0]]
    sidecar.write_text(json.dumps(data))
    assert current_paths.main([str(gds)]) == 2
    sidecar.write_text("{}")
    assert current_paths.main([str(gds)]) == 2


def test_recording_refuses_a_wrong_layer_kind():
    points = current_paths.Checkpoints("core")
    with pytest.raises(ValueError):
        points.wire("vdd", "cut as wire", "via1", 1.0, (0, 0), (1, 0))
    with pytest.raises(ValueError):
        points.cuts("vdd", "wire as cut", "met1", 1.0, (0, 0, 1, 1))
    with pytest.raises(ValueError):
        points.cuts("vdd", "no current", "via1", 0.0, (0, 0, 1, 1))


def test_command_line_exit_status(gds):
    record(gds, current=1.3)
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "current_paths.py"), str(gds)],
                         capture_output=True, text=True)
    assert run.returncode == 1, run.stdout + run.stderr
    assert "OVER" in run.stdout

