import math

import numpy as np
import pytest

from flux_octet.blocks import sizes as sizesmod
from flux_octet.blocks.sizes import Size
from flux_octet.hand import cell as hand
from flux_octet.hand import mismatch
from flux_octet.hand.models import (AlphaPower, DeviceSet, Fit, ModelError, SquareLaw,
                                    Subthreshold, fit_subthreshold, thermal_voltage)

# rounded fits of tt, 1.2 V, 27 C, typed in so that these tests need no simulator
NFET = dict(alpha=1.42, b=5.7e-5, kv=0.72, lam=0.12, gamma=0.33, dibl=0.058, vsmooth=0.067)
PFET = dict(alpha=1.6, b=1.85e-5, kv=0.97, lam=0.1, gamma=0.0, dibl=0.05, vsmooth=0.093)
FITTED = {
    ("nfet", 0.42): dict(NFET, vth=0.80), ("nfet", 1.5): dict(NFET, vth=0.79, b=6.2e-5),
    ("pfet", 0.42): dict(PFET, vth=0.78), ("pfet", 1.5): dict(PFET, vth=0.81, b=1.9e-5),
}


def fake_devices(temp=27.0, vdd=1.2, scale_nfet=1.0):
    fits = []
    for (kind, w), values in FITTED.items():
        values = dict(values)
        if kind == "nfet":
            values["b"] *= scale_nfet
        vt = 0.70 if kind == "nfet" else 0.74
        fits.append(Fit(kind, w, 0.15, SquareLaw(values["vth"] - 0.15, 1.1e-4, 0.4),
                        AlphaPower(**values), Subthreshold(vt, 1e-7, 1.6 if kind == "nfet" else 2.5, 0.05),
                        0.01, 0.003))
    return DeviceSet(fits, temp, vdd, "tt")


def cell_sizes(pu=0.42, pd=0.84, pg=1.26, pg_fingers=1):
    return {"pu": Size(pu, 0.15), "pd": Size(pd, 0.15), "pg": Size(pg, 0.15, pg_fingers),
            "nr": Size(0.84, 0.15)}


# device laws

def test_square_law_regions():
    law = SquareLaw(vth=0.5, kprime=1e-4, lam=0.0)
    saturated = law.current(1.0, 0.5, 1.0, 1.0)
    assert saturated == pytest.approx(0.5 * 1e-4 * 2 * 0.25)
    assert law.current(1.0, 0.5, 1.0, 0.1) == pytest.approx(1e-4 * 2 * (0.5 * 0.1 - 0.005))
    assert law.current(1.0, 0.5, 1.0, 0.5) == pytest.approx(saturated)
    assert law.current(1.0, 0.5, 0.4, 1.0) == 0


def test_alpha_power_plain_law():
    law = AlphaPower(vth=0.4, alpha=1.3, b=1e-4, kv=0.8)
    vov = 0.6
    isat = 1e-4 * 2 * vov ** 1.3
    vdsat = 0.8 * vov ** 0.65
    assert law.at(1.0, 0.5, 1.0, 1.5) == pytest.approx(isat)
    assert law.at(1.0, 0.5, 1.0, vdsat) == pytest.approx(isat)
    assert law.at(1.0, 0.5, 1.0, vdsat / 2) == pytest.approx(isat * 0.75)
    assert law.at(1.0, 0.5, 0.39, 1.0) == 0


def test_alpha_power_scalar_and_array_agree():
    law = AlphaPower(**FITTED[("nfet", 0.42)])
    for vgs, vds, vsb in ((1.2, 0.3, 0.0), (0.6, 1.2, 0.4), (0.3, 0.05, 0.0)):
        assert law.at(0.42, 0.15, vgs, vds, vsb) == pytest.approx(
            float(law.current(0.42, 0.15, vgs, vds, vsb)), rel=1e-9)


def test_alpha_power_threshold_terms():
    law = AlphaPower(**FITTED[("nfet", 0.42)])
    assert law.at(0.42, 0.15, 1.0, 0.6, vsb=0.4) < law.at(0.42, 0.15, 1.0, 0.6, vsb=0.0)
    assert law.at(0.42, 0.15, 1.0, 0.6, dvth=0.05) < law.at(0.42, 0.15, 1.0, 0.6)
    assert float(law.threshold(vds=1.0)) == pytest.approx(0.80 - 0.058)


def test_subthreshold_slope():
    law = Subthreshold(vt=0.5, i0=1e-7, n=1.5, dibl=0.0)
    ut = thermal_voltage(27)
    ratio = law.at(1.0, 1.0, 0.3, 1.0, 27) / law.at(1.0, 1.0, 0.2, 1.0, 27)
    assert ratio == pytest.approx(math.exp(0.1 / (1.5 * ut)), rel=1e-3)
    assert law.at(1.0, 1.0, 0.5, 1.0, 27) == pytest.approx(1e-7, rel=1e-3)


def test_subthreshold_slope_eases_above_the_knee():
    law = Subthreshold(vt=0.9, i0=1e-7, n=1.4, dibl=0.05, knee=0.3, ease=0.5)
    ut = thermal_voltage(27)

    def slope_factor(vgs):
        step = 0.002
        rise = math.log(law.at(1.0, 1.0, vgs + step, 0.2, 27) / law.at(1.0, 1.0, vgs - step, 0.2, 27))
        return 2 * step / (ut * rise)
    assert slope_factor(0.05) == pytest.approx(1.4, rel=0.02)
    assert slope_factor(0.7) == pytest.approx(1.4 / (1 - 0.5), rel=0.02)
    assert slope_factor(0.3) == pytest.approx(1.4 / (1 - 0.25), rel=0.02)


def test_subthreshold_scalar_and_array_agree_on_both_sides_of_the_knee():
    law = Subthreshold(vt=0.9, i0=1e-7, n=1.4, dibl=0.05, knee=0.3, ease=0.5)
    for vgs in (0.0, 0.25, 0.3, 0.35, 0.8):
        for dvth in (0.0, 0.05):
            assert law.at(0.42, 0.22, vgs, 0.15, 27, dvth) == pytest.approx(
                float(law.current(0.42, 0.22, vgs, 0.15, 27, dvth)), rel=1e-12)
    # a threshold shift moves the knee with the rest of the law
    assert law.at(1.0, 1.0, 0.4, 0.2, 27, dvth=0.05) == pytest.approx(
        law.at(1.0, 1.0, 0.35, 0.2, 27), rel=1e-12)


def test_subthreshold_default_knee_leaves_one_exponential():
    plain = Subthreshold(vt=0.6, i0=1e-7, n=1.5, dibl=0.05)
    ut = thermal_voltage(125)
    for vgs, vds in ((0.0, 0.05), (0.5, 1.0), (1.95, 1.95)):
        expected = 1e-7 * math.exp((vgs - 0.6 + 0.05 * vds) / (1.5 * ut)) * -math.expm1(-vds / ut)
        assert plain.at(1.0, 1.0, vgs, vds, 125) == pytest.approx(expected, rel=1e-12)


def sampled(law, temp=27.0, gates=np.arange(0.025, 0.801, 0.025), drains=np.arange(0.05, 1.21, 0.05)):
    vgs, vds = (a.ravel() for a in np.meshgrid(gates, drains, indexing="ij"))
    return vgs, vds, law.current(1.0, 1.0, vgs, vds, temp)


@pytest.mark.parametrize("temp", [-40.0, 27.0, 125.0])
def test_subthreshold_fit_finds_the_knee(temp):
    truth = Subthreshold(vt=0.9, i0=1e-7, n=1.3, dibl=0.04, knee=0.35, ease=0.5)
    vgs, vds, current = sampled(truth, temp)
    found = fit_subthreshold(vgs, vds, current, truth.vt, temp)
    for name in ("n", "dibl", "knee", "ease"):
        assert getattr(found, name) == pytest.approx(getattr(truth, name), rel=0.02, abs=1e-3), name
    assert found.current(1.0, 1.0, vgs, vds, temp) == pytest.approx(current, rel=1e-3)


def test_subthreshold_fit_of_one_exponential_keeps_it():
    truth = Subthreshold(vt=0.6, i0=1e-7, n=1.5, dibl=0.05)
    vgs, vds, current = sampled(truth, 27.0, gates=np.arange(0.025, 0.501, 0.025))
    found = fit_subthreshold(vgs, vds, current, truth.vt, 27.0)
    assert found.current(1.0, 1.0, vgs, vds, 27.0) == pytest.approx(current, rel=1e-3)
    assert found.at(1.0, 1.0, 0.1, 0.2, 27.0) == pytest.approx(truth.at(1.0, 1.0, 0.1, 0.2, 27.0), rel=1e-3)


@pytest.mark.parametrize("change", ["few", "zero_current", "zero_vds", "falling", "unequal"])
def test_subthreshold_fit_refuses_bad_points(change):
    vgs, vds, current = sampled(Subthreshold(vt=0.6, i0=1e-7, n=1.5, dibl=0.05), 27.0)
    if change == "few":
        vgs, vds, current = vgs[:5], vds[:5], current[:5]
    elif change == "zero_current":
        current = current.copy()
        current[3] = 0.0
    elif change == "zero_vds":
        vds = vds.copy()
        vds[3] = 0.0
    elif change == "falling":
        current = current[::-1].copy()
        vds = vds[::-1].copy()
    else:
        current = current[:-1]
    with pytest.raises(ModelError):
        fit_subthreshold(vgs, vds, current, 0.6, 27.0)


def test_device_set_interpolates_between_widths():
    devices = fake_devices()
    middle = devices.fit("nfet", 0.96, 0.15)
    assert middle.alpha.b == pytest.approx(0.5 * (5.7e-5 + 6.2e-5))
    assert devices.fit("nfet", 0.42, 0.15).alpha.vth == pytest.approx(0.80)


@pytest.mark.parametrize("kind, w, l", [("nfet", 0.415, 0.15), ("nfet", 1.505, 0.15),
                                        ("nfet", 0.84, 0.18), ("pfet", 2.0, 0.15)])
def test_device_set_refuses_outside_the_fits(kind, w, l):
    with pytest.raises(ModelError):
        fake_devices().fit(kind, w, l)


def test_device_set_refuses_empty_and_unknown_kinds():
    with pytest.raises(ModelError):
        DeviceSet([], 27, 1.2)
    fit = fake_devices().fit("nfet", 0.42, 0.15)
    with pytest.raises(ModelError):
        DeviceSet([Fit("resistor", 1, 1, fit.square, fit.alpha, fit.sub, 0, 0)], 27, 1.2)


def test_fit_round_trip_and_incomplete_table():
    fit = fake_devices().fit("pfet", 0.42, 0.15)
    assert Fit.from_dict(fit.as_dict()) == fit
    table = fit.as_dict()
    del table["alpha"]["b"]
    with pytest.raises(ModelError):
        Fit.from_dict(table)


# mismatch

def test_pelgrom_sigmas():
    assert mismatch.sigma_vth_mv("nfet", 0.42, 0.15) == pytest.approx(55.5, abs=0.5)
    assert mismatch.sigma_vth_mv("pfet", 0.42, 0.15) == pytest.approx(5.856 / math.sqrt(0.063))
    assert mismatch.sigma_vth_mv("nfet", 0.63, 0.15, nf=2) == pytest.approx(
        mismatch.sigma_vth_mv("nfet", 0.63, 0.15) / math.sqrt(2))
    assert mismatch.sigma_vth_mv("nfet", 1.26, 0.15) < mismatch.sigma_vth_mv("nfet", 0.84, 0.15)


@pytest.mark.parametrize("args", [("nfet", 0.0, 0.15), ("pfet", 0.42, -0.15), ("nfet", 0.42, 0.15, 0),
                                  ("bjt", 0.42, 0.15)])
def test_pelgrom_refuses_bad_devices(args):
    with pytest.raises(ValueError):
        mismatch.sigma_vth_mv(*args)


# butterfly

def steep_inverter(inputs, switching, vdd=1.0, gain=40.0):
    return vdd / (1 + np.exp(gain * (inputs - switching)))


def largest_square(switching):
    """Brute force over the Q-low lobe: corner (a, b) right of the second curve, (a+s, b+s) under the first."""
    best = 0.0
    sides = np.linspace(0, 1, 2001)
    for b in np.linspace(0, 1, 401):
        a = float(steep_inverter(b, switching))
        fits = sides[b + sides <= steep_inverter(a + sides, 0.5)]
        best = max(best, fits.max(initial=0.0))
    return best


def test_butterfly_symmetric_lobes():
    inputs = np.linspace(0, 1.0, 401)
    curve = steep_inverter(inputs, 0.5)
    low, high = hand.butterfly_lobes(inputs, curve, curve)
    assert low == pytest.approx(high, abs=1e-3)
    assert low == pytest.approx(largest_square(0.5), abs=2e-3)


def test_butterfly_lobes_follow_the_skew_both_ways():
    inputs = np.linspace(0, 1.0, 401)
    early, late = steep_inverter(inputs, 0.4), steep_inverter(inputs, 0.6)
    low_a, high_a = hand.butterfly_lobes(inputs, early, late)
    low_b, high_b = hand.butterfly_lobes(inputs, late, early)
    assert low_a != pytest.approx(high_a, abs=0.02)
    assert low_a == pytest.approx(high_b, abs=1e-3)
    assert high_a == pytest.approx(low_b, abs=1e-3)


def test_butterfly_lost_state_gives_zero():
    inputs = np.linspace(0, 1.0, 401)
    weak = 1.0 - 0.2 * inputs
    assert hand.butterfly_lobes(inputs, weak, steep_inverter(inputs, 0.5)) == (0.0, 0.0)


def test_butterfly_refuses_garbled_curves():
    inputs = np.linspace(0, 1.0, 11)
    curve = steep_inverter(inputs, 0.5)
    with pytest.raises(hand.CellError):
        hand.butterfly_lobes(inputs, curve[:-1], curve)
    broken = curve.copy()
    broken[3] = np.nan
    with pytest.raises(hand.CellError):
        hand.butterfly_lobes(inputs, broken, curve)


# cell equations on the typed-in fits

def test_weak_inversion_caps_the_nfet_alone():
    devices = fake_devices()
    cell = hand.Cell(devices, cell_sizes(), 1.2)
    pd, pu = cell_sizes()["pd"], cell_sizes()["pu"]
    for vgs in (0.2, 0.5, 0.7, 1.2):
        alpha = devices.current("nfet", pd, vgs, 0.6)
        weak = devices.leakage("nfet", pd, vgs, 0.6)
        assert cell.channel("PD0", vgs, 0.6, 0.0) == pytest.approx(min(alpha, weak))
        assert cell.channel("PU0", 1.2 - vgs, 1.2, 0.6) == pytest.approx(
            devices.current("pfet", pu, vgs, 0.6))
    assert devices.leakage("nfet", pd, 0.2, 0.6) < devices.current("nfet", pd, 0.2, 0.6)
    assert devices.leakage("nfet", pd, 1.2, 0.6) > devices.current("nfet", pd, 1.2, 0.6)


def test_write_trip_follows_the_pass_gate_and_the_pull_up():
    devices = fake_devices()
    base = hand.write_trip(devices, cell_sizes(), 1.2).trip_v
    assert 0.1 < base < 0.9
    assert hand.write_trip(devices, cell_sizes(pg=0.84), 1.2).trip_v < base
    assert hand.write_trip(devices, cell_sizes(pu=1.26), 1.2).trip_v < base
    assert hand.write_trip(devices, cell_sizes(pd=0.42), 1.2).trip_v > base


def test_write_trip_fold_lies_above_the_switching_point():
    result = hand.write_trip(fake_devices(), cell_sizes(), 1.2)
    assert result.switching_v <= result.fold_q_v <= 1.2
    assert result.trip_v < result.fold_q_v


def test_halfselect_margin_follows_the_pull_down():
    devices = fake_devices(temp=125, vdd=1.95)
    narrow = hand.halfselect(devices, cell_sizes(pd=0.42), 1.95)
    wide = hand.halfselect(devices, cell_sizes(pd=0.84), 1.95)
    assert wide.margin_v > narrow.margin_v
    assert wide.low_v < narrow.low_v
    assert wide.z > narrow.z
    assert 0 < wide.sigma_v < 0.1


def test_halfselect_figures():
    lost = hand.HalfSelect(0.9, 0.9, 0.0, 0.02, 40)
    assert lost.z == 0 and lost.expected_flips == pytest.approx(20)
    assert hand.HalfSelect(0.3, 0.9, 0.1, 0.0, 40).z == math.inf
    assert hand.HalfSelect(0.3, 0.9, 0.1, 0.025, 40).z == pytest.approx(4.0)
    with pytest.raises(hand.CellError):
        hand.halfselect(fake_devices(), cell_sizes(), 1.2, seeds=0)


def test_hold_snm_is_healthy_and_shrinks_with_a_skewed_corner():
    nominal = hand.hold_snm(fake_devices(), cell_sizes(), 1.2)
    skewed = hand.hold_snm(fake_devices(scale_nfet=0.1), cell_sizes(), 1.2)
    assert 0.2 < nominal < 0.6
    assert skewed < nominal


def test_retention_lies_between_the_bounds():
    drv = hand.retention(fake_devices(), cell_sizes(), 1.2)
    assert 0.02 <= drv < 0.5


@pytest.mark.parametrize("law", hand.LAWS)
def test_pass_gate_leaks_into_the_node_in_hold(law):
    cell = hand.Cell(fake_devices(), cell_sizes(), 1.2, law=law)
    vin, vout = 1.2, 0.05
    latch = cell.channel("PU0", vin, 1.2, vout) - cell.channel("PD0", vin, vout, 0.0)
    if law == "weak":
        latch += hand.GMIN_S * (1.2 - vout) - 2 * hand.GMIN_S * vout
    leak = cell.channel("PG0", 0.0, 1.2, vout)
    assert cell.into_node(0, vin, vout) == pytest.approx(latch + leak, rel=1e-12)
    assert leak >= 0
    if law == "weak":
        assert leak > 0


def test_pass_gate_leak_shrinks_the_lobes_at_a_low_supply():
    devices = fake_devices()
    narrow = hand.Cell(devices, cell_sizes(pg=0.42), 0.25, law="weak").hold_snm()
    wide = hand.Cell(devices, cell_sizes(pg=1.5, pg_fingers=4), 0.25, law="weak").hold_snm()
    assert 0 < wide[0] < narrow[0] and 0 < wide[1] < narrow[1]


@pytest.mark.parametrize("change", ["no_pd", "bad_shift", "bad_law", "bad_supply"])
def test_cell_refuses_bad_input(change):
    devices, sizes, shifts, law, vdd = fake_devices(), cell_sizes(), None, "alpha", 1.2
    if change == "no_pd":
        del sizes["pd"]
    elif change == "bad_shift":
        shifts = {"NR0": 0.01}
    elif change == "bad_law":
        law = "cubic"
    else:
        vdd = 0.0
    with pytest.raises(hand.CellError):
        hand.Cell(devices, sizes, vdd, shifts, law)


# against ngspice

@pytest.mark.ngspice
def test_hand_write_trip_holds_its_tolerance_at_fs_cold():
    from flux_octet import benches, devices
    from flux_octet.size import WRITE_TOLERANCE_MV
    from flux_octet.spec import Point

    point = Point("fs_cold", "fs", 1.2, -40.0)
    sizes = sizesmod.load("z8t_cell")
    spice = benches.run("write_trip", point, sizes=sizes)["trip_mv"]
    fitted = devices.measure("fs", 1.2, -40.0, found=devices.design_geometries(sizes))
    hand_mv = 1000 * hand.write_trip(fitted, sizes, 1.2).trip_v
    assert abs(hand_mv - spice) <= WRITE_TOLERANCE_MV
