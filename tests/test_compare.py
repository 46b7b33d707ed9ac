import re
from pathlib import Path

import pytest

from wilt import tech
from wilt.characterise import CharacteriseError
from wilt.characterise.compare import PAIRS, kit_area, kit_subjects, main

ROOT = Path(__file__).resolve().parents[1]
KIT_NETLISTS = ("sg13g2_inv_1", "sg13g2_nand2_1")


# KIT SUBJECTS
# make kit-comparison extracts the Makefile's KIT_CELLS into build/extracted,
# and the comparison reads them from there

def test_the_makefile_extracts_every_kit_cell_of_the_comparison():
    found = re.findall(r"^KIT_CELLS = (.+)$", (ROOT / "Makefile").read_text(), flags=re.MULTILINE)
    assert len(found) == 1, "one KIT_CELLS line"
    assert found[0].split() == [kit for _, kit in PAIRS]


def test_kit_subjects_read_the_kit_netlists_of_the_build(tmp_path, monkeypatch):
    # a relative build folder, since ngspice runs in a folder of its own
    monkeypatch.chdir(tmp_path)
    subjects = kit_subjects(Path("build"))
    assert [subject.name for subject in subjects] == list(KIT_NETLISTS)
    extracted = tmp_path.resolve() / "build" / "extracted"
    assert [subject.netlist for subject in subjects] == [extracted / f"{name}.spice" for name in KIT_NETLISTS]
    assert [subject.expression for subject in subjects] == ["!A", "!(A & B)"]
    assert [subject.area for subject in subjects] == [5.4432, 7.2576]


def test_a_missing_kit_netlist_stops_the_comparison(tmp_path, capsys):
    build = tmp_path / "build"
    (build / "records").mkdir(parents=True)
    (build / "extracted").mkdir()
    for name, ports in (("wilt_inv_1", "A Y VDD VSS"), ("wilt_nand2_1", "A B Y VDD VSS")):
        (build / "records" / f"{name}.json").write_text('{"area_um2": 7.2576}\n')
        (build / "extracted" / f"{name}.spice").write_text(f".subckt {name} {ports}\n.ends\n")
    report = tmp_path / "kit_comparison.txt"
    assert main(["--build", str(build), "--report", str(report)]) == 1
    netlist = (build / "extracted" / "sg13g2_inv_1.spice").resolve()
    assert f"error: sg13g2_inv_1: no extracted netlist at {netlist}" in capsys.readouterr().err
    assert not report.exists()


# KIT AREA

LEF = """MACRO sg13g2_inv_1
  CLASS CORE ;
END sg13g2_inv_1
MACRO sg13g2_inv_16
  SIZE 5.76 BY 3.78 ;
END sg13g2_inv_16
"""


@pytest.fixture
def kit_lef(tmp_path, monkeypatch):
    root = tmp_path / "pdk"
    folder = root / tech.KIT / "libs.ref" / "sg13g2_stdcell" / "lef"
    folder.mkdir(parents=True)
    monkeypatch.setattr(tech, "PDK_ROOT", root)
    return folder / "sg13g2_stdcell.lef"


@pytest.mark.parametrize("text", [LEF, LEF.replace("END sg13g2_inv_1\n", ""), ""],
                         ids=["size in the next macro", "no end", "empty"])
def test_a_kit_cell_without_its_own_size_is_refused(kit_lef, text):
    kit_lef.write_text(text)
    with pytest.raises(CharacteriseError, match="sg13g2_inv_1 has no SIZE in"):
        kit_area("sg13g2_inv_1")


def test_a_missing_kit_lef_is_refused(kit_lef):
    with pytest.raises(CharacteriseError, match="no kit cell LEF at"):
        kit_area("sg13g2_inv_1")
