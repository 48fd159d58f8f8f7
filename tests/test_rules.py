import klayout.db as db
import pytest

from layout import rules


def write(path, shapes):
    """A GDS with one top cell holding (layer, x0, y0, x1, y1) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for name, x0, y0, x1, y1 in shapes:
        top.shapes(layout.layer(*rules.LAYERS[name])).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return str(path)


def tie(x, y):
    return [("Activ", x, y, x + 1, y + 1), ("pSD", x - 0.1, y - 0.1, x + 1.1, y + 1.1),
            ("Cont", x + 0.4, y + 0.4, x + 0.56, y + 0.56)]


def pair(layer, width, space, run, narrow=0.16):
    """A line of the given width beside a narrow line, facing it over the given run."""
    return [(layer, 0, 0, run, width), (layer, 0, width + space, run, width + space + narrow)]


# LU.b
@pytest.mark.parametrize("gap, violations", [(20.0, 0), (20.01, 1)])
def test_n_plus_area_at_the_tie_reach(tmp_path, gap, violations):
    gds = write(tmp_path / "lu.gds", tie(0, 0) + [("Activ", gap - 1, 0, gap + 1, 1)])
    assert len(rules.check(gds)) == violations


def test_far_corner_of_a_long_area_counts(tmp_path):
    gds = write(tmp_path / "lu.gds", tie(0, 0) + [("Activ", 2, 0, 25, 1)])
    assert [line for line in rules.check(gds) if line.startswith("LU.b")]


def test_tap_in_a_well_and_tap_without_contact_are_no_ties(tmp_path):
    well = [("Activ", 0, 0, 1, 1), ("pSD", -0.1, -0.1, 1.1, 1.1), ("NWell", -1, -1, 2, 2),
            ("Cont", 0.4, 0.4, 0.56, 0.56)]
    bare = [("Activ", 0, 5, 1, 6), ("pSD", -0.1, 4.9, 1.1, 6.1)]
    gds = write(tmp_path / "lu.gds", well + bare + [("Activ", 3, 0, 4, 1)])
    assert len(rules.check(gds)) == 1


def test_p_plus_and_well_areas_need_no_tie(tmp_path):
    gds = write(tmp_path / "lu.gds", [("Activ", 0, 0, 1, 1), ("pSD", -0.1, -0.1, 1.1, 1.1),
                                      ("Activ", 5, 0, 6, 1), ("NWell", 4, -1, 7, 2)])
    assert rules.check(gds) == []


# wide-metal spacing
LIMITS = [
    # layer, width, space, run, violations
    ("Metal1", 0.31, 0.22, 2.0, 0), ("Metal1", 0.31, 0.219, 2.0, 1),
    ("Metal1", 0.30, 0.19, 2.0, 0), ("Metal1", 0.301, 0.19, 2.0, 1),
    ("Metal1", 0.5, 0.19, 1.0, 0), ("Metal1", 0.5, 0.19, 1.001, 1),
    ("Metal1", 10.01, 0.6, 10.01, 0), ("Metal1", 10.01, 0.599, 10.01, 1),
    ("Metal1", 10.0, 0.3, 10.01, 0), ("Metal1", 10.01, 0.3, 10.0, 0),
    ("Metal2", 0.40, 0.24, 2.0, 0), ("Metal2", 0.40, 0.239, 2.0, 1),
    ("Metal3", 0.39, 0.22, 2.0, 0), ("Metal3", 0.391, 0.22, 2.0, 1),
    ("Metal4", 0.5, 0.22, 1.0, 0), ("Metal4", 0.5, 0.22, 1.001, 1),
    ("Metal5", 10.01, 0.6, 10.01, 0), ("Metal5", 10.01, 0.599, 10.01, 1),
    ("TopMetal2", 5.01, 5.0, 50.01, 0), ("TopMetal2", 5.01, 4.99, 50.01, 1),
    ("TopMetal2", 5.0, 4.0, 50.01, 0), ("TopMetal2", 5.01, 4.0, 50.0, 0),
]


@pytest.mark.parametrize("layer, width, space, run, violations", LIMITS)
def test_wide_metal_spacing_at_each_limit(tmp_path, layer, width, space, run, violations):
    narrow = 2.0 if layer == "TopMetal2" else 0.16
    gds = write(tmp_path / "metal.gds", pair(layer, width, space, run, narrow) + tie(-30, -30))
    found = rules.check(gds)
    assert len(found) == violations, found
    if violations:
        assert found[0].startswith(f"{layer} wide spacing")


def test_narrow_lines_at_the_plain_spacing_pass(tmp_path):
    gds = write(tmp_path / "metal.gds", pair("Metal2", 0.2, 0.21, 20.0, 0.2))
    assert rules.check(gds) == []


# unreadable layouts
def test_missing_layout_fails(tmp_path):
    assert rules.main([str(tmp_path / "none.gds")]) == 2


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x03 not a stream")
    assert rules.main([str(path)]) == 2


def test_layout_without_a_top_cell_fails(tmp_path):
    db.Layout().write(str(tmp_path / "empty.gds"))
    assert rules.main([str(tmp_path / "empty.gds")]) == 2


def test_violation_gives_a_failing_exit(tmp_path):
    gds = write(tmp_path / "metal.gds", pair("Metal1", 0.5, 0.2, 2.0))
    assert rules.main([gds]) == 1
    assert rules.main([write(tmp_path / "clean.gds", pair("Metal1", 0.5, 0.25, 2.0))]) == 0
