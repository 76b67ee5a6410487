from pathlib import Path

import pytest

import rawfiles
from flux_octet import benches, corners, netlist, spec
from flux_octet.blocks import sa
from flux_octet.blocks.sizes import Size
from flux_octet.hand import sa as handsa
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


def butterfly_figures(seed):
    """Every fourth seed crosses three times, and the others five times with an inner eye of
    41 mV less the seed."""
    if seed % 4 == 0:
        return {"halfselect_snm_mv": 60.0 + seed, "halfselect_crossings": 3}
    return {"halfselect_snm_mv": 60.0 + seed, "halfselect_crossings": 5,
            "halfselect_inner_mv": 41.0 - seed}


def fake_mc(sf_flips=1, trip_base=280.0, read_at=None, instances=40):
    seeds = corners.SEEDS
    points = corners.hold_points()
    halfselect = {point: [(seed, {"flipped": float(seed <= (sf_flips if point.process == "sf" else 0)),
                                  "q_end_mv": 100.0 + seed}) for seed in seeds] for point in points}
    hold = {point: [(deck, {"flips": 0.0, "instances": float(instances)})
                    for deck in range(1, corners.halfselect_decks(len(seeds)) + 1)]
            for point in points}
    butterfly = {point: [(seed, butterfly_figures(seed)) for seed in seeds] for point in points}
    write = {Point("fs", "fs", 1.2, temp): [(seed, {"trip_mv": trip_base + seed}) for seed in seeds]
             for temp in corners.WRITE_TEMPS}
    read_grid = [(point, {"read_snm_mv": 400.0 + index, "hold_snm_mv": 400.0 + index})
                 for index, point in enumerate(corners.grid(supplies=(1.2,)))]
    worst_read = read_grid[0][0] if read_at is None else read_at
    read = {worst_read: [(seed, {"read_snm_mv": 380.0 + seed}) for seed in seeds]}
    hand = corners.HandSigma(B, 325.0, (("PG0", 30.0, 8.0), ("PD0", 40.0, -6.0)))
    return corners.MonteCarlo(seeds, halfselect, hold, butterfly, write, read_grid, read, hand)


def test_mc_page(limits):
    text = corners.mc_text(limits, fake_mc(), INFO)
    lines = text.splitlines()
    assert lines[0].startswith(".. generated by flux_octet.corners") and "make mc" in lines[0]
    rows = {line.split()[0]: line for line in lines if line.split()[:1] and line.split()[0] in
            corners.HALFSELECT_ORDER and "of 40" in line and ("met" in line or "information" in line)}
    assert "0 of 40  met" in rows["ff"]
    assert "1 of 40  not met" in rows["sf"]
    assert "0 of 40  information" in rows["tt"]
    assert "140.0" in rows["ff"]
    assert "judges ff and sf" in text
    trip = [line for line in lines if line.startswith("fs/1.2V/-40C")]
    assert "281.0" in trip[0] and "19 of 40" in trip[0]
    decks = [line for line in lines if line.split()[:1] == ["sf"] and "of 240" in line]
    assert len(decks) == 1 and "0 of 240" in decks[0] and decks[0].rstrip().endswith("met")


def test_mc_page_margins(limits):
    text = corners.mc_text(limits, fake_mc(), INFO)
    lines = text.splitlines()
    # 281 to 320 mV: mean 300.5, sigma 11.69
    trip = [line for line in lines if line.startswith("fs/1.2V/-40C")][0]
    assert " 0.04 " in trip
    # read SNM 381 to 420 mV against 150 mV
    read = [line for line in lines if line.startswith("tt/1.2V/-40C")][0]
    assert "400.0" in read and f"{(400.5 - 150) / 11.690451:.2f}" in read
    # hand sigma 10.0 mV against 11.7 mV
    assert "The hand sigma is 10.0 mV against 11.7 mV" in text and "ratio of 0.86, which is within" in text
    butterfly = [line for line in lines if line.split()[:1] == ["ff"] and "80.5" in line]
    assert len(butterfly) == 1 and f"{80.5 / 11.690451:.2f}" in butterfly[0]


def test_mc_page_hand_outside_tolerance(limits):
    study = fake_mc()
    study.hand = corners.HandSigma(B, 325.0, (("PG0", 30.0, 30.0),))
    assert "which is outside" in corners.mc_text(limits, study, INFO)


def test_mc_page_read_seeds_off_the_worst_point_fail(limits):
    with pytest.raises(StudyError, match="worst nominal point"):
        corners.mc_text(limits, fake_mc(read_at=B), INFO)


@pytest.mark.parametrize("section", ["halfselect", "hold", "butterfly", "write", "read"])
def test_mc_page_missing_section_fails(limits, section):
    study = fake_mc()
    setattr(study, section, {})
    with pytest.raises(StudyError):
        corners.mc_text(limits, study, INFO)


def test_mc_page_garbled_figure_fails(limits):
    study = fake_mc()
    point = next(iter(study.butterfly))
    study.butterfly[point][3] = (4, {"halfselect_snm_mv": float("nan")})
    with pytest.raises(StudyError, match="halfselect_snm_mv"):
        corners.mc_text(limits, study, INFO)


@pytest.mark.parametrize("descending", [False, True])
def test_mc_page_lists_the_inner_eyes_beside_the_outer(limits, descending):
    study = fake_mc()
    if descending:
        study.butterfly = {point: samples[::-1] for point, samples in study.butterfly.items()}
    lines = corners.mc_text(limits, study, INFO).splitlines()
    header = next(line for line in lines if "five crossings" in line)
    assert header.split()[-9:] == ["(sigma)", "five", "crossings", "inner", "mean", "(mV)", "inner",
                                   "least", "(mV)"]
    row = next(line for line in lines if line.split()[:2] == ["ff", "80.5"])
    # inner eyes of 41 mV less the seed over the 30 seeds off the multiples of four, least at 39
    inner = [41.0 - seed for seed in corners.SEEDS if seed % 4]
    assert row.split()[-5:] == ["30", "of", "40", f"{sum(inner) / len(inner):.1f}", "2.0"]


@pytest.mark.parametrize("figures, message", [
    ({"halfselect_snm_mv": 70.0, "halfselect_crossings": 5}, "halfselect_inner_mv"),
    ({"halfselect_snm_mv": 70.0}, "halfselect_crossings"),
    ({"halfselect_snm_mv": 70.0, "halfselect_crossings": 4}, "4 crossings, expected 3 or 5"),
])
def test_mc_page_garbled_crossings_fail(limits, figures, message):
    study = fake_mc()
    point = next(iter(study.butterfly))
    study.butterfly[point][5] = (6, figures)
    with pytest.raises(StudyError, match=message):
        corners.mc_text(limits, study, INFO)


def test_mc_page_without_five_crossings_lists_no_inner_eye(limits):
    study = fake_mc()
    study.butterfly = {point: [(seed, {"halfselect_snm_mv": 60.0 + seed, "halfselect_crossings": 3})
                               for seed, _figures in samples]
                       for point, samples in study.butterfly.items()}
    row = next(line for line in corners.mc_text(limits, study, INFO).splitlines()
               if line.split()[:2] == ["ff", "80.5"])
    assert row.split()[-5:] == ["0", "of", "40", "none", "none"]


def test_mc_page_deck_of_wrong_size_fails(limits):
    with pytest.raises(StudyError, match="expected 40"):
        corners.mc_text(limits, fake_mc(instances=39), INFO)


# samples

def test_samples_give_seeds_and_decks():
    assert corners.seeds_for(40) == corners.SEEDS == tuple(range(1, 41))
    assert corners.seeds_for(1000)[-1] == 1000
    assert corners.halfselect_decks(40) * 40 == 240
    assert corners.halfselect_decks(1000) == 150
    assert corners.halfselect_decks(41) == 7
    assert corners.mc_command(40) == "make mc"
    assert corners.mc_command(1000) == "make mc SAMPLES=1000"


@pytest.mark.parametrize("samples", [1, 0, -5, "40", 2.0, True])
def test_too_few_or_garbled_samples_fail(samples):
    with pytest.raises(StudyError, match="SAMPLES"):
        corners.seeds_for(samples)


def test_main_with_one_sample_fails(tmp_path, capsys):
    report = tmp_path / "cell_mc.rst"
    assert corners.main(["mc", "--samples", "1", "--report", str(report)]) == 1
    assert "SAMPLES=1" in capsys.readouterr().err
    assert not report.exists()


def test_by_point_with_more_seeds():
    seeds = corners.seeds_for(3)
    grouped = corners.by_point([A, B], [{"n": i} for i in range(6)], seeds)
    assert grouped[B] == [(1, {"n": 3}), (2, {"n": 4}), (3, {"n": 5})]


def test_missing_template_fails_before_runs(monkeypatch):
    monkeypatch.setitem(benches.STUDIES, "halfselect_snm",
                        benches.Bench("nothing_here", ("halfselect_snm_mv",)))
    with pytest.raises(StudyError, match="no template nothing_here.sp.j2"):
        corners.check_benches(["halfselect_snm"])
    with pytest.raises(StudyError, match="no bench named"):
        corners.check_benches(["read_access"])


# many-copy half-select decks

def test_instance_flips_counted():
    decks = [(1, {"flips": 0.0, "instances": 40.0}), (2, {"flips": 1.0, "instances": 40.0})]
    assert corners.count_instance_flips(decks, 40) == (1, 80)


@pytest.mark.parametrize("figures, message", [
    ({"flips": 0.0, "instances": 39.0}, "expected 40"),
    ({"flips": 0.5, "instances": 40.0}, "not a count"),
    ({"flips": 41.0, "instances": 40.0}, "not a count"),
    ({"flips": -1.0, "instances": 40.0}, "not a count"),
    ({"instances": 40.0}, "no flips"),
    ({"flips": 0.0}, "no instances"),
    ({"flips": float("inf"), "instances": 40.0}, "not a finite"),
])
def test_garbled_deck_fails(figures, message):
    with pytest.raises(StudyError, match=message):
        corners.count_instance_flips([(1, {"flips": 0.0, "instances": 40.0}), (2, figures)], 40)


def test_no_decks_fail():
    with pytest.raises(StudyError, match="no half-select decks"):
        corners.count_instance_flips([], 40)


# margins and the hand comparison

@pytest.mark.parametrize("order", [1, -1])
def test_margin_in_sigma(order):
    samples = [(1, {"trip_mv": 310.0}), (2, {"trip_mv": 330.0}), (3, {"trip_mv": 350.0})][::order]
    summary = corners.summarize(samples, "trip_mv")
    assert summary.margin(300.0) == pytest.approx(1.5)
    assert summary.margin(330.0) == pytest.approx(0.0)
    assert summary.margin() == pytest.approx(16.5)


def test_margin_without_spread_fails():
    summary = corners.summarize([(1, {"trip_mv": 310.0}), (2, {"trip_mv": 310.0})], "trip_mv")
    with pytest.raises(StudyError, match="no spread"):
        summary.margin(300.0)


def test_arrays_clear():
    assert corners.arrays_clear(3.95) == pytest.approx(0.99, abs=0.002)
    assert corners.arrays_clear(3.0) == pytest.approx(0.708, abs=0.002)
    assert corners.arrays_clear(3.0) < corners.arrays_clear(3.95)


@pytest.mark.parametrize("value, text", [(5.94, "+5.9"), (-15.26, "-15.3"), (-0.04, "0.0"), (0.04, "0.0")])
def test_signed_changes(value, text):
    assert corners.signed(value) == text


def test_hand_sigma_is_root_sum_of_squares():
    hand = corners.HandSigma(B, 320.0, (("PG0", 30.0, 3.0), ("PD0", 40.0, -4.0)))
    assert hand.sigma_mv == pytest.approx(5.0)


@pytest.mark.parametrize("hand, simulated, agrees", [
    (13.0, 10.0, True), (13.01, 10.0, False), (7.0, 10.0, True), (6.99, 10.0, False),
    (10.0, 13.0, True), (10.0, 7.6, False), (20.0, 10.0, False), (10.0, 20.0, False)])
def test_hand_comparison_just_past_tolerance(hand, simulated, agrees):
    assert corners.hand_agrees(hand, simulated) is agrees


def test_hand_comparison_of_zero_fails():
    with pytest.raises(StudyError, match="zero"):
        corners.hand_agrees(0.0, 10.0)
    with pytest.raises(StudyError, match="zero"):
        corners.hand_agrees(10.0, 0.0)


@pytest.mark.ngspice
def test_hand_sigma_at_the_write_point():
    from flux_octet import devices
    fitted = devices.measure("fs", 1.2, -40.0)
    hand = corners.hand_write_sigma(fitted, SIZES, 1.2, B)
    names = [name for name, _, _ in hand.devices]
    assert sorted(names) == ["PD0", "PD1", "PG0", "PG1", "PU0", "PU1"]
    changes = {name: change for name, _, change in hand.devices}
    # a positive shift weakens a device: a weaker PG0 lowers the trip, a weaker PU0 raises it
    assert changes["PG0"] < 0 < changes["PU0"]
    assert 5.0 < hand.sigma_mv < 40.0
    assert 250.0 < hand.trip_mv < 450.0


# one many-copy half-select deck in ngspice

HOT = Point("sf_hot", "sf", 1.95, 125.0)
# PD at the smallest width against a wide PG: the half-select state is lost without mismatch
WEAK_PD = {"pu": Size(0.42, 0.15), "pd": Size(0.42, 0.15), "pg": Size(1.26, 0.15), "nr": Size(0.84, 0.15)}
STRONG_PG = {"pu": Size(0.42, 0.15), "pd": Size(0.42, 0.15), "pg": Size(1.5, 0.15), "nr": Size(0.84, 0.15)}


@pytest.mark.ngspice
def test_halfselect_mc_counts_copies_that_flip_and_hold():
    held = benches.run("halfselect_mc", HOT, sizes=SIZES, instances=2, tag="pytest-hold")
    lost = benches.run("halfselect_mc", HOT, sizes=STRONG_PG, instances=2, tag="pytest-flip")
    assert (held["flips"], held["instances"]) == (0.0, 2.0)
    assert (lost["flips"], lost["instances"]) == (2.0, 2.0)


@pytest.mark.ngspice
def test_halfselect_mc_copies_draw_their_own_mismatch():
    # with seed 5 at these sizes the first copy ends near Q = QB and the second holds
    mixed = benches.run("halfselect_mc", HOT, seed=5, sizes=WEAK_PD, instances=2, tag="pytest-mixed")
    assert (mixed["flips"], mixed["instances"]) == (1.0, 2.0)
    assert mixed["q_open_0"] != mixed["q_open_1"]
    assert mixed["qb_open_1"] - mixed["q_open_1"] > 1.95 / 20
    assert mixed["qb_open_0"] - mixed["q_open_0"] < 1.95 / 20


# one run on a given netlist

@pytest.mark.ngspice
def test_run_on_a_netlist_file(tmp_path):
    path = tmp_path / "z8t_cell.spice"
    path.write_text(netlist.cell_netlist(SIZES))
    figures = benches.run("write_trip", A, netlist_path=path, tag="pytest-netlist")
    assert 100 < figures["trip_mv"] < 1100


# the SA slice

TT = Point("tt", "tt", 1.8, 27.0)
SS_HOT = Point("ss_hot", "ss", 1.2, 125.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_magnitude_in_both_orders(order):
    samples = [(A, {"offset_mv": 3.0}), (B, {"offset_mv": -4.5})][::order]
    assert corners.worst(samples, "offset_mv", corners.MAGNITUDE) == (-4.5, B)
    samples = [(A, {"offset_mv": 4.6}), (B, {"offset_mv": -4.5})][::order]
    assert corners.worst(samples, "offset_mv", corners.MAGNITUDE) == (4.6, A)


def test_slice_netlist_ports(tmp_path):
    path = tmp_path / "drwb_sa.spice"
    path.write_text(f".subckt drwb_sa {' '.join(reversed(sa.PORTS))}\n.ends\n")
    with pytest.raises(StudyError, match="is not drwb_sa"):
        corners.check_netlist(path, "drwb_sa")
    path.write_text(f".subckt drwb_sa {' '.join(sa.PORTS)}\n.ends\n")
    assert corners.check_netlist(path, "drwb_sa") == path
    with pytest.raises(StudyError, match="signoff extract signoff/z8t.toml drwb_sa"):
        corners.check_netlist(tmp_path / "none.spice", "drwb_sa")
    with pytest.raises(StudyError, match="no study"):
        corners.check_netlist(path, "z8t_column16")


def test_slice_source_from_a_sizes_file(tmp_path):
    source = corners.sa_source(sizes_path=corners.ROOT / "tests" / "cases" / "drwb_sa_sizes.toml")
    assert source.path is None and source.sizes["latch_n0"] == Size(1.0, 0.5, 2)
    assert "tests/cases/drwb_sa_sizes.toml" in source.label
    empty = tmp_path / "sizes.toml"
    empty.write_text("[z8t_cell]\n")
    with pytest.raises(StudyError, match="no \\[drwb_sa\\] table"):
        corners.sa_source(sizes_path=empty)
    with pytest.raises(StudyError, match="not both"):
        corners.sa_source(tmp_path / "drwb_sa.spice", empty)


def test_slice_commands():
    assert corners.sa_mc_command(1000) == "make mc"
    assert corners.sa_mc_command(200) == "make mc SA_SAMPLES=200"
    assert corners.sa_mc_command(40, "x.toml") == (
        "python3 -m flux_octet.corners mc --block drwb_sa --sizes x.toml --samples 40")


def test_gate_source_on_every_finger():
    text = ("* drwb_sa\n.subckt drwb_sa IN INB\nXN0a IN INB TAIL VSS nfet w=1 l=0.5\n"
            "XN0b IN INB TAIL VSS nfet w=1 l=0.5\nXN1a INB IN TAIL VSS nfet w=1 l=0.5\n.ends drwb_sa\n")
    lines = corners.shifted_netlist(text, "N0", "INB", 0.02).splitlines()
    assert lines[2].split()[2] == lines[3].split()[2] == "INB_shifted"
    assert lines[4].split()[2] == "IN"
    assert lines[5] == "vshift_n0 INB_shifted INB dc 0.02" and lines[6] == ".ends drwb_sa"
    with pytest.raises(StudyError, match="no device P0"):
        corners.shifted_netlist(text, "P0", "INB", 0.02)
    with pytest.raises(StudyError, match="has gate INB, not IN"):
        corners.shifted_netlist(text, "N0", "IN", 0.02)


def test_shifted_devices_are_in_the_slice():
    names = {device.name: device for device in sa.DEVICE_TABLE}
    for role, (device, gate, _) in corners.SHIFTED.items():
        assert names[device].role == role and names[device].gate == gate


def fake_sa_mc(tt_sigma=6.0, nominal=(-0.1, 0.2), seeds=40):
    chosen = corners.seeds_for(seeds)
    # alternating signs of one size give a sample sigma of exactly tt_sigma
    values = [(1 if seed % 2 else -1) * tt_sigma * ((seeds - 1) / seeds) ** 0.5 for seed in chosen]
    offset = {TT: [(seed, {"offset_mv": value}) for seed, value in zip(chosen, values)],
              SS_HOT: [(seed, {"offset_mv": 1.1 * value}) for seed, value in zip(chosen, values)]}
    hand = handsa.offset(corners.sa_source(
        sizes_path=corners.ROOT / "tests" / "cases" / "drwb_sa_sizes.toml").sizes)
    bitline = [(TT, {"rbl_ff": 14.7}), (SS_HOT, {"rbl_ff": 16.3})]
    return corners.SaMonteCarlo(chosen, offset, {TT: {"offset_mv": nominal[0]},
                                                 SS_HOT: {"offset_mv": nominal[1]}},
                                hand, {"latch_n0": 0.93, "latch_p": 0.01, "rs": 0.12}, bitline,
                                15.0, "the ``drwb_sa`` schematic")


def test_sa_mc_page(limits):
    text = corners.sa_mc_text(limits, fake_sa_mc(), INFO)
    lines = text.splitlines()
    assert lines[0].startswith(".. generated by flux_octet.corners (make mc")
    tt = [line for line in lines if line.startswith("tt/1.8V/27C") and "met" in line]
    assert len(tt) == 2
    assert " 6.00 " in tt[0] and " 9.0 " in tt[0] and " 2.50 " in tt[0]
    assert tt[0].rstrip().endswith("met") and not tt[0].rstrip().endswith("not met")
    ss = [line for line in lines if line.startswith("ss_hot/1.2V/125C") and "information" in line]
    assert len(ss) == 1
    assert "The hand sigma is 7.31 mV against 6.00 mV" in text and "which is within" in text
    assert " 0.930 " in text and "+2 %" in text and "-8 %" in text


@pytest.mark.parametrize("sigma, verdict", [(14.99, "met"), (15.01, "not met")])
def test_sa_mc_page_just_past_the_sigma_bound(limits, sigma, verdict):
    lines = corners.sa_mc_text(limits, fake_sa_mc(tt_sigma=sigma), INFO).splitlines()
    tt = [line for line in lines if line.startswith("tt/1.8V/27C") and "met" in line][0]
    assert tt.rstrip().endswith(f"  {verdict}")


@pytest.mark.parametrize("offset, verdict", [(-5.01, "not met"), (-5.0, "met"), (5.01, "not met")])
def test_sa_mc_page_systematic_just_past_the_bound(limits, offset, verdict):
    lines = corners.sa_mc_text(limits, fake_sa_mc(nominal=(offset, 0.0)), INFO).splitlines()
    row = [line for line in lines if line.startswith("tt/1.8V/27C") and "-5 to 5 mV" in line][0]
    assert row.rstrip().endswith(f"  {verdict}")


def test_sa_mc_page_far_hand_sigma(limits):
    assert "which is outside" in corners.sa_mc_text(limits, fake_sa_mc(tt_sigma=3.0), INFO)


def test_sa_mc_page_of_too_few_seeds_fails(limits):
    with pytest.raises(StudyError, match="fewer than the 40"):
        corners.sa_mc_text(limits, fake_sa_mc(seeds=20), INFO)


@pytest.mark.parametrize("section", ["offset", "nominal", "bitline"])
def test_sa_mc_page_missing_section_fails(limits, section):
    study = fake_sa_mc()
    setattr(study, section, {} if section != "bitline" else [])
    with pytest.raises(StudyError, match="missing a section"):
        corners.sa_mc_text(limits, study, INFO)


def test_sa_mc_page_garbled_figure_fails(limits):
    study = fake_sa_mc()
    study.offset[TT][5] = (6, {"offset_mv": float("nan")})
    with pytest.raises(StudyError, match="offset_mv"):
        corners.sa_mc_text(limits, study, INFO)


@pytest.fixture(scope="module")
def project():
    return corners.project_spec()


SETTLED = {"sensed_one": 0.0501, "sensed_two": 0.0497}
NOT_SETTLED = "DOUT did not settle: read 1 gave 1.0641 V, read 0 gave 1.19992 V"


def fake_sa_grid(offset_at=None, changes=None):
    """Slice runs over the grid; changes maps (bench, process, vdd, temp) to a run's figures,
    printed figures and reason."""
    runs = []
    for index, point in enumerate(corners.grid()):
        figures = {"offset_mv": 0.01 * index - 0.2, "kick_mv": 0.001 * index,
                   "sae_dout_ns": 0.3 + 0.01 * index}
        if offset_at is not None and (point.process, point.vdd, point.temp) == offset_at[0]:
            figures["offset_mv"] = offset_at[1]
        for name in corners.SA_GRID_BENCHES:
            own = {figure: value for figure, value in figures.items()
                   if figure in benches.bench(name).figures}
            change = (changes or {}).get((name, point.process, point.vdd, point.temp), {})
            printed = dict(own, **(SETTLED if name == "sa_output" else {}))
            runs.append(corners.BenchRun(name, point, change.get("figures", own),
                                         change.get("reason", ""), change.get("printed", printed)))
    return corners.SliceStudy(runs, "x", corners.ROOT / "build" / "runs" / "benches" / "netlists"
                              / "0123456789" / "drwb_sa.spice", True)


def test_sa_corners_page(project):
    text = corners.sa_corners_text(project, fake_sa_grid((("fs", 1.2, -40.0), -5.2)), INFO)
    lines = text.splitlines()
    assert lines[0].startswith(".. generated by flux_octet.corners (make corners")
    offset = [line for line in lines if line.split()[:2] == ["sa_offset.offset_mv", "1.2"]][0]
    assert "-5.2" in offset and "fs/1.2V/-40C" in offset and offset.rstrip().endswith("not met")
    delay = [line for line in lines if line.split()[:2] == ["sa_output.sae_dout_ns", "1.95"]][0]
    assert "0.740" in delay
    assert any(line.startswith("ss/1.2V/-40C") for line in lines)
    clean = corners.sa_corners_text(project, fake_sa_grid(), INFO)
    assert "not met" not in clean


def test_sa_corners_page_without_a_bench_fails(project):
    study = fake_sa_grid()
    study.runs[:] = [run for run in study.runs if run.bench != "sa_output"]
    with pytest.raises(StudyError, match="sa_output"):
        corners.sa_corners_text(project, study, INFO)


def test_sa_corners_page_of_an_incomplete_grid_fails(project):
    study = fake_sa_grid()
    study.runs.pop()
    with pytest.raises(StudyError, match="do not cover"):
        corners.sa_corners_text(project, study, INFO)
    study = fake_sa_grid()
    study.runs.append(study.runs[0])
    with pytest.raises(StudyError, match="do not cover"):
        corners.sa_corners_text(project, study, INFO)


def test_sa_corners_page_where_the_slice_works(project):
    text = corners.sa_corners_text(project, fake_sa_grid(), INFO)
    lines = text.splitlines()
    assert "The slice works at every point of the grid." in text
    assert "signoff extract signoff/z8t.toml drwb_sa" in text and "0123456789/drwb_sa.spice" in text
    rows = {line.split()[0]: line for line in lines if line.split()[:1] and line.split()[0] in
            ("sa_offset_systematic", "kickback", "sa_output_delay")}
    assert "-5 to 5 mV" in rows["sa_offset_systematic"] and "binding" in rows["sa_offset_systematic"]
    assert "measured" in rows["kickback"] and "stretch" in rows["kickback"]
    assert "measured" in rows["sa_output_delay"] and "stretch" in rows["sa_output_delay"]
    corner = [line for line in lines if line.startswith("fs/1.2V/-40C") and "fs_cold" in line]
    assert len(corner) == 1 and "50.1" in corner[0] and "49.7" in corner[0]
    assert corner[0].rstrip().endswith("works")


def test_sa_corners_page_lists_a_point_without_a_figure(project):
    printed = {"sensed_one": 0.0503, "sensed_two": 0.0151}
    changes = {("sa_output", "tt", 1.2, -40.0): {"figures": {}, "reason": NOT_SETTLED,
                                                  "printed": printed}}
    text = corners.sa_corners_text(project, fake_sa_grid(changes=changes), INFO)
    lines = text.splitlines()
    assert "The slice stops working at 1 of the 45 points: tt/1.2V/-40C." in text
    stop = [line for line in lines if "no sae_dout_ns" in line]
    assert len(stop) == 1 and stop[0].startswith("tt/1.2V/-40C") and NOT_SETTLED in stop[0]
    point = [line for line in lines if line.startswith("tt/1.2V/-40C") and line.rstrip().endswith("stops")]
    assert len(point) == 1 and "none" in point[0] and "50.3" in point[0] and "15.1" in point[0]
    worst = [line for line in lines if line.split()[:2] == ["sa_output.sae_dout_ns", "1.2"]][0]
    assert "no figure at 1 point, measured" in worst
    assert sum(line.rstrip().endswith("stops") for line in lines) == 1


def test_sa_corners_page_without_a_judged_offset(project):
    changes = {("sa_offset", "fs", 1.2, -40.0): {"figures": {}, "printed": {},
                                                  "reason": "offset search gave no flip"}}
    text = corners.sa_corners_text(project, fake_sa_grid(changes=changes), INFO)
    worst = [line for line in text.splitlines() if line.split()[:2] == ["sa_offset.offset_mv", "1.2"]][0]
    assert worst.rstrip().endswith("no figure at 1 point, not met")
    assert "The slice stops working at 1 of the 45 points: fs/1.2V/-40C." in text


def test_sa_corners_crossing_without_a_figure(project):
    changes = {("sa_kickback", "ss", 1.2, -40.0): {"figures": {}, "printed": {}}}
    text = corners.sa_corners_text(project, fake_sa_grid(changes=changes), INFO)
    crossing = [line for line in text.splitlines() if line.startswith("ss/1.2V/-40C")
                and "sa_kickback.kick_mv" in line][0]
    assert "none" in crossing and crossing.rstrip().endswith("no figure")
    assert "the deck printed no reason" not in text
    run = corners.BenchRun("sa_kickback", B, {}, "the deck printed no reason")
    assert corners.slice_stops(project, [run]) == [(B, "no kick_mv", "the deck printed no reason")]


@pytest.mark.parametrize("offset, stops", [(5.01, True), (5.0, False), (-5.01, True), (-5.0, False)])
def test_slice_stops_just_past_the_bound(project, offset, stops):
    point = Point("tt", "tt", 1.2, -40.0)
    found = corners.slice_stops(project, [corners.BenchRun("sa_offset", point, {"offset_mv": offset})])
    assert bool(found) is stops
    if stops:
        assert found == [(point, f"offset_mv is {offset:g} mV against -5 to 5 mV "
                                 "(sa_offset_systematic)", "")]


def test_slice_stops_follow_the_grid(project):
    late = Point("fs", "fs", 1.95, 125.0)
    runs = [corners.BenchRun("sa_output", late, {}, "late"),
            corners.BenchRun("sa_offset", late, {"offset_mv": 6.0}),
            corners.BenchRun("sa_kickback", A, {}, "early")]
    assert [(point, finding[:5]) for point, finding, _ in corners.slice_stops(project, runs)] == [
        (A, "no ki"), (late, "offse"), (late, "no sa")]


@pytest.mark.parametrize("order", [1, -1])
def test_slice_worst_in_both_orders(project, order):
    runs = [corners.BenchRun("sa_offset", A, {"offset_mv": 3.0}),
            corners.BenchRun("sa_offset", B, {"offset_mv": -4.5}),
            corners.BenchRun("sa_kickback", A, {"kick_mv": 0.2}),
            corners.BenchRun("sa_kickback", B, {"kick_mv": 0.1}),
            corners.BenchRun("sa_output", A, {"sae_dout_ns": 1.1}),
            corners.BenchRun("sa_output", B, {"sae_dout_ns": 3.7})][::order]
    records = {(record["figure"], record["VDD (V)"]): record
               for record in corners.worst_records(project, corners.SA_FIGURES, runs)}
    offset = records[("sa_offset.offset_mv", "1.2")]
    assert (offset["worst"], offset["point"], offset["verdict"]) == ("-4.50", B.label, "met")
    kick = records[("sa_kickback.kick_mv", "1.2")]
    assert (kick["worst"], kick["point"], kick["verdict"]) == ("0.200", A.label, "measured")
    delay = records[("sa_output.sae_dout_ns", "1.2")]
    assert (delay["worst"], delay["point"]) == ("3.700", B.label)
    assert records[("sa_offset.offset_mv", "1.8")]["verdict"] == "no figure"


# runs of the slice, with ngspice stood in for

OWED_FAILED = (" meas tran sae_dout_ns when v(sae)=-1.000000e+00 failed!\n"
               "Error: measure  sae_dout_ns  when(WHEN) : out of interval\n")
SENSED = "sensed_one          =  5.032478e-02\nsensed_two          =  1.506506e-02\n"


def fake_deck(monkeypatch, tmp_path, log, error=None):
    """Stand in for ngspice: every run writes `log`, and raises `error` (with the deck's path)."""
    def run_deck(deck, folder, owed=(), includes=()):
        folder = Path(folder)
        folder.mkdir(parents=True)
        (folder / "run.out").write_text(log)
        if error is not None:
            raise runner.RunError(f"{folder}/deck.sp: {error}")
        return runner.Result(folder / "deck.sp", runner.parse_figures(log, owed, folder), log)
    monkeypatch.setattr(runner, "run_deck", run_deck)
    monkeypatch.setattr(corners, "SLICE_RUNS", tmp_path / "slice")


def slice_file(tmp_path):
    path = tmp_path / "drwb_sa.spice"
    path.write_text(f".subckt drwb_sa {' '.join(sa.PORTS)}\n.ends\n")
    return path


def test_a_slice_run_that_measures_its_figure_to_fail_is_kept(tmp_path, monkeypatch):
    fake_deck(monkeypatch, tmp_path, SENSED + NOT_SETTLED + "\n" + OWED_FAILED,
              "ngspice reported: meas tran sae_dout_ns when v(sae)=-1.000000e+00 failed!")
    run = corners.run_slice("sa_output", B, slice_file(tmp_path))
    assert run.missing == ["sae_dout_ns"] and run.figures == {}
    assert run.reason == NOT_SETTLED
    assert run.printed["sensed_two"] == pytest.approx(0.01506506)


@pytest.mark.parametrize("log, reason", [
    ("offset search gave no flip: bracketed 0 after pass 0, last drive 0.6 V\n",
     "offset search gave no flip: bracketed 0 after pass 0, last drive 0.6 V"),
    ("drive_mv = 12.5\n", "the deck printed no reason")])
def test_a_slice_run_without_its_figure_is_kept(tmp_path, monkeypatch, log, reason):
    fake_deck(monkeypatch, tmp_path, log)
    run = corners.run_slice("sa_offset", B, slice_file(tmp_path))
    assert run.missing == ["offset_mv"] and run.reason == reason


@pytest.mark.parametrize("log, error, message", [
    (SENSED + " meas tran sensed_two find apart when v(sae)=0.6 rise=2 failed!\n" + OWED_FAILED,
     "ngspice reported: meas tran sensed_two failed!", "ngspice reported"),
    (OWED_FAILED + "Error: no such vector v(xdut.in)\n", "ngspice reported: Error: no such vector",
     "ngspice reported"),
    (OWED_FAILED, "ngspice exited with 1", "exited with 1"),
    ("sae_dout_ns = x1\n", None, "not understood")])
def test_a_slice_run_with_an_ngspice_error_fails(tmp_path, monkeypatch, log, error, message):
    fake_deck(monkeypatch, tmp_path, log, error)
    with pytest.raises(runner.RunError, match=message):
        corners.run_slice("sa_output", B, slice_file(tmp_path))


def test_a_slice_run_of_another_block_fails(tmp_path):
    with pytest.raises(StudyError, match="not a testbench of drwb_sa"):
        corners.run_slice("column_write", B, slice_file(tmp_path))


def slice_log(folder):
    """What each slice bench prints, with sa_output failing at tt, 1.2 V, -40 C."""
    name = Path(folder).parent.name
    if name == "sa_output" and Path(folder).name.startswith("tt_1.2V_-40C"):
        return SENSED + NOT_SETTLED + "\n" + OWED_FAILED, "ngspice reported: meas tran sae_dout_ns failed!"
    return {"sa_offset": "offset_mv = 0.12\n", "sa_kickback": "kick_mv = 0.03\n",
            "sa_output": SENSED + "sae_dout_ns = 1.7\n"}[name], None


def test_slice_study_lists_where_the_slice_stops(tmp_path, monkeypatch, capsys):
    def run_deck(deck, folder, owed=(), includes=()):
        folder = Path(folder)
        folder.mkdir(parents=True)
        log, error = slice_log(folder)
        (folder / "run.out").write_text(log)
        if error:
            raise runner.RunError(f"{folder}/deck.sp: {error}")
        return runner.Result(folder / "deck.sp", runner.parse_figures(log, owed, folder), log)
    monkeypatch.setattr(runner, "run_deck", run_deck)
    monkeypatch.setattr(corners, "SLICE_RUNS", tmp_path / "slice")
    report = tmp_path / "sa_corners.rst"
    netlist_path = slice_file(tmp_path)
    assert corners.main(["corners", "--block", "drwb_sa", "--netlist", str(netlist_path),
                         "-j", "2", "--report", str(report)]) == 0
    text = report.read_text()
    assert f"--netlist {netlist_path} -j 2`` made this page" in text and "135 ngspice runs" in text
    assert "The slice stops working at 1 of the 45 points: tt/1.2V/-40C." in text
    assert NOT_SETTLED in text
    assert "The slice stops working at 1 of the 45 points" in capsys.readouterr().out


def test_slice_study_fails_on_an_ngspice_error(tmp_path, monkeypatch, capsys):
    fake_deck(monkeypatch, tmp_path, "Error: no such vector v(sae)\n",
              "ngspice reported: Error: no such vector v(sae)")
    report = tmp_path / "sa_corners.rst"
    assert corners.main(["corners", "--block", "drwb_sa", "--netlist", str(slice_file(tmp_path)),
                         "-j", "2", "--report", str(report)]) == 1
    assert "no such vector" in capsys.readouterr().err
    assert not report.exists()
    # the queued runs were dropped once the first failed
    assert len(list((tmp_path / "slice").glob("*/*"))) < 135


# the project's own rows

def test_project_rows_follow_the_locked_ones(project, limits):
    assert [row.name for row in project.rows[:len(limits.rows)]] == [row.name for row in limits.rows]
    delay = project.row("sa_output_delay")
    assert delay.figure == "sa_output.sae_dout_ns" and delay.stretch and not corners.has_bound(delay)
    assert [point.corner for point in project.points("sa_output_delay")] == [
        corner.name for corner in project.corners]
    assert corners.binding_rows(project, "drwb_sa") == [project.row("sa_offset_systematic")]


@pytest.mark.parametrize("text, message", [
    (None, "not found"), ("[[spec]\n", "z8t.toml"), ('spec = "x"\n', "not a list of tables"),
    ('[[spec]]\nname = "kickback"\nfigure = "sa_kickback.kick_mv"\n', "repeats the row"),
    ('[[spec]]\nname = "x"\nfigure = "nodot"\n', "is not BENCH.NAME")])
def test_project_rows_missing_or_garbled_fail(tmp_path, text, message):
    config = tmp_path / "z8t.toml"
    if text is not None:
        config.write_text(text)
    with pytest.raises((StudyError, spec.SpecError), match=message):
        corners.project_spec(config=config)


# the column

WRITE_PERIOD_NS = 12.0
COLUMN_TIMES = {"column_read": [110.0, 105.0], "column_write": [31.0, 29.0],
                "column_powerup": [30.0, 28.7]}
ROWS_JUDGED = {"column_read": 2, "column_write": 2, "column_powerup": 1}


def column_run(point, figures=None, cycle=6.0, reason=""):
    figures = {"wb_slack_ns": 0.5, "wwl_close_ns": 1.5} if figures is None else figures
    period = WRITE_PERIOD_NS if point.vdd < 1.5 else 5.0
    return corners.ColumnRun("column_write", point, figures, period,
                             None if cycle is None else cycle * period / WRITE_PERIOD_NS,
                             reason, 30.0, None if cycle is None else 1e-4)


def column_study(changes=None):
    """Write-bench runs over the grid; changes maps (process, vdd, temp) to a run's arguments."""
    runs = []
    for point in corners.grid():
        change = (changes or {}).get((point.process, point.vdd, point.temp), {})
        runs.append(column_run(point, **change))
    return corners.ColumnStudy("column_write", dict(COLUMN_TIMES), runs)


def column_netlists():
    paths = tuple(corners.ROOT / "build" / "runs" / "benches" / "netlists" / digest / name
                  for digest, name in (("0123456789", "z8t_cell.spice"),
                                       ("1234567890", "drwb_sa.spice"),
                                       ("2345678901", "z8t_column16.spice")))
    return corners.ColumnNetlists(paths, ("extraction, build/extracted/z8t_cell.spice",
                                          "extraction, build/extracted/drwb_sa.spice",
                                          "schematic, sizes of design/sizes.toml"), True)


@pytest.mark.parametrize("order", [1, -1])
def test_column_pick_of_the_faster_in_both_orders(order):
    times = dict(list({"column_write": [40.0, 31.0], "column_powerup": [28.1, 30.0]}.items())[::order])
    # 31.0 s is 10.3 % above 28.1 s, just past the spread
    assert corners.pick_bench(times, ROWS_JUDGED) == "column_powerup"


@pytest.mark.parametrize("order", [1, -1])
def test_column_pick_within_the_spread_takes_more_rows(order):
    times = dict(list({"column_write": [30.9], "column_powerup": [28.1]}.items())[::order])
    # 30.9 s is 9.96 % above 28.1 s
    assert corners.pick_bench(times, ROWS_JUDGED) == "column_write"
    assert corners.pick_bench(dict(list(COLUMN_TIMES.items())[::order]), ROWS_JUDGED) == "column_write"


@pytest.mark.parametrize("order", [1, -1])
def test_column_pick_of_equal_rows_keeps_the_faster(order):
    times = dict(list({"column_read": [29.5], "column_write": [29.0]}.items())[::order])
    assert corners.pick_bench(times, ROWS_JUDGED) == "column_write"


@pytest.mark.parametrize("times", [{}, {"column_write": []}, {"column_write": [0.0]},
                                   {"column_write": [float("nan")]}, {"column_write": ["29"]},
                                   {"column_write": [True]}])
def test_column_pick_of_nothing_or_garbled_fails(times):
    with pytest.raises(StudyError, match="no bench|not all positive"):
        corners.pick_bench(times, ROWS_JUDGED)


def test_column_rows_and_figures(limits):
    rows = corners.binding_rows(limits, "z8t_column16")
    assert {row.name: row.bench for row in rows} == {
        "read_access": "column_read", "sense_margin": "column_read",
        "writeback_slack": "column_write", "writeback_close": "column_write",
        "powerup_recovery": "column_powerup"}
    for figure in corners.COLUMN_FIGURES:
        assert corners.row_of(limits, figure).name == figure.row
        assert figure.name in benches.bench(figure.bench).figures
    with pytest.raises(StudyError, match="judges no binding row"):
        corners.column_rows(limits, "write_trip")


def test_deck_edges_name_edges_of_the_timing_tables():
    from flux_octet import column_timing
    for name, edges in corners.DECK_EDGES.items():
        labels = [label for label, *_ in column_timing.RUNS[name][0]]
        assert set(edges) <= set(labels)
        assert all(figure.startswith("t_") for figure in edges.values())


@pytest.mark.parametrize("slack, stops", [(-0.001, True), (0.0, False)])
def test_column_stops_just_past_a_bound(limits, slack, stops):
    run = column_run(B, {"wb_slack_ns": slack, "wwl_close_ns": 1.5})
    found = corners.column_stops(limits, [column_run(A), run])
    assert bool(found) is stops
    if stops:
        assert found == [(B, "wb_slack_ns is -0.001 ns against at least 0 ns (writeback_slack)", "")]


@pytest.mark.parametrize("cycle, stops", [(12.001, True), (12.0, False)])
def test_column_stops_just_past_the_period(limits, cycle, stops):
    found = corners.column_stops(limits, [column_run(B, cycle=cycle)])
    assert bool(found) is stops
    if stops:
        assert "past the 12 ns period" in found[0][1] and "12.001" in found[0][1]


def test_column_stops_at_a_missing_figure(limits):
    run = column_run(B, {"wwl_close_ns": 1.5}, cycle=None, reason="write-back not timed: (0, 1)")
    assert run.missing == ["wb_slack_ns"]
    assert corners.column_stops(limits, [run]) == [(B, "no wb_slack_ns", "write-back not timed: (0, 1)")]


def test_column_stops_on_a_garbled_figure_fail(limits):
    with pytest.raises(StudyError, match="wb_slack_ns"):
        corners.column_stops(limits, [column_run(B, {"wb_slack_ns": float("inf"), "wwl_close_ns": 1.0})])


def test_deck_reason():
    log = "cell_errors = 0\nNote: gmin stepping\nwrite-back not timed: half-selected cycles timed (0, 1)\n"
    assert corners.deck_reason(log) == "write-back not timed: half-selected cycles timed (0, 1)"
    assert corners.deck_reason("access not measured: DOUT settled (0)") .startswith("access not")
    assert corners.deck_reason("nothing to say\n") == ""
    assert corners.deck_reason(SENSED + NOT_SETTLED + "\n" + OWED_FAILED) == NOT_SETTLED
    assert corners.deck_reason("offset search gave no flip: bracketed 0\n").startswith("offset search")


def test_column_page_where_the_column_works(limits):
    text = corners.column_corners_text(limits, column_study(), column_netlists(), INFO)
    lines = text.splitlines()
    assert lines[0].startswith(".. generated by flux_octet.corners") and "--block z8t_column16" in lines[0]
    assert "The column works at every point of the grid." in text
    assert "closest by 2.500 ns" in text
    assert "stops" not in [line.split()[-1] for line in lines if line.startswith("ss/")]
    choice = [line for line in lines if line.startswith("column_write") and line.rstrip().endswith("yes")]
    assert len(choice) == 1 and "29.0" in choice[0]
    assert "column_powerup took 28.7 s, which is within the spread" in text
    corner = [line for line in lines if line.startswith("ss/1.2V/125C") and "ss_hot" in line]
    assert len(corner) == 1 and "0.500" in corner[0] and corner[0].rstrip().endswith("works")
    assert "signoff extract signoff/z8t.toml z8t_cell drwb_sa" in text


def test_column_page_names_the_stops(limits):
    changes = {("ss", 1.2, -40.0): {"figures": {"wwl_close_ns": 1.5}, "cycle": None,
                                    "reason": "write-back not timed"},
               ("ff", 1.95, -40.0): {"figures": {"wb_slack_ns": -0.002, "wwl_close_ns": 0.4}},
               ("fs", 1.2, 27.0): {"cycle": 12.5}}
    text = corners.column_corners_text(limits, column_study(changes), column_netlists(), INFO)
    lines = text.splitlines()
    assert ("The column stops working at 3 of the 45 points: ss/1.2V/-40C, ff/1.95V/-40C and "
            "fs/1.2V/27C.") in text
    missing = [line for line in lines if line.startswith("ss/1.2V/-40C") and "none" in line]
    assert len(missing) == 1 and missing[0].rstrip().endswith("stops")
    assert any("no wb_slack_ns" in line and "write-back not timed" in line for line in lines)
    slack = [line for line in lines if line.split()[:2] == ["column_write.wb_slack_ns", "1.95"]][0]
    assert "-0.002" in slack and "ff/1.95V/-40C" in slack and "not met" in slack
    worst = [line for line in lines if line.split()[:2] == ["column_write.wb_slack_ns", "1.2"]][0]
    assert "no figure at 1 point," in worst
    assert any("past the 12 ns period" in line for line in lines)


def test_column_page_of_an_incomplete_grid_fails(limits):
    study = column_study()
    study.runs.pop()
    with pytest.raises(StudyError, match="do not cover"):
        corners.column_corners_text(limits, study, column_netlists(), INFO)
    study = column_study()
    study.runs.append(study.runs[0])
    with pytest.raises(StudyError, match="do not cover"):
        corners.column_corners_text(limits, study, column_netlists(), INFO)


def test_column_page_of_an_untimed_bench_fails(limits):
    study = column_study()
    del study.times["column_write"]
    with pytest.raises(StudyError, match="was not timed"):
        corners.column_corners_text(limits, study, column_netlists(), INFO)


# the cycle of a column run, from a waveform like the one column_write writes

# edges of the write with SEL low after its clock edge (ns): (vector, rising, time)
WRITE_WAVES = (("v(xdut.pre_b)", True, 0.7), ("v(xdut.rwl0)", False, 1.4), ("v(xdut.sae)", True, 1.8),
               ("v(xdut.wbe)", True, 2.0), ("v(xdut.wbl)", False, 2.5), ("v(xdut.wwl0)", True, 3.0),
               ("v(xdut.xtimer.wwlr)", True, 3.2), ("v(xdut.wwl0)", False, 4.2),
               ("v(xdut.pre_b)", False, 5.7), ("v(xdut.rwl0)", True, 6.0))
WAVE_START = 14.5e-9
RAMP = 20e-12


def write_waves(path, vdd=1.2, leave_out=(), drop=None):
    import numpy as np
    time = np.arange(0.0, 40e-9, 5e-12)
    clock = np.interp(time % 12e-9, [0, 2.49e-9, 2.51e-9, 8.49e-9, 8.51e-9, 12e-9],
                      [0, 0, vdd, vdd, 0, 0])
    waves = {"time": time, "v(clk)": clock}
    for name in dict.fromkeys(name for name, _rising, _at in WRITE_WAVES):
        edges = sorted((at, rising) for index, (vector, rising, at) in enumerate(WRITE_WAVES)
                       if vector == name and index not in leave_out)
        # a signal whose first edge falls starts high
        first = min((at, rising) for vector, rising, at in WRITE_WAVES if vector == name)
        start = 0.0 if first[1] else vdd
        knots, levels, level = [0.0], [start], start
        for at, rising in edges:
            moment = WAVE_START + at * 1e-9
            knots += [moment - RAMP / 2, moment + RAMP / 2]
            level_after = vdd if rising else 0.0
            levels += [level, level_after]
            level = level_after
        waves[name] = np.interp(time, knots + [time[-1]], levels + [level])
    waves.pop(drop, None)
    return rawfiles.write(path, waves, plot="Transient Analysis")


def deck_times(shift=0.0):
    # the 10 % crossings of a falling ramp lie 0.4 of the ramp after its middle
    return {"t_wb_zero": WAVE_START + 2.5e-9 + 0.4 * RAMP, "t_open_zero": WAVE_START + 3.0e-9,
            "t_shut_zero": WAVE_START + 4.2e-9 + 0.4 * RAMP + shift,
            "t_pre_zero": WAVE_START + 5.7e-9}


def test_cycle_end_of_a_write(tmp_path):
    path = write_waves(tmp_path / "edges.raw")
    end, error = corners.cycle_end("column_write", path, deck_times(), 1.2, 12e-9)
    assert end == pytest.approx(6.0, abs=1e-4)
    assert error < 1e-4


@pytest.mark.parametrize("shift, fails", [(2.1e-12, True), (-2.1e-12, True), (1.9e-12, False)])
def test_cycle_end_against_the_deck_just_past_the_tolerance(tmp_path, shift, fails):
    path = write_waves(tmp_path / "edges.raw")
    if fails:
        with pytest.raises(StudyError, match="t_shut_zero"):
            corners.cycle_end("column_write", path, deck_times(shift), 1.2, 12e-9)
    else:
        corners.cycle_end("column_write", path, deck_times(shift), 1.2, 12e-9)


def test_cycle_end_without_an_edge(tmp_path):
    path = write_waves(tmp_path / "edges.raw", leave_out=(9,))
    assert corners.cycle_end("column_write", path, {}, 1.2, 12e-9, complete=False) == (None, None)
    with pytest.raises(StudyError, match="the deck timed its cycle, but no rise"):
        corners.cycle_end("column_write", path, deck_times(), 1.2, 12e-9)


def test_cycle_end_of_a_missing_truncated_or_short_waveform_fails(tmp_path):
    path = tmp_path / "edges.raw"
    with pytest.raises(StudyError, match="edges.raw: raw file not found"):
        corners.cycle_end("column_write", path, {}, 1.2, 12e-9)
    write_waves(path)
    path.write_bytes(path.read_bytes()[:-4])
    with pytest.raises(StudyError, match="edges.raw"):
        corners.cycle_end("column_write", path, {}, 1.2, 12e-9)
    write_waves(path, drop="v(xdut.xtimer.wwlr)")
    with pytest.raises(StudyError, match=r"edges.raw: no vector v\(xdut.xtimer.wwlr\)"):
        corners.cycle_end("column_write", path, {}, 1.2, 12e-9)


def test_column_netlists_need_the_extractions(tmp_path):
    with pytest.raises(StudyError, match="signoff extract signoff/z8t.toml z8t_cell"):
        corners.column_netlists(tmp_path / "z8t_cell.spice", tmp_path / "drwb_sa.spice")
    with pytest.raises(StudyError, match="not both"):
        corners.column_netlists(tmp_path / "z8t_cell.spice", schematic=True)


def test_column_netlists_of_the_schematics():
    found = corners.column_netlists(schematic=True)
    assert [path.name for path in found.paths] == ["z8t_cell.spice", "drwb_sa.spice",
                                                   "z8t_column16.spice"]
    assert not found.extracted and "schematics" in found.label
    assert found.digest == corners.column_netlists(schematic=True).digest


def test_column_main_without_a_slice_extraction_fails(tmp_path, capsys):
    report = tmp_path / "column_corners.rst"
    cell_netlist = tmp_path / "z8t_cell.spice"
    cell_netlist.write_text(netlist.cell_netlist(SIZES))
    assert corners.main(["corners", "--block", "z8t_column16", "--netlist", str(cell_netlist),
                         "--slice-netlist", str(tmp_path / "none.spice"),
                         "--report", str(report)]) == 1
    assert "signoff extract signoff/z8t.toml drwb_sa" in capsys.readouterr().err
    assert not report.exists()


def test_column_has_no_monte_carlo(tmp_path, capsys):
    report = tmp_path / "column_mc.rst"
    assert corners.main(["mc", "--block", "z8t_column16", "--report", str(report)]) == 1
    assert "no mc study" in capsys.readouterr().err
    assert not report.exists()


@pytest.mark.ngspice
def test_column_write_on_the_schematics():
    found = corners.run_column("column_write", Point("tt", "tt", 1.8, 27.0),
                               corners.column_netlists(schematic=True), "pytest")
    assert found.missing == [] and found.reason == ""
    assert found.figures["wb_slack_ns"] > 0 and found.figures["wwl_close_ns"] > 0
    assert found.period_ns == pytest.approx(5.0)
    # the write with SEL low ends at 2.3 ns at tt, 1.8 V (Column description, section Timing)
    assert 1.5 < found.cycle_ns < 3.5
    assert found.edge_error_ns < corners.EDGE_TOLERANCE_NS


def test_netlist_ports_on_a_continuation_line(tmp_path):
    path = tmp_path / "drwb_sa.spice"
    first, rest = " ".join(sa.PORTS[:15]), " ".join(sa.PORTS[15:])
    path.write_text(f"* magic\n\n.subckt drwb_sa {first}\n+ {rest}\nX0 a b c d n\n.ends\n")
    assert corners.check_netlist(path, "drwb_sa") == path
    path.write_text(f".subckt drwb_sa {first}\n+ {rest} EXTRA\n.ends\n")
    with pytest.raises(StudyError, match="is not drwb_sa"):
        corners.check_netlist(path, "drwb_sa")


FAILED_MEASURE = (" meas tran t_dout_zero when towards=0 rise=1 td=2.888440e-08 failed!\n"
                  "Error: measure  t_dout_zero  when(WHEN) : out of interval\n")


@pytest.mark.parametrize("log, alone", [
    (FAILED_MEASURE, True),
    (FAILED_MEASURE + 'Error: RHS "(time gt t_dout_zero) and (time le t_next)" invalid\n', True),
    (FAILED_MEASURE + 'Error: RHS "(time gt t_other) and (time le t_next)" invalid\n', False),
    (FAILED_MEASURE + "Error: measure  t_sae_one  when(WHEN) : out of interval\n", False),
    (FAILED_MEASURE + "Error: no such vector v(xdut1.xsa.in)\n", False),
    ("Error: measure  t_dout_zero  when(WHEN) : out of interval\n", False),
    ("access_ns = 1.2\n", False)])
def test_only_failed_measurements_keep_a_run(log, alone):
    assert corners.measures_failed_alone(log) is alone


def test_only_failed_measurements_of_owed_figures_keep_a_run():
    assert corners.measures_failed_alone(OWED_FAILED, ("sae_dout_ns",))
    assert not corners.measures_failed_alone(FAILED_MEASURE, ("sae_dout_ns",))
    assert not corners.measures_failed_alone(FAILED_MEASURE + OWED_FAILED, ("sae_dout_ns",))


def test_a_run_with_a_failed_measurement_keeps_its_figures(tmp_path, monkeypatch):
    def run_deck(deck, folder, owed=(), includes=()):
        folder.mkdir(parents=True)
        (folder / "run.out").write_text(FAILED_MEASURE + "dv_sae_mv = -1158.59\n")
        raise runner.RunError(f"{folder}/deck.sp: ngspice reported: meas tran t_dout_zero failed!")
    monkeypatch.setattr(runner, "run_deck", run_deck)
    log, figures = corners.deck_output("deck", tmp_path / "run", ())
    assert figures == {"dv_sae_mv": -1158.59} and "failed!" in log


@pytest.mark.parametrize("log, message", [
    (FAILED_MEASURE + "Error: no such vector v(sae)\n", "ngspice reported"),
    (None, "ngspice reported"),
    (FAILED_MEASURE + "dv_sae_mv = x1\n", "not understood")])
def test_a_run_with_another_error_fails(tmp_path, monkeypatch, log, message):
    def run_deck(deck, folder, owed=(), includes=()):
        folder.mkdir(parents=True)
        if log is not None:
            (folder / "run.out").write_text(log)
        raise runner.RunError(f"{folder}/deck.sp: ngspice reported: something")
    monkeypatch.setattr(runner, "run_deck", run_deck)
    with pytest.raises(runner.RunError, match=message):
        corners.deck_output("deck", tmp_path / "run", ())


def test_a_run_that_ngspice_ended_fails(tmp_path, monkeypatch):
    def run_deck(deck, folder, owed=(), includes=()):
        folder.mkdir(parents=True)
        (folder / "run.out").write_text(FAILED_MEASURE)
        raise runner.RunError(f"{folder}/deck.sp: ngspice exited with 1")
    monkeypatch.setattr(runner, "run_deck", run_deck)
    with pytest.raises(runner.RunError, match="exited with 1"):
        corners.deck_output("deck", tmp_path / "run", ())


def test_pooled_keeps_the_order_of_its_jobs():
    assert corners.pooled(lambda a, b: a - b, [(5, 1), (1, 5), (3, 3)], 2) == [4, -4, 0]


def test_pooled_drops_queued_jobs_after_a_failure():
    done = []

    def job(index):
        if index == 0:
            raise runner.RunError("first run failed")
        done.append(index)

    with pytest.raises(runner.RunError, match="first run failed"):
        corners.pooled(job, [(index,) for index in range(20)], 1)
    # the one worker may have taken the next job before the queue was dropped
    assert len(done) <= 1
