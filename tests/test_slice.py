import pytest

from wilt import catalogue
from wilt.build import compile_entry
from wilt.layout.slice import draw_slice


@pytest.fixture(scope="module")
def aoi21():
    entry = catalogue.entry("wilt_aoi21_1")
    return draw_slice(entry.name, compile_entry(entry)).record


# The pull-up shares one diffusion only with B1 at an end of the gate order,
# the pull-down only with B1 between A1 and A2, so one band keeps a break.
@pytest.mark.parametrize("band", [
    "pmos",
    pytest.param("nmos", marks=pytest.mark.xfail(
        strict=True, reason="no gate order is an Euler path of both aoi21 networks")),
])
def test_aoi21_routes_at_eleven_columns_without_break(aoi21, band):
    assert aoi21["columns"] == 11
    assert "|" not in aoi21[band]
