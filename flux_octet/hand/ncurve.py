"""Hand N-curve of the bit cell in the half-select state (WWL, WBL and WBLB at VDD).

For each forced Q, QB sits on the transfer curve of the QB side, loaded by PG1 from WBLB, and
the curve is the current a source must push into Q to hold it there. The figures follow
Grossar et al., "Read Stability and Write-Ability Analysis of SRAM Cells for Nanometer
Technologies", section on the N-curve.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from ..ncurve import alternates
from .cell import SOLVE_TOLERANCE_V, Cell, CellError

GRID = 301
BEYOND_V = 0.05


# largest |hand - ngspice| of each bench figure at 1.2 V, in its unit. WTI falls to 0.72 uA at
# ss and -40 C, so its bound is kept under half of that to catch a factor of 2.
TOLERANCES = {"svnm_mv": 25.0, "sinm_ua": 6.0, "wtv_mv": 25.0, "wti_ua": 0.35}


@dataclass(frozen=True)
class NCurve:
    a_v: float
    m0_v: float
    m1_v: float
    c_v: float
    sinm_a: float
    wti_a: float
    states: int = 2

    @property
    def svnm_v(self) -> float:
        return self.m0_v - self.a_v

    @property
    def wtv_v(self) -> float:
        return self.c_v - self.m1_v


def _zeros(current, grid, values) -> list:
    """(voltage, direction) of every zero. Samples at exactly zero without a crossing are a
    touch, of direction 0."""
    sign = np.sign(values).astype(int)
    signed = np.flatnonzero(sign)
    if len(signed) == 0:
        raise CellError("the N-curve is zero over the whole sweep")
    found = []
    if signed[0] > 0:
        found.append((float(grid[0]), 0))
    for left, right in zip(signed[:-1], signed[1:]):
        crossing = sign[left] != sign[right]
        if right == left + 1:
            if crossing:
                voltage = brentq(current, grid[left], grid[right], xtol=SOLVE_TOLERANCE_V)
                found.append((float(voltage), int(sign[right])))
        else:
            voltage = 0.5 * (grid[left + 1] + grid[right - 1])
            found.append((float(voltage), int(sign[right]) if crossing else 0))
    if signed[-1] < len(sign) - 1:
        found.append((float(grid[-1]), 0))
    return found


def _peak(current, grid, values, low, high, sense) -> float:
    """Largest of sense * current between low and high, refined around the best grid point."""
    def negative(q):
        return -sense * current(q)
    inside = np.flatnonzero((grid > low) & (grid < high))
    best = -math.inf
    left, right = low, high
    if len(inside):
        index = inside[np.argmax(sense * values[inside])]
        best = float(sense * values[index])
        left = max(float(grid[index - 1]), low)
        right = min(float(grid[index + 1]), high)
    refined = minimize_scalar(negative, bounds=(left, right), method="bounded",
                              options={"xatol": SOLVE_TOLERANCE_V})
    return max(best, float(-refined.fun))


def ncurve(devices, sizes, vdd, shifts=None, law="alpha") -> NCurve:
    cell = Cell(devices, sizes, vdd, shifts, law)
    supply = cell.vdd

    def current(q):
        qb = cell.output(1, q, bitline=supply)
        return -cell.into_node(0, qb, q, bitline=supply)

    grid = np.linspace(-BEYOND_V, supply + BEYOND_V, GRID)
    values = np.array([current(float(q)) for q in grid])
    if not np.all(np.isfinite(values)):
        raise CellError("the N-curve is not finite")

    found = _zeros(current, grid, values)
    if not alternates([direction for _, direction in found]):
        names = {1: "rising", -1: "falling", 0: "touching"}
        listed = ", ".join(f"{names[d]} at {v * 1e3:.1f} mV" for v, d in found) or "none"
        raise CellError(f"the N-curve has {len(found)} zeros ({listed}), not alternating from "
                        "A to C")
    a, m0, m1, c = found[0][0], found[1][0], found[-2][0], found[-1][0]

    sinm = _peak(current, grid, values, a, m0, 1)
    wti = _peak(current, grid, values, m1, c, -1)
    return NCurve(a, m0, m1, c, sinm, wti, (len(found) + 1) // 2)
