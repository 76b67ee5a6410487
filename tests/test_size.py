import math

import numpy as np
import pytest

from flux_octet import size, spec as specmod
from flux_octet.blocks import sizes as sizesmod
from flux_octet.blocks.sizes import Size
from flux_octet.hand import cell as hand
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


def test_sizes_file_holds_every_block(tmp_path):
    from flux_octet.blocks import sa
    from flux_octet.hand import sa as handsa
    sizes = size.cell_sizes(Size(0.92, 0.15), Size(1.23, 0.15), pu=Size(0.42, 0.22))
    path = tmp_path / "sizes.toml"
    path.write_text(size.full_text(sizes))
    assert path.read_text().startswith(size.sizes_text(sizes))
    assert sizesmod.load("z8t_cell", path) == sizes
    assert sizesmod.load("drwb_sa", path) == handsa.size()
    assert sizesmod.load("z8t_column16", path) == size.COLUMN_SIZES
    assert set(sa.sizes(path)) == set(sa.ROLES)


def test_committed_sizes_name_their_generator():
    first = sizesmod.SIZES.read_text().splitlines()[0]
    assert first.startswith("# generated by flux_octet.size")
    sizesmod.load("z8t_cell")


def test_widened_pull_up():
    sizes = size.widened_pull_up(size.cell_sizes(Size(0.72, 0.15), Size(1.1, 0.15)))
    assert sizes["pu"] == Size(1.26, 0.15, 1)
    assert sizes["pd"] == Size(0.72, 0.15)


def test_snap_to_the_grid_and_the_bins():
    assert size.snap_size(Size(0.4237, 0.2512, 2)) == Size(0.425, 0.25, 2)
    assert size.snap_size(Size(0.418, 0.149)) == Size(0.42, 0.15)
    assert size.snap_size(Size(0.4226, 0.1526)) == Size(0.425, 0.155)
    snapped = size.snap_sizes({"pu": Size(0.4301, 0.2719), "nr": Size(0.84, 0.15)})
    assert snapped == {"pu": Size(0.43, 0.27), "nr": Size(0.84, 0.15)}
    for value in (snapped["pu"].w, snapped["pu"].l):
        assert round(value / 0.005, 6) == round(value / 0.005)


def test_halfselect_points_cover_every_process():
    hold = specmod.load().points("halfselect_hold")
    points = size.halfselect_points(hold)
    assert [p.process for p in points] == ["tt", "ss", "ff", "sf", "fs"]
    assert {p.corner for p in points if p.process in ("ff", "sf")} == {"ff_cold", "sf_hot"}
    assert {(p.vdd, p.temp) for p in points} == {(1.95, 125.0)}
    with pytest.raises(size.SizingError):
        size.halfselect_points(hold + [Point("tt", "tt", 1.8, 27.0)])
    with pytest.raises(size.SizingError):
        size.halfselect_points([])


def test_near_worst_keeps_the_spread_in_either_order():
    values = {FS_COLD: 310.0, FS_HOT: 324.0, TT: 326.0}
    assert size.near_worst(values, 15.0) == [FS_COLD, FS_HOT]
    assert size.near_worst({TT: 326.0, FS_HOT: 324.0, FS_COLD: 310.0}, 15.0) == [FS_COLD, FS_HOT]
    assert size.near_worst({FS_COLD: 339.0, FS_HOT: 324.0}, 15.0) == [FS_HOT, FS_COLD]
    assert size.near_worst({FS_COLD: 339.1, FS_HOT: 324.0}, 15.0) == [FS_HOT]
    with pytest.raises(size.SizingError):
        size.near_worst({FS_COLD: math.inf}, 15.0)


@pytest.mark.parametrize("result", [{}, {"trip_mv": "312"}, {"trip_mv": math.nan}, None,
                                    {"trip_mv": True}])
def test_figure_refuses_missing_or_garbled(result):
    with pytest.raises(size.SizingError):
        size.figure(result, "trip_mv", "fs, 1.2 V, -40 C")


def test_sigma_target_just_past_its_edge():
    sigma = 18.0
    edge = 300.0 + size.TARGET_SIGMAS * sigma
    assert size.target_met(size.sigmas_above(edge, 300.0, sigma))
    assert not size.target_met(size.sigmas_above(edge - 0.01, 300.0, sigma))
    assert size.sigmas_above(300.0, 300.0, sigma) == 0.0
    for bad in (0.0, -1.0, math.nan):
        with pytest.raises(size.SizingError):
            size.sigmas_above(edge, 300.0, bad)


# device fits between swept lengths

def test_blended_fits_lie_between_the_swept_lengths():
    from flux_octet.hand.models import AlphaPower, DeviceSet, Fit, ModelError, SquareLaw, Subthreshold

    def fit(l, vth):
        return [Fit("pfet", w, l, SquareLaw(vth, 1e-5, 0.1), AlphaPower(vth, 1.3, 1e-5),
                    Subthreshold(vth - 0.1, 1e-7, 1.5, 0.05), 0.01, 0.02) for w in (0.42, 1.0)]
    found = size.blended(DeviceSet(fit(0.15, 0.6) + fit(0.25, 0.7), 27.0, 1.2, "tt"))
    assert found.fit("pfet", 0.42, 0.2).alpha.vth == pytest.approx(0.65)
    assert found.fit("pfet", 0.42, 0.225).square.vth == pytest.approx(0.675)
    assert found.fit("pfet", 0.71, 0.15).alpha.vth == pytest.approx(0.6)
    assert found.fit("pfet", 0.71, 0.2).l == 0.2
    for l in (0.14, 0.26):
        with pytest.raises(ModelError):
            found.fit("pfet", 0.42, l)


def test_extend_sweeps_only_the_new_lengths(monkeypatch):
    from flux_octet.hand.models import AlphaPower, DeviceSet, Fit, SquareLaw, Subthreshold

    def fits(lengths):
        return [Fit(kind, 0.42, l, SquareLaw(0.6, 1e-5, 0.1), AlphaPower(0.6, 1.3, 1e-5),
                    Subthreshold(0.5, 1e-7, 1.5, 0.05), 0.01, 0.02)
                for kind in ("nfet", "pfet") for l in lengths]
    key = size.point_key(FS_COLD)
    sets = {key: size.blended(DeviceSet(fits((0.15, 0.25)), -40.0, 1.2, "fs"))}
    asked = []

    def measure(points, lengths, jobs=size.JOBS):
        asked.append(list(lengths))
        return {key: size.blended(DeviceSet(fits(lengths), -40.0, 1.2, "fs"))}
    monkeypatch.setattr(size, "measure", measure)
    assert size.extend(sets, [FS_COLD], [0.15, 0.25]) is sets and asked == []
    extended = size.extend(sets, [FS_COLD], [0.15, 0.2201, 0.25])
    assert asked == [[0.22]]
    assert extended[key].lengths("pfet") == [0.15, 0.22, 0.25]


# evaluations

SF_HOT = Point("sf_hot", "sf", 1.95, 125.0)
FF_HOT = Point("ff_cold", "ff", 1.95, 125.0)
TT_HOT = Point("tt", "tt", 1.95, 125.0)
START = {"pu": Size(0.42, 0.25), "pd": Size(0.84, 0.15), "pg": Size(1.0, 0.15),
         "nr": Size(0.84, 0.15)}


class FigureModel:
    """Hand stand-ins that move like the cell: PG and a long PU help the write, PD helps the
    half-select and a long PU or a wide PG costs it."""

    limits = LIMITS
    halfselect_points = [TT_HOT, FF_HOT, SF_HOT]

    def __init__(self, write_order=(FS_COLD, FS_HOT)):
        self.write_order = write_order

    @staticmethod
    def trip(sizes):
        return (230 + 100 * sizes["pg"].w + 300 * (sizes["pu"].l - 0.15) - 20 * sizes["pd"].w
                - 60 * (sizes["pu"].w - 0.42))

    @staticmethod
    def lobe(sizes):
        return (50 + 200 * (sizes["pd"].w - 0.7) - 60 * (sizes["pg"].w - 1.0)
                - 200 * (sizes["pu"].l - 0.15) + 100 * (sizes["pu"].w - 0.42))

    def write_trips(self, sizes):
        first, second = self.write_order
        return {first: self.trip(sizes), second: self.trip(sizes) + 10, TT: self.trip(sizes) + 100}

    def write_sigma(self, sizes, point):
        return 18.0 if point == FS_COLD else 16.0

    def halfselects(self, sizes, points=None):
        margins = {SF_HOT: self.lobe(sizes), FF_HOT: self.lobe(sizes) + 10, TT_HOT: self.lobe(sizes) + 40}
        return {p: HalfSelect(0.5, 0.9, margins[p] / 1000, 0.012, 40) for p in margins}

    def snms(self, sizes):
        return {TT: 420.0, FS_COLD: 500.0}


def figure_run(spice_offset=None, garble=None):
    """ngspice stand-in: the hand figures shifted per point."""
    offsets = spice_offset or {}
    log = []

    def run(jobs):
        results = []
        for bench, point, seed, sizes in jobs:
            log.append((bench, point))
            shift = offsets.get(point, 0.0)
            if bench == "write_trip":
                result = {"trip_mv": FigureModel.trip(sizes) + shift}
            elif bench == "halfselect_snm":
                result = {"halfselect_snm_mv": FigureModel.lobe(sizes) + shift}
            else:
                result = {"read_snm_mv": 410.0, "hold_snm_mv": 420.0}
            if garble and bench == garble[0]:
                result = garble[1](result)
            results.append(result)
        return results
    run.log = log
    return run


def fake_area(sizes):
    width = 3.5 + 2 * max(sizes["pg"].total_w, sizes["pd"].w + 0.3) + 2 * sizes["pu"].w
    return width, 1.38 + max(sizes["pu"].l, sizes["pd"].l, sizes["pg"].l)


def test_evaluation_simulates_the_hand_worst_points():
    run = figure_run()
    evaluation = size.Evaluator(FigureModel(), fake_area, run)(START)
    assert sorted(run.log, key=str) == sorted([("write_trip", FS_COLD), ("write_trip", FS_HOT),
                                               ("halfselect_snm", SF_HOT), ("halfselect_snm", FF_HOT),
                                               ("snm", TT)], key=str)
    trip = FigureModel.trip(START)
    assert evaluation.write_point == FS_COLD and evaluation.write_mv == pytest.approx(trip)
    assert evaluation.write_z == pytest.approx((trip - 300) / 18.0)
    assert evaluation.halfselect_point == SF_HOT
    assert evaluation.halfselect_z == pytest.approx(FigureModel.lobe(START) / 12.0)
    assert evaluation.snm_mv == 410.0 and evaluation.runs == 5
    assert evaluation.area_um2 == pytest.approx(fake_area(START)[0] * fake_area(START)[1])


@pytest.mark.parametrize("order", [(FS_COLD, FS_HOT), (FS_HOT, FS_COLD)])
def test_evaluation_takes_the_least_ngspice_margin_in_either_order(order):
    # ngspice turns the hand's order round: the hand's second point is lower in ngspice
    run = figure_run({order[1]: -20.0, FF_HOT: -30.0})
    evaluation = size.Evaluator(FigureModel(order), fake_area, run)(START)
    assert evaluation.write_point == order[1]
    sigma = 18.0 if order[1] == FS_COLD else 16.0
    assert evaluation.write_z == pytest.approx((FigureModel.trip(START) - 20 - 300) / sigma)
    assert evaluation.halfselect_point == FF_HOT


@pytest.mark.parametrize("bench, garble", [
    ("write_trip", lambda r: {}),
    ("write_trip", lambda r: {"trip_mv": math.nan}),
    ("halfselect_snm", lambda r: {"halfselect_snm_mv": "62.5"}),
    ("snm", lambda r: {"hold_snm_mv": 400.0}),
])
def test_evaluation_fails_on_a_missing_or_garbled_figure(bench, garble):
    with pytest.raises(size.SizingError):
        size.Evaluator(FigureModel(), fake_area, figure_run(garble=(bench, garble)))(START)


def test_evaluation_fails_when_runs_go_missing():
    def short(jobs):
        return figure_run()(jobs)[:-1]
    with pytest.raises(size.SizingError):
        size.Evaluator(FigureModel(), fake_area, short)(START)


def test_evaluations_are_counted_once_and_limited():
    run = figure_run()
    evaluate = size.Evaluator(FigureModel(), fake_area, run, max_evaluations=2)
    evaluate(START)
    evaluate(dict(START))
    assert len(evaluate.history) == 1 and evaluate.runs == 5
    evaluate(dict(START, pd=Size(0.9, 0.15)))
    with pytest.raises(size.SearchLimit):
        evaluate(dict(START, pd=Size(0.95, 0.15)))
    assert len(evaluate.history) == 2 and len(run.log) == 10


def evaluation(index, area, write_z=4.5, halfselect_z=4.5, snm=400.0):
    return size.Evaluation(index, START, area, area, FS_COLD, 380.0, 18.0, write_z, SF_HOT, 60.0,
                           12.0, halfselect_z, TT, snm, 5)


EDGE = size.TARGET_SIGMAS + size.SIGMA_GUARD


@pytest.mark.parametrize("write_z, halfselect_z, snm, area, met", [
    (EDGE, EDGE, 200.0, 12.0, True),
    (EDGE - 0.001, EDGE, 200.0, 12.0, False),
    (EDGE, EDGE - 0.001, 200.0, 12.0, False),
    (EDGE, EDGE, 199.9, 12.0, False),
    (EDGE, EDGE, 200.0, 12.001, False),
])
def test_refinement_constraints_just_past_their_edges(write_z, halfselect_z, snm, area, met):
    assert size.meets(evaluation(0, area, write_z, halfselect_z, snm), LIMITS) == met


def test_accepted_steps_and_best_in_either_order():
    history = [evaluation(0, 11.5, write_z=3.0), evaluation(1, 11.8), evaluation(2, 11.2),
               evaluation(3, 11.4), evaluation(4, 11.0, halfselect_z=3.9)]
    assert [e.index for e in size.accepted_steps(history, LIMITS)] == [1, 2]
    assert size.best_of(history, LIMITS).index == 2
    assert size.best_of(history[::-1], LIMITS).index == 2


def test_best_trade_when_no_evaluation_meets_both_targets():
    history = [evaluation(0, 11.0, write_z=3.0, halfselect_z=5.0),
               evaluation(1, 11.5, write_z=3.6, halfselect_z=3.8),
               evaluation(2, 12.5, write_z=4.5, halfselect_z=4.5)]
    assert size.best_of(history, LIMITS).index == 1
    assert size.best_of(history[::-1], LIMITS).index == 1
    assert size.best_of([history[2]], LIMITS).index == 2
    with pytest.raises(size.SizingError):
        size.best_of([], LIMITS)


def test_area_proxy_follows_the_generator_at_its_nodes():
    space = size.Space(START)
    proxy = size.AreaProxy(fake_area, space)
    node = space.low + proxy.lattice * np.array([3, 5, 20, 0, 25, 0])
    assert proxy(node) == pytest.approx(size.area_um2(fake_area, space.sizes(node)))
    line = [proxy(node + np.array([0, 0, 0, 0, step, 0])) for step in np.linspace(0, 0.1, 21)]
    assert all(b >= a - 1e-12 for a, b in zip(line, line[1:]))
    assert proxy.of(START) == pytest.approx(proxy(space.vector(START)))


def test_space_keeps_fingers_and_nr_and_clips_to_the_bounds():
    start = dict(START, pg=Size(0.63, 0.15, 2))
    space = size.Space(start)
    x = space.vector(start)
    x[0] = 0.1
    sizes = space.sizes(x)
    assert sizes["pu"].w == size.MIN_W_UM and sizes["pg"].nf == 2 and sizes["nr"] == start["nr"]
    with pytest.raises(size.SizingError):
        space.sizes([0.42] * 5)


def test_refinement_meets_the_constraints_with_less_area():
    evaluate = size.Evaluator(FigureModel(), fake_area, figure_run())
    space = size.Space(START)
    proxy = size.AreaProxy(fake_area, space)
    evaluate.proxy = proxy.of
    refinement = size.refine(evaluate, space, proxy, LIMITS)
    result = refinement.result
    assert refinement.met and size.meets(result, LIMITS)
    assert refinement.start.index == 0 and refinement.start.sizes == START
    assert result.area_um2 <= min(e.area_um2 for e in refinement.accepted) + 0.05
    assert size.snap_sizes(result.sizes) == result.sizes
    assert refinement.evaluations <= size.MAX_EVALUATIONS
    assert [e.index for e in refinement.accepted] == sorted(e.index for e in refinement.accepted)


def test_refinement_stops_at_its_count_limit():
    space = size.Space(START)
    proxy = size.AreaProxy(fake_area, space)
    evaluate = size.Evaluator(FigureModel(), fake_area, figure_run())
    refinement = size.refine(evaluate, space, proxy, LIMITS, max_evaluations=8)
    assert refinement.evaluations == 8
    assert len(refinement.history) <= 8 + size.SETTLE_EVALUATIONS

    evaluate = size.Evaluator(FigureModel(), fake_area, figure_run())
    refinement = size.refine(evaluate, space, proxy, LIMITS, max_evaluations=1)
    assert "limit of 1 evaluations" in refinement.reason
    assert len(refinement.history) == 1 and refinement.result is refinement.start
    assert not refinement.met


def test_refinement_that_cannot_place_its_result_fails():
    space = size.Space(dict(START, pd=Size(0.8437, 0.15)))
    proxy = size.AreaProxy(fake_area, space)
    evaluate = size.Evaluator(FigureModel(), fake_area, figure_run(), max_evaluations=1)
    with pytest.raises(size.SearchLimit):
        size.refine(evaluate, space, proxy, LIMITS, max_evaluations=1)


# the check

def make_check(write_spice=320.0, flips=None, write_hand=315.0, seeds=None):
    flips = flips if flips is not None else {FF_HOT: [0] * 40, SF_HOT: [0] * 40}
    return size.Check(
        write_hand={FS_COLD: write_hand}, write_spice={FS_COLD: write_spice},
        snm_hand={FS_COLD: 400.0}, snm_spice={FS_COLD: 390.0}, grid={},
        halfselect_hand={SF_HOT: HalfSelect(0.5, 0.9, 0.06, 0.012, 40),
                         FF_HOT: HalfSelect(0.5, 0.9, 0.1, 0.012, 40)},
        halfselect_spice={SF_HOT: 62.0, FF_HOT: 100.0}, halfselect_seeds={},
        flips=flips, q_end_mv={}, nominal_low_mv={},
        write_seeds={FS_COLD: seeds if seeds is not None else [370.0, 380.0, 390.0]},
        write_sigma_hand={FS_COLD: 18.0},
        fault_hand={FS_COLD: 280.0}, fault_spice={FS_COLD: 285.0},
        retention_hand={FS_COLD: 250.0}, retention_spice={FS_COLD: 260.0})


def test_judge_passes_a_good_check():
    assert size.judge(make_check(), LIMITS, 11.9) == []


@pytest.mark.parametrize("check, area, words", [
    (make_check(write_spice=299.9, write_hand=299.9), None, "below"),
    (make_check(flips={FF_HOT: [0] * 40, SF_HOT: [1] + [0] * 39}), None, "flipped at sf_hot"),
    (make_check(flips={FF_HOT: [0] * 39 + [1], SF_HOT: [0] * 40}), None, "flipped at ff_cold"),
    (make_check(flips={}), None, "no half-select seeds"),
    (make_check(), 12.01, "area"),
])
def test_judge_finds_each_problem(check, area, words):
    problems = size.judge(check, LIMITS, area)
    assert len(problems) == 1 and words in problems[0]


@pytest.mark.parametrize("difference, missed", [
    (size.WRITE_TOLERANCE_MV, False), (size.WRITE_TOLERANCE_MV + 0.1, True),
    (-size.WRITE_TOLERANCE_MV, False), (-size.WRITE_TOLERANCE_MV - 0.1, True)])
def test_hand_tolerance_just_past_its_edge_both_ways(difference, missed):
    misses = size.hand_misses(make_check(write_spice=320.0, write_hand=320.0 + difference))
    assert bool(misses) == missed
    assert size.judge(make_check(write_spice=320.0, write_hand=320.0 + difference), LIMITS) == []


def test_hand_tolerance_refuses_a_garbled_figure():
    with pytest.raises(size.SizingError):
        size.hand_misses(make_check(write_hand=math.nan))


def test_judge_refuses_garbled_flips():
    with pytest.raises(size.SizingError):
        size.judge(make_check(flips={FF_HOT: [0] * 39 + [0.5], SF_HOT: [0] * 40}), LIMITS)


def test_write_margin_from_the_seeds():
    margin, = size.write_margins(make_check(), LIMITS)
    assert margin.mean_mv == pytest.approx(380.0) and margin.sigma_seeds_mv == pytest.approx(10.0)
    assert margin.z_hand == pytest.approx(80.0 / 18.0) and margin.z_seeds == pytest.approx(8.0)
    assert (margin.least_mv, margin.below, margin.seeds) == (370.0, 0, 3)
    with pytest.raises(size.SizingError):
        size.write_margins(make_check(seeds=[380.0]), LIMITS)
    with pytest.raises(size.SizingError):
        size.write_margins(make_check(seeds=[380.0, math.nan]), LIMITS)


def test_least_margin_in_either_order():
    check = make_check()
    halves = size.halfselect_margins(check)
    assert size.least_of(halves).point == SF_HOT
    assert size.least_of(halves[::-1]).point == SF_HOT
    assert size.least_of(halves).z == pytest.approx(62.0 / 12.0)


# against ngspice

# listed miss: with PU 0.42/0.22 um widened threefold the worst trip is 334.8 mV in ngspice
# (329.4 mV by hand) at fs, 1.2 V, 125 C, so the fault pullup_3x is not caught; the design is
# not weakened to catch it (signoff/pending, z8t:faults:pullup_3x)
@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, reason="listed miss: the refined cell holds the write trip with "
                   "its pull-up widened threefold")
def test_widened_pull_up_fails_the_write_trip_at_fs_hot():
    from flux_octet import benches

    sizes = size.widened_pull_up(sizesmod.load("z8t_cell"))
    lengths = set(size.LENGTHS_UM) | {s.l for s in sizes.values()}
    devices = size.measure([FS_HOT], lengths)[size.point_key(FS_HOT)]
    hand_mv = 1000 * hand.write_trip(devices, sizes, 1.2).trip_v
    spice_mv = benches.run("write_trip", FS_HOT, sizes=sizes)["trip_mv"]
    assert hand_mv < LIMITS.write_min_mv
    assert spice_mv < LIMITS.write_min_mv
    assert abs(hand_mv - spice_mv) <= size.WRITE_TOLERANCE_MV
