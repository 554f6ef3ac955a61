# ----------------------------------------------------------------------------
# spectra.py    Phase-noise spectra table of the noise bench
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

NAME = "spectra.txt"
OFFSET = "offset_hz"


class SpectraError(Exception):
    pass


def write(path, offsets, columns, notes=()):
    """Offsets (Hz) and named spectra in dBc/Hz as a whitespace table.

    notes are (key, value) pairs written as comment lines above the header.
    """
    offsets = np.asarray(offsets, dtype=float)
    names = list(columns)
    if not names or OFFSET in names or any(not name or name.split()[0] != name for name in names):
        raise SpectraError(f"spectra need names without spaces, not {names}")
    data = [offsets] + [np.asarray(columns[name], dtype=float) for name in names]
    if any(column.shape != offsets.shape for column in data):
        raise SpectraError("every spectrum must match the offsets")

    width = max(14, *(len(name) + 2 for name in names))
    lines = [f"# {key} = {value}" for key, value in notes]
    lines.append(f"{OFFSET:<12}" + "".join(f"{name:>{width}}" for name in names))
    for k in range(offsets.size):
        lines.append(f"{offsets[k]:<12.4e}" + "".join(f"{column[k]:>{width}.2f}" for column in data[1:]))
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """Offsets, spectra by name and notes of a table that write() made."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SpectraError(f"cannot read the spectra {path}: {error}") from None

    notes, header, rows = {}, None, []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        if line.startswith("#"):
            key, equals, value = line[1:].partition("=")
            if not equals:
                raise SpectraError(f"{path}:{number} is a comment without a key: {line!r}")
            notes[key.strip()] = value.strip()
            continue
        fields = line.split()
        if header is None:
            header = fields
            if header[0] != OFFSET or len(header) < 2 or len(set(header)) != len(header):
                raise SpectraError(f"{path}:{number} is not a header of {OFFSET} and spectra")
            continue
        if len(fields) != len(header):
            raise SpectraError(f"{path}:{number} has {len(fields)} columns, {len(header)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SpectraError(f"{path}:{number} is not numeric: {line.strip()!r}") from None
        if not all(map(math.isfinite, values)):
            raise SpectraError(f"{path}:{number} holds NaN or infinite values")
        rows.append(values)

    if header is None or len(rows) < 2:
        raise SpectraError(f"{path} holds {len(rows)} rows of spectra, at least 2 needed")
    data = np.array(rows)
    offsets = data[:, 0]
    if offsets[0] <= 0 or np.any(np.diff(offsets) <= 0):
        raise SpectraError(f"{path}: the offsets must be positive and rising")
    return offsets, {name: data[:, k] for k, name in enumerate(header) if k > 0}, notes
