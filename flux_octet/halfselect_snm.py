"""Half-select static noise margin from the rotated-axis sweep of the halfselect_snm bench.

The bench holds two cells on the line Q - QB = c and sweeps c from -VDD to VDD. One cell
gives the curve QB(Q) and its twin the curve Q(QB), each as the sum Q + QB at every c. The
difference of the two sums is twice the side of the square whose diagonal lies on that line.
"""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

FILE = "halfselect_snm.txt"
NODES = ("vdd", "xdut.q", "xdut.qb", "xdut_b.q", "xdut_b.qb")

# sweep checks
SPAN_TOLERANCE = 2e-3
MAX_STEP = 5e-3
SUPPLY_TOLERANCE = 1e-3
FORCE_TOLERANCE = 1e-3
RAIL_MARGIN = 0.1

# gaps below NOISE have no sign; runs whose peak stays below WIGGLE are numerical, which
# matters at the ends of the sweep, where both curves run into the same stable point
NOISE = 1e-4
WIGGLE = 2e-3


class HalfSelectError(ValueError):
    pass


PostError = HalfSelectError


@dataclass(frozen=True)
class Sweep:
    across: np.ndarray
    vdd: float
    first: np.ndarray
    second: np.ndarray


@dataclass(frozen=True)
class Lobes:
    low: float
    high: float
    third_state: bool

    @property
    def snm(self) -> float:
        return min(self.low, self.high)


def column_name(name: str) -> str:
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_sweep(path, vdd: float | None = None) -> Sweep:
    path = Path(path)
    if not path.is_file():
        raise HalfSelectError(f"{path}: sweep file not found")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 4:
        raise HalfSelectError(f"{path}: sweep file is empty or has too few lines")

    header = [column_name(name) for name in lines[0].split()]
    if tuple(header[1:]) != NODES:
        raise HalfSelectError(f"{path}: columns {' '.join(header)} are not the sweep and "
                              f"{' '.join(NODES)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise HalfSelectError(f"{path}:{number}: expected {len(header)} columns, "
                                  f"found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise HalfSelectError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise HalfSelectError(f"{path}:{number}: value is not finite in {line.strip()!r}")
        rows.append(values)
    across, supply, q_first, qb_first, q_second, qb_second = np.array(rows).T

    # supply and sweep
    if np.ptp(supply) > SUPPLY_TOLERANCE:
        raise HalfSelectError(f"{path}: supply column is not constant")
    supply = float(np.mean(supply))
    if supply <= 0:
        raise HalfSelectError(f"{path}: supply {supply:g} V is not positive")
    if vdd is not None and abs(supply - vdd) > SUPPLY_TOLERANCE:
        raise HalfSelectError(f"{path}: sweep is at {supply:g} V, expected {vdd:g} V")
    steps = np.diff(across)
    if np.any(steps <= 0):
        raise HalfSelectError(f"{path}: sweep is not strictly increasing")
    if steps.max() > MAX_STEP:
        raise HalfSelectError(f"{path}: sweep step {steps.max() * 1e3:g} mV is coarser than "
                              f"{MAX_STEP * 1e3:g} mV")
    if across[0] > -supply + SPAN_TOLERANCE or across[-1] < supply - SPAN_TOLERANCE:
        raise HalfSelectError(f"{path}: sweep runs from {across[0]:g} to {across[-1]:g} V, "
                              f"not from {-supply:g} to {supply:g} V")

    # both cells must sit on the swept line; the forced node leaves the rails at the ends of
    # the sweep, the node that the cell settles must not
    for name, q, qb, settled in (("xdut", q_first, qb_first, ("QB", qb_first)),
                                 ("xdut_b", q_second, qb_second, ("Q", q_second))):
        if np.max(np.abs(q - qb - across)) > FORCE_TOLERANCE:
            raise HalfSelectError(f"{path}: {name} is not held on the line Q - QB = c")
        node, values = settled
        if values.min() < -RAIL_MARGIN or values.max() > supply + RAIL_MARGIN:
            raise HalfSelectError(f"{path}: {name} {node} leaves the supply range")
    return Sweep(across, supply, q_first + qb_first, q_second + qb_second)


def runs(gap) -> list:
    """[sign, peak] of each run of one sign, with runs that stay below WIGGLE left out."""
    found = []
    for value in gap:
        sign = 1 if value > NOISE else -1 if value < -NOISE else 0
        if sign == 0:
            continue
        if found and found[-1][0] == sign:
            found[-1][1] = max(found[-1][1], abs(value))
        else:
            found.append([sign, abs(value)])
    kept = []
    for sign, peak in found:
        if peak < WIGGLE:
            continue
        if kept and kept[-1][0] == sign:
            kept[-1][1] = max(kept[-1][1], peak)
        else:
            kept.append([sign, peak])
    return kept


def lobes(across, first, second) -> Lobes:
    """Sides of the largest squares of the stored-0 and stored-1 lobes, in volts.

    Along rising c the stored-0 lobe is the first run with the QB(Q) curve above, and the
    stored-1 lobe the last run with it below. Runs in between belong to a third state near
    Q = QB and bound neither lobe. A butterfly without both lobes in that order has lost a
    state, and both lobes count as zero.
    """
    across = np.asarray(across, dtype=float)
    gap = np.asarray(first, dtype=float) - np.asarray(second, dtype=float)
    if across.shape != gap.shape or across.size < 3:
        raise HalfSelectError("sweep and curves must be equal arrays of at least three points")
    if not np.all(np.isfinite(gap)):
        raise HalfSelectError("curves are not finite")
    kept = runs(gap)
    plus = [index for index, (sign, _peak) in enumerate(kept) if sign > 0]
    minus = [index for index, (sign, _peak) in enumerate(kept) if sign < 0]
    if not plus or not minus or plus[0] > minus[-1]:
        return Lobes(0.0, 0.0, False)
    low, high = kept[plus[0]][1] / 2, kept[minus[-1]][1] / 2
    return Lobes(float(low), float(high), minus[-1] - plus[0] > 1)


def margins(folder, vdd: float | None = None) -> dict:
    folder = Path(folder)
    sweep = read_sweep(folder / FILE, vdd)
    try:
        found = lobes(sweep.across, sweep.first, sweep.second)
    except HalfSelectError as error:
        raise HalfSelectError(f"{folder / FILE}: {error}") from None
    return {"halfselect_snm_mv": found.snm * 1e3}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python3 -m flux_octet.halfselect_snm [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("halfselect_snm: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    supply = os.environ.get("SIGNOFF_VDD")
    try:
        figures = margins(folder, float(supply) if supply else None)
    except (HalfSelectError, ValueError) as error:
        print(f"halfselect_snm: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
