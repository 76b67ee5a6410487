import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from flux_octet import handcheck
from flux_octet.blocks.sizes import Size
from flux_octet.corners import RunInfo
from flux_octet.handcheck import FIGURES, TOLERANCES, HandCheckError
from flux_octet.spec import Point

A = Point("tt", "tt", 1.2, 27.0)
B = Point("fs", "fs", 1.2, -40.0)
TRIP = handcheck.figure("write_trip")
SNM = handcheck.figure("hold_snm")

# fixed sizes, so that the sizing engine can move the design without moving these cases
SIZES = {"pu": Size(0.42, 0.15), "pd": Size(0.84, 0.15), "pg": Size(1.26, 0.15), "nr": Size(0.84, 0.15)}
SPICE_POINT = Point("tt", "tt", 1.2, 27.0)


def key(point):
    return handcheck.point_key(point)


def second_methods() -> str:
    from flux_octet import ROOT
    text = (ROOT / "doc" / "cell.rst").read_text()
    start = text.index("\nSecond methods\n")
    end = text.index("\nDeliberate faults\n", start)
    return text[start:end]


def documented_tolerances(text=None) -> dict:
    """(tolerance, unit) of every figure in the table of the hand model in Second methods."""
    titles = {item.title: item.name for item in FIGURES}
    found = {}
    for line in (text or second_methods()).splitlines():
        for title, name in titles.items():
            if line.startswith(f"{title}  "):
                words = line[len(title):].split()
                assert len(words) >= 2 and re.fullmatch(r"[0-9.]+", words[0]), line
                found[name] = (float(words[0]), words[1])
    return found


def frame_of(hand_trips, spice_trips, points=(A, B)):
    hand = {key(p): {"write_trip": value} for p, value in zip(points, hand_trips)}
    spice = {key(p): {"trip_mv": value} for p, value in zip(points, spice_trips)}
    return handcheck.compare(points, hand, spice, [TRIP])


# table and picks

def test_every_figure_has_a_positive_tolerance():
    assert set(TOLERANCES) == {item.name for item in FIGURES}
    for item in FIGURES:
        assert handcheck.tolerance_of(item.name, TOLERANCES) > 0


def test_compare_takes_hand_less_ngspice():
    frame = frame_of([310.0, 330.0], [320.0, 325.5])
    assert list(frame["point"]) == [A.label, B.label]
    assert list(frame["difference"]) == pytest.approx([-10.0, 4.5])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_largest_magnitude_in_both_orders(order):
    points = (A, B)[::order]
    hand = [300.0, 330.0][::order]
    spice = [305.0, 322.0][::order]
    pick = handcheck.worst(frame_of(hand, spice, points)).loc["write_trip"]
    assert pick["point"] == B.label
    assert pick["difference"] == pytest.approx(8.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_counts_a_negative_difference_by_its_size(order):
    points = (A, B)[::order]
    hand = [300.0, 330.0][::order]
    spice = [309.0, 322.0][::order]
    pick = handcheck.worst(frame_of(hand, spice, points)).loc["write_trip"]
    assert pick["point"] == A.label
    assert pick["difference"] == pytest.approx(-9.0)


def test_worst_keeps_the_first_of_equal_magnitudes():
    pick = handcheck.worst(frame_of([310.0, 300.0], [300.0, 310.0])).loc["write_trip"]
    assert pick["point"] == A.label
    pick = handcheck.worst(frame_of([300.0, 310.0], [310.0, 300.0], (B, A))).loc["write_trip"]
    assert pick["point"] == B.label


# tolerance

def test_value_at_the_tolerance_passes():
    tolerance = TOLERANCES["write_trip"]
    assert handcheck.misses(frame_of([300.0 + tolerance, 300.0 - tolerance], [300.0, 300.0])).empty


@pytest.mark.parametrize("sign", [1, -1])
def test_value_just_past_the_tolerance_misses(sign):
    tolerance = TOLERANCES["write_trip"]
    missed = handcheck.misses(frame_of([300.0, 300.0 + sign * (tolerance + 0.01)], [300.0, 300.0]))
    assert list(missed["point"]) == [B.label]
    assert missed["excess"].iloc[0] == pytest.approx(0.01)


def test_factor_of_two_and_swapped_sense_miss():
    spice = 320.0
    for wrong in (2 * spice, spice / 2, 1200.0 - spice, -spice):
        assert not handcheck.misses(frame_of([wrong, spice], [spice, spice])).empty


@pytest.mark.parametrize("item", FIGURES, ids=[item.name for item in FIGURES])
@pytest.mark.parametrize("spice", [0.05, 1.0, 7.0, 30.0, 320.0, 1100.0, -25.0])
def test_factor_of_two_and_swapped_sign_miss_at_every_size(item, spice):
    for wrong in (2 * spice, spice / 2, -spice):
        hand = {key(A): {item.name: wrong}}
        frame = handcheck.compare([A], hand, {key(A): {item.measure: spice}}, [item])
        assert len(handcheck.misses(frame)) == 1, (item.name, spice, wrong)


@pytest.mark.parametrize("sign", [1, -1])
def test_value_just_past_the_relative_bound_misses(sign):
    # 20 mV is small enough that 40 % of it, 8 mV, binds before the 15 mV tolerance
    spice = 20.0
    bound = handcheck.RELATIVE * spice
    assert bound < TOLERANCES["write_trip"]
    missed = handcheck.misses(frame_of([300.0, spice + sign * (bound + 0.01)], [300.0, spice]))
    assert list(missed["point"]) == [B.label]
    assert missed["tolerance"].iloc[0] == pytest.approx(bound)
    assert missed["excess"].iloc[0] == pytest.approx(0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_value_just_inside_both_bounds_passes(sign):
    small, large = 20.0, 300.0
    inside = [large + sign * (TOLERANCES["write_trip"] - 0.01),
              small + sign * (handcheck.RELATIVE * small - 0.01)]
    assert handcheck.misses(frame_of(inside, [large, small])).empty


def test_zero_ngspice_value_allows_no_difference():
    assert handcheck.misses(frame_of([300.0, 0.0], [300.0, 0.0])).empty
    assert len(handcheck.misses(frame_of([300.0, 0.01], [300.0, 0.0]))) == 1


def test_figure_without_tolerance_fails():
    with pytest.raises(HandCheckError, match="no tolerance"):
        handcheck.misses(frame_of([300.0, 300.0], [300.0, 300.0]), {"hold_snm": 40.0})
    with pytest.raises(HandCheckError, match="positive"):
        handcheck.misses(frame_of([300.0, 300.0], [300.0, 300.0]), {"write_trip": 0.0})


@pytest.mark.parametrize("value", [-15.0, float("nan"), float("inf"), "15", None, True])
def test_garbled_tolerance_fails(value):
    with pytest.raises(HandCheckError, match="positive"):
        handcheck.misses(frame_of([300.0, 300.0], [300.0, 300.0]), {"write_trip": value})


def test_document_states_the_tolerances_of_the_check():
    stated = documented_tolerances()
    assert stated == {item.name: (TOLERANCES[item.name], item.unit) for item in FIGURES}
    assert f"{handcheck.RELATIVE * 100:g} %" in second_methods()


def test_document_reader_refuses_a_garbled_table():
    text = second_methods().replace("retention voltage  50 mV", "retention voltage  fifty")
    with pytest.raises(AssertionError, match="retention voltage"):
        documented_tolerances(text)
    text = second_methods().replace("N-curve WTI", "N-curve XYZ")
    assert "wti" not in documented_tolerances(text)


# missing or garbled input

@pytest.mark.parametrize("source", ["hand", "ngspice"])
@pytest.mark.parametrize("value", [None, float("nan"), float("inf"), "310", True])
def test_missing_or_non_finite_figure_fails(source, value):
    hand = {key(A): {"write_trip": 310.0}, key(B): {"write_trip": 320.0}}
    spice = {key(A): {"trip_mv": 312.0}, key(B): {"trip_mv": 321.0}}
    table, name = (hand, "write_trip") if source == "hand" else (spice, "trip_mv")
    if value is None:
        del table[key(B)][name]
    else:
        table[key(B)][name] = value
    with pytest.raises(HandCheckError, match=source):
        handcheck.compare([A, B], hand, spice, [TRIP])


@pytest.mark.parametrize("source", ["hand", "ngspice"])
def test_missing_point_fails(source):
    hand = {key(A): {"write_trip": 310.0}, key(B): {"write_trip": 320.0}}
    spice = {key(A): {"trip_mv": 312.0}, key(B): {"trip_mv": 321.0}}
    del (hand if source == "hand" else spice)[key(B)]
    with pytest.raises(HandCheckError, match="no figures at fs/1.2V/-40C"):
        handcheck.compare([A, B], hand, spice, [TRIP])


def test_point_missing_from_the_comparison_fails():
    frame = frame_of([310.0], [312.0], (A,))
    with pytest.raises(HandCheckError, match="no value at fs/1.2V/-40C"):
        handcheck.worst(frame, [A, B])
    with pytest.raises(HandCheckError, match="no value at fs/1.2V/-40C"):
        handcheck.misses(frame, TOLERANCES, [A, B])


def test_figure_missing_at_one_point_fails():
    hand = {key(A): {"write_trip": 310.0, "hold_snm": 400.0}, key(B): {"write_trip": 320.0, "hold_snm": 410.0}}
    spice = {key(A): {"trip_mv": 312.0, "hold_snm_mv": 401.0}, key(B): {"trip_mv": 321.0, "hold_snm_mv": 405.0}}
    frame = handcheck.compare([A, B], hand, spice, [TRIP, SNM])
    frame = frame.drop(frame.index[-1])
    with pytest.raises(HandCheckError, match="hold_snm has no value at fs/1.2V/-40C"):
        handcheck.worst(frame)


def test_empty_or_repeated_input_fails():
    with pytest.raises(HandCheckError):
        handcheck.compare([], {}, {}, [TRIP])
    with pytest.raises(HandCheckError, match="twice"):
        frame_of([310.0, 320.0], [312.0, 321.0], (A, A))
    frame = frame_of([310.0, 320.0], [312.0, 321.0])
    with pytest.raises(HandCheckError):
        handcheck.worst(frame.iloc[0:0])


# figures a source could not give

def test_recorded_failure_is_a_miss_with_its_reason():
    hand = {key(A): {"write_trip": 310.0}, key(B): {}}
    spice = {key(A): {"trip_mv": 312.0}, key(B): {"trip_mv": 321.0}}
    failures = {key(B): {"write_trip": "no hand figure (the N-curve has 5 zeros)"}}
    frame = handcheck.compare([A, B], hand, spice, [TRIP], failures)
    missed = handcheck.misses(frame)
    assert list(missed["point"]) == [B.label]
    assert missed["failure"].iloc[0].startswith("no hand figure")
    assert handcheck.worst(frame).loc["write_trip", "point"] == A.label


def test_figure_failed_everywhere_has_no_worst_point():
    failures = {key(p): {"write_trip": "no ngspice figure (run failed)"} for p in (A, B)}
    frame = handcheck.compare([A, B], {}, {}, [TRIP], failures)
    assert handcheck.worst(frame).loc["write_trip", "point"] is None
    assert len(handcheck.misses(frame)) == 2


def test_failures_of_both_sources_are_joined():
    hand = {key(A): {"write_trip": "no hand figure (a)"}}
    spice = {key(A): {"write_trip": "no ngspice figure (b)"}, key(B): {"hold_snm": "x"}}
    merged = handcheck.merge_failures(hand, spice)
    assert merged[key(A)]["write_trip"] == "no hand figure (a), no ngspice figure (b)"
    assert merged[key(B)] == {"hold_snm": "x"}


def test_run_errors_lose_their_folders():
    from flux_octet import ROOT
    error = RuntimeError(f"{ROOT}/build/runs/benches/ncurve/x/deck.sp: {ROOT}/build/runs/benches/"
                         "ncurve/x/ncurve.txt: expected three zeros, found 5: rising at 1 mV")
    assert handcheck._reason(error) == "expected three zeros, found 5: rising at 1 mV"


# report

def test_report_names_its_run_and_lists_the_misses():
    tolerance = TOLERANCES["write_trip"]
    frame = frame_of([300.0, 300.0 + tolerance + 2.5], [300.0, 300.0])
    info = RunInfo("make hand", "0000000", False, 2, 3, 0.5)
    text = handcheck.report_text(frame, SIZES, info, [TRIP], TOLERANCES, [A, B])
    lines = text.splitlines()
    assert lines[0].startswith(".. generated by flux_octet.handcheck")
    assert "``make hand`` made this page at commit 0000000" in text
    assert f"- write trip at {B.label}: hand {300 + tolerance + 2.5:.1f} mV" in text
    assert "2.5 mV past the" in text
    assert "1 of 2" in text


def test_report_states_the_rule_and_catches_a_factor_of_two_everywhere():
    # 2 mV is far below the 15 mV tolerance, so only the relative bound catches a factor of 2 there
    frame = frame_of([300.0, 2.0], [300.0, 2.0])
    info = RunInfo("make hand", "0000000", False, 2, 3, 0.5)
    text = handcheck.report_text(frame, SIZES, info, [TRIP], TOLERANCES, [A, B])
    assert f"{handcheck.RELATIVE * 100:g} % of the ngspice value" in text
    assert "what the hand model reaches" not in text
    row = next(line for line in text.splitlines() if line.startswith("write trip "))
    assert row.endswith("2 of 2")


def test_report_lists_figures_that_were_not_compared():
    hand = {key(A): {"write_trip": 310.0}, key(B): {}}
    spice = {key(A): {"trip_mv": 312.0}, key(B): {}}
    failures = {key(B): {"write_trip": "no hand figure (x), no ngspice figure (y)"}}
    frame = handcheck.compare([A, B], hand, spice, [TRIP], failures)
    info = RunInfo("make hand", "0000000", False, 2, 3, 0.5)
    text = handcheck.report_text(frame, SIZES, info, [TRIP], TOLERANCES, [A, B])
    assert f"- write trip at {B.label}: no hand figure (x), no ngspice figure (y)" in text
    assert "nan" not in text


def test_report_without_misses_says_so():
    frame = frame_of([300.0, 301.0], [300.0, 300.0])
    info = RunInfo("make hand", "0000000", True, 2, 3, 0.5)
    text = handcheck.report_text(frame, SIZES, info, [TRIP], TOLERANCES, [A, B])
    assert "Every figure is within its tolerance at every point." in text
    assert "uncommitted changes" in text


# against ngspice, one point, fixed sizes

def _spice_at(point, names):
    from flux_octet import benches
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = [pool.submit(benches.run, name, point, sizes=SIZES, tag="pytest-hand")
                   for name in names]
        found = {}
        for future in futures:
            found.update(future.result())
    return found


@pytest.fixture(scope="module")
def cell_at_point():
    from flux_octet import devices
    with ThreadPoolExecutor(max_workers=1) as pool:
        fits = pool.submit(devices.measure, SPICE_POINT.process, SPICE_POINT.vdd, SPICE_POINT.temp)
        spice = _spice_at(SPICE_POINT, ("snm", "write_trip", "retention"))
        return fits.result(), spice


@pytest.fixture(scope="module")
def ncurve_at_point(cell_at_point):
    return cell_at_point[0], _spice_at(SPICE_POINT, ("ncurve",))


def hand_against_spice(name, fits, spice):
    item = handcheck.figure(name)
    hand = handcheck.hand_figures(fits, SIZES, SPICE_POINT.vdd, [name])
    frame = handcheck.compare([SPICE_POINT], {key(SPICE_POINT): hand}, {key(SPICE_POINT): spice}, [item])
    return frame, handcheck.misses(frame)


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["hold_snm", "read_snm", "write_trip", "retention"])
def test_hand_holds_its_tolerance(cell_at_point, name):
    frame, missed = hand_against_spice(name, *cell_at_point)
    assert missed.empty, frame.to_string()


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["svnm", "sinm", "wtv", "wti"])
def test_hand_ncurve_holds_its_tolerance(ncurve_at_point, name):
    frame, missed = hand_against_spice(name, *ncurve_at_point)
    assert missed.empty, frame.to_string()
