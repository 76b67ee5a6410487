import math

import numpy as np
import pytest
from scipy.optimize import brentq

import rawfiles
from flux_octet import halfselect_snm as hs
from flux_octet.hand import cell as handcell

VDD = 1.2
INPUTS = np.linspace(0.0, VDD, 1201)


def inverter(gain=6.0, switch=0.6, third=False, floor=0.0, spread=0.15):
    """A falling transfer curve that ends at floor; with third set, its gain stays below one
    within spread of its switching point."""
    def curve(x):
        if third:
            value = switch - 0.5 * (x - switch) - 0.3 * (math.tanh((x - switch - spread) / 0.03)
                                                         + math.tanh((x - switch + spread) / 0.03))
        else:
            value = floor + (VDD - floor) / 2 * (1 - math.tanh(gain * (x - switch) / VDD))
        return min(max(value, 0.0), VDD)
    return curve


def weak(gain):
    """Q = VDD - gain * QB, too flat to hold Q low against an inverter switching at VDD/2."""
    return lambda x: VDD - gain * x


def sweep(qb_side, q_side, step=0.001, vdd=VDD):
    """Vectors of the bench: both cells held on Q - QB = c."""
    rows = []
    for c in np.arange(-vdd, vdd + step / 2, step):
        qb_first = brentq(lambda qb: qb - qb_side(c + qb), -1.0, vdd + 1.0, xtol=1e-12)
        q_second = brentq(lambda q: q - q_side(q - c), -1.0, vdd + 1.0, xtol=1e-12)
        rows.append([c, vdd, c + qb_first, qb_first, q_second, q_second - c])
    return np.array(rows)


def bench_eyes(data):
    return hs.eyes(data[:, 0], data[:, 2] + data[:, 3], data[:, 4] + data[:, 5])


def write(folder, data, names=hs.VECTORS):
    rawfiles.write(folder / hs.FILE, dict(zip(names, data.T)))
    return folder


def write_one(folder, qb_side, q_side, inputs=INPUTS, supply=VDD):
    """The two raw files of a halfselect_one run."""
    curves = ([qb_side(x) for x in inputs], [q_side(x) for x in inputs])
    folder.mkdir(exist_ok=True)
    for name, vectors, curve in zip(hs.ONE_FILES, hs.ONE_VECTORS, curves):
        rawfiles.write(folder / name, dict(zip(vectors, (inputs, np.full(len(inputs), supply),
                                                         curve))))
    return folder


def hand_lobes(qb_side, q_side):
    return handcell.butterfly_lobes(INPUTS, [qb_side(x) for x in INPUTS],
                                    [q_side(x) for x in INPUTS])


@pytest.fixture(scope="module")
def symmetric():
    return sweep(inverter(), inverter())


# a third state near Q = QB, with the eye next to stored 0 and the upper inner eye the smaller
THIRD_LOW = inverter(third=True, switch=0.59, spread=0.2)
THIRD_HIGH = inverter(third=True, switch=0.61, spread=0.2)


@pytest.fixture(scope="module")
def third():
    return {"ordered": sweep(THIRD_LOW, THIRD_HIGH), "swapped": sweep(THIRD_HIGH, THIRD_LOW)}


# eyes of curve pairs

def test_symmetric_butterfly_matches_the_hand_rotation(symmetric):
    found = bench_eyes(symmetric)
    low, high = hand_lobes(inverter(), inverter())
    assert found.crossings == 3 and found.inner == ()
    assert found.outer[0] == pytest.approx(found.outer[1], abs=1e-4)
    assert found.outer == pytest.approx((low, high), abs=1e-3)
    assert 0.2 < found.snm < 0.5


@pytest.mark.parametrize("qb_switch, q_switch", [(0.5, 0.7), (0.7, 0.5)])
def test_three_crossings_take_the_smaller_outer_eye_either_way(qb_switch, q_switch):
    qb_side, q_side = inverter(switch=qb_switch), inverter(switch=q_switch)
    found = bench_eyes(sweep(qb_side, q_side))
    assert found.crossings == 3 and found.inner == () and found.inner_snm is None
    assert (found.outer[0] < found.outer[1]) == (qb_switch < q_switch)
    assert found.outer == pytest.approx(hand_lobes(qb_side, q_side), abs=1e-3)
    assert found.snm == min(found.outer)
    assert set(found.figures()) == {"halfselect_snm_mv", "halfselect_crossings"}


def test_symmetric_third_state_has_four_eyes():
    side = inverter(third=True)
    found = bench_eyes(sweep(side, side))
    assert found.crossings == 5
    assert found.outer == pytest.approx(hand_lobes(side, side), abs=1e-3)
    assert found.inner[0] == pytest.approx(found.inner[1], abs=1e-4)
    assert 0.01 < found.inner_snm < found.snm


@pytest.mark.parametrize("order", ["ordered", "swapped"])
def test_five_crossings_take_the_smaller_outer_and_inner_eyes_either_way(third, order):
    found = bench_eyes(third[order])
    assert found.crossings == 5
    outer, inner = found.outer, found.inner
    if order == "swapped":
        outer, inner = outer[::-1], inner[::-1]
    # smaller outer eye first and smaller inner eye second, or the other way round when swapped
    assert outer[1] - outer[0] > 0.01 and inner[0] - inner[1] > 0.01
    assert found.snm == min(outer) and found.inner_snm == min(inner)
    assert found.figures() == {"halfselect_snm_mv": 1e3 * min(outer), "halfselect_crossings": 5,
                               "halfselect_inner_mv": 1e3 * min(inner)}


def test_one_crossing_pair_fails():
    data = sweep(inverter(), weak(0.3))
    with pytest.raises(hs.HalfSelectError, match="one crossing"):
        bench_eyes(data)


# eyes of gap runs

def gap_of(peaks):
    """A gap whose runs peak at `peaks` in order, with zeros between the runs."""
    values = []
    for peak in peaks:
        values += [0.0, peak / 2, peak, peak / 2]
    return np.array(values + [0.0])


@pytest.mark.parametrize("outer", [(0.1, 0.2), (0.2, 0.1)])
@pytest.mark.parametrize("inner", [(0.03, 0.05), (0.05, 0.03)])
@pytest.mark.parametrize("beyond", [False, True])
def test_five_runs_give_outer_and_inner_eyes_in_every_order(outer, inner, beyond):
    peaks = [2 * outer[0], -2 * inner[0], 2 * inner[1], -2 * outer[1]]
    if beyond:
        peaks = [-0.4] + peaks + [0.4]
    gap = gap_of(peaks)
    found = hs.eyes(np.linspace(-1, 1, len(gap)), gap, np.zeros(len(gap)))
    assert found.crossings == 5
    assert found.outer == pytest.approx(outer) and found.inner == pytest.approx(inner)
    assert found.snm == pytest.approx(min(outer)) and found.inner_snm == pytest.approx(min(inner))


@pytest.mark.parametrize("outer", [(0.1, 0.2), (0.2, 0.1)])
@pytest.mark.parametrize("beyond", [(), (-0.4,), (0.4,), (-0.4, 0.4)])
def test_three_runs_give_two_outer_eyes_in_either_order(outer, beyond):
    peaks = [2 * outer[0], -2 * outer[1]]
    peaks = [value for value in beyond if value < 0] + peaks + [value for value in beyond if value > 0]
    gap = gap_of(peaks)
    found = hs.eyes(np.linspace(-1, 1, len(gap)), gap, np.zeros(len(gap)))
    assert (found.crossings, found.inner) == (3, ())
    assert found.outer == pytest.approx(outer) and found.snm == pytest.approx(min(outer))


@pytest.mark.parametrize("peaks", [[0.3], [-0.3], [-0.3, 0.3], [-0.4, 0.3]])
def test_one_crossing_fails(peaks):
    gap = gap_of(peaks)
    with pytest.raises(hs.HalfSelectError, match="one crossing"):
        hs.eyes(np.linspace(-1, 1, len(gap)), gap, np.zeros(len(gap)))


@pytest.mark.parametrize("peaks, count", [([0.2, -0.1, 0.1, -0.1, 0.1, -0.2], 7)])
def test_more_than_five_crossings_fail(peaks, count):
    gap = gap_of(peaks)
    with pytest.raises(hs.HalfSelectError, match=f"{count} crossings"):
        hs.eyes(np.linspace(-1, 1, len(gap)), gap, np.zeros(len(gap)))


@pytest.mark.parametrize("peak, kept", [(hs.WIGGLE, True), (hs.WIGGLE - 1e-5, False)])
def test_runs_just_past_the_wiggle(peak, kept):
    gap = np.array([peak, 0.0, -0.3, 0.3, -0.3])
    found = hs.runs(gap)
    assert (found[0] == [1, peak]) == kept
    across = np.linspace(-1, 1, 5)
    first = np.array([-0.3, peak, 0.0, -0.3, 0.3])
    if kept:
        assert hs.eyes(across, first, np.zeros(5)).outer == (peak / 2, 0.15)
    else:
        with pytest.raises(hs.HalfSelectError, match="one crossing"):
            hs.eyes(across, first, np.zeros(5))


def test_curves_that_never_part_fail():
    with pytest.raises(hs.HalfSelectError, match="never part"):
        hs.eyes(np.linspace(-1, 1, 5), np.full(5, 1e-3), np.zeros(5))


@pytest.mark.parametrize("across, first", [([0.0, 1.0], [0.0, 0.1]),
                                           ([0.0, 0.5, 1.0], [0.0, math.nan, 0.1]),
                                           ([0.0, 0.5, 1.0], [0.0, 0.1])])
def test_eyes_refuse_garbled_curves(across, first):
    with pytest.raises(hs.HalfSelectError):
        hs.eyes(np.array(across), np.array(first), np.zeros(len(first)))


# the bench's raw file

def test_margins_from_a_raw_file(tmp_path, third):
    figures = hs.margins(write(tmp_path, third["ordered"]), VDD)
    assert figures == bench_eyes(third["ordered"]).figures()
    assert figures["halfselect_crossings"] == 5


def test_forced_node_may_leave_the_rails(tmp_path):
    side = inverter(floor=0.3)
    data = sweep(side, side)
    assert data[:, 2].max() > VDD + hs.RAIL_MARGIN and data[:, 5].max() > VDD + hs.RAIL_MARGIN
    found = hs.read_sweep(write(tmp_path, data).joinpath(hs.FILE), VDD)
    assert hs.eyes(found.across, found.first, found.second).outer[0] == pytest.approx(
        hand_lobes(side, side)[0], abs=1e-3)


def garble(data, kind):
    data = data.copy()
    if kind == "supply":
        data[5, 1] = VDD + 0.01
    elif kind == "order":
        data[[3, 4]] = data[[4, 3]]
    elif kind == "coarse":
        data = data[::6]
    elif kind == "span":
        data = data[10:]
    elif kind == "line":
        data[100, 3] += 0.01
    elif kind == "rail":
        data[100, 3] = data[100, 2] = -0.2
        data[100, 2] = data[100, 0] + data[100, 3]
    elif kind == "short":
        data = data[:2]
    return data


@pytest.mark.parametrize("kind", ["supply", "order", "coarse", "span", "line", "rail", "short"])
def test_garbled_sweeps_fail(tmp_path, symmetric, kind):
    with pytest.raises(hs.HalfSelectError, match="halfselect_snm.raw: "):
        hs.margins(write(tmp_path, garble(symmetric, kind)), VDD)


def test_swapped_vectors_fail(tmp_path, symmetric):
    names = list(hs.VECTORS)
    names[2], names[3] = names[3], names[2]
    with pytest.raises(hs.HalfSelectError, match="not held on the line"):
        hs.margins(write(tmp_path, symmetric, names), VDD)


def test_missing_vector_fails(tmp_path, symmetric):
    with pytest.raises(hs.HalfSelectError, match=r"halfselect_snm.raw: no vector v\(xdut_b.qb\)"):
        hs.margins(write(tmp_path, symmetric[:, :5], hs.VECTORS[:5]), VDD)


def test_missing_truncated_or_wrong_supply_input_fails(tmp_path, symmetric):
    with pytest.raises(hs.HalfSelectError, match="raw file not found"):
        hs.margins(tmp_path, VDD)
    write(tmp_path, symmetric)
    with pytest.raises(hs.HalfSelectError, match="expected 1.8 V"):
        hs.margins(tmp_path, 1.8)
    path = tmp_path / hs.FILE
    path.write_bytes(path.read_bytes()[:-16])
    with pytest.raises(hs.HalfSelectError, match="halfselect_snm.raw"):
        hs.margins(tmp_path, VDD)


def test_one_crossing_file_fails_naming_it(tmp_path):
    write(tmp_path, sweep(inverter(), weak(0.3)))
    with pytest.raises(hs.HalfSelectError, match="halfselect_snm.raw: the butterfly has one crossing"):
        hs.margins(tmp_path, VDD)


def test_command_line(tmp_path, third, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert hs.main([str(write(tmp_path, third["ordered"]))]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(lines) == {"halfselect_snm_mv", "halfselect_crossings", "halfselect_inner_mv"}
    assert lines["halfselect_crossings"] == "5"
    assert hs.main([str(tmp_path / "missing")]) == 1
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert hs.main([]) == 2


# one instance, opened at Q and then at QB

@pytest.mark.parametrize("order", ["ordered", "swapped"])
def test_one_instance_eyes_match_the_bench(tmp_path, third, order):
    qb_side, q_side = (THIRD_LOW, THIRD_HIGH) if order == "ordered" else (THIRD_HIGH, THIRD_LOW)
    found = hs.one_eyes(write_one(tmp_path, qb_side, q_side), VDD)
    bench = bench_eyes(third[order])
    assert found.crossings == bench.crossings == 5
    assert found.outer == pytest.approx(bench.outer, abs=1e-3)
    assert found.inner == pytest.approx(bench.inner, abs=1e-3)


def test_one_instance_with_one_crossing_fails(tmp_path):
    write_one(tmp_path, inverter(), weak(0.3))
    with pytest.raises(hs.HalfSelectError, match="halfselect_q.raw and halfselect_qb.raw: the "
                                                 "butterfly has one crossing"):
        hs.one_eyes(tmp_path, VDD)


def test_one_instance_input_checks(tmp_path):
    with pytest.raises(hs.HalfSelectError, match="halfselect_q.raw: raw file not found"):
        hs.one_eyes(tmp_path, VDD)
    write_one(tmp_path, THIRD_LOW, THIRD_HIGH)
    with pytest.raises(hs.HalfSelectError, match="curves are at 1.2 V, expected 1.8 V"):
        hs.one_eyes(tmp_path, 1.8)
    write_one(tmp_path / "coarse", THIRD_LOW, THIRD_HIGH, inputs=np.linspace(0.0, VDD, 401))
    with pytest.raises(hs.HalfSelectError, match="coarser"):
        hs.one_eyes(tmp_path / "coarse", VDD)

    other = tmp_path / "other"
    write_one(other, THIRD_LOW, THIRD_HIGH, inputs=np.linspace(0.0, VDD, 1001))
    (other / hs.ONE_FILES[0]).write_bytes((tmp_path / hs.ONE_FILES[0]).read_bytes())
    with pytest.raises(hs.HalfSelectError, match="halfselect_qb.raw: its sweep is not the one"):
        hs.one_eyes(other, VDD)

    rawfiles.write(tmp_path / hs.ONE_FILES[1], {"v(v-sweep)": INPUTS, "v(vdd)": np.full(1201, VDD),
                                                "v(xdut.qb)": INPUTS})
    with pytest.raises(hs.HalfSelectError, match=r"halfselect_qb.raw: no vector v\(xdut.q\)"):
        hs.one_eyes(tmp_path, VDD)


def test_one_instance_deck_forces_each_node_in_turn():
    text = hs.one_deck("z8t_cell.spice")
    assert text.count("xdut ") == 1 and text.count("dc vforce") == 2
    assert "alter rforce_q = 1e+12" in text and "alter rforce_qb = 0.001" in text
    for name in hs.ONE_FILES:
        assert f"write {name} " in text


@pytest.mark.parametrize("reverse", [False, True])
def test_spread_over_seeds_takes_the_least_in_either_order(reverse):
    samples = [(seed, {"halfselect_snm_mv": 50.0 + seed, "halfselect_crossings": 5,
                       "halfselect_inner_mv": 30.0 - seed}) for seed in (1, 3, 4)]
    samples.insert(1, (2, {"halfselect_snm_mv": 52.0, "halfselect_crossings": 3}))
    text = hs.spread(samples[::-1] if reverse else samples)
    assert text == ("outer mean 52.5 sigma 1.3 least 51.0 mV (seed 1), five crossings at 3 of 4, "
                    "inner mean 27.3 sigma 1.5 least 26.0 mV (seed 4)")


# against ngspice

@pytest.mark.ngspice
def test_one_instance_agrees_with_the_bench_at_sf_hot():
    from flux_octet import corners
    from flux_octet.spec import Point

    # the design cell crosses five times there; 10 mV catches a factor of 2 on either eye
    bench, one = hs.run_both(Point("sf", "sf", corners.HALFSELECT_SUPPLY, corners.HALFSELECT_TEMP))
    assert bench.crossings == one.crossings == 5
    assert one.snm == pytest.approx(bench.snm, abs=0.010)
    assert one.inner_snm == pytest.approx(bench.inner_snm, abs=0.010)


@pytest.mark.ngspice
def test_bench_against_the_hand_model_at_sf_hot():
    from flux_octet import benches, devices
    from flux_octet.blocks.sizes import Size
    from flux_octet.spec import Point

    sizes = {"pu": Size(0.42, 0.15), "pd": Size(0.72, 0.15), "pg": Size(1.1, 0.15),
             "nr": Size(0.84, 0.15)}
    point = Point("sf", "sf", 1.95, 125.0)
    figures = benches.run("halfselect_snm", point, sizes=sizes, tag="pytest")
    digest = benches.stage_netlist("z8t_cell", sizes).parent.name
    folder = benches.run_folder("halfselect_snm", point, tag="pytest", digest=digest)
    found = hs.bench_eyes(folder, 1.95)
    hand = handcell.halfselect(devices.measure("sf", 1.95, 125.0), sizes, 1.95)

    # this cell keeps a third state near Q = QB there, whose inner eyes the figure steps over
    assert found.crossings == 5
    assert figures["halfselect_snm_mv"] == pytest.approx(1000 * found.snm)
    assert figures["halfselect_snm_mv"] == pytest.approx(1000 * hand.margin_v, abs=10.0)
