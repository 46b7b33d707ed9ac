from dataclasses import dataclass, field
from pathlib import Path

from wilt import tech
from wilt.characterise import CharacteriseError
from wilt.characterise.bench import read_ports
from wilt.checks import CheckError, one_macro
from wilt.route import RouteError

SUPPLIES = tech.SUPPLIES


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    rect: tuple         # Metal2 bar (x0, y0, x1, y1) in the cell


@dataclass(frozen=True)
class Cell:
    name: str
    width: float
    height: float
    ports: tuple        # the subcircuit's order
    pins: dict = field(compare=False)
    metal2: tuple = ()  # Metal2 OBS rectangles


def read_cell(lef, spice):
    """A cell's size, Metal2 pins and obstructions from its LEF, its port order from its schematic."""
    try:
        macro = one_macro(lef)
    except CheckError as error:
        raise RouteError(str(error)) from None
    spice = Path(spice)
    if not spice.is_file():
        raise RouteError(f"{macro.name}: no schematic at {spice}")
    try:
        ports = read_ports(spice, macro.name)
    except CharacteriseError as error:
        raise RouteError(str(error)) from None
    pins = {}
    for name, pin in macro.pins.items():
        bars = [rect[1:] for rect in pin.rects if rect[0] == "Metal2"]
        if name in SUPPLIES:
            continue
        if len(bars) != 1:
            raise RouteError(f"LEF {lef}: pin {name} has {len(bars)} Metal2 bars, the router takes one")
        pins[name] = Pin(name, pin.direction or "INPUT", bars[0])
    for port in ports:
        if port not in SUPPLIES and port not in pins:
            raise RouteError(f"{macro.name}: port {port} of {spice} has no Metal2 pin in {lef}")
    metal2 = tuple(rect[1:] for rect in macro.obstructions if rect[0] == "Metal2")
    width, height = macro.size
    return Cell(macro.name, width, height, ports, pins, metal2)


def read_library(names, lef_folder, spice_folder):
    return {name: read_cell(Path(lef_folder) / f"{name}.lef", Path(spice_folder) / f"{name}.spice")
            for name in names}
