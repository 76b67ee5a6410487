"""Static noise margin from the butterfly curves that the snm bench writes.

Each raw file holds the forced node voltage (the sweep), the supply, the inverter output with Q
forced (QB) and the inverter output with QB forced (Q).
"""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .spice import raw

FILES = {"read": "snm_read.raw", "hold": "snm_hold.raw"}
VECTORS = {"read": ("v(xdut.qb)", "v(xdut_b.q)"), "hold": ("v(xhold.qb)", "v(xhold_b.q)")}
SWEEP = "v(v-sweep)"
SUPPLY = "v(vdd)"

# sweep checks
SPAN_TOLERANCE = 0.5e-3
MAX_STEP = 2e-3
SUPPLY_TOLERANCE = 1e-3
RAIL_MARGIN = 0.1

# a lobe below this is numerical noise at the rails, not a retained state
NOISE = 1e-6


class ButterflyError(ValueError):
    pass


PostError = ButterflyError


@dataclass(frozen=True)
class Curves:
    sweep: np.ndarray
    vdd: float
    qb_of_q: np.ndarray
    q_of_qb: np.ndarray


@dataclass(frozen=True)
class Lobes:
    upper: float
    lower: float
    bistable: bool

    @property
    def snm(self) -> float:
        return min(self.upper, self.lower)


def read_curves(path, condition: str, vdd: float | None = None) -> Curves:
    sweep, supply, qb_of_q, q_of_qb = raw.read(path, (SWEEP, SUPPLY, *VECTORS[condition]),
                                               ButterflyError)
    return checked(path, sweep, supply, qb_of_q, q_of_qb, vdd)


def checked(path, sweep, supply, qb_of_q, q_of_qb, vdd: float | None = None) -> Curves:
    """Curves of one butterfly, once the sweep covers 0 to VDD finely at a steady supply."""
    if len(sweep) < 2:
        raise ButterflyError(f"{path}: the sweep has fewer than two points")
    if np.ptp(supply) > SUPPLY_TOLERANCE:
        raise ButterflyError(f"{path}: supply is not constant")
    supply = float(np.mean(supply))
    if vdd is not None and abs(supply - vdd) > SUPPLY_TOLERANCE:
        raise ButterflyError(f"{path}: curves are at {supply:g} V, expected {vdd:g} V")
    if supply <= 0:
        raise ButterflyError(f"{path}: supply {supply:g} V is not positive")

    steps = np.diff(sweep)
    if np.any(steps <= 0):
        raise ButterflyError(f"{path}: sweep is not strictly increasing")
    if steps.max() > MAX_STEP:
        raise ButterflyError(
            f"{path}: sweep step {steps.max() * 1e3:g} mV is coarser than {MAX_STEP * 1e3:g} mV")
    if sweep[0] > SPAN_TOLERANCE or sweep[-1] < supply - SPAN_TOLERANCE:
        raise ButterflyError(
            f"{path}: sweep runs from {sweep[0]:g} to {sweep[-1]:g} V, not from 0 to {supply:g} V")
    for name, curve in (("QB", qb_of_q), ("Q", q_of_qb)):
        if curve.min() < -RAIL_MARGIN or curve.max() > supply + RAIL_MARGIN:
            raise ButterflyError(f"{path}: {name} leaves the supply range")
    return Curves(sweep, supply, qb_of_q, q_of_qb)


def rotated(sweep, qb_of_q, q_of_qb) -> tuple:
    """(c, Q + QB on the curve with Q forced, Q + QB on the curve with QB forced) along the
    lines Q - QB = c where both curves exist.

    The difference of the two sums is twice the side of the square whose diagonal lies on
    that line.
    """
    sweep = np.asarray(sweep, dtype=float)
    qb_of_q = np.asarray(qb_of_q, dtype=float)
    q_of_qb = np.asarray(q_of_qb, dtype=float)

    # curve with Q forced, as points (Q, QB)
    across_1 = sweep - qb_of_q
    along_1 = sweep + qb_of_q
    # curve with QB forced, as points (Q, QB) reversed so that Q - QB rises
    across_2 = (q_of_qb - sweep)[::-1]
    along_2 = (q_of_qb + sweep)[::-1]
    for across in (across_1, across_2):
        if np.any(np.diff(across) <= 0):
            raise ButterflyError(
                "a transfer curve rises faster than the sweep, so it is no inverter curve")

    low = max(across_1[0], across_2[0])
    high = min(across_1[-1], across_2[-1])
    grid = np.union1d(across_1, across_2)
    grid = grid[(grid >= low) & (grid <= high)]
    if len(grid) < 3:
        raise ButterflyError("the two curves do not overlap")
    return grid, np.interp(grid, across_1, along_1), np.interp(grid, across_2, along_2)


def lobes(sweep, qb_of_q, q_of_qb) -> Lobes:
    """Sides of the largest squares in the two lobes, in volts.

    The lobe storing Q low has the curve with Q forced above the other one.
    """
    grid, first, second = rotated(sweep, qb_of_q, q_of_qb)
    gap = first - second

    # the metastable point is where the gap falls through zero between two real lobes
    sign = np.where(gap > NOISE, 1, np.where(gap < -NOISE, -1, 0))
    marked = np.flatnonzero(sign)
    splits = []
    for left, right in zip(marked[:-1], marked[1:]):
        if sign[left] > 0 and sign[right] < 0:
            fraction = gap[left] / (gap[left] - gap[right])
            splits.append(grid[left] + fraction * (grid[right] - grid[left]))
    bistable = bool(splits)
    split = min(splits, key=abs) if splits else 0.0

    upper_side = gap[grid < split]
    lower_side = -gap[grid > split]
    upper = upper_side.max() / 2 if len(upper_side) else -math.inf
    lower = lower_side.max() / 2 if len(lower_side) else -math.inf
    if not bistable:
        # only one state is held, so the missing lobe can never read as a margin
        if upper < lower:
            upper = min(upper, 0.0)
        else:
            lower = min(lower, 0.0)
    return Lobes(float(upper), float(lower), bistable)


def margins(folder, vdd: float | None = None) -> dict:
    """Read and hold SNM in mV from the curve files in one run folder."""
    folder = Path(folder)
    figures = {}
    for condition, name in FILES.items():
        curves = read_curves(folder / name, condition, vdd)
        try:
            result = lobes(curves.sweep, curves.qb_of_q, curves.q_of_qb)
        except ButterflyError as error:
            raise ButterflyError(f"{folder / name}: {error}") from None
        figures[f"{condition}_snm_mv"] = result.snm * 1e3
    return figures


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python3 -m flux_octet.butterfly [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("butterfly: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    supply = os.environ.get("SIGNOFF_VDD")
    try:
        vdd = float(supply) if supply else None
        figures = margins(folder, vdd)
    except (ButterflyError, ValueError) as error:
        print(f"butterfly: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
