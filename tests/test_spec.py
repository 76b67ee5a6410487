import pytest

from flux_octet import spec

LOCKED = spec.LIMITS.read_text()


def test_locked_limits_read():
    limits = spec.load()
    assert [c.name for c in limits.corners] == ["tt", "ss_hot", "ff_cold", "fs_cold", "sf_hot"]
    assert limits.row("write_trip").min == 300
    assert limits.row("cell_area").max == 12


def test_points_of_cell_rows():
    limits = spec.load()
    points = limits.points("write_trip")
    assert len(points) == 15
    assert {p.vdd for p in points} == {1.2}
    assert {p.process for p in points} == {"tt", "ss", "ff", "fs", "sf"}
    hold = limits.points("halfselect_hold")
    assert sorted((p.process, p.vdd, p.temp) for p in hold) == [("ff", 1.95, 125.0),
                                                               ("sf", 1.95, 125.0)]


def test_row_bounds_edges():
    row = spec.load().row("write_trip")
    assert row.holds(300.0)
    assert not row.holds(299.99)
    area = spec.load().row("cell_area")
    assert area.holds(12.0)
    assert not area.holds(12.01)


def test_unknown_key_fails():
    with pytest.raises(spec.SpecError, match="unknown key"):
        spec.parse(LOCKED.replace('name = "tt"', 'name = "tt"\ncolour = "blue"', 1))


def test_missing_key_fails():
    with pytest.raises(spec.SpecError, match="missing key"):
        spec.parse(LOCKED.replace('figure = "snm.read_snm_mv"\n', "", 1))


def test_garbled_file_fails():
    with pytest.raises(spec.SpecError):
        spec.parse(LOCKED.replace("[[spec]]", "[[spec", 1))


def test_non_number_fails():
    with pytest.raises(spec.SpecError, match="not a number"):
        spec.parse(LOCKED.replace("vdd = 1.8", 'vdd = "1.8"', 1))


def test_unknown_process_fails():
    with pytest.raises(spec.SpecError, match="process"):
        spec.parse(LOCKED.replace('process = "fs"', 'process = "nokit"', 1))


def test_missing_file_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="not found"):
        spec.load(tmp_path / "none.toml")

