import numpy as np
import pytest

import rawfiles
from flux_octet import butterfly

VDD = 1.2
SWEEP = np.linspace(0, VDD, 1201)


def step(threshold):
    """Inverter that is at VDD up to `threshold` and at 0 from the next sweep point on."""
    return np.where(SWEEP <= threshold + 1e-9, VDD, 0.0)


def write(path, sweep=SWEEP, qb_of_q=None, q_of_qb=None, supply=VDD, condition="read"):
    qb_of_q = step(0.6) if qb_of_q is None else qb_of_q
    q_of_qb = step(0.6) if q_of_qb is None else q_of_qb
    qb_name, q_name = butterfly.VECTORS[condition]
    return rawfiles.write(path, {"v(v-sweep)": sweep, "v(vdd)": np.full(len(sweep), supply),
                                 qb_name: qb_of_q, q_name: q_of_qb})


def folder_with(tmp_path, **curves):
    for condition, name in butterfly.FILES.items():
        write(tmp_path / name, condition=condition, **curves)
    return tmp_path


@pytest.mark.parametrize("q_threshold, qb_threshold, upper, lower", [
    (0.45, 0.60, 0.45, 0.60),
    (0.60, 0.45, 0.60, 0.45),
    # two steps at the same point meet a sample apart, so each lobe loses that sample
    (0.60, 0.60, 0.599, 0.599),
])
def test_step_curves_give_box_sides(q_threshold, qb_threshold, upper, lower):
    result = butterfly.lobes(SWEEP, step(q_threshold), step(qb_threshold))
    assert result.bistable
    assert result.upper == pytest.approx(upper, abs=0.5e-3)
    assert result.lower == pytest.approx(lower, abs=0.5e-3)
    assert result.snm == pytest.approx(min(upper, lower), abs=0.5e-3)


def test_smaller_lobe_in_both_orders():
    first = butterfly.lobes(SWEEP, step(0.40), step(0.55))
    second = butterfly.lobes(SWEEP, step(0.55), step(0.40))
    assert first.upper < first.lower and second.upper > second.lower
    assert first.snm == pytest.approx(0.40, abs=0.5e-3)
    assert second.snm == pytest.approx(0.40, abs=0.5e-3)


def weak(gain):
    """Inverter 0 with a linear gain below or near one: Q = VDD - gain * QB."""
    return VDD - gain * SWEEP


@pytest.mark.parametrize("gain", [0.502, 0.51, 0.55])
def test_small_lobe_just_inside(gain):
    # with inverter 1 switching at VDD/2 the upper lobe has a side of (1.2 g - 0.6) / (1 + g)
    result = butterfly.lobes(SWEEP, step(0.6), weak(gain))
    assert result.bistable
    assert result.snm == pytest.approx((1.2 * gain - 0.6) / (1 + gain), abs=0.05e-3)
    assert result.lower > 0.3


@pytest.mark.parametrize("gain", [0.498, 0.49, 0.3])
def test_one_lobe_never_positive(gain):
    result = butterfly.lobes(SWEEP, step(0.6), weak(gain))
    assert not result.bistable
    assert result.snm <= 0
    assert result.lower > 0.3


def test_one_lobe_on_the_other_side():
    mirrored = butterfly.lobes(SWEEP, weak(0.49), step(0.6))
    assert not mirrored.bistable
    assert mirrored.snm <= 0
    assert mirrored.upper > 0.3


def test_smooth_symmetric_curves(tmp_path):
    curve = VDD / (1 + np.exp((SWEEP - 0.6) / 0.03))
    figures = butterfly.margins(folder_with(tmp_path, qb_of_q=curve, q_of_qb=curve), VDD)
    assert figures["read_snm_mv"] == pytest.approx(figures["hold_snm_mv"])
    assert 300 < figures["read_snm_mv"] < 600


def test_folder_figures_and_main(tmp_path, capsys, monkeypatch):
    folder_with(tmp_path, qb_of_q=step(0.45), q_of_qb=step(0.6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert butterfly.main([]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(lines) == {"read_snm_mv", "hold_snm_mv"}
    assert float(lines["read_snm_mv"]) == pytest.approx(450, abs=2)


def test_missing_file_fails(tmp_path, capsys):
    write(tmp_path / butterfly.FILES["read"])
    assert butterfly.main([str(tmp_path)]) == 1
    assert "snm_hold.raw: raw file not found" in capsys.readouterr().err


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert butterfly.main([]) == 2


def test_truncated_file_fails(tmp_path):
    path = write(tmp_path / "curves.raw")
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(butterfly.ButterflyError, match="curves.raw"):
        butterfly.read_curves(path, "read")


def test_one_point_fails(tmp_path):
    path = write(tmp_path / "curves.raw", sweep=SWEEP[:1], qb_of_q=[VDD], q_of_qb=[0.0])
    with pytest.raises(butterfly.ButterflyError, match="fewer than two points"):
        butterfly.read_curves(path, "read")


def test_hold_vectors_in_the_read_file_fail(tmp_path):
    path = write(tmp_path / "curves.raw", condition="hold")
    with pytest.raises(butterfly.ButterflyError, match=r"curves.raw: no vector v\(xdut.qb\)"):
        butterfly.read_curves(path, "read")


def test_non_finite_curve_fails(tmp_path):
    curve = step(0.6)
    curve[600] = np.nan
    path = write(tmp_path / "curves.raw", q_of_qb=curve)
    with pytest.raises(butterfly.ButterflyError, match="not finite"):
        butterfly.read_curves(path, "read")


def test_sweep_just_short_of_vdd_fails(tmp_path):
    short = SWEEP[:-1]
    path = write(tmp_path / "short.raw", sweep=short, qb_of_q=step(0.6)[:-1], q_of_qb=step(0.6)[:-1])
    with pytest.raises(butterfly.ButterflyError, match="not from 0 to 1.2 V"):
        butterfly.read_curves(path, "read")


def test_sweep_within_tolerance_passes(tmp_path):
    path = write(tmp_path / "close.raw", sweep=SWEEP - 0.4e-3 * SWEEP / VDD)
    assert butterfly.read_curves(path, "read").vdd == pytest.approx(VDD)


def test_sweep_from_above_zero_fails(tmp_path):
    path = write(tmp_path / "late.raw", sweep=SWEEP + 1e-3)
    with pytest.raises(butterfly.ButterflyError, match="not from 0"):
        butterfly.read_curves(path, "read")


def test_coarse_sweep_fails(tmp_path):
    coarse = np.linspace(0, VDD, 401)
    path = write(tmp_path / "coarse.raw", sweep=coarse, qb_of_q=np.where(coarse < 0.6, VDD, 0.0),
                 q_of_qb=np.where(coarse < 0.6, VDD, 0.0))
    with pytest.raises(butterfly.ButterflyError, match="coarser"):
        butterfly.read_curves(path, "read")


def test_wrong_supply_fails(tmp_path):
    path = write(tmp_path / "curves.raw")
    with pytest.raises(butterfly.ButterflyError, match="expected 1.8 V"):
        butterfly.read_curves(path, "read", vdd=1.8)


def test_rising_curve_fails():
    rising = np.linspace(0, VDD, len(SWEEP)) * 1.5
    with pytest.raises(butterfly.ButterflyError, match="no inverter curve"):
        butterfly.lobes(SWEEP, np.clip(rising, 0, VDD), step(0.6))
