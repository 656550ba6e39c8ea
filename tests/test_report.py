import pytest

from studies.report import rst_table, step_label


def test_columns_take_their_widest_cell():
    assert rst_table(["a", "bb"], [["ccc", "d"], ["e", "ffff"]], "  ") == [
        "  ===  ====",
        "  a    bb",
        "  ===  ====",
        "  ccc  d",
        "  e    ffff",
        "  ===  ====",
    ]


@pytest.mark.parametrize("seconds, label", [(999e-12, "999 ps"), (1e-9, "1 ns"), (50e-12, "50 ps"), (2e-9, "2 ns")])
def test_step_label_turns_to_ns_at_1_ns(seconds, label):
    assert step_label(seconds) == label
