import pytest

from flux_octet import benches, corners, netlist, spec
from flux_octet.blocks.sizes import Size
from flux_octet.corners import HIGH, LOW, RunInfo, StudyError
from flux_octet.spec import Point
from flux_octet.spice import runner

SIZES = {"pu": Size(0.42, 0.15), "pd": Size(0.84, 0.15), "pg": Size(1.26, 0.15), "nr": Size(0.84, 0.15)}
INFO = RunInfo("make corners", "0000000", False, 225, 5, 1.0)
A = Point("tt", "tt", 1.2, 27.0)
B = Point("fs", "fs", 1.2, -40.0)
FIGURES = {figure.name: figure for figure in corners.FIGURES}


@pytest.fixture(scope="module")
def limits():
    return spec.load()


# grid

def test_grid_is_full_and_distinct():
    points = corners.grid()
    assert len(points) == 45
    assert len({(p.process, p.vdd, p.temp) for p in points}) == 45
    assert {p.process for p in points} == {"tt", "ss", "ff", "sf", "fs"}
    assert {p.temp for p in points} == {-40.0, 27.0, 125.0}
    assert {p.vdd for p in points} == {1.2, 1.8, 1.95}
    assert all(p.corner == p.process for p in points)


def test_crossings_lie_on_grid():
    on_grid = {(p.process, p.vdd, p.temp) for p in corners.grid()}
    crossings = corners.crossing_points()
    assert [(p.process, p.vdd, p.temp) for p in crossings] == [("ss", 1.2, -40.0), ("ff", 1.2, 125.0)]
    assert all((p.process, p.vdd, p.temp) in on_grid for p in crossings)


# picks

@pytest.mark.parametrize("order", [1, -1])
def test_worst_low_and_high_in_both_orders(order):
    samples = [(A, {"trip_mv": 310.0}), (B, {"trip_mv": 305.5})][::order]
    assert corners.worst(samples, "trip_mv", LOW) == (305.5, B)
    assert corners.worst(samples, "trip_mv", HIGH) == (310.0, A)


def test_worst_keeps_first_of_equal_values():
    samples = [(A, {"drv_mv": 200.0}), (B, {"drv_mv": 200.0})]
    assert corners.worst(samples, "drv_mv", HIGH)[1] == A
    assert corners.worst(samples[::-1], "drv_mv", HIGH)[1] == B


@pytest.mark.parametrize("figures", [{}, {"trip_mv": float("nan")}, {"trip_mv": "310"}])
def test_missing_or_garbled_figure_fails(figures):
    with pytest.raises(StudyError, match="trip_mv"):
        corners.worst([(A, {"trip_mv": 310.0}), (B, figures)], "trip_mv", LOW)


def test_nothing_to_pick_fails():
    with pytest.raises(StudyError, match="no runs"):
        corners.worst([], "trip_mv", LOW)
    with pytest.raises(StudyError, match="worse"):
        corners.worst([(A, {"trip_mv": 1.0})], "trip_mv", "lower")


# statistics

@pytest.mark.parametrize("order", [1, -1])
def test_summary_in_both_orders(order):
    samples = [(1, {"trip_mv": 290.0}), (2, {"trip_mv": 310.0}), (3, {"trip_mv": 330.0})][::order]
    summary = corners.summarize(samples, "trip_mv")
    assert summary.count == 3
    assert summary.mean == pytest.approx(310.0)
    assert summary.sigma == pytest.approx(20.0)
    assert (summary.least, summary.least_at) == (290.0, 1)
    assert (summary.greatest, summary.greatest_at) == (330.0, 3)


def test_summary_needs_two_samples():
    with pytest.raises(StudyError, match="at least 2"):
        corners.summarize([(1, {"trip_mv": 300.0})], "trip_mv")


def test_count_below_just_past_bound():
    samples = [(1, {"trip_mv": 299.9}), (2, {"trip_mv": 300.0}), (3, {"trip_mv": 300.1})]
    assert corners.count_below(samples, "trip_mv", 300.0) == 1


def test_flips_counted_and_garbled_fails():
    assert corners.count_flips([(1, {"flipped": 0.0}), (2, {"flipped": 1.0}), (3, {"flipped": 0})]) == 1
    with pytest.raises(StudyError, match="neither 0 nor 1"):
        corners.count_flips([(1, {"flipped": 0.5})])
    with pytest.raises(StudyError, match="no flipped"):
        corners.count_flips([(1, {"q_end_mv": 20.0})])


def test_by_point_groups_seeds():
    points = [A, B]
    figures = [{"n": i} for i in range(2 * len(corners.SEEDS))]
    grouped = corners.by_point(points, figures)
    assert grouped[A][0] == (1, {"n": 0})
    assert grouped[B][-1] == (40, {"n": 79})
    with pytest.raises(StudyError, match="results for"):
        corners.by_point(points, figures[:-1])


# rows

def test_rows_judged_where_the_spec_judges(limits):
    snm = limits.row("read_snm")
    judged = corners.judged_points(limits, snm)
    assert {vdd for _, vdd, _ in judged} == {1.2}
    assert len(judged) == 15
    assert corners.judged_points(limits, limits.row("halfselect_hold")) == set()
    assert corners.judged_points(limits, limits.row("bit_leakage")) == set()


@pytest.mark.parametrize("trip, expected", [(299.9, "not met"), (300.0, "met")])
def test_verdict_just_past_bound(limits, trip, expected):
    row = limits.row("write_trip")
    samples = [(A, {"trip_mv": 350.0}), (B, {"trip_mv": trip})]
    assert corners.verdict(limits, row, samples, FIGURES["trip_mv"]) == expected


def test_verdict_off_the_judged_supply_is_information(limits):
    row = limits.row("read_snm")
    high = Point("tt", "tt", 1.8, 27.0)
    assert corners.verdict(limits, row, [(high, {"read_snm_mv": 149.9})], FIGURES["read_snm_mv"]) == \
        "information, bound not held"
    assert corners.verdict(limits, row, [(high, {"read_snm_mv": 150.0})], FIGURES["read_snm_mv"]) == \
        "information, bound holds"


def test_retention_just_past_bound(limits):
    row = limits.row("retention")
    hot = Point("ss", "ss", 1.2, 125.0)
    assert corners.verdict(limits, row, [(hot, {"drv_mv": 500.1})], FIGURES["drv_mv"]) == "not met"
    assert corners.verdict(limits, row, [(hot, {"drv_mv": 500.0})], FIGURES["drv_mv"]) == "met"


def test_verdict_names_the_judged_worst(limits):
    row = limits.row("retention")
    judged = Point("tt", "tt", 1.8, 125.0)
    other = Point("fs", "fs", 1.8, 125.0)
    held = corners.verdict(limits, row, [(judged, {"drv_mv": 450.0}), (other, {"drv_mv": 480.0})],
                           FIGURES["drv_mv"])
    assert held == "met, judged worst 450.0 at tt/1.8V/125C"
    lost = corners.verdict(limits, row, [(other, {"drv_mv": 500.1}), (judged, {"drv_mv": 450.0})],
                           FIGURES["drv_mv"])
    assert lost.startswith("met, judged worst 450.0") and "not held at fs/1.8V/125C" in lost


def test_worst_place(limits):
    figure = FIGURES["flipped"]
    assert corners.worst_place([(A, {"flipped": 0.0}), (B, {"flipped": 0.0})], figure) == (0.0, "every point")
    assert corners.worst_place([(A, {"flipped": 0.0}), (B, {"flipped": 1.0})], figure) == (1.0, B.label)
    assert corners.worst_place([(A, {"flipped": 1.0}), (B, {"flipped": 0.0})], figure) == (1.0, A.label)


def test_at_point_needs_exactly_one():
    assert corners.at_point([(A, {}), (B, {"x": 1})], Point("fs_cold", "fs", 1.2, -40.0)) == (B, {"x": 1})
    with pytest.raises(StudyError, match="0 runs"):
        corners.at_point([(A, {})], B)
    with pytest.raises(StudyError, match="2 runs"):
        corners.at_point([(A, {}), (A, {})], A)


def test_bounds_read_from_rows(limits):
    assert corners.bound_text(limits.row("read_snm")) == "at least 150 mV"
    assert corners.bound_text(limits.row("retention")) == "at most 500 mV"
    assert corners.bound_text(limits.row("halfselect_hold")) == "0"
    assert corners.bound_text(limits.row("bit_leakage")) == "measured"


# inputs

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(StudyError, match="signoff extract"):
        corners.check_netlist(tmp_path / "z8t_cell.spice")


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "z8t_cell.spice"
    path.write_text(".subckt z8t_cell WBLB WBL RBL RBLB WWL RWL VDD VSS\n.ends\n")
    with pytest.raises(StudyError, match="is not z8t_cell"):
        corners.check_netlist(path)
    path.write_text("* nothing here\n")
    with pytest.raises(StudyError, match="no .subckt"):
        corners.check_netlist(path)


def test_netlist_ports_any_case(tmp_path):
    path = tmp_path / "z8t_cell.spice"
    path.write_text("* extracted\n.SUBCKT z8t_cell wbl wblb rbl rblb wwl rwl vdd vss\n.ends\n")
    assert corners.check_netlist(path) == path


def test_missing_netlist_path_fails_before_ngspice(tmp_path):
    with pytest.raises(runner.RunError, match="not found"):
        benches.run("write_trip", A, netlist_path=tmp_path / "none.spice")


def test_main_without_netlist_fails(tmp_path, capsys):
    report = tmp_path / "cell_corners.rst"
    assert corners.main(["corners", "--netlist", str(tmp_path / "none.spice"),
                         "--report", str(report)]) == 1
    assert "not found" in capsys.readouterr().err
    assert not report.exists()


# reports

def fake_grid(low_trip=None):
    results = {name: [] for name in corners.GRID_BENCHES}
    for index, point in enumerate(corners.grid()):
        figures = {"read_snm_mv": 400.0 + index, "hold_snm_mv": 400.0 + index,
                   "trip_mv": 320.0 + index, "drv_mv": 150.0 + index,
                   "bit_leakage_na": 0.1 * (index + 1), "flipped": 0.0, "q_end_mv": 100.0 + index}
        if low_trip is not None and (point.process, point.vdd, point.temp) == ("ss", 1.2, -40.0):
            figures["trip_mv"] = low_trip
        for name in corners.GRID_BENCHES:
            results[name].append((point, figures))
    return results


def test_corners_page(limits):
    text = corners.corners_text(limits, fake_grid(low_trip=299.0), INFO)
    lines = text.splitlines()
    assert lines[0].startswith(".. generated by flux_octet.corners")
    assert "make corners" in lines[0]
    assert "commit 0000000" in text and "225 ngspice runs" in text
    trip = [line for line in lines if line.split()[:2] == ["write_trip.trip_mv", "1.2"]]
    assert len(trip) == 1 and "299.0" in trip[0] and "ss/1.2V/-40C" in trip[0]
    assert trip[0].rstrip().endswith("not met")
    assert any(line.startswith("ss/1.2V/-40C") for line in lines)
    assert any(line.startswith("ff/1.2V/125C") for line in lines)
    assert "Not run" in text
    assert "bit_leakage row is measured at ff/1.95V/125C" in text
    assert "A bound is not held at a crossing: write_trip.trip_mv at ss/1.2V/-40C." in text
    assert "Every bound holds" in corners.corners_text(limits, fake_grid(), INFO)


def test_corners_page_without_a_bench_fails(limits):
    results = fake_grid()
    results["retention"] = []
    with pytest.raises(StudyError, match="retention"):
        corners.corners_text(limits, results, INFO)


def test_mc_page(limits):
    halfselect = {}
    for process in corners.HALFSELECT_ORDER:
        point = Point(process, process, corners.HALFSELECT_SUPPLY, corners.HALFSELECT_TEMP)
        flips = 1 if process == "sf" else 0
        halfselect[point] = [(seed, {"flipped": float(seed <= flips), "q_end_mv": 100.0 + seed})
                             for seed in corners.SEEDS]
    write = {Point("fs", "fs", 1.2, temp): [(seed, {"trip_mv": 280.0 + seed}) for seed in corners.SEEDS]
             for temp in corners.WRITE_TEMPS}
    text = corners.mc_text(limits, halfselect, write, INFO)
    lines = text.splitlines()
    assert lines[0].startswith(".. generated by flux_octet.corners") and "make mc" in lines[0]
    rows = {line.split()[0]: line for line in lines if line.split()[:1] and line.split()[0] in
            corners.HALFSELECT_ORDER}
    assert "0 of 40  met" in rows["ff"]
    assert "1 of 40  information" in rows["sf"]
    assert "140.0" in rows["ff"]
    trip = [line for line in lines if line.startswith("fs/1.2V/-40C")]
    assert "281.0" in trip[0] and "19 of 40" in trip[0]


# one run on a given netlist

@pytest.mark.ngspice
def test_run_on_a_netlist_file(tmp_path):
    path = tmp_path / "z8t_cell.spice"
    path.write_text(netlist.cell_netlist(SIZES))
    figures = benches.run("write_trip", A, netlist_path=path, tag="pytest-netlist")
    assert 100 < figures["trip_mv"] < 1100
