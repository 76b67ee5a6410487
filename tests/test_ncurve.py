import math

import numpy as np
import pytest

import rawfiles
from flux_octet import benches, ncurve
from flux_octet.hand import ncurve as handncurve
from flux_octet.hand.cell import Cell, CellError
from flux_octet.spec import Point
from flux_octet.spice import runner

from test_benches import SIZES
from test_hand import cell_sizes, fake_devices

VDD = 1.2
STEP = ncurve.STEP
BEYOND = ncurve.BEYOND
SWEEP = -BEYOND + STEP * np.arange(int(round((VDD + 2 * BEYOND) / STEP)) + 1)
UA = 1e-6

# knots on the sweep grid, in uA, so that every zero lies inside one straight piece
KNOTS = [(-0.1, -30), (0.05, -12), (0.3, 40), (0.8, -35), (1.26, 12), (1.3, 30)]
A = 0.05 + 0.25 * 12 / 52
M = 0.3 + 0.5 * 40 / 75
C = 0.8 + 0.46 * 35 / 47


def curve(knots=KNOTS, sweep=SWEEP):
    xs, ys = zip(*knots)
    return np.interp(sweep, xs, np.array(ys) * UA)


def two_humps(first, second, low=(-35, -20)):
    return [(-0.1, -30), (0.05, -12), (0.15, first), (0.25, 5), (0.35, second),
            (0.6, low[0]), (0.75, -5), (0.9, low[1]), (1.26, 12), (1.3, 30)]


def write(path, sweep=SWEEP, current=None, supply=VDD):
    """The bench's raw file for a current into Q, which the forcing source carries negated."""
    current = curve() if current is None else current
    supplies = np.broadcast_to(supply, np.shape(sweep))
    return rawfiles.write(path, {"v(v-sweep)": sweep, "v(vdd)": supplies,
                                 "i(vforce_q)": -np.asarray(current)})


def folder_with(tmp_path, **columns):
    write(tmp_path / ncurve.FILE, **columns)
    return tmp_path


# figures of synthetic curves

def test_known_curve_read_back():
    result = ncurve.figures(SWEEP, curve())
    assert (result.a, result.m0, result.m1, result.c) == pytest.approx((A, M, M, C), abs=1e-12)
    assert result.states == 2
    assert result.svnm == pytest.approx(M - A, abs=1e-12)
    assert result.wtv == pytest.approx(C - M, abs=1e-12)
    assert result.sinm == pytest.approx(40 * UA, rel=1e-12)
    assert result.wti == pytest.approx(35 * UA, rel=1e-12)


def test_folder_figures_in_their_units(tmp_path):
    figures = ncurve.margins(folder_with(tmp_path), VDD)
    assert figures == pytest.approx({"svnm_mv": 1e3 * (M - A), "sinm_ua": 40.0,
                                     "wtv_mv": 1e3 * (C - M), "wti_ua": 35.0, "states": 2},
                                    abs=1e-6)


@pytest.mark.parametrize("first, second", [(40, 25), (25, 40)])
def test_sinm_takes_the_higher_hump_in_both_orders(first, second):
    assert ncurve.figures(SWEEP, curve(two_humps(first, second))).sinm == pytest.approx(40 * UA)


@pytest.mark.parametrize("low", [(-35, -20), (-20, -35)])
def test_wti_takes_the_deeper_trough_in_both_orders(low):
    result = ncurve.figures(SWEEP, curve(two_humps(30, 30, low)))
    assert result.wti == pytest.approx(35 * UA)
    assert result.wti > 0


def test_run_of_exact_zeros_is_one_zero_at_its_middle():
    current = curve()
    current[np.abs(current) < 0.3 * UA] = 0.0
    result = ncurve.figures(SWEEP, current)
    run = SWEEP[(SWEEP > A - 0.01) & (SWEEP < A + 0.01) & (current == 0)]
    assert len(run) > 1
    assert result.a == pytest.approx(0.5 * (run[0] + run[-1]))


# a middle state: zeros at A, M0 (0.25 - 5/45 * 0.1), S, M1 and C
MIDDLE = [(-0.1, -30), (0.05, -12), (0.15, 40), (0.25, -5), (0.35, 30), (0.55, -20), (0.8, -35),
          (1.26, 12), (1.3, 30)]


def test_middle_state_takes_the_edges_of_the_stored_basins():
    result = ncurve.figures(SWEEP, curve(MIDDLE))
    zeros = ncurve.zeros(SWEEP, curve(MIDDLE))
    assert [zero.direction for zero in zeros] == [1, -1, 1, -1, 1]
    assert result.states == 3
    assert result.m0 == pytest.approx(zeros[1].voltage) and result.m1 == pytest.approx(zeros[3].voltage)
    assert result.svnm == pytest.approx(zeros[1].voltage - zeros[0].voltage)
    assert result.wtv == pytest.approx(zeros[4].voltage - zeros[3].voltage)
    assert result.sinm == pytest.approx(40 * UA)
    assert result.wti == pytest.approx(35 * UA)


@pytest.mark.parametrize("knots, count", [
    ([(-0.1, -30), (1.3, 30)], 1),
    ([(-0.1, -30), (0.05, -12), (0.15, 40), (0.25, -5), (0.35, 30), (0.8, -35), (1.26, 12),
      (1.3, -30)], 6),
    ([(-0.1, -30), (0.05, -12), (0.3, 40), (0.8, -35), (1.3, -1)], 2),
    ([(-0.1, -30), (0.1, 30), (0.3, -30), (0.5, 30), (0.8, -30), (1.3, -30)], 4),
])
def test_other_number_of_zeros_fails(knots, count):
    with pytest.raises(ncurve.NCurveError, match=f"found {count}:"):
        ncurve.figures(SWEEP, curve(knots))


def test_swapped_sense_fails():
    with pytest.raises(ncurve.NCurveError, match="falling at"):
        ncurve.figures(SWEEP, -curve())


def test_touching_zero_fails():
    touching = curve([(-0.1, -30), (0.05, -12), (0.2, 40), (0.3, 1), (0.4, 30), (0.8, -35),
                      (1.26, 12), (1.3, 30)])
    touching[np.argmin(np.abs(SWEEP - 0.3))] = 0.0
    with pytest.raises(ncurve.NCurveError, match="touching at 300.0 mV"):
        ncurve.figures(SWEEP, touching)


def test_zero_at_a_sweep_end_fails():
    current = curve()
    current[-3:] = 0.0
    with pytest.raises(ncurve.NCurveError, match="found 4:.*touching at 1299.0 mV"):
        ncurve.figures(SWEEP, current)


def test_zero_curve_fails():
    with pytest.raises(ncurve.NCurveError, match="zero over the whole sweep"):
        ncurve.figures(SWEEP, np.zeros_like(SWEEP))


# sweep checks, just inside and just past each limit

@pytest.mark.parametrize("shift, passes", [(0.4e-3, True), (0.6e-3, False),
                                           (-0.4e-3, True), (-0.6e-3, False)])
def test_sweep_span_limits(tmp_path, shift, passes):
    # a sweep moved up starts late and one moved down stops early
    path = write(tmp_path / "shifted.raw", sweep=SWEEP + shift)
    if passes:
        assert ncurve.read_curve(path, VDD).vdd == pytest.approx(VDD)
    else:
        with pytest.raises(ncurve.NCurveError, match="not from -0.1 to 1.3 V"):
            ncurve.read_curve(path, VDD)


@pytest.mark.parametrize("excess, passes", [(0.5e-6, True), (2e-6, False)])
def test_sweep_step_limit(tmp_path, excess, passes):
    step = STEP + excess
    sweep = -BEYOND + step * np.arange(math.ceil((VDD + 2 * BEYOND) / step) + 1)
    path = write(tmp_path / "stepped.raw", sweep=sweep, current=curve(sweep=sweep))
    if passes:
        assert len(ncurve.read_curve(path, VDD).sweep) == len(sweep)
    else:
        with pytest.raises(ncurve.NCurveError, match="coarser"):
            ncurve.read_curve(path, VDD)


@pytest.mark.parametrize("expected, passes", [(VDD + 0.9e-3, True), (VDD - 0.9e-3, True),
                                              (VDD + 1.1e-3, False), (VDD - 1.1e-3, False)])
def test_supply_limit(tmp_path, expected, passes):
    path = write(tmp_path / "supply.raw")
    if passes:
        assert ncurve.read_curve(path, expected).vdd == pytest.approx(VDD)
    else:
        with pytest.raises(ncurve.NCurveError, match=f"expected {expected:g} V"):
            ncurve.read_curve(path, expected)


def test_drifting_supply_fails(tmp_path):
    path = write(tmp_path / "drift.raw", supply=VDD + 2e-3 * (SWEEP > 0.6))
    with pytest.raises(ncurve.NCurveError, match="not constant"):
        ncurve.read_curve(path)


def test_sweep_out_of_order_fails(tmp_path):
    sweep = SWEEP.copy()
    sweep[[500, 501]] = sweep[[501, 500]]
    with pytest.raises(ncurve.NCurveError, match="not strictly increasing"):
        ncurve.read_curve(write(tmp_path / "order.raw", sweep=sweep))


# missing and garbled input

def test_missing_file_fails(tmp_path, capsys):
    assert ncurve.main([str(tmp_path)]) == 1
    assert "ncurve.raw: raw file not found" in capsys.readouterr().err


def test_truncated_file_fails(tmp_path):
    path = write(tmp_path / ncurve.FILE)
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(ncurve.NCurveError, match="ncurve.raw"):
        ncurve.margins(tmp_path, VDD)


def test_one_point_fails(tmp_path):
    write(tmp_path / ncurve.FILE, sweep=SWEEP[:1], current=curve()[:1])
    with pytest.raises(ncurve.NCurveError, match="fewer than two points"):
        ncurve.margins(tmp_path, VDD)


@pytest.mark.parametrize("bad", ["current", "supply"])
def test_non_finite_value_fails(tmp_path, bad):
    current, supply = curve(), np.full(len(SWEEP), VDD)
    {"current": current, "supply": supply}[bad][501] = np.inf
    write(tmp_path / ncurve.FILE, current=current, supply=supply)
    with pytest.raises(ncurve.NCurveError, match="ncurve.raw: vector .* is not finite"):
        ncurve.margins(tmp_path, VDD)


def test_missing_vector_fails(tmp_path):
    rawfiles.write(tmp_path / ncurve.FILE, {"v(v-sweep)": SWEEP, "v(vdd)": np.full(len(SWEEP), VDD),
                                            "i(into_q)": curve()})
    with pytest.raises(ncurve.NCurveError, match=r"ncurve.raw: no vector i\(vforce_q\)"):
        ncurve.margins(tmp_path, VDD)


# command and project entry

def test_main_prints_the_four_figures(tmp_path, capsys, monkeypatch):
    folder_with(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert ncurve.main([]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(lines) == {"svnm_mv", "sinm_ua", "wtv_mv", "wti_ua", "states"}
    assert lines["states"] == "2"
    assert float(lines["wti_ua"]) == pytest.approx(35.0, abs=1e-3)


def test_main_fails_on_a_bad_curve(tmp_path, capsys):
    folder_with(tmp_path, current=-curve())
    assert ncurve.main([str(tmp_path)]) == 1
    assert "expected zeros alternating" in capsys.readouterr().err


def test_main_without_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ncurve.main([]) == 2


def test_project_post_processing_raises_run_error(tmp_path):
    chosen = benches.bench("ncurve")
    assert benches.post_figures(chosen, folder_with(tmp_path), VDD, tmp_path / "deck.sp")[
        "sinm_ua"] == pytest.approx(40.0)
    (tmp_path / ncurve.FILE).unlink()
    with pytest.raises(runner.RunError, match="raw file not found"):
        benches.post_figures(chosen, tmp_path, VDD, tmp_path / "deck.sp")


# hand model on the typed-in fits

def test_hand_zeros_are_states_of_the_cell():
    devices, sizes = fake_devices(), cell_sizes()
    result = handncurve.ncurve(devices, sizes, VDD)
    cell = Cell(devices, sizes, VDD)
    assert 0 < result.a_v < result.m0_v <= result.m1_v < result.c_v <= VDD
    for q in (result.a_v, result.m0_v, result.m1_v, result.c_v):
        qb = cell.output(1, q, bitline=VDD)
        assert abs(cell.into_node(0, qb, q, bitline=VDD)) < 1e-9
    assert result.svnm_v + result.wtv_v == pytest.approx(result.c_v - result.a_v)
    assert result.sinm_a > 1e-6 and result.wti_a > 1e-6


def test_hand_peaks_lie_on_the_curve():
    devices, sizes = fake_devices(), cell_sizes()
    result = handncurve.ncurve(devices, sizes, VDD)
    cell = Cell(devices, sizes, VDD)

    def into_q(q):
        return -cell.into_node(0, cell.output(1, q, bitline=VDD), q, bitline=VDD)
    hump = [into_q(q) for q in np.linspace(result.a_v, result.m0_v, 200)]
    trough = [into_q(q) for q in np.linspace(result.m1_v, result.c_v, 200)]
    assert result.sinm_a == pytest.approx(max(hump), rel=1e-3)
    assert result.wti_a == pytest.approx(-min(trough), rel=1e-3)


def test_hand_figures_follow_the_devices():
    devices = fake_devices()
    base = handncurve.ncurve(devices, cell_sizes(), VDD)
    strong_pd = handncurve.ncurve(devices, cell_sizes(pd=1.26), VDD)
    strong_pg = handncurve.ncurve(devices, cell_sizes(pg=1.5), VDD)
    strong_pu = handncurve.ncurve(devices, cell_sizes(pu=1.26), VDD)
    assert strong_pd.sinm_a > base.sinm_a and strong_pd.svnm_v > base.svnm_v
    assert strong_pg.a_v > base.a_v and strong_pg.svnm_v < base.svnm_v
    assert strong_pu.wti_a > base.wti_a


def test_hand_lost_state_fails():
    with pytest.raises(CellError, match="zeros"):
        handncurve.ncurve(fake_devices(), cell_sizes(pd=0.42, pg=1.5), VDD, shifts={"PD0": 0.6})


def test_hand_zero_finder_counts_touches_and_extra_zeros():
    grid = np.linspace(0.0, 1.0, 101)
    roots = (0.105, 0.305, 0.505, 0.705, 0.905)

    def five(q):
        return math.prod(q - root for root in roots)
    values = np.array([five(q) for q in grid])
    found = handncurve._zeros(five, grid, values)
    assert [direction for _, direction in found] == [1, -1, 1, -1, 1]
    assert [voltage for voltage, _ in found] == pytest.approx(roots, abs=1e-6)

    def touch(q):
        return (q - 0.5) ** 2
    values = np.array([touch(q) for q in grid])
    assert handncurve._zeros(touch, grid, values) == [(pytest.approx(0.5), 0)]


# against ngspice

@pytest.mark.ngspice
def test_ncurve_bench_matches_the_hand_model():
    from flux_octet import devices

    point = Point("tt", "tt", 1.2, 27)
    spice = benches.run("ncurve", point, sizes=SIZES, tag="pytest")
    hand = handncurve.ncurve(devices.measure("tt", 1.2, 27.0), SIZES, 1.2)
    values = {"svnm_mv": 1e3 * hand.svnm_v, "sinm_ua": 1e6 * hand.sinm_a,
              "wtv_mv": 1e3 * hand.wtv_v, "wti_ua": 1e6 * hand.wti_a}
    for name, tolerance in handncurve.TOLERANCES.items():
        assert 2 * tolerance < spice[name]
        assert abs(values[name] - spice[name]) <= tolerance, name
