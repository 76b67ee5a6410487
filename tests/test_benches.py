import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from flux_octet import benches, netlist
from flux_octet.blocks.sizes import Size
from flux_octet.spec import Point
from flux_octet.spice import runner

ALL = [*benches.BENCHES, *benches.STUDIES]
TT = Point("tt", "tt", 1.2, 27)
HOT = Point("ff_cold", "ff", 1.95, 125)

# fixed sizes, so that the sizing engine can move the design without moving these cases
SIZES = {"pu": Size(0.42, 0.15), "pd": Size(0.84, 0.15), "pg": Size(1.26, 0.15), "nr": Size(0.84, 0.15)}


def in_parallel(*calls):
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = [pool.submit(call, *args, **kwargs) for call, args, kwargs in calls]
        return [future.result() for future in futures]


@pytest.mark.parametrize("name", ALL)
def test_deck_form(name):
    chosen = benches.bench(name)
    text = benches.render(name)
    lines = [line.strip() for line in text.splitlines()]
    assert lines[0].startswith("* ")
    libs = runner.LIB_LINE.findall(text)
    assert len(libs) == 1 and libs[0][1] == "tt"
    assert "_mm" not in text
    assert "{vdd}" in text and ".param vdd=1.8" in lines
    assert [line for line in lines if line.lower().startswith(".include")] == [
        f".include ../netlists/{block}.spice" for block in chosen.blocks]
    defined = set(re.findall(r"^\.subckt (\S+)", benches.NETLISTS[chosen.block](), re.MULTILINE))
    used = [line.split()[-1] for line in lines if line.startswith("xdut")]
    assert used and set(used) <= defined
    assert [line for line in lines if line][-1] == ".end"


@pytest.mark.parametrize("name", ALL)
def test_corner_header_swaps_section(name):
    plain = runner.corner_header(benches.render(name), "ff", 1.95, 125, expand=False)
    mismatch = runner.corner_header(benches.render(name), "ff", 1.95, 125, seed=3, expand=False)
    assert runner.LIB_LINE.findall(plain)[0][1] == "ff" and "_mm" not in plain
    assert runner.LIB_LINE.findall(mismatch)[0][1] == "ff_mm"
    assert ".option seed=3" in mismatch and mismatch.count("_mm") == 1


def test_write_decks(tmp_path):
    paths = benches.write_decks(tmp_path / "benches")
    assert [path.name for path in paths] == [f"{name}.sp" for name in benches.BENCHES]
    for block, writer in benches.NETLISTS.items():
        assert (tmp_path / "netlists" / f"{block}.spice").read_text() == writer()
    for path in paths:
        chosen = benches.bench(path.stem)
        for block in chosen.blocks:
            assert f".include ../netlists/{block}.spice" in path.read_text()


def test_unknown_bench_and_setting_fail():
    with pytest.raises(KeyError, match="no bench named"):
        benches.render("read_access")
    with pytest.raises(KeyError, match="no setting"):
        benches.render("retention", floors=0.1)


def test_run_folders_apart():
    folders = {benches.run_folder("halfselect", HOT, seed, tag, digest)
               for seed in (None, 1, 2) for tag in ("", "a") for digest in ("", "d")}
    assert len(folders) == 12


@pytest.mark.ngspice
def test_read_snm_matches_seevinck():
    snm, seevinck = in_parallel((benches.run, ("snm", TT), {"tag": "pytest", "sizes": SIZES}),
                                (benches.run, ("seevinck", TT), {"tag": "pytest", "sizes": SIZES}))
    assert 300 < snm["read_snm_mv"] < 600
    assert snm["read_snm_mv"] == pytest.approx(seevinck["seevinck_read_snm_mv"], abs=1.0)
    assert snm["hold_snm_mv"] == pytest.approx(seevinck["seevinck_hold_snm_mv"], abs=1.0)
    assert snm["read_snm_mv"] == pytest.approx(snm["hold_snm_mv"], abs=1.0)


@pytest.mark.ngspice
def test_write_trip_matches_ncurve():
    trip, ncurve = in_parallel((benches.run, ("write_trip", TT), {"tag": "pytest", "sizes": SIZES}),
                               (benches.run, ("ncurve_trip", TT), {"tag": "pytest", "sizes": SIZES}))
    assert 100 < trip["trip_mv"] < 1100
    assert trip["trip_mv"] == pytest.approx(ncurve["ncurve_trip_mv"], abs=2.0)


@pytest.mark.ngspice
def test_retention_brackets_ten_millivolt_lobes():
    drv = benches.run("retention", TT, sizes=SIZES, tag="pytest")["drv_mv"]
    options = {"tag": "pytest-drv", "sizes": SIZES}
    at, below = in_parallel((benches.run, ("snm", Point("tt", "tt", drv / 1000, 27)), options),
                            (benches.run, ("snm", Point("tt", "tt", drv / 1000 - 0.005, 27)), options))
    assert at["hold_snm_mv"] >= 10 - 0.1
    assert below["hold_snm_mv"] < 10 + 0.1


@pytest.mark.ngspice
def test_retention_not_bracketed_fails():
    low = Point("tt", "tt", 0.1, 27)
    calls = [(benches.run, ("retention", low), {"tag": "pytest-low", "sizes": SIZES}),
             (benches.run, ("retention", TT), {"tag": "pytest-floor", "sizes": SIZES, "floor": 1.0})]
    for call, args, kwargs in calls:
        with pytest.raises(runner.RunError, match="no figure printed for drv_mv"):
            call(*args, **kwargs)


@pytest.mark.ngspice
def test_halfselect_holds_and_flips():
    strong = dict(SIZES, pg=Size(2.0, 0.15), pd=Size(0.42, 0.15))
    kept, lost = in_parallel((benches.run, ("halfselect", HOT), {"tag": "pytest", "sizes": SIZES}),
                             (benches.run, ("halfselect", HOT), {"sizes": strong, "tag": "pytest"}))
    assert kept["flipped"] == 0 and kept["q_end_mv"] < 975
    assert lost["flipped"] == 1


@pytest.mark.ngspice
def test_leakage_takes_larger_state_in_both_orders():
    # with these seeds the cell leaks more storing 1, and more storing 0
    one_more, zero_more = benches.run_points("leakage", [HOT], seeds=[1, 5], sizes=SIZES, workers=2)
    assert one_more["leak_one_na"] > one_more["leak_zero_na"]
    assert zero_more["leak_zero_na"] > zero_more["leak_one_na"]
    for figures in (one_more, zero_more):
        assert figures["bit_leakage_na"] == max(figures["leak_one_na"], figures["leak_zero_na"])
        assert figures["bit_leakage_na"] > 0


@pytest.mark.ngspice
@pytest.mark.parametrize("seed", [None, 11])
def test_expanded_section_gives_the_same_figure(tmp_path, seed):
    cell_path = benches.stage_netlist("z8t_cell", SIZES)
    point = Point("fs_cold", "fs", 1.2, -40)
    deck = benches.render("write_trip", "")
    trips = []
    for expand in (True, False):
        text = runner.corner_header(deck, point.process, point.vdd, point.temp, seed, expand=expand)
        result = runner.run_deck(text, tmp_path / f"expand_{expand}", ["trip_mv"], includes=[cell_path])
        trips.append(result.figures["trip_mv"])
    assert 250 < trips[0] < 450
    assert trips[0] == trips[1]


def test_signoff_benches_match_the_project_benches():
    import tomllib
    from flux_octet import ROOT
    config = tomllib.loads((ROOT / "signoff" / "z8t.toml").read_text())
    entries = {entry["name"]: entry for entry in config["bench"]}
    assert set(entries) == set(benches.BENCHES)
    for name, chosen in benches.BENCHES.items():
        assert entries[name]["deck"] == f"build/benches/{name}.sp"
        assert entries[name]["cell"] == chosen.block
        assert entries[name].get("post", "") == chosen.post_command
