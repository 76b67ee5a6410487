"""N-curve figures from the sweep that the ncurve bench writes.

The N-curve is taken in the half-select state, with WWL, both WBLs and the read port at VDD,
as in Grossar et al., "Read Stability and Write-Ability Analysis of SRAM Cells for Nanometer
Technologies", section on the N-curve. A source forces Q from below 0 V to above VDD, and the
current it pushes into Q is the curve. Its zeros alternate between rising (stable) and falling
(unstable), from A (stored 0) to C (stored 1). With a strong pass gate the half-selected cell
can hold a third, middle state, and the curve then has five zeros. The figures are taken at the
edges of the two stored states' basins: M0 is the first falling zero and M1 the last. SVNM is
V(M0) - V(A) and SINM the largest current between A and M0. WTV is V(C) - V(M1), and WTI is the
most negative current between M1 and C, printed as a positive magnitude. With three zeros M0
and M1 are the one metastable point M of the literature. `states` is the count of stable
zeros. A touching zero, or zeros that do not alternate from rising to rising, give no figure.

The raw file holds the forced Q voltage (the sweep), the supply and the current of the forcing
source. ngspice counts that current from the source's + node through the source, so the current
pushed into Q is its negative.
"""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .benches import BENCHES
from .spice import raw

FILE = "ncurve.raw"
VECTORS = ("v(v-sweep)", "v(vdd)", "i(vforce_q)")

# sweep checks
SETTINGS = BENCHES["ncurve"].values
STEP = float(SETTINGS["step"])
BEYOND = float(SETTINGS["beyond"])
SPAN_TOLERANCE = 0.5e-3
STEP_TOLERANCE = 1e-6
SUPPLY_TOLERANCE = 1e-3


class NCurveError(ValueError):
    pass


PostError = NCurveError


@dataclass(frozen=True)
class Curve:
    sweep: np.ndarray
    vdd: float
    current: np.ndarray


@dataclass(frozen=True)
class Zero:
    voltage: float
    # +1 rising, -1 falling, 0 touching zero without crossing it
    direction: int


@dataclass(frozen=True)
class Figures:
    a: float
    m0: float
    m1: float
    c: float
    sinm: float
    wti: float
    states: int

    @property
    def svnm(self) -> float:
        return self.m0 - self.a

    @property
    def wtv(self) -> float:
        return self.c - self.m1


def read_curve(path, vdd: float | None = None) -> Curve:
    sweep, supply, source = raw.read(path, VECTORS, NCurveError)
    current = -source
    if len(sweep) < 2:
        raise NCurveError(f"{path}: the sweep has fewer than two points")
    if np.ptp(supply) > SUPPLY_TOLERANCE:
        raise NCurveError(f"{path}: supply is not constant")
    supply = float(np.mean(supply))
    if vdd is not None and abs(supply - vdd) > SUPPLY_TOLERANCE:
        raise NCurveError(f"{path}: curve is at {supply:g} V, expected {vdd:g} V")
    if supply <= 0:
        raise NCurveError(f"{path}: supply {supply:g} V is not positive")

    steps = np.diff(sweep)
    if np.any(steps <= 0):
        raise NCurveError(f"{path}: sweep is not strictly increasing")
    if steps.max() > STEP + STEP_TOLERANCE:
        raise NCurveError(
            f"{path}: sweep step {steps.max() * 1e3:g} mV is coarser than {STEP * 1e3:g} mV")
    start, stop = -BEYOND, supply + BEYOND
    if sweep[0] > start + SPAN_TOLERANCE or sweep[-1] < stop - SPAN_TOLERANCE:
        raise NCurveError(f"{path}: sweep runs from {sweep[0]:g} to {sweep[-1]:g} V, "
                          f"not from {start:g} to {stop:g} V")
    return Curve(sweep, supply, current)


def zeros(sweep, current) -> list:
    """Every zero of the curve, placed by linear interpolation between sweep points.

    A run of samples at exactly zero counts as one zero at its middle, and as a touch when the
    curve has the same sign on both sides of it.
    """
    sweep = np.asarray(sweep, dtype=float)
    current = np.asarray(current, dtype=float)
    sign = np.sign(current).astype(int)
    signed = np.flatnonzero(sign)
    if len(signed) == 0:
        raise NCurveError("the current is zero over the whole sweep")

    found = []
    if signed[0] > 0:
        found.append(Zero(float(0.5 * (sweep[0] + sweep[signed[0] - 1])), 0))
    for left, right in zip(signed[:-1], signed[1:]):
        crossing = sign[left] != sign[right]
        if right == left + 1:
            if crossing:
                share = current[left] / (current[left] - current[right])
                voltage = sweep[left] + share * (sweep[right] - sweep[left])
                found.append(Zero(float(voltage), int(sign[right])))
        else:
            voltage = 0.5 * (sweep[left + 1] + sweep[right - 1])
            found.append(Zero(float(voltage), int(sign[right]) if crossing else 0))
    if signed[-1] < len(sign) - 1:
        found.append(Zero(float(0.5 * (sweep[signed[-1] + 1] + sweep[-1])), 0))
    return found


def _describe(found) -> str:
    names = {1: "rising", -1: "falling", 0: "touching"}
    if not found:
        return "none"
    return ", ".join(f"{names[zero.direction]} at {zero.voltage * 1e3:.1f} mV" for zero in found)


def alternates(directions) -> bool:
    """Rising, falling, rising and so on, at least three zeros, ending rising."""
    return (len(directions) >= 3 and len(directions) % 2 == 1
            and all(direction == (1 if index % 2 == 0 else -1)
                    for index, direction in enumerate(directions)))


def figures(sweep, current) -> Figures:
    sweep = np.asarray(sweep, dtype=float)
    current = np.asarray(current, dtype=float)
    found = zeros(sweep, current)
    if not alternates([zero.direction for zero in found]):
        raise NCurveError("expected zeros alternating from rising to rising, at least three, "
                          f"found {len(found)}: {_describe(found)}")
    a, m0, m1, c = found[0].voltage, found[1].voltage, found[-2].voltage, found[-1].voltage

    hump = current[(sweep > a) & (sweep < m0)]
    trough = current[(sweep > m1) & (sweep < c)]
    if len(hump) == 0:
        raise NCurveError(f"no sweep point between A ({a * 1e3:.1f} mV) and M0 ({m0 * 1e3:.1f} mV)")
    if len(trough) == 0:
        raise NCurveError(f"no sweep point between M1 ({m1 * 1e3:.1f} mV) and C ({c * 1e3:.1f} mV)")
    return Figures(a, m0, m1, c, float(hump.max()), float(-trough.min()), (len(found) + 1) // 2)


def margins(folder, vdd: float | None = None) -> dict:
    """SVNM and WTV in mV, SINM and WTI in uA, from the curve in one run folder."""
    path = Path(folder) / FILE
    curve = read_curve(path, vdd)
    try:
        result = figures(curve.sweep, curve.current)
    except NCurveError as error:
        raise NCurveError(f"{path}: {error}") from None
    return {"svnm_mv": result.svnm * 1e3, "sinm_ua": result.sinm * 1e6,
            "wtv_mv": result.wtv * 1e3, "wti_ua": result.wti * 1e6, "states": result.states}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python3 -m flux_octet.ncurve [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ncurve: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    supply = os.environ.get("SIGNOFF_VDD")
    try:
        vdd = float(supply) if supply else None
        found = margins(folder, vdd)
    except (NCurveError, ValueError) as error:
        print(f"ncurve: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
