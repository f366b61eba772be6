"""Reading of ngspice raw files, binary or ASCII."""

import logging
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead


class RawFileError(Exception):
    def __init__(self, path, cause):
        self.path = Path(path)
        self.cause = cause
        super().__init__(f"{self.path}: {cause}")


@dataclass
class Header:
    plotname: str
    complex: bool
    points: int
    names: list
    encoding: str
    data_offset: int


def _parse_header(path, data):
    for marker in (b"Binary:\n", b"Values:\n"):
        position = data.find(marker)
        if position >= 0:
            break
    else:
        raise RawFileError(path, "header ends before its 'Binary:' or 'Values:' line (truncated, or not a raw file)")

    try:
        text = data[:position].decode("ascii")
    except UnicodeDecodeError:
        raise RawFileError(path, "garbled header, not ASCII text") from None

    fields = {}
    variables = []
    in_variables = False
    for line in text.splitlines():
        if in_variables and line[:1] in ("\t", " "):
            variables.append(line.split())
            continue
        in_variables = False
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(path, f"garbled header line {line!r}")
        key = key.strip()
        if key == "Variables":
            in_variables = True
        else:
            fields[key] = value.strip()

    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in fields:
            raise RawFileError(path, f"garbled header, no '{key}' line")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except ValueError:
        raise RawFileError(path, "garbled header, 'No. Variables' or 'No. Points' is not an integer") from None
    if count < 1:
        raise RawFileError(path, "garbled header, no variables")
    if points < 1:
        raise RawFileError(path, "no data points")
    if len(variables) != count:
        raise RawFileError(path, f"garbled header, {len(variables)} variables listed but 'No. Variables' says {count}")
    for index, entry in enumerate(variables):
        if len(entry) < 3 or entry[0] != str(index):
            raise RawFileError(path, f"garbled header, bad variable entry {' '.join(entry)!r}")

    flags = fields["Flags"].lower().split()
    return Header(
        plotname=fields["Plotname"],
        complex="complex" in flags,
        points=points,
        names=[entry[1] for entry in variables],
        encoding="binary" if marker.startswith(b"Binary") else "ascii",
        data_offset=position + len(marker),
    )


def _check_length(path, data, header):
    # spicelib only asserts on a short binary section, and asserts vanish under python -O,
    # so the data section is measured here before spicelib reads it
    body = data[header.data_offset:]
    count = len(header.names)

    if header.encoding == "binary":
        size = header.points * count * (16 if header.complex else 8)
        if len(body) < size:
            raise RawFileError(path, f"truncated, {len(body)} data bytes where {header.points} points need {size}")
        rest = body[size:]
        if rest.strip(b"\n") and not rest.lstrip(b"\n").startswith(b"Title:"):
            raise RawFileError(path, f"data section is longer than the header's {header.points} points")
        return

    next_plot = body.find(b"\nTitle:")
    if next_plot >= 0:
        body = body[:next_plot]
    elif body and not body[-1:].isspace():
        # a cut inside the last number still leaves a number, so the count alone misses it
        raise RawFileError(path, "truncated, the data section stops inside a value")
    tokens = len(body.split())
    size = header.points * (count + 1)
    if tokens < size:
        raise RawFileError(path, f"truncated, {tokens} values where {header.points} points need {size}")
    if tokens > size:
        raise RawFileError(path, f"data section is longer than the header's {header.points} points")


def read(path, names, axis=None):
    """Return the axis and the named vectors of the first plot in an ngspice raw file.

    The axis is real. The vectors are complex for an AC plot and real otherwise, in the
    order of names, which are matched without regard to case. If axis is given ("time" or
    "frequency"), a plot swept over anything else is refused.
    """
    path = Path(path)
    if not path.is_file():
        raise RawFileError(path, "no such file")
    data = path.read_bytes()
    if not data.strip():
        raise RawFileError(path, "empty file")

    header = _parse_header(path, data)
    if axis is not None and header.names[0].lower() != axis.lower():
        raise RawFileError(path, f"the plot is swept over {header.names[0]} ({header.plotname}), a {axis} sweep is needed")
    _check_length(path, data, header)

    lookup = {name.lower(): name for name in header.names}
    missing = [name for name in names if name.strip().lower() not in lookup]
    if missing:
        raise RawFileError(path, f"no vector {', '.join(missing)} (the file has {', '.join(header.names)})")
    stored = [lookup[name.strip().lower()] for name in names]

    # spicelib logs its own complaints before raising
    logging.getLogger("spicelib").setLevel(logging.CRITICAL)
    try:
        raw = RawRead(path, traces_to_read=stored, dialect="ngspice", verbose=False)
        axis = np.real(np.asarray(raw.get_axis()))
        vectors = [np.asarray(raw.get_trace(name).get_wave(0)) for name in stored]
    except Exception as error:
        raise RawFileError(path, f"unreadable ({type(error).__name__}: {error})") from error

    for name, vector in zip([header.names[0]] + stored, [axis] + vectors):
        if len(vector) != header.points:
            raise RawFileError(path, f"truncated, {name} has {len(vector)} points where the header says {header.points}")
        if not np.all(np.isfinite(vector)):
            raise RawFileError(path, f"{name} holds values that are not finite")

    if not header.complex:
        vectors = [np.real(vector).astype(float) for vector in vectors]
    return axis.astype(float), vectors
