import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

import rawfiles
from flux_octet import benches, netlist
from flux_octet.hand import column as hand
from flux_octet.spec import Point

SS_HOT = Point("ss_hot", "ss", 1.2, 125)
VOLTS = tuple(np.linspace(0.0, 1.2, 121))
# a switch that carries 10 uA per volt above 0.6 V
AMPS = tuple(max(0.0, 10e-6 * (v - 0.6)) for v in VOLTS)


def inputs(**changes):
    values = dict(vdd=1.2, read_a=100e-6, c_cell_f=0.5e-15, c_slice_on_f=10e-15, c_slice_off_f=2e-15,
                  stage_s=100e-12, bitline_floor_v=0.4, switch_v=VOLTS, switch_a=AMPS)
    values.update(changes)
    return hand.Inputs(**values)


def test_prediction_by_hand():
    found = hand.predict(inputs())
    # replica: 10 fF over 0.6 V at 4 x 100 uA
    assert found.replica_s == pytest.approx(15e-12)
    assert found.sense_s == pytest.approx(315e-12)
    assert found.access_s == pytest.approx(915e-12)
    # bitline: 100 uA for 315 ps on 10 fF is 3.15 V, held at VDD less the 0.4 V floor
    assert found.dv_bitline_v == pytest.approx(0.8)
    # IN: dV/dt = -(10 uA/V)(V - 0.6)/8 fF, a time constant of 800 ps from 0.6 V above the knee
    expected = 0.6 * (1 - math.exp(-315e-12 / 800e-12))
    assert found.dv_latch_v == pytest.approx(expected, rel=2e-3)
    assert found.dv_sae_v == found.dv_latch_v


def test_more_read_current_senses_sooner():
    slow, fast = hand.predict(inputs(read_a=50e-6)), hand.predict(inputs(read_a=200e-6))
    assert fast.replica_s == pytest.approx(slow.replica_s / 4)
    assert fast.access_s < slow.access_s


@pytest.mark.parametrize("hand_value, simulated, tolerance, expected", [
    (1.25, 1.0, 0.25, True), (1.2501, 1.0, 0.25, False), (0.75, 1.0, 0.25, True), (0.7499, 1.0, 0.25, False),
    (-1.4, -1.0, 0.40, True), (-1.4001, -1.0, 0.40, False)])
def test_within_just_past_each_edge(hand_value, simulated, tolerance, expected):
    assert hand.within(hand_value, simulated, tolerance) is expected


@pytest.mark.parametrize("pairs, label", [
    ({"a": (1.1, 1.0), "b": (0.7, 1.0)}, "b"), ({"a": (0.7, 1.0), "b": (1.1, 1.0)}, "a")])
def test_worst_error_in_both_orders(pairs, label):
    assert hand.worst_error(pairs)[0] == label


@pytest.mark.parametrize("bad", [math.nan, math.inf, None])
def test_comparison_refuses_a_missing_figure(bad):
    with pytest.raises(hand.HandError):
        hand.within(bad, 1.0, 0.25)
    with pytest.raises(hand.HandError):
        hand.worst_error({"a": (1.0, bad)})
    with pytest.raises(hand.HandError):
        hand.worst_error({})


@pytest.mark.parametrize("changes", [
    {"read_a": 0.0}, {"c_cell_f": -1e-15}, {"stage_s": math.nan}, {"bitline_floor_v": 1.3},
    {"c_slice_on_f": 1e-15}, {"switch_v": VOLTS[:5], "switch_a": AMPS[:5]},
    {"switch_v": VOLTS[::-1]}, {"switch_v": tuple(np.linspace(0, 1.0, 121))},
    {"switch_a": AMPS[:-1] + (math.nan,)}])
def test_bad_inputs_fail(changes):
    with pytest.raises(hand.HandError):
        inputs(**changes)


def test_inputs_need_every_figure():
    figures = dict(read_ua=100, c_cell_ff=0.5, c_slice_on_ff=10, c_slice_off_ff=2, stage_ps=100,
                   bitline_floor_mv=400, switch_points=121)
    assert hand.inputs_from(figures, 1.2, (VOLTS, AMPS)).read_a == pytest.approx(100e-6)
    del figures["stage_ps"]
    with pytest.raises(hand.HandError, match="stage_ps"):
        hand.inputs_from(figures, 1.2, (VOLTS, AMPS))


def test_switch_curve_is_the_current_out_of_the_source(tmp_path):
    path = rawfiles.write(tmp_path / hand.SWITCH_FILE, {"v(v-sweep)": VOLTS, "i(vswitch)": -np.array(AMPS)})
    volts, amps = hand.read_curve(path)
    assert volts == pytest.approx(VOLTS) and amps == pytest.approx(AMPS)


def test_switch_curve_missing_truncated_or_without_its_current(tmp_path):
    with pytest.raises(hand.HandError, match="none.raw: raw file not found"):
        hand.read_curve(tmp_path / "none.raw")
    path = rawfiles.write(tmp_path / hand.SWITCH_FILE, {"v(v-sweep)": VOLTS, "i(vswitch)": AMPS})
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(hand.HandError, match="switch.raw"):
        hand.read_curve(path)
    path = rawfiles.write(tmp_path / hand.SWITCH_FILE, {"v(v-sweep)": VOLTS, "i(through)": AMPS})
    with pytest.raises(hand.HandError, match=r"switch.raw: no vector i\(vswitch\)"):
        hand.read_curve(path)


def test_characterize_needs_the_cell_netlist(tmp_path):
    with pytest.raises(hand.HandError, match="not found"):
        hand.characterize(SS_HOT, tmp_path / "z8t_cell.spice")


@pytest.mark.ngspice
def test_hand_access_and_margin_at_ss_hot(tmp_path):
    # the schematic cell stands in for the extracted one, so that the test needs no layout
    cell_path = tmp_path / "z8t_cell.spice"
    cell_path.write_text(netlist.cell_netlist())
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = pool.submit(hand.characterize, SS_HOT, cell_path, "pytest")
        read = pool.submit(benches.run, "column_read", SS_HOT, tag="pytest")
        predicted, figures = hand.predict(found.result()), read.result()
    # DOUT starts at the output latch's reset value, the wrong side for the read of 1
    assert figures["access_one_ns"] > 0
    assert hand.within(predicted.access_s * 1e9, figures["access_ns"], hand.ACCESS_TOLERANCE)
    assert hand.within(predicted.dv_sae_v * 1e3, figures["dv_sae_mv"], hand.DV_TOLERANCE)
