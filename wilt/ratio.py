import argparse
import math
import re
import sys
from pathlib import Path

from wilt import tech
from wilt.ngspice import SimulationError, parse_values, run_deck

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "drive_ratio.sp"
WORKDIR = ROOT / "build" / "ratio"

CORNERS = ("tt", "ss", "ff", "sf", "fs")


class RatioError(SimulationError):
    pass


# DECK

def _replace_line(deck, pattern, line, what):
    deck, count = re.subn(pattern, line, deck, flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise RatioError(f"bench has {count} {what} lines, expected one")
    return deck


def bench_deck(vdd, corner="tt", temp=25, width=None):
    vdd = float(vdd)
    temp = float(temp)
    if not math.isfinite(vdd) or vdd <= 0:
        raise RatioError(f"supply must be a positive voltage, got {vdd}")
    if not math.isfinite(temp):
        raise RatioError(f"temperature must be finite, got {temp}")
    if corner not in CORNERS:
        raise RatioError(f"unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")
    deck = BENCH.read_text()
    deck = _replace_line(deck, r"^\.param\s+vdd\s*=.*$", f".param vdd={vdd!r}", ".param vdd")
    deck = _replace_line(deck, r"^\.temp\s.*$", f".temp {temp!r}", ".temp")
    if width is not None:
        if not width > 0:
            raise RatioError(f"width must be positive, got {width}")
        deck = _replace_line(deck, r"^\.param\s+w\s*=.*$", f".param w={float(width)!r}u", ".param w")
    deck = _replace_line(deck, r"^\.lib\s+cornerMOSlv\.lib\s+\S+\s*$",
                         f".lib cornerMOSlv.lib mos_{corner}", "cornerMOSlv.lib")
    return deck


# MEASUREMENT

def measure_currents(vdd, corner="tt", temp=25, workdir=WORKDIR, width=None):
    deck = bench_deck(vdd, corner, temp, width)
    size = "" if width is None else f"_{float(width):g}um"
    folder = Path(workdir) / f"{corner}_{float(temp):g}C_{float(vdd):g}V{size}"
    output = run_deck(deck, folder, BENCH.name)
    values = parse_values(output, ("idn_per_um", "idp_per_um"))
    for name, value in values.items():
        if value <= 0:
            raise RatioError(f"{name} = {value:g} at {vdd} V, expected a positive current")
    return values["idn_per_um"], values["idp_per_um"]


def measure_ratio(vdd, corner="tt", temp=25, workdir=WORKDIR, width=None):
    idn, idp = measure_currents(vdd, corner, temp, workdir, width)
    return idn / idp


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wilt.ratio",
                                     description="nMOS to pMOS on-current ratio per um")
    parser.add_argument("vdd", type=float, nargs="+", help="supplies in V")
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--temp", type=float, default=25.0, help="temperature in C")
    parser.add_argument("--workdir", type=Path, default=WORKDIR)
    parser.add_argument("--width", type=float, default=None, help="device width in um (default: the bench's)")
    args = parser.parse_args(argv)

    try:
        rows = [(vdd, *measure_currents(vdd, args.corner, args.temp, args.workdir, args.width))
                for vdd in args.vdd]
    except (SimulationError, tech.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{'vdd (V)':>8}  {'idn (A/um)':>11}  {'idp (A/um)':>11}  {'r':>6}")
    for vdd, idn, idp in rows:
        print(f"{vdd:8.3g}  {idn:11.4e}  {idp:11.4e}  {idn / idp:6.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
