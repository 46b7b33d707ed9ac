import re
from dataclasses import dataclass, field
from pathlib import Path

from wilt.route import RouteError

SUPPLIES = ("VDD", "VSS")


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


def _number(text, where):
    try:
        return float(text)
    except ValueError:
        raise RouteError(f"{where}: '{text}' is not a number") from None


def read_lef(path):
    """One MACRO's size, Metal2 pins and Metal2 OBS; anything else is passed over."""
    path = Path(path)
    if not path.is_file():
        raise RouteError(f"LEF {path} not found")
    name = size = None
    pins, obs, directions = {}, [], {}
    pin = layer = None
    in_obs = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        where = f"{path}:{number}"
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "MACRO":
            if name is not None:
                raise RouteError(f"{where}: a second MACRO; one cell per LEF")
            name = words[1]
        elif words[0] == "SIZE":
            if len(words) < 4 or words[2] != "BY":
                raise RouteError(f"{where}: SIZE line unread: {line.strip()}")
            size = (_number(words[1], where), _number(words[3], where))
        elif words[0] == "PIN":
            pin, layer = words[1], None
        elif words[0] == "DIRECTION" and pin:
            directions[pin] = words[1]
        elif words[0] == "OBS":
            in_obs, pin, layer = True, None, None
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT" and layer == "Metal2":
            if len(words) < 5:
                raise RouteError(f"{where}: RECT line unread: {line.strip()}")
            rect = tuple(_number(word, where) for word in words[1:5])
            if in_obs:
                obs.append(rect)
            elif pin:
                pins.setdefault(pin, []).append(rect)
        elif words[0] == "END" and len(words) > 1 and words[1] == pin:
            pin = None
    if name is None or size is None:
        raise RouteError(f"LEF {path} has no MACRO with a SIZE")
    for pin_name, rects in pins.items():
        if len(rects) != 1:
            raise RouteError(f"LEF {path}: pin {pin_name} has {len(rects)} Metal2 bars, the router takes one")
    return name, size, {p: Pin(p, directions.get(p, "INPUT"), rects[0]) for p, rects in pins.items()}, tuple(obs)


def read_ports(path, name):
    path = Path(path)
    if not path.is_file():
        raise RouteError(f"schematic {path} not found")
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", path.read_text(), flags=re.MULTILINE | re.IGNORECASE)
    if not match:
        raise RouteError(f"schematic {path} holds no subcircuit {name}")
    return tuple(match.group(1).split())


def read_cell(lef, spice):
    name, (width, height), pins, obs = read_lef(lef)
    ports = read_ports(spice, name)
    for port in ports:
        if port not in SUPPLIES and port not in pins:
            raise RouteError(f"{name}: port {port} of {spice} has no Metal2 pin in {lef}")
    return Cell(name, width, height, ports, pins, obs)


def read_library(names, lef_folder, spice_folder):
    return {name: read_cell(Path(lef_folder) / f"{name}.lef", Path(spice_folder) / f"{name}.spice")
            for name in names}
