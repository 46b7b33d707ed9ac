import pytest

from liberty_tables import LibertyError, arc, table

GOOD = """cell (x) { pin (Y) { timing () { related_pin : "A";
  cell_rise (t) { index_1 ("1, 2"); index_2 ("3, 4, 5"); values ("1, 2, 3", "4, 5, 6"); }
} } }"""


def test_table_rows_follow_index_1():
    index_1, index_2, rows = table(arc(GOOD, "x", "A", "timing"), "cell_rise")
    assert (index_1, index_2, rows) == ([1, 2], [3, 4, 5], [[1, 2, 3], [4, 5, 6]])


@pytest.mark.parametrize("text, message", [
    (GOOD.replace('"4, 5, 6"', '"4, 5"'), "5 values for 2 by 3"),
    (GOOD.replace('"4, 5, 6"', '"4, 5, x"'), "garbled numbers"),
    (GOOD.replace("index_2", "index_9"), "without index_2"),
    (GOOD[:-2], "unbalanced braces"),
    (GOOD.replace('"A"', '"B"'), "0 timing groups related to A"),
])
def test_garbled_liberty_is_refused(text, message):
    with pytest.raises(LibertyError, match=message):
        table(arc(text, "x", "A", "timing"), "cell_rise")
