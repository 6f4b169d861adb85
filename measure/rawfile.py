"""ngspice raw files."""

import re
from pathlib import Path

import numpy as np
from spicelib import RawRead

from measure import MeasureError

ASCII_NUMBER = rb"[-+]?\d+\.\d+e[-+]\d{2,}"
ASCII_VALUE = re.compile(rb"(?:\s*\d+)?\t(" + ASCII_NUMBER + rb")(," + ASCII_NUMBER + rb")?")


class RawFile:
    """The vectors of one plot, looked up by name without case or a v() or i() wrapper."""

    def __init__(self, path, plotname, vectors):
        self.path = Path(path)
        self.plotname = plotname
        self.vectors = vectors

    @property
    def names(self):
        return list(self.vectors)

    def vector(self, name):
        key = normal_name(name)
        if key not in self.vectors:
            raise MeasureError(f"{self.path} has no vector {name} (it holds {', '.join(self.vectors)})")
        return self.vectors[key]


def normal_name(name):
    name = name.strip().lower()
    wrapped = re.fullmatch(r"[vi]\((.+)\)", name)
    return wrapped[1] if wrapped else name


def read_raw(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    data = path.read_bytes()
    header = check_layout(path, data)

    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
        names = raw.get_trace_names()
        waves = {name: np.asarray(raw.get_trace(name).get_wave(0)) for name in names}
    except Exception as error:
        raise MeasureError(f"{path}: spicelib cannot read it ({type(error).__name__}: {error})") from None

    # Check what spicelib decoded against the header
    vectors = {}
    for name, wave in waves.items():
        key = normal_name(name)
        if key in vectors:
            raise MeasureError(f"{path}: two vectors are both named {key}")
        if len(wave) != header["points"]:
            raise MeasureError(f"{path}: vector {name} has {len(wave)} points, the header says {header['points']}")
        if not np.all(np.isfinite(wave)):
            raise MeasureError(f"{path}: vector {name} holds values that are not finite")
        vectors[key] = wave
    if len(vectors) != header["variables"]:
        raise MeasureError(f"{path}: {len(vectors)} vectors decoded, the header says {header['variables']}")
    return RawFile(path, header["plotname"], vectors)


def check_layout(path, data):
    """Parse the header and check that the data section holds exactly one plot, complete.

    spicelib raises on a short binary section but not on trailing bytes, a second plot or an
    ASCII file cut inside its last number, so the data is counted here first.
    """
    found = re.search(rb"^(Binary|Values):\n", data, re.M)
    if not found:
        raise MeasureError(f"{path}: no Binary: or Values: line, so the header is cut or this is no raw file")
    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):[ \t]*(.*)$", data[:found.start()].decode("latin-1")))
    try:
        header = {"variables": int(fields["No. Variables"]), "points": int(fields["No. Points"]),
                  "complex": "complex" in fields["Flags"].lower(), "plotname": fields.get("Plotname", "").strip()}
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: the header lacks a readable {error}") from None
    if header["variables"] < 1 or header["points"] < 1:
        raise MeasureError(f"{path}: the header announces {header['variables']} vectors of {header['points']} points")
    body = data[found.end():]
    expected = header["variables"] * header["points"]

    # Count the doubles of binary data, two per complex value
    if found[1] == b"Binary":
        size = expected * (16 if header["complex"] else 8)
        if len(body) < size:
            raise MeasureError(f"{path}: truncated, {len(body)} of {size} data bytes")
        if len(body) > size:
            raise MeasureError(f"{path}: {len(body) - size} bytes follow the data, a second plot or garbage")
        return header

    # Require one complete number (or pair) per ASCII line and a final line end
    lines = [line for line in body.split(b"\n") if line.strip()]
    if not body.endswith(b"\n"):
        raise MeasureError(f"{path}: truncated, the last value has no line end")
    if len(lines) != expected:
        raise MeasureError(f"{path}: {len(lines)} value lines, the header announces {expected}")
    for number, line in enumerate(lines):
        value = ASCII_VALUE.fullmatch(line)
        if not value or bool(value[2]) != header["complex"]:
            raise MeasureError(f"{path}: value line {number + 1} is garbled: {line[:60]!r}")
    return header
