from dataclasses import dataclass, field

from wilt.tech import rule, snap

EPS = 1e-6


class TemplateError(ValueError):
    pass


@dataclass(frozen=True)
class Template:
    height: float = 3.78
    column: float = 0.48
    track: float = 0.42
    rail_width: float = 0.44
    well_line: float = 1.75
    nmos_band: tuple = (0.59, 1.44)
    pmos_band: tuple = (2.06, 3.22)
    psd_top: float = 3.55
    ptap: tuple = (-0.15, 0.15)
    ntap: tuple = (3.63, 3.93)
    ptap_psd_over: float = 0.03
    nwell_over: float = 0.24
    side_clearance: float = 0.09
    pin_width: float = 0.20
    pin_points: int = 2
    gate_length: float = 0.13
    site: str = "CoreSite"
    rules: dict = field(default_factory=dict, compare=False, repr=False)

    # TRACKS
    # Horizontal Metal1 tracks, from the rails inwards. Contacts sit on the
    # band tracks; rows A and B lie in the gap at the well line.
    @property
    def nmos_tracks(self):
        t0 = self.nmos_band[0] + rule("Cnt_c") + rule("Cnt_a") / 2
        t1 = t0 + rule("Cnt_a") / 2 + rule("M1_b") + rule("M1_a") / 2
        return [snap(t0), snap(t1)]

    @property
    def row_a(self):
        return snap(self.nmos_tracks[-1] + rule("M1_a") + rule("M1_b"))

    @property
    def row_b(self):
        # Via1 pads need V1_a plus V1_c on both sides
        bottom = self.row_a + rule("M1_a") / 2 + rule("M1_b")
        return snap(bottom + self.via_pad_height / 2)

    @property
    def via_pad_height(self):
        return snap(rule("V1_a") + 2 * rule("V1_c"))

    @property
    def pmos_tracks(self):
        t0 = self.pmos_band[1] - rule("Cnt_c") - rule("Cnt_a") / 2
        t1 = t0 - rule("Cnt_a") / 2 - rule("M1_b") - rule("M1_a") / 2
        t2 = t1 - rule("M1_a") - rule("M1_b")
        return [snap(t0), snap(t1), snap(t2)]

    @property
    def pin_span(self):
        """Pin bar ends: the first and last grid points it must cover, with a Via2 endcap."""
        low = round(self.row_b / self.track) * self.track
        if low > self.row_b:
            low -= self.track
        high = low + (self.pin_points - 1) * self.track
        reach = rule("Vn_a") / 2 + rule("Vn_c1")
        y0, y1 = low - reach, high + reach
        area = rule("Mn_d")
        while (y1 - y0) * self.pin_width < area + EPS:
            y0, y1 = y0 - 0.005, y1 + 0.005
        return snap(y0), snap(y1)

    def column_x(self, index):
        return snap(self.column / 2 + index * self.column)

    # SELF-CHECK
    def check(self):
        """Raise TemplateError naming the first template number that breaks a rule."""
        problems = []

        def need(ok, text):
            if not ok:
                problems.append(text)

        tracks = self.height / self.track
        need(abs(tracks - round(tracks)) < EPS,
             f"height {self.height} is not a whole number of {self.track} um tracks")
        need(self.rail_width >= rule("M1_a") - EPS, f"rail width {self.rail_width} under M1_a")
        gap = self.well_line - self.nmos_band[1]
        need(gap >= rule("NW_d") - EPS,
             f"nMOS band top {self.nmos_band[1]} is {gap:.3f} um from the well line; NW_d needs {rule('NW_d')}")
        gap = self.pmos_band[0] - self.well_line
        need(gap >= rule("NW_c") - EPS,
             f"pMOS band bottom {self.pmos_band[0]} is {gap:.3f} um above the well line; NW_c needs {rule('NW_c')}")
        gap = self.psd_top - self.pmos_band[1]
        need(gap >= rule("pSD_i") - EPS,
             f"pSD top {self.psd_top} is {gap:.3f} um past the pMOS band; pSD_i needs {rule('pSD_i')}")
        gap = self.ntap[0] - self.psd_top
        need(gap >= rule("pSD_d1") - EPS,
             f"pSD top {self.psd_top} is {gap:.3f} um from the ntap; pSD_d1 needs {rule('pSD_d1')}")
        gap = self.nmos_band[0] - (self.ptap[1] + self.ptap_psd_over)
        need(gap >= rule("pSD_d") - EPS,
             f"nMOS band bottom {self.nmos_band[0]} is {gap:.3f} um from the ptap pSD; pSD_d needs {rule('pSD_d')}")
        gap = self.pmos_band[0] - self.nmos_band[1]
        room = 2 * rule("Cnt_e") + rule("Cnt_a")
        need(gap >= room - EPS, f"gap at the well line {gap:.3f} um holds no gate contact ({room} um)")
        need(self.ptap_psd_over >= rule("pSD_c1") - EPS,
             f"ptap pSD overhang {self.ptap_psd_over} under pSD_c1")
        need(self.nwell_over >= rule("NW_e") - EPS,
             f"NWell overhang {self.nwell_over} under NW_e")
        need(self.side_clearance >= rule("M1_b") / 2 - EPS,
             f"signal Metal1 clearance {self.side_clearance} under half of M1_b")
        need(self.pin_width >= rule("Mn_a") - EPS, f"pin width {self.pin_width} under Mn_a")
        need(self.column - self.pin_width >= rule("Mn_b") - EPS,
             f"pins one column apart are {self.column - self.pin_width:.3f} um apart; Mn_b needs {rule('Mn_b')}")
        need(self.pin_points >= 2, "pins must span at least two track points")

        # tracks against the bands and each other
        n0, n1 = self.nmos_tracks
        half = rule("Cnt_a") / 2
        need(n1 + half <= self.nmos_band[1] - rule("Cnt_c") + EPS, "nMOS track 1 lies outside the nMOS band")
        p2 = self.pmos_tracks[2]
        need(p2 - half >= self.pmos_band[0] + rule("Cnt_c") - EPS, "pMOS track 2 lies outside the pMOS band")
        contact_low = self.row_b - half
        need(contact_low - self.nmos_band[1] >= rule("Cnt_e") - EPS,
             "gate contact row is too near the nMOS band (Cnt_e)")
        need(self.pmos_band[0] - (self.row_b + half) >= rule("Cnt_e") - EPS,
             "gate contact row is too near the pMOS band (Cnt_e)")
        pad = half + rule("Cnt_d")
        need(self.pmos_band[0] - (self.row_b + pad) >= rule("Gat_d") - EPS,
             "gate contact pad is too near the pMOS band (Gat_d)")
        need(p2 - rule("M1_a") / 2 - (self.row_b + self.via_pad_height / 2) >= rule("M1_b") - EPS,
             "pMOS track 2 is too near row B")
        need(self.ptap[1] + rule("Gat_d") <= self.nmos_band[0] - rule("Gat_c") + EPS,
             "nMOS gate end cap reaches the ptap (Gat_d)")
        need(self.pmos_band[1] + rule("Gat_c") + rule("Gat_d") <= self.ntap[0] + EPS,
             "pMOS gate end cap reaches the ntap (Gat_d)")
        if problems:
            raise TemplateError("; ".join(problems))
        return True

    def check_pin(self, x, y0, y1, cell_width, name="pin"):
        """A pin bar must sit on a column centre and span pin_points track points."""
        index = (x - self.column / 2) / self.column
        if abs(index - round(index)) > EPS:
            raise TemplateError(f"{name} at x = {x} is off the {self.column} um column grid")
        if x - self.pin_width / 2 < -EPS or x + self.pin_width / 2 > cell_width + EPS:
            raise TemplateError(f"{name} at x = {x} lies outside the slice")
        first = -(-round(y0 / self.track, 6) // 1)
        points = [j for j in range(int(first), int(y1 / self.track + EPS) + 1)
                  if y0 - EPS <= j * self.track <= y1 + EPS]
        if len(points) < self.pin_points:
            raise TemplateError(f"{name} from y = {y0} to {y1} covers {len(points)} of the {self.pin_points} track points it needs")
        return True


TEMPLATE = Template()
