# ----------------------------------------------------------------------------
# calibration.py    Codes that the calibration leaves at each corner
# ----------------------------------------------------------------------------

import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "tb" / "fit"
FIELDS = ("start", "bias", "band", "pump")
LIMITS = {"start": 7, "bias": 7, "band": 7, "pump": 15}


class CodesError(Exception):
    pass


@dataclass(frozen=True)
class Codes:
    corner: str
    start: int
    bias: int
    band: int
    pump: int


def read(path, corner):
    """Codes of one corner from a file written by make fit."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CodesError(f"cannot read codes from {path}: {error}") from None
    if data.get("corner") != corner:
        raise CodesError(f"{path} holds corner {data.get('corner')!r}, not {corner!r}")
    values = {}
    for name in FIELDS:
        value = data.get(name)
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= LIMITS[name]:
            raise CodesError(f"{path}: {name} = {value!r} is not a code from 0 to {LIMITS[name]}")
        values[name] = value
    return Codes(corner, **values)


def codes(corner):
    return read(FOLDER / f"codes_{corner}.toml", corner)


def trim_code(corner):
    return codes(corner).bias
