import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from wilt.characterise import CharacteriseError
from wilt.ngspice import SimulationError
from wilt.ratio import measure_currents

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "wilt.limits.toml"

# INDEX GRID
# at the first corner and drive 1; slews from 20 % to 80 %
SLEWS_NS = (0.02, 0.06, 0.18, 0.54, 1.62)
LOADS_PF = (0.001, 0.004, 0.015, 0.05, 0.15)
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Grid:
    slews: tuple
    loads: tuple


def read_corners(path=LIMITS):
    """Corners of the locked limits, the first being the reference."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CharacteriseError(f"no limits file at {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path} is not TOML: {error}") from None
    corners = []
    for number, entry in enumerate(table.get("corner", []), 1):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise CharacteriseError(f"{path}: corner {number} has no {', '.join(missing)}")
        if entry["process"] not in PROCESSES:
            raise CharacteriseError(f"{path}: corner {entry['name']} has unknown process "
                                    f"{entry['process']!r}")
        try:
            vdd, temp = float(entry["vdd"]), float(entry["temp"])
        except (TypeError, ValueError):
            raise CharacteriseError(f"{path}: corner {entry['name']} has vdd {entry['vdd']!r} and "
                                    f"temp {entry['temp']!r}, expected numbers") from None
        corners.append(Corner(entry["name"], entry["process"], vdd, temp))
    if not corners:
        raise CharacteriseError(f"{path} names no corner")
    return corners


# SCALE

def stage_time(corner, workdir):
    """vdd over the summed nMOS and pMOS on-current per um, the delay of a unit gate up to a constant."""
    try:
        idn, idp = measure_currents(corner.vdd, corner.process, corner.temp, workdir)
    except SimulationError as error:
        raise CharacteriseError(f"scale of {corner.name}: {error}") from None
    return corner.vdd / (idn + idp)


def round_scale(ratio):
    # two figures, so that a last-digit change in ngspice moves no index value
    if not (math.isfinite(ratio) and ratio > 0):
        raise CharacteriseError(f"corner scale {ratio!r} is not a positive number")
    return float(f"{ratio:.2g}")


def grid(scale, drive=1.0):
    return Grid(tuple(round(s * scale, 6) for s in SLEWS_NS),
                tuple(round(c * drive, 6) for c in LOADS_PF))
