"""ngspice binary raw files."""

import re
from pathlib import Path

import numpy as np

GROUND = ("0", "gnd")


class Waveforms(dict):
    """Vectors of one raw file, keyed 'time', 'v(node)' and 'i(source)' in lower case."""

    @property
    def time(self):
        return self.vector("time")

    def vector(self, name):
        try:
            return self[name.lower()]
        except KeyError:
            raise ValueError(f"the raw file has no vector {name.lower()}") from None

    def voltage(self, node):
        node = node.lower()
        if node in GROUND and f"v({node})" not in self:
            return np.zeros_like(self.time)
        return self.vector(f"v({node})")

    def current(self, source):
        return self.vector(f"i({source.lower()})")

    def voltages(self):
        return {name[2:-1]: values for name, values in self.items() if name.startswith("v(")}


def _vector_key(name, kind):
    name = name.lower()
    if kind == "time" or name == "time":
        return "time"
    if re.fullmatch(r"[vi]\(.+\)", name):
        return name
    if name.endswith("#branch"):
        return f"i({name[:-len('#branch')]})"
    if kind == "current":
        return f"i({name})"
    if kind == "voltage":
        return f"v({name})"
    return name


def read_raw(path):
    """Read the first plot of an ngspice binary raw file of real data."""
    path = Path(path)
    data = path.read_bytes()

    # split header and data
    marker = data.find(b"Binary:\n")
    if marker < 0:
        if b"\nValues:" in data:
            raise ValueError(f"{path}: ASCII raw file; write it with 'set filetype=binary'")
        raise ValueError(f"{path}: no 'Binary:' section, not an ngspice raw file or cut short")
    header = data[:marker].decode("latin-1").splitlines()
    body = data[marker + len(b"Binary:\n"):]

    # parse the header fields
    fields, variables, in_variables = {}, [], False
    for line in header:
        if in_variables and line[:1].isspace():
            words = line.split()
            if len(words) < 3:
                raise ValueError(f"{path}: unreadable variable line {line.strip()!r}")
            variables.append((int(words[0]), words[1], words[2].lower()))
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise ValueError(f"{path}: unreadable header line {line!r}")
        fields[key.strip().lower()] = value.strip()
        in_variables = key.strip().lower() == "variables"
    flags = fields.get("flags", "").lower().split()
    if "real" not in flags or "complex" in flags:
        raise ValueError(f"{path}: flags {fields.get('flags')!r}; only real data can be read")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: header lacks a valid 'No. Variables:' or 'No. Points:'") from None
    if points <= 0:
        raise ValueError(f"{path}: the plot has no points")
    if count <= 0 or [index for index, _, _ in variables] != list(range(count)):
        raise ValueError(f"{path}: {len(variables)} variables listed, header says {count}")

    # check the data size
    size = points * count * 8
    if len(body) < size:
        raise ValueError(f"{path}: truncated, {len(body)} bytes of data where {size} are needed")
    if len(body) > size and not body[size:].startswith(b"Title:"):
        raise ValueError(f"{path}: {len(body) - size} unexpected bytes after the data")
    table = np.frombuffer(body[:size], dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: the data contain nan or inf")

    # key the columns
    waveforms = Waveforms()
    for index, name, kind in variables:
        waveforms.setdefault(_vector_key(name, kind), table[:, index].copy())
    return waveforms
