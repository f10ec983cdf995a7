import re

import numpy as np
import pytest

from dibtank import raw

TAU = 1e-9
STEP = 1.0005e-9


def step_response(t):
    return np.where(t > STEP, 1 - np.exp(-(t - STEP) / TAU), 0.0)


def first_plot_end(data):
    header = data.index(b"Binary:\n") + len(b"Binary:\n")
    points = int(re.search(rb"No\. Points:\s*(\d+)", data).group(1))
    return header, header + points * 4 * 8


def test_binary_transient_matches_rc_step(rc_step):
    vectors = raw.read(rc_step["binary"])
    assert sorted(vectors) == ["i(vdd)", "time", "v(a)", "v(xdut.tp)"]

    time = vectors["time"]
    probes = np.array([2e-9, 5e-9, 9e-9])
    node = np.interp(probes, time, vectors["v(a)"])
    np.testing.assert_allclose(node, step_response(probes), atol=1e-4)
    np.testing.assert_allclose(vectors["v(xdut.tp)"], vectors["v(a)"] / 2, atol=1e-12)
    np.testing.assert_allclose(np.interp(probes, time, vectors["i(vdd)"]), -(1 - node) / 1e3, atol=1e-9)


def test_ascii_matches_binary(rc_step):
    binary = raw.read_all(rc_step["binary"])
    ascii = raw.read_all(rc_step["ascii"])
    assert len(ascii) == len(binary) == 2
    for ascii_plot, binary_plot in zip(ascii, binary):
        assert ascii_plot.keys() == binary_plot.keys()
        for name in binary_plot:
            np.testing.assert_allclose(ascii_plot[name], binary_plot[name], rtol=1e-13, atol=1e-300)


def test_ac_plot_is_complex_rc_pole(rc_step):
    ac = raw.read_all(rc_step["binary"])[1]
    assert ac["frequency"].dtype == np.float64
    assert ac["v(a)"].dtype == np.complex128

    expected = 1 / (1 + 2j * np.pi * ac["frequency"] * TAU)
    np.testing.assert_allclose(ac["v(a)"], expected, rtol=1e-9)
    np.testing.assert_allclose(ac["v(xdut.tp)"], expected / 2, rtol=1e-9)


def test_truncated_binary_raises(rc_step, tmp_path):
    data = rc_step["binary"].read_bytes()
    start, end = first_plot_end(data)
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: (start + end) // 2 + 3])

    with pytest.raises(raw.RawFileError, match="binary data is truncated") as error:
        raw.read(cut)
    assert str(cut) in str(error.value)


def test_truncated_ascii_raises(rc_step, tmp_path):
    data = rc_step["ascii"].read_bytes()
    cut = tmp_path / "cut_ascii.raw"
    cut.write_bytes(data[: data.index(b"Plotname: AC") // 2])

    with pytest.raises(raw.RawFileError, match="ASCII data is truncated") as error:
        raw.read(cut)
    assert str(cut) in str(error.value)


def test_cut_inside_last_ascii_value_raises(rc_step, tmp_path):
    data = rc_step["ascii"].read_bytes()
    cut = tmp_path / "cut_value.raw"
    cut.write_bytes(data.rstrip()[:-1])

    with pytest.raises(raw.RawFileError, match="truncated in its last value"):
        raw.read_all(cut)


def test_garbled_header_raises(rc_step, tmp_path):
    data = rc_step["binary"].read_bytes()
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(re.sub(rb"No\. Points: *\d+", b"No. Points: 5O17", data, count=1))

    with pytest.raises(raw.RawFileError, match="No. Points: is not an integer") as error:
        raw.read(garbled)
    assert str(garbled) in str(error.value)


def test_unknown_format_raises(tmp_path):
    table = tmp_path / "table.raw"
    table.write_text("time,v(a)\n0,0\n1e-9,0.5\n")

    with pytest.raises(raw.RawFileError, match="unknown format") as error:
        raw.read(table)
    assert str(table) in str(error.value)


def test_missing_file_raises(tmp_path):
    missing = tmp_path / "missing.raw"
    with pytest.raises(raw.RawFileError, match="no such raw file") as error:
        raw.read(missing)
    assert str(missing) in str(error.value)
