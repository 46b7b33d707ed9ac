import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from wilt import catalogue

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
TREES = ["wilt", "tests", "cells", "signoff", "benches", "scripts", "pyproject.toml", "Makefile"]
NAMES = [entry.name for entry in catalogue.CELLS]


def copy_repository(target):
    # Tracked files and new ones not yet added, as the working tree holds them
    listed = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
                            cwd=ROOT, capture_output=True, text=True)
    files = [name for name in listed.stdout.split("\0") if name] if listed.returncode == 0 else []
    if any(name.startswith("wilt/") for name in files):
        for name in files:
            if (ROOT / name).is_file():
                (target / name).parent.mkdir(parents=True, exist_ok=True)
                shutil.copy2(ROOT / name, target / name)
        return
    # Not a git checkout, so copy the folders a build and its tests read
    for name in TREES:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, target / name,
                            ignore=shutil.ignore_patterns("__pycache__", ".pytest_cache"))
        elif source.is_file():
            shutil.copy2(source, target / name)


def run(command, copy):
    environment = dict(os.environ, PYTHONPATH=str(copy))
    return subprocess.run(command, cwd=copy, env=environment, capture_output=True, text=True)


# Each fault is caught by the switch-level check with the text given here
@pytest.mark.parametrize("patch, cell, says, sizing", [
    ("pull_up_copies_pull_down.patch", "wilt_nand2_1",
     "wilt_nand2_1  '!(A & B)' at A=0 B=1: neither conducts", None),
    ("a_and_d_swapped.patch", "wilt_oaoi211_1",
     "wilt_oaoi211_1  '!(D | A & (B | C))' at D=0 A=1 B=0 C=0: PDN conducts where the function is 1",
     "FAILED tests/test_sizing.py::test_sizing_case[wilt_oaoi211_1]"),
], ids=["pull_up_copies_pull_down", "a_and_d_swapped"])
def test_fault(tmp_path, patch, cell, says, sizing):
    assert cell in NAMES, f"{cell} is not in the catalogue, so {patch} cannot be caught"
    path = FAULTS / patch
    first = path.read_text().splitlines()[0]
    assert "deliberate test bug" in first, f"{patch} does not open with 'deliberate test bug'"

    copy = tmp_path / "copy"
    copy.mkdir()
    copy_repository(copy)
    for flags in (["--dry-run"], []):
        applied = run(["patch", "-p1", *flags, "-i", str(path)], copy)
        assert applied.returncode == 0, f"{patch} does not apply\n{applied.stdout}{applied.stderr}"

    # The copy's package, not the one installed from the repository
    found = run([sys.executable, "-c", "import wilt.logic; print(wilt.logic.__file__)"], copy)
    assert Path(found.stdout.strip()).is_relative_to(copy), found.stdout + found.stderr

    # Schematic, GDS, LEF and Verilog only, never characterisation
    build = tmp_path / "build"
    built = run([sys.executable, "-m", "wilt.build", "--out", str(build)], copy)
    assert built.returncode == 0, built.stdout + built.stderr
    for name in NAMES:
        for view in (f"gds/{name}.gds", f"views/lef/{name}.lef",
                     f"views/spice/{name}.spice", f"views/verilog/{name}.v"):
            assert (build / view).is_file(), f"{view} missing from the fault build"

    checked = run([sys.executable, "-m", "wilt.logic.switch"], copy)
    assert checked.returncode != 0, f"{patch} passes the switch-level check\n{checked.stdout}"
    assert says in checked.stderr.splitlines(), checked.stderr

    if sizing:
        sized = run([sys.executable, "-m", "pytest", "-q", "-rf", "-p", "no:cacheprovider",
                     "tests/test_sizing.py"], copy)
        assert sized.returncode != 0 and sizing in sized.stdout, sized.stdout
