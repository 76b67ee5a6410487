from flux_octet import rst


def test_columns_take_the_widest_entry():
    lines = rst.table(("a", "bb"), [(1, "x"), ("long", 2)])
    assert lines == ["====  ==", "a     bb", "====  ==", "1     x", "long  2", "====  =="]


def test_title_underline_matches():
    assert rst.title("Write trip", "-") == ["Write trip", "----------", ""]
