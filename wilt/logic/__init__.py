from dataclasses import dataclass

from wilt.logic.expression import ExpressionError, parse_expression, read_expression_file
from wilt.logic.network import Leaf, Parallel, Series, dual, wire
from wilt.logic.sizing import Device, fold, progressive, size
from wilt.tech import RAILS

__all__ = [
    "Cell", "Device", "ExpressionError", "Leaf", "Parallel", "Series",
    "compile_cell", "dual", "parse_expression", "read_expression_file",
]


@dataclass(frozen=True)
class Cell:
    expression: str
    inputs: list
    output: str
    pdn: object
    pun: object
    devices: list
    nets: list
    strapped: list
    r: float
    drive: float
    taper: float | None


def compile_cell(expression, r, drive=1.0, taper=None, wn=0.74,
                 band_n=0.85, band_p=1.16, pins=None):
    """Compile, size and fold one static CMOS gate.

    Widths are in um apart from Device.units, which counts Wn and includes r
    for pMOS. The bands are the template's Activ heights.
    """
    if r <= 0 or drive <= 0 or wn <= 0:
        raise ValueError(f"r, drive and wn must be positive, got {r}, {drive}, {wn}")
    if taper is not None and taper < 0:
        raise ValueError(f"taper must not be negative, got {taper}")
    inputs, pdn = parse_expression(expression, pins)
    pun = dual(pdn)

    # PDN THEN PUN
    devices, nets = [], []
    networks = (("nmos", pdn, 1.0, RAILS["nmos"], band_n), ("pmos", pun, r, RAILS["pmos"], band_p))
    for kind, tree, unit, rail, band in networks:
        units = size(tree, unit * drive)
        if taper is not None:
            units = progressive(tree, units, taper)
        internal = []
        for pin, upper, lower in wire(tree, "Y", rail, kind[0], internal):
            name = f"M{kind[0].upper()}_{pin}"
            fingers, finger_width, width = fold(name, units[pin] * wn, band)
            devices.append(Device(name, kind, pin, upper, lower, units[pin],
                                  width, fingers, finger_width))
        nets += internal

    # STRAPS
    strapped = [net for net in nets
                if any(device.fingers > 1 and net in (device.upper, device.lower)
                       for device in devices)]
    return Cell(expression, inputs, "Y", pdn, pun, devices, nets, strapped,
                r, drive, taper)
