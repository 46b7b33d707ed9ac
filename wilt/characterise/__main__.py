import argparse
import sys
from pathlib import Path

from wilt import catalogue, tech
from wilt.characterise import CharacteriseError, sequential
from wilt.characterise.corners import LIMITS, read_corners
from wilt.characterise.library import characterise, run_count, subjects_of
from wilt.views.liberty import write_liberty
from wilt.views.verilog import write_flipflop_verilog, write_verilog

# specify delays come from the first corner at this table point
SPECIFY_POINT = (2, 2)


def library_name(corner):
    return f"wilt_{corner.name}"


def specify_timing(corner, cell):
    if cell.get("kind") == "flipflop":
        return flipflop_timing(corner, cell)
    i, j = SPECIFY_POINT
    grid = cell["grid"]
    delays = {arc["pin"]: (arc["tables"]["cell_rise"][i][j] * 1e9, arc["tables"]["cell_fall"][i][j] * 1e9)
              for arc in cell["arcs"]}
    return dict(library=f"{library_name(corner)}.lib", slew=grid.slews[i], load=grid.loads[j],
                delays=delays)


def flipflop_timing(corner, cell):
    """Delays at SPECIFY_POINT and checks at the middle of the constraint tables, in ns."""
    i, j = SPECIFY_POINT
    grid = cell["grid"]
    middle = len(cell["constraint_slews"]) // 2
    clock = {pin: (tables["cell_rise"][i][j] * 1e9, tables["cell_fall"][i][j] * 1e9)
             for pin, tables in cell["clock_tables"].items()}
    clear = {pin: next(tables[name][i][j] for name in ("cell_rise", "cell_fall") if name in tables) * 1e9
             for pin, tables in cell["clear_tables"].items()}
    checks = {kind: table[middle][middle] * 1e9 for kind, table in cell["constraints"].items()}
    pulses = {kind: value * 1e9 for kind, value in cell["pulses"].items()}
    return dict(library=f"{library_name(corner)}.lib", slew=grid.slews[i], load=grid.loads[j],
                clock=clock, clear=clear,
                setup=(checks["setup_rise"], checks["setup_fall"]),
                hold=(checks["hold_rise"], checks["hold_fall"]),
                recovery=checks["recovery"], removal=checks["removal"],
                clock_high=pulses["pulse_clock_high"], clock_low=pulses["pulse_clock_low"],
                clear_low=pulses["pulse_clear_low"])


def write_atomic(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    partial.replace(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wilt.characterise",
                                     description="NLDM Liberty of the catalogue's cells")
    parser.add_argument("cells", nargs="*", help="catalogue names (default: all)")
    parser.add_argument("--build", default=Path("build"), type=Path)
    parser.add_argument("--limits", default=LIMITS, type=Path)
    parser.add_argument("--out", type=Path, default=None,
                        help="folder of lib/ and views/verilog/ (default: the build folder)")
    parser.add_argument("--jobs", type=int, default=None, help="workers (default: the cores given)")
    parser.add_argument("--search-step", type=float, default=None, metavar="PS",
                        help="floor of the searches' time step at the first corner "
                             f"(default {sequential.SEARCH_STEP * 1e12:g} ps)")
    args = parser.parse_args(argv)
    out = args.out or args.build
    search_step = sequential.SEARCH_STEP if args.search_step is None else args.search_step * 1e-12
    if not search_step > 0:
        print(f"error: search step {args.search_step:g} ps is not positive", file=sys.stderr)
        return 1
    names = args.cells or [entry.name for entry in catalogue.CELLS + catalogue.STAGE_CELLS]
    outputs = []
    try:
        corners = read_corners(args.limits)
        outputs = [out / "lib" / f"{library_name(corner)}.lib" for corner in corners]
        for path in outputs:
            path.unlink(missing_ok=True)
        subjects = subjects_of(names, args.build)
        print(f"{run_count(subjects, corners)} ngspice runs planned for {len(subjects)} cells "
              f"at {len(corners)} corners")
        library, scales = characterise(subjects, corners, args.build / "characterise", args.jobs,
                                       search_step=search_step)
    except (CharacteriseError, tech.KitError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for corner, path in zip(corners, outputs):
        write_atomic(path, write_liberty(library_name(corner), corner, library[corner.name]))
        print(f"{path}  slew scale {scales[corner.name]:g}")
    first = corners[0]
    staged = {entry.name: entry for entry in catalogue.STAGE_CELLS}
    for subject in subjects:
        cell = library[first.name][subject.name]
        if subject.name in staged:
            entry = staged[subject.name]
            text = write_flipflop_verilog(entry.name, *entry.inputs, entry.outputs,
                                          specify_timing(first, cell))
        else:
            text = write_verilog(subject.name, subject.expression, specify_timing(first, cell))
        write_atomic(out / "views" / "verilog" / f"{subject.name}.v", text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
