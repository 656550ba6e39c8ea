from studies.report import rst_table


def test_columns_take_their_widest_cell():
    assert rst_table(["a", "bb"], [["ccc", "d"], ["e", "ffff"]], "  ") == [
        "  ===  ====",
        "  a    bb",
        "  ===  ====",
        "  ccc  d",
        "  e    ffff",
        "  ===  ====",
    ]
