from dataclasses import dataclass

# Drive ratio of sg13_lv_nmos to sg13_lv_pmos at the sizing supply, per um at
# the unit width Wn, tt and 25 C, from `python -m wilt.ratio --width 0.74 1.2`.
RATIO_1P2V = 1.85
WN = 0.74


@dataclass(frozen=True)
class Entry:
    name: str
    expression: str
    drive: float = 1.0
    r: float = RATIO_1P2V
    taper: float | None = None


CELLS = [
    Entry("wilt_inv_1", "!A"),
    Entry("wilt_nand2_1", "!(A & B)"),
    Entry("wilt_aoi21_1", "!(A1 & A2 | B1)"),
    Entry("wilt_oaoi211_1", "!(D | A & (B | C))"),
]


def entry(name):
    for cell in CELLS:
        if cell.name == name:
            return cell
    raise KeyError(f"{name} is not in the catalogue")

