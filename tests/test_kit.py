import pytest

from flux_octet import kit


def test_finds_sky130():
    found = kit.find()
    assert found.models.is_file()
    assert found.lib_line("fs").endswith("sky130.lib.spice fs")
    assert found.lib_line("ff", mismatch=True).endswith(" ff_mm")


def test_unknown_kit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.find("nokit")


def test_missing_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.find()


def test_kit_without_models_fails(tmp_path):
    (tmp_path / "nokit" / "libs.tech").mkdir(parents=True)
    with pytest.raises(kit.KitError, match="sky130.lib.spice"):
        kit.find("nokit", root=tmp_path)


def test_unknown_section_fails():
    with pytest.raises(kit.KitError):
        kit.find().section("slowish")


@pytest.mark.parametrize("value, snapped", [(0.4225, 0.42), (0.4226, 0.425), (1.2599, 1.26)])
def test_snap_to_grid(value, snapped):
    assert kit.snap(value) == snapped
