"""The process corners of the library, as signoff/sfg.limits.toml states them."""

import dataclasses

from .errors import CharError


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    library: str
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


CORNERS = {corner.name: corner for corner in (
    Corner("tt", "tt", 1.20, 25.0, "sfg_typ_1p20V_25C"),
    Corner("ss", "ss", 1.08, 125.0, "sfg_slow_1p08V_125C", res="wcs", cap="wcs"),
)}


def corner(name):
    if name not in CORNERS:
        raise CharError(f"corner {name!r} is not one of {', '.join(CORNERS)}")
    return CORNERS[name]
