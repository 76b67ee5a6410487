import math

import pytest

from flux_octet import size, spec as specmod
from flux_octet.blocks import sizes as sizesmod
from flux_octet.blocks.sizes import Size
from flux_octet.hand.cell import HalfSelect
from flux_octet.spec import Point

LIMITS = size.Limits(write_min_mv=300, snm_min_mv=150, flips_max=0, seeds=40, area_max_um2=12)
FS_COLD = Point("fs_cold", "fs", 1.2, -40.0)
FS_HOT = Point("fs_cold", "fs", 1.2, 125.0)
TT = Point("tt", "tt", 1.2, 27.0)


class StubModel:
    """Monotone stand-ins for the hand figures: PG helps the write, PD helps the hold."""

    limits = LIMITS

    def __init__(self, finger_strength=(1.0, 0.8)):
        self.finger_strength = finger_strength

    def write_trips(self, sizes):
        pg = sizes["pg"]
        strength = self.finger_strength[pg.nf - 1] * pg.total_w
        return {FS_COLD: 200 + 100 * strength - 20 * sizes["pd"].w, TT: 500.0}

    def snms(self, sizes):
        return {TT: 400.0}

    def worst_halfselect(self, sizes):
        z = 10 * sizes["pd"].w - 3 * sizes["pg"].total_w
        return TT, HalfSelect(0.5, 0.9, 0.02 * z, 0.02, 40)


# limits and picks

def test_limits_come_from_the_locked_file():
    limits = size.Limits.from_spec(specmod.load())
    assert (limits.write_min_mv, limits.snm_min_mv, limits.flips_max, limits.seeds,
            limits.area_max_um2) == (300, 150, 0, 40, 12)


def test_limits_without_a_bound_fail():
    text = specmod.LIMITS.read_text().replace('figure = "write_trip.trip_mv"\nmin = 300\n',
                                              'figure = "write_trip.trip_mv"\n')
    with pytest.raises(size.SizingError):
        size.Limits.from_spec(specmod.parse(text))


def test_worst_picks_the_least_in_either_order():
    assert size.worst({FS_COLD: 310.0, FS_HOT: 320.0}) == (FS_COLD, 310.0)
    assert size.worst({FS_HOT: 320.0, FS_COLD: 310.0}) == (FS_COLD, 310.0)
    assert size.worst({FS_COLD: 330.0, FS_HOT: 320.0}) == (FS_HOT, 320.0)


@pytest.mark.parametrize("values", [{}, {FS_COLD: math.nan}, {FS_COLD: "310"}, {FS_COLD: None}])
def test_worst_refuses_missing_or_garbled_figures(values):
    with pytest.raises(size.SizingError):
        size.worst(values)


def test_widths_stay_on_the_grid():
    found = size.widths(0.42, 0.5)
    assert found[0] == 0.42 and found[-1] == 0.5 and len(found) == 17
    with pytest.raises(size.SizingError):
        size.widths(0.415, 0.5)
    with pytest.raises(size.SizingError):
        size.widths(0.421, 0.5)


def test_smallest_finds_the_first_candidate_that_meets():
    candidates = size.widths(0.42, 1.5)
    assert size.smallest(candidates, lambda w: w >= 1.1) == 1.1
    assert size.smallest(candidates, lambda w: w >= 0.42) == 0.42
    assert size.smallest(candidates, lambda w: w >= 1.5) == 1.5
    assert size.smallest(candidates, lambda w: False) is None
    with pytest.raises(size.SizingError):
        size.smallest([], lambda w: True)


def test_write_check_just_past_the_limit():
    edge = LIMITS.write_min_mv + size.WRITE_GUARD_MV
    assert size.write_meets(edge, LIMITS)
    assert not size.write_meets(edge - 0.01, LIMITS)


def test_snm_check_just_past_the_limit():
    edge = LIMITS.snm_min_mv + size.SNM_GUARD_MV
    assert size.snm_meets(edge, LIMITS)
    assert not size.snm_meets(edge - 0.01, LIMITS)


def test_halfselect_check_just_past_the_guard():
    sigma = 0.02
    assert size.halfselect_meets(HalfSelect(0.5, 0.9, size.HALFSELECT_SIGMAS * sigma, sigma, 40))
    assert not size.halfselect_meets(HalfSelect(0.5, 0.9, size.HALFSELECT_SIGMAS * sigma - 1e-4, sigma, 40))
    assert not size.halfselect_meets(HalfSelect(0.9, 0.9, 0.0, 0.0, 40))


def test_flips_check():
    assert size.flips_meet([0] * 40, LIMITS)
    assert not size.flips_meet([0] * 39 + [1], LIMITS)
    with pytest.raises(size.SizingError):
        size.flips_meet([0] * 39, LIMITS)
    with pytest.raises(size.SizingError):
        size.flips_meet([0] * 39 + [2], LIMITS)
    with pytest.raises(size.SizingError):
        size.flips_meet([0] * 39 + ["x"], LIMITS)


# choice

def test_choice_without_area_takes_the_least_pg_width():
    choice = size.choose(StubModel((1.0, 0.8)))
    assert choice.sizes["pg"].nf == 1
    assert not choice.area_known and choice.notes
    pgs = [option.sizes["pg"] for option in choice.options]
    assert {pg.nf for pg in pgs} == {1, 2}
    choice = size.choose(StubModel((0.8, 1.0)))
    assert choice.sizes["pg"].nf == 2


def test_choice_meets_every_hand_check():
    model = StubModel()
    choice = size.choose(model)
    sizes = choice.sizes
    assert size.write_meets(size.worst(model.write_trips(sizes))[1], LIMITS)
    assert size.halfselect_meets(model.worst_halfselect(sizes)[1])
    smaller = dict(sizes, pg=Size(sizes["pg"].w - 0.005, 0.15, sizes["pg"].nf))
    assert not size.write_meets(size.worst(model.write_trips(smaller))[1], LIMITS)
    assert sizes["pu"] == size.PULL_UP and sizes["nr"] == size.READ


def test_choice_with_area_takes_the_least_area_either_way():
    def folded_smaller(sizes):
        return (5.1 if sizes["pg"].nf == 2 else 6.3), 2.0

    def single_smaller(sizes):
        return (5.1 if sizes["pg"].nf == 1 else 6.3), 2.0

    assert size.choose(StubModel(), area=folded_smaller).sizes["pg"].nf == 2
    assert size.choose(StubModel(), area=single_smaller).sizes["pg"].nf == 1
    over = size.choose(StubModel(), area=lambda sizes: (7.0, 2.0))
    assert any("above" in note for note in over.notes)
    under = size.choose(StubModel(), area=lambda sizes: (5.0, 2.0))
    assert not any("above" in note for note in under.notes)


def test_choice_fails_when_nothing_meets():
    class Hopeless(StubModel):
        def write_trips(self, sizes):
            return {FS_COLD: 100.0}
    with pytest.raises(size.SizingError):
        size.choose(Hopeless())


@pytest.mark.parametrize("area", [(0.0, 2.0), (5.0, math.nan), ("5", 2.0)])
def test_area_model_output_is_checked(area):
    with pytest.raises(size.SizingError):
        size.area_um2(lambda sizes: area, {})


def test_area_model_is_absent_or_gives_a_positive_area():
    model = size.area_model()
    if model is not None:
        sizes = size.cell_sizes(Size(0.72, 0.15), Size(1.1, 0.15))
        assert 0 < size.area_um2(model, sizes)


def test_area_model_missing_from_the_generator(monkeypatch):
    import flux_octet.layout.cell as layout_cell
    monkeypatch.delattr(layout_cell, "area_model")
    assert size.area_model() is None


# output

def test_sizes_text_round_trips(tmp_path):
    sizes = size.cell_sizes(Size(0.72, 0.15), Size(0.63, 0.15, 2))
    path = tmp_path / "sizes.toml"
    path.write_text(size.sizes_text(sizes))
    assert path.read_text().splitlines()[0].startswith("# generated by flux_octet.size")
    assert sizesmod.load("z8t_cell", path) == sizes


def test_committed_sizes_name_their_generator():
    first = sizesmod.SIZES.read_text().splitlines()[0]
    assert first.startswith("# generated by flux_octet.size")
    sizesmod.load("z8t_cell")


def test_widened_pull_up():
    sizes = size.widened_pull_up(size.cell_sizes(Size(0.72, 0.15), Size(1.1, 0.15)))
    assert sizes["pu"] == Size(1.26, 0.15, 1)
    assert sizes["pd"] == Size(0.72, 0.15)


def make_check(write_spice=320.0, flips=None, write_hand=315.0):
    return size.Check(
        write_hand={FS_COLD: write_hand}, write_spice={FS_COLD: write_spice},
        halfselect_hand={}, watch_hand={}, watch_flips={},
        flips=flips if flips is not None else [0] * 40, q_end_mv=[500.0] * 40,
        nominal_low_mv=500.0, snm_hand={FS_COLD: 400.0}, snm_spice={FS_COLD: 390.0},
        fault_hand={FS_COLD: 280.0}, fault_spice={FS_COLD: 285.0},
        retention_hand={FS_COLD: 250.0}, retention_spice={FS_COLD: 260.0})


def test_judge_passes_a_good_check():
    assert size.judge(make_check(), LIMITS) == []


@pytest.mark.parametrize("check, words", [
    (make_check(write_spice=299.9, write_hand=299.9), "below"),
    (make_check(flips=[1] + [0] * 39), "flipped"),
    (make_check(write_spice=320.0, write_hand=320.0 - size.WRITE_TOLERANCE_MV - 0.1), "from ngspice"),
])
def test_judge_finds_each_problem(check, words):
    problems = size.judge(check, LIMITS)
    assert len(problems) == 1 and words in problems[0]


# against ngspice

@pytest.mark.ngspice
def test_widened_pull_up_fails_the_write_trip_at_fs_hot():
    from flux_octet import benches, devices
    from flux_octet.hand import cell as hand

    sizes = size.widened_pull_up(sizesmod.load("z8t_cell"))
    hand_mv = 1000 * hand.write_trip(devices.measure("fs", 1.2, 125.0), sizes, 1.2).trip_v
    spice_mv = benches.run("write_trip", FS_HOT, sizes=sizes)["trip_mv"]
    assert hand_mv < LIMITS.write_min_mv
    assert spice_mv < LIMITS.write_min_mv
    assert abs(hand_mv - spice_mv) <= size.WRITE_TOLERANCE_MV
