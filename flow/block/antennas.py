import argparse
import re
import sys
from pathlib import Path

ROW = "block:antenna:"


class AntennaError(ValueError):
    pass


def read_listing(path):
    """Violating nets that route.tcl listed after check_antennas."""
    path = Path(path)
    if not path.is_file():
        raise AntennaError(f"no antenna listing at {path}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    found = re.fullmatch(r"violating nets: (\d+)", lines[0]) if lines else None
    if not found:
        raise AntennaError(f"{path} does not start with 'violating nets: N'")
    nets = lines[1:]
    if len(nets) != int(found.group(1)) or len(set(nets)) != len(nets):
        raise AntennaError(f"{path} counts {found.group(1)} violating nets and lists "
                           f"{len(nets)}: {' '.join(nets)}")
    return nets


def pending_nets(path):
    path = Path(path)
    if not path.is_file():
        raise AntennaError(f"no pending list at {path}")
    nets = []
    for line in path.read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        if key.startswith(ROW):
            if len(line.split(maxsplit=1)) < 2:
                raise AntennaError(f"pending row {key} gives no reason")
            nets.append(key[len(ROW):])
    return nets


def compare(violating, listed):
    problems = [f"net {net} breaks an antenna rule and has no pending row {ROW}{net}"
                for net in violating if net not in listed]
    problems += [f"pending row {ROW}{net} names a net with no antenna violation: remove the row"
                 for net in listed if net not in violating]
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flow/block/antennas.py",
                                     description="antenna violations of the routed block against signoff/pending")
    parser.add_argument("listing", type=Path)
    parser.add_argument("pending", type=Path)
    args = parser.parse_args(argv)
    try:
        violating = read_listing(args.listing)
        problems = compare(violating, pending_nets(args.pending))
    except AntennaError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"error: {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"antennas: {len(violating)} violating nets, each with its pending row")
    return 0


if __name__ == "__main__":
    sys.exit(main())
