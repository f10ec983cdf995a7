import numpy as np


class RawFileError(Exception):
    pass


_KNOWN_FLAGS = {"real", "complex", "forward", "log", "double"}


def read(path):
    return read_all(path)[0]


def read_all(path):
    try:
        with open(path, "rb") as stream:
            data = stream.read()
    except FileNotFoundError:
        raise RawFileError(f"{path}: no such raw file") from None
    except OSError as error:
        raise RawFileError(f"{path}: cannot read raw file ({error.strerror})") from None

    if not data:
        raise RawFileError(f"{path}: raw file is empty")
    if not data.startswith(b"Title:"):
        raise RawFileError(f"{path}: unknown format, an ngspice raw file starts with a Title: line")

    plots = []
    position = 0
    while data[position:].strip():
        if not data.startswith(b"Title:", position):
            raise RawFileError(f"{path}: unexpected bytes after plot {len(plots)}, at offset {position}")
        where = f"{path}: plot {len(plots) + 1}"
        header, position = _read_header(data, position, where)
        if header["format"] == "binary":
            vectors, position = _read_binary(data, position, header, where)
        else:
            vectors, position = _read_ascii(data, position, header, where)
        plots.append(vectors)
    return plots


# HEADER

def _next_line(data, position, where):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{where}: header is truncated before its Binary: or Values: line")
    line = data[position:end].decode("latin-1").rstrip("\r")
    return line, end + 1


def _read_header(data, position, where):
    fields = {}
    names = None
    while True:
        line, position = _next_line(data, position, where)
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawFileError(f"{where}: garbled header line {line!r}")
        if key in ("binary", "values"):
            break
        if key == "variables":
            if names is not None:
                raise RawFileError(f"{where}: header has two Variables: sections")
            count = _header_int(fields, "no. variables", "No. Variables", where)
            names, position = _read_variables(data, position, value, count, where)
            continue
        fields[key] = value.strip()

    if names is None:
        raise RawFileError(f"{where}: header has no Variables: section")
    points = _header_int(fields, "no. points", "No. Points", where)
    if points == 0:
        raise RawFileError(f"{where}: plot holds no points")

    flags = fields.get("flags", "").lower().split()
    unknown = [flag for flag in flags if flag not in _KNOWN_FLAGS]
    if unknown:
        raise RawFileError(f"{where}: unsupported flags {' '.join(unknown)!r}")
    if "complex" in flags:
        kind = "complex"
    elif "real" in flags:
        kind = "real"
    else:
        raise RawFileError(f"{where}: Flags: names neither real nor complex")

    return {
        "names": names,
        "points": points,
        "kind": kind,
        "format": key,
    }, position


def _header_int(fields, key, label, where):
    if key not in fields:
        raise RawFileError(f"{where}: header has no {label}: line ahead of Variables:")
    try:
        number = int(fields[key])
    except ValueError:
        raise RawFileError(f"{where}: {label}: is not an integer ({fields[key]!r})") from None
    if number < 0 or (number == 0 and key == "no. variables"):
        raise RawFileError(f"{where}: {label}: cannot be {number}")
    return number


def _read_variables(data, position, first, count, where):
    lines = []
    if first.strip():
        lines.append(first)
    while len(lines) < count:
        line, position = _next_line(data, position, where)
        if line.strip():
            lines.append(line)

    names = []
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 3 or words[0] != str(index):
            raise RawFileError(f"{where}: variable {index} is garbled ({line.strip()!r})")
        name = words[1].lower()
        if name in names:
            raise RawFileError(f"{where}: vector {name!r} is listed twice")
        names.append(name)
    return names, position


# DATA

def _vectors(table, header):
    vectors = {name: table[:, column].copy() for column, name in enumerate(header["names"])}

    # ngspice writes the scale of a complex plot (frequency) as complex, so hand it back real
    if header["kind"] == "complex":
        scale = header["names"][0]
        if not np.any(vectors[scale].imag):
            vectors[scale] = vectors[scale].real.copy()
    return vectors


def _read_binary(data, position, header, where):
    points = header["points"]
    variables = len(header["names"])
    width = 2 if header["kind"] == "complex" else 1
    needed = points * variables * width * 8
    available = len(data) - position
    if available < needed:
        raise RawFileError(
            f"{where}: binary data is truncated, {available} of {needed} bytes "
            f"({points} points x {variables} variables)"
        )

    values = np.frombuffer(data, dtype="<f8", count=points * variables * width, offset=position)
    if width == 2:
        table = (values[0::2] + 1j * values[1::2]).reshape(points, variables)
    else:
        table = values.reshape(points, variables).astype(np.float64)
    return _vectors(table, header), position + needed


def _read_ascii(data, position, header, where):
    points = header["points"]
    variables = len(header["names"])
    end = data.find(b"\nTitle:", position)
    end = len(data) if end < 0 else end + 1
    chunk = data[position:end]

    tokens = chunk.split()
    needed = points * (variables + 1)
    if len(tokens) < needed:
        found = len(tokens) - (len(tokens) + variables) // (variables + 1)
        raise RawFileError(
            f"{where}: ASCII data is truncated, {max(found, 0)} of {points * variables} values "
            f"({points} points x {variables} variables)"
        )
    if len(tokens) > needed:
        raise RawFileError(f"{where}: ASCII data holds more values than {points} points x {variables} variables")

    # A cut inside the last number still parses, so the data must end on its newline
    if not chunk.rstrip(b" \t").endswith(b"\n"):
        raise RawFileError(f"{where}: ASCII data is truncated in its last value")

    rows = [tokens[start:start + variables + 1] for start in range(0, needed, variables + 1)]
    for index, row in enumerate(rows):
        if row[0] != str(index).encode():
            raise RawFileError(f"{where}: ASCII point {index} is garbled (index {row[0].decode('latin-1')!r})")

    try:
        if header["kind"] == "complex":
            table = np.array(
                [[_complex(value) for value in row[1:]] for row in rows],
                dtype=np.complex128,
            )
        else:
            table = np.array([[float(value) for value in row[1:]] for row in rows], dtype=np.float64)
    except ValueError as error:
        raise RawFileError(f"{where}: ASCII data holds a value that is not a number ({error})") from None
    return _vectors(table.reshape(points, variables), header), end


def _complex(token):
    real, comma, imaginary = token.partition(b",")
    if not comma:
        raise ValueError(f"{token.decode('latin-1')!r} has no imaginary part")
    return complex(float(real), float(imaginary))
