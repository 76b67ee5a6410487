import numpy as np
import pytest

import rawfiles
from flux_octet import BUILD, devices
from flux_octet import kit as kitmod
from flux_octet.hand.models import GMIN_S, AlphaPower, thermal_voltage
from flux_octet.spec import Point
from flux_octet.spice import runner

TRUE_NFET = AlphaPower(vth=0.75, alpha=1.4, b=6e-5, kv=0.7, lam=0.1, gamma=0.35, dibl=0.05,
                       vsmooth=0.065)


def synthetic(kind, w, l, vmax, law=TRUE_NFET, body=devices.BODY_V):
    grid = devices.sweep_grid(vmax)
    vgs, vds = np.meshgrid(grid, grid, indexing="ij")
    sets = {}
    for vsb in (body if kind == "nfet" else (0.0,)):
        sets[vsb] = law.current(w, l, vgs, vds, vsb) + GMIN_S * vds
    return sets


def write_sweep(path, vmax, found, values=None, scale_shift=0.0, points=None):
    grid = devices.sweep_grid(vmax)
    count = len(grid)
    rows = np.arange(count * count if points is None else points)
    vectors = {devices.SCALE: grid[rows % count] + scale_shift}
    for geometry in found:
        given = (values or {}).get(geometry)
        vectors[f"i(vm_{geometry.tag})"] = 1e-6 * (rows + 1) if given is None else np.full(len(rows), given)
    return rawfiles.write(path, vectors)


# geometry and grid

@pytest.mark.parametrize("lengths, widths", [((0.152,), (0.42,)), ((0.15,), (0.4,)),
                                             ((0.1,), (0.42,)), ((0.15,), (0.423,))])
def test_geometries_refuse_illegal_sizes(lengths, widths):
    with pytest.raises(devices.DeviceError):
        devices.geometries(lengths, widths)


def test_geometries_sweep_body_bias_on_nfets_only():
    found = devices.geometries((0.15,), (0.42, 0.84), (0.0, 0.4))
    assert len([g for g in found if g.kind == "nfet"]) == 4
    assert {g.vsb for g in found if g.kind == "pfet"} == {0.0}
    assert len({g.tag for g in found}) == len(found)


def test_sweep_grid_needs_a_whole_number_of_steps():
    assert len(devices.sweep_grid(1.2)) == 49
    with pytest.raises(devices.DeviceError):
        devices.sweep_grid(1.21)


def test_deck_has_one_lib_line_and_every_device():
    kit = kitmod.find()
    found = devices.geometries((0.15,), (0.42,), (0.0,))
    text = devices.deck(1.2, found, kit)
    assert text.count(".lib ") == 1
    for geometry in found:
        assert f"i(vm_{geometry.tag})" in text
    runner.corner_header(text, "fs", 1.2, -40, kit=kit)


# sweep file

def test_read_sweep_reads_every_device(tmp_path):
    found = devices.geometries((0.15,), (0.42,), (0.0,))
    path = tmp_path / "sweep.raw"
    write_sweep(path, 0.1, found, {found[0]: -2e-6})
    currents = devices.read_sweep(path, 0.1, found)
    assert currents[found[0]].shape == (5, 5)
    assert np.all(currents[found[0]] == pytest.approx(2e-6))
    assert currents[found[1]][1, 0] == pytest.approx(6e-6)


def test_read_sweep_missing_file(tmp_path):
    with pytest.raises(devices.DeviceError, match="none.raw"):
        devices.read_sweep(tmp_path / "none.raw", 0.1, devices.geometries((0.15,), (0.42,), (0.0,)))


def test_read_sweep_truncated_file(tmp_path):
    found = devices.geometries((0.15,), (0.42,), (0.0,))
    path = write_sweep(tmp_path / "sweep.raw", 0.1, found)
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(devices.DeviceError, match="sweep.raw"):
        devices.read_sweep(path, 0.1, found)


def test_read_sweep_non_finite_current(tmp_path):
    found = devices.geometries((0.15,), (0.42,), (0.0,))
    path = write_sweep(tmp_path / "sweep.raw", 0.1, found, {found[1]: np.nan})
    with pytest.raises(devices.DeviceError, match="sweep.raw: vector .* is not finite"):
        devices.read_sweep(path, 0.1, found)


def test_read_sweep_short_sweep(tmp_path):
    found = devices.geometries((0.15,), (0.42,), (0.0,))
    path = write_sweep(tmp_path / "sweep.raw", 0.1, found, points=24)
    with pytest.raises(devices.DeviceError, match="expected 25 sweep points, got 24"):
        devices.read_sweep(path, 0.1, found)


def test_read_sweep_missing_vector(tmp_path):
    found = devices.geometries((0.15,), (0.42,), (0.0,))
    path = write_sweep(tmp_path / "sweep.raw", 0.1, found[:1])
    with pytest.raises(devices.DeviceError, match=rf"sweep.raw: no vector i\(vm_{found[1].tag}\)"):
        devices.read_sweep(path, 0.1, found)


def test_read_sweep_wrong_drain_grid(tmp_path):
    found = devices.geometries((0.15,), (0.42,), (0.0,))
    path = write_sweep(tmp_path / "sweep.raw", 0.1, found, scale_shift=0.01)
    with pytest.raises(devices.DeviceError, match="not the expected grid"):
        devices.read_sweep(path, 0.1, found)


# fitting

def test_fit_reproduces_a_known_device():
    sets = synthetic("nfet", 0.84, 0.15, 1.2)
    fit = devices.fit_geometry("nfet", 0.84, 0.15, sets, 1.2, 27.0)
    assert fit.alpha_error < 0.005
    for vgs, vds, vsb in ((1.2, 1.2, 0.0), (0.9, 0.3, 0.4), (0.8, 1.0, 0.0)):
        truth = TRUE_NFET.at(0.84, 0.15, vgs, vds, vsb)
        assert fit.alpha.at(0.84, 0.15, vgs, vds, vsb) == pytest.approx(truth, rel=0.03)
    assert fit.alpha.gamma == pytest.approx(0.35, abs=0.05)
    assert fit.square_error > fit.alpha_error
    assert 0.5 < fit.sub.vt < 0.9
    slope = TRUE_NFET.vsmooth / (TRUE_NFET.alpha * thermal_voltage(27.0))
    assert fit.sub.n == pytest.approx(slope, rel=0.1)


def test_fit_needs_zero_body_bias():
    sets = synthetic("nfet", 0.84, 0.15, 1.2)
    del sets[0.0]
    with pytest.raises(devices.DeviceError):
        devices.fit_geometry("nfet", 0.84, 0.15, sets, 1.2, 27.0)


def test_fit_refuses_a_dead_device():
    sets = {0.0: np.zeros((49, 49))}
    with pytest.raises(devices.DeviceError):
        devices.fit_geometry("pfet", 0.42, 0.15, sets, 1.2, 27.0)


def test_threshold_outside_the_sweep_fails():
    grid = devices.sweep_grid(1.2)
    with pytest.raises(devices.DeviceError):
        devices.constant_current_threshold(grid, np.full((49, 49), 1e-12), 2.8)
    with pytest.raises(devices.DeviceError):
        devices.constant_current_threshold(grid, np.full((49, 49), 1e-3), 2.8)


# cache

def test_cache_key_follows_the_inputs():
    kit = kitmod.find()
    found = devices.geometries((0.15,), (0.42,), (0.0,))
    key = devices.cache_key("tt", 1.2, 27, found, kit)
    assert key == devices.cache_key("tt", 1.2, 27, found, kit)
    assert key != devices.cache_key("ss", 1.2, 27, found, kit)
    assert key != devices.cache_key("tt", 1.2, 125, found, kit)
    assert key != devices.cache_key("tt", 1.2, 27, devices.geometries((0.18,), (0.42,), (0.0,)), kit)


def test_garbled_cache_fails(tmp_path):
    path = tmp_path / "cache.json"
    path.write_text('{"fits": [{"kind": "nfet"}]}')
    with pytest.raises(devices.DeviceError):
        devices.load_cached(path, "tt", 1.2, 27)
    path.write_text("{not json")
    with pytest.raises(devices.DeviceError):
        devices.load_cached(path, "tt", 1.2, 27)


def test_measure_many_runs_each_point_once(monkeypatch):
    calls = []
    monkeypatch.setattr(devices, "measure", lambda *key, **options: calls.append(key) or key)
    points = [Point("ss_hot", "ss", 1.2, 125), Point("other", "ss", 1.2, 125), Point("tt", "tt", 1.8, 27)]
    found = devices.measure_many(points, jobs=8)
    assert sorted(calls) == [("ss", 1.2, 125.0), ("tt", 1.8, 27.0)]
    assert set(found) == {("ss", 1.2, 125.0), ("tt", 1.8, 27.0)}


def test_measure_refuses_an_unknown_process(tmp_path):
    with pytest.raises(kitmod.KitError):
        devices.measure("nokit", 1.2, 27, cache=tmp_path)


@pytest.mark.ngspice
def test_measure_fits_the_kit_devices(tmp_path, monkeypatch):
    found = devices.geometries((0.15,), (0.42, 0.84), (0.0, 0.4))
    runs = BUILD / "runs" / "sizing" / "tests"
    measured = devices.measure("tt", 1.2, 27, found=found, runs=runs, cache=tmp_path)
    nfet = measured.fit("nfet", 0.42, 0.15)
    pfet = measured.fit("pfet", 0.42, 0.15)
    assert nfet.alpha_error < 0.01 and pfet.alpha_error < 0.01
    assert 0.3 < nfet.sub.vt < 0.9 and 0.3 < pfet.sub.vt < 0.9
    assert 1.0 < nfet.sub.n < 3.0
    assert nfet.alpha.gamma > 0
    assert nfet.alpha.at(0.42, 0.15, 1.2, 1.2) > 2 * pfet.alpha.at(0.42, 0.15, 1.2, 1.2)

    def no_run(*args, **kwargs):
        raise AssertionError("the cache was not used")
    monkeypatch.setattr(runner, "run_deck", no_run)
    again = devices.measure("tt", 1.2, 27, found=found, runs=runs, cache=tmp_path)
    assert again.fit("nfet", 0.42, 0.15) == nfet
