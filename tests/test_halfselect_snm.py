import math

import numpy as np
import pytest
from scipy.optimize import brentq

from flux_octet import halfselect_snm as hs
from flux_octet.hand import cell as handcell

VDD = 1.2
HEADER = "v-sweep v(vdd) v(xdut.q) v(xdut.qb) v(xdut_b.q) v(xdut_b.qb)"


def inverter(gain=6.0, switch=0.6, third=False, floor=0.0):
    """A falling transfer curve that ends at floor; with third set, its gain stays below one
    around the middle."""
    def curve(x):
        if third:
            value = switch - 0.5 * (x - switch) - 0.3 * (math.tanh((x - switch - 0.15) / 0.03)
                                                         + math.tanh((x - switch + 0.15) / 0.03))
        else:
            value = floor + (VDD - floor) / 2 * (1 - math.tanh(gain * (x - switch) / VDD))
        return min(max(value, 0.0), VDD)
    return curve


def sweep(qb_side, q_side, step=0.001, vdd=VDD):
    """Columns of the bench: both cells held on Q - QB = c."""
    rows = []
    for c in np.arange(-vdd, vdd + step / 2, step):
        qb_first = brentq(lambda qb: qb - qb_side(c + qb), -1.0, vdd + 1.0, xtol=1e-12)
        q_second = brentq(lambda q: q - q_side(q - c), -1.0, vdd + 1.0, xtol=1e-12)
        rows.append([c, vdd, c + qb_first, qb_first, q_second, q_second - c])
    return np.array(rows)


def write(folder, data, header=HEADER):
    path = folder / hs.FILE
    lines = [header] + [" ".join(f"{value:.9e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return folder


def hand_lobes(qb_side, q_side):
    inputs = np.linspace(0.0, VDD, 1201)
    return handcell.butterfly_lobes(inputs, [qb_side(x) for x in inputs], [q_side(x) for x in inputs])


@pytest.fixture(scope="module")
def symmetric():
    return sweep(inverter(), inverter())


# lobes

def test_symmetric_butterfly_matches_the_hand_rotation(symmetric):
    found = hs.lobes(symmetric[:, 0], symmetric[:, 2] + symmetric[:, 3], symmetric[:, 4] + symmetric[:, 5])
    low, high = hand_lobes(inverter(), inverter())
    assert found.low == pytest.approx(found.high, abs=1e-4)
    assert found.low == pytest.approx(low, abs=1e-3) and found.high == pytest.approx(high, abs=1e-3)
    assert 0.2 < found.snm < 0.5 and not found.third_state


@pytest.mark.parametrize("qb_switch, q_switch", [(0.5, 0.7), (0.7, 0.5)])
def test_skewed_butterfly_takes_the_smaller_lobe_either_way(qb_switch, q_switch):
    qb_side, q_side = inverter(switch=qb_switch), inverter(switch=q_switch)
    data = sweep(qb_side, q_side)
    found = hs.lobes(data[:, 0], data[:, 2] + data[:, 3], data[:, 4] + data[:, 5])
    low, high = hand_lobes(qb_side, q_side)
    assert (found.low < found.high) == (qb_switch < q_switch)
    assert found.low == pytest.approx(low, abs=1e-3) and found.high == pytest.approx(high, abs=1e-3)
    assert found.snm == min(found.low, found.high)


def test_third_state_bounds_neither_lobe():
    side = inverter(third=True)
    data = sweep(side, side)
    found = hs.lobes(data[:, 0], data[:, 2] + data[:, 3], data[:, 4] + data[:, 5])
    low, high = hand_lobes(side, side)
    assert found.third_state
    assert found.low == pytest.approx(low, abs=1e-3) and found.high == pytest.approx(high, abs=1e-3)
    gap = (data[:, 2] + data[:, 3]) - (data[:, 4] + data[:, 5])
    kept = hs.runs(gap)
    first = next(i for i, (sign, _peak) in enumerate(kept) if sign > 0)
    last = max(i for i, (sign, _peak) in enumerate(kept) if sign < 0)
    inner = [peak for _sign, peak in kept[first + 1:last]]
    assert len(inner) == 2 and found.snm > max(inner) / 2


def test_runs_in_order_pick_the_outer_lobes():
    across = np.linspace(-1, 1, 11)
    gap = np.array([-0.9, 0.2, 0.1, -0.05, 0.0, 0.05, -0.1, -0.3, 0.0, 0.9, 0.9])
    found = hs.lobes(across, gap, np.zeros_like(gap))
    assert (found.low, found.high, found.third_state) == (0.1, 0.15, True)
    flipped = hs.lobes(across, -gap[::-1], np.zeros_like(gap))
    assert (flipped.low, flipped.high) == (0.15, 0.1)
    assert found.snm == flipped.snm == 0.1


@pytest.mark.parametrize("peak, kept", [(hs.WIGGLE, True), (hs.WIGGLE - 1e-5, False)])
def test_runs_just_past_the_wiggle(peak, kept):
    gap = np.array([peak, 0.0, -0.3, 0.3, -0.3])
    found = hs.runs(gap)
    assert (found[0] == [1, peak]) == kept
    across = np.linspace(-1, 1, 5)
    lobes = hs.lobes(across, np.array([-0.3, peak, 0.0, -0.3, 0.3]), np.zeros(5))
    assert lobes.low == (peak / 2 if kept else 0.0)


@pytest.mark.parametrize("gap", [[-0.5, -0.2, -0.1, 0.0, 0.3], [-0.3, 0.0, 0.3, 0.3, 0.3],
                                 [0.2, 0.3, 0.1, 0.2, 0.3], [0.0, 0.0, 0.0, 0.0, 0.0]])
def test_lost_state_gives_zero(gap):
    found = hs.lobes(np.linspace(-1, 1, 5), np.array(gap), np.zeros(5))
    assert (found.low, found.high, found.snm) == (0.0, 0.0, 0.0)


@pytest.mark.parametrize("across, first", [([0.0, 1.0], [0.0, 0.1]),
                                           ([0.0, 0.5, 1.0], [0.0, math.nan, 0.1]),
                                           ([0.0, 0.5, 1.0], [0.0, 0.1])])
def test_lobes_refuse_garbled_curves(across, first):
    with pytest.raises(hs.HalfSelectError):
        hs.lobes(np.array(across), np.array(first), np.zeros(len(first)))


# sweep file

def test_margins_from_a_sweep_file(tmp_path, symmetric):
    figures = hs.margins(write(tmp_path, symmetric), VDD)
    found = hs.lobes(symmetric[:, 0], symmetric[:, 2] + symmetric[:, 3], symmetric[:, 4] + symmetric[:, 5])
    assert list(figures) == ["halfselect_snm_mv"]
    assert figures["halfselect_snm_mv"] == pytest.approx(1000 * found.snm)


def test_forced_node_may_leave_the_rails(tmp_path):
    side = inverter(floor=0.3)
    data = sweep(side, side)
    assert data[:, 2].max() > VDD + hs.RAIL_MARGIN and data[:, 5].max() > VDD + hs.RAIL_MARGIN
    found = hs.read_sweep(write(tmp_path, data).joinpath(hs.FILE), VDD)
    assert hs.lobes(found.across, found.first, found.second).low == pytest.approx(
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
    return data


@pytest.mark.parametrize("kind", ["supply", "order", "coarse", "span", "line", "rail"])
def test_garbled_sweeps_fail(tmp_path, symmetric, kind):
    with pytest.raises(hs.HalfSelectError):
        hs.margins(write(tmp_path, garble(symmetric, kind)), VDD)


@pytest.mark.parametrize("header", [
    "v-sweep v(vdd) v(xdut.qb) v(xdut.q) v(xdut_b.q) v(xdut_b.qb)",
    "v-sweep v(vdd) v(xdut.q) v(xdut.qb) v(xdut_b.q)",
    "",
])
def test_wrong_columns_fail(tmp_path, symmetric, header):
    with pytest.raises(hs.HalfSelectError):
        hs.margins(write(tmp_path, symmetric, header), VDD)


def test_unparsed_and_missing_input_fail(tmp_path, symmetric):
    with pytest.raises(hs.HalfSelectError):
        hs.margins(tmp_path, VDD)
    write(tmp_path, symmetric)
    with pytest.raises(hs.HalfSelectError):
        hs.margins(tmp_path, 1.8)
    path = tmp_path / hs.FILE
    lines = path.read_text().splitlines()
    lines[7] = lines[7].replace(lines[7].split()[3], "x")
    path.write_text("\n".join(lines))
    with pytest.raises(hs.HalfSelectError):
        hs.margins(tmp_path, VDD)
    lines[7] = " ".join(["nan"] * 6)
    path.write_text("\n".join(lines))
    with pytest.raises(hs.HalfSelectError):
        hs.margins(tmp_path, VDD)
    path.write_text(HEADER + "\n")
    with pytest.raises(hs.HalfSelectError):
        hs.margins(tmp_path, VDD)


def test_command_line(tmp_path, symmetric, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert hs.main([str(write(tmp_path, symmetric))]) == 0
    assert capsys.readouterr().out.startswith("halfselect_snm_mv = ")
    assert hs.main([str(tmp_path / "missing")]) == 1
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert hs.main([]) == 2


# against ngspice and the hand model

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
    data = hs.read_sweep(folder / hs.FILE, 1.95)
    found = hs.lobes(data.across, data.first, data.second)
    hand = handcell.halfselect(devices.measure("sf", 1.95, 125.0), sizes, 1.95)

    # this cell keeps a third state near Q = QB there, which the lobes must step over
    assert found.third_state
    assert figures["halfselect_snm_mv"] == pytest.approx(1000 * found.snm)
    assert figures["halfselect_snm_mv"] == pytest.approx(1000 * hand.margin_v, abs=10.0)
