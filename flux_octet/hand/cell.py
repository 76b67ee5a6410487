"""Hand equations of the Z8T bit cell.

Only the 6T latch enters: NR0 and NR1 load Q and QB with their gates alone. Side 0 is the
inverter that drives Q (PU0, PD0, with PG0 to WBL) and side 1 the one that drives QB (PU1,
PD1, with PG1 to WBLB).
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, minimize_scalar
from scipy.stats import norm

from ..blocks.cell import DEVICE_TABLE
from .mismatch import sigma_vth_mv
from .models import GMIN_S

SIDES = {0: ("PU0", "PD0", "PG0"), 1: ("PU1", "PD1", "PG1")}
LATCH = ("PU0", "PU1", "PD0", "PD1", "PG0", "PG1")
LAWS = ("alpha", "square", "weak")
SOLVE_TOLERANCE_V = 1e-6
FOLD_GRID = 40
SNM_GRID = 241
WIGGLE_V = 0.002


class CellError(ValueError):
    pass


@dataclass(frozen=True)
class WriteTrip:
    trip_v: float
    fold_q_v: float
    switching_v: float


@dataclass(frozen=True)
class HalfSelect:
    low_v: float
    switching_v: float
    margin_v: float
    sigma_v: float
    seeds: int

    @property
    def z(self) -> float:
        """Margin in sigmas; a lost state counts as zero."""
        if self.margin_v <= 0:
            return 0.0
        if self.sigma_v <= 0:
            return math.inf
        return self.margin_v / self.sigma_v

    @property
    def expected_flips(self) -> float:
        return self.seeds * float(norm.sf(self.z))


class Cell:
    """The latch of one cell at one point, with optional threshold shifts per device (V)."""

    def __init__(self, devices, sizes: dict, vdd: float, shifts=None, law: str = "alpha"):
        if law not in LAWS:
            raise CellError(f"unknown device law {law!r}")
        missing = {device.role for device in DEVICE_TABLE if device.name in LATCH} - set(sizes)
        if missing:
            raise CellError(f"sizes have no {', '.join(sorted(missing))}")
        unknown = set(shifts or {}) - set(LATCH)
        if unknown:
            raise CellError(f"no latch device named {', '.join(sorted(unknown))}")
        if not vdd > 0:
            raise CellError(f"supply {vdd} V is not positive")
        self.devices = devices
        self.sizes = sizes
        self.vdd = float(vdd)
        self.shifts = dict(shifts or {})
        self.law = law
        self.table = {device.name: device for device in DEVICE_TABLE}

    def _law(self, kind, size, vgs, vds, vsb, dvth):
        if self.law == "alpha":
            current = self.devices.current(kind, size, vgs, vds, vsb, dvth)
            if kind == "pfet":
                return current
            # cap the nfet with its weak-inversion law, because the smoothed overdrive falls off
            # too slowly below threshold and cost the 1.2 V butterfly 30 mV at -40 C; the pfet's
            # alpha law already runs under its sweep from 0.45 V to threshold at -40 C, and a cap
            # there moved the write trip at sf, 1.2 V, -40 C 8 mV further from ngspice
            return min(current, self.devices.leakage(kind, size, vgs, vds, vsb, dvth))
        if self.law == "square":
            return self.devices.square_current(kind, size, vgs, vds, vsb, dvth)
        return self.devices.leakage(kind, size, vgs, vds, vsb, dvth)

    def channel(self, name: str, vg: float, va: float, vb: float) -> float:
        """Current from terminal a to terminal b of a latch device, either way round."""
        device = self.table[name]
        size = self.sizes[device.role]
        sign = 1.0 if va >= vb else -1.0
        high, low = max(va, vb), min(va, vb)
        dvth = self.shifts.get(name, 0.0)
        if device.kind == "nfet":
            current = self._law("nfet", size, vg - low, high - low, low, dvth)
        else:
            current = self._law("pfet", size, high - vg, high - low, self.vdd - high, dvth)
        return sign * current

    def into_node(self, side: int, vin: float, vout: float, bitline=None) -> float:
        """Net current into the output of one side, WWL at VDD when a bitline voltage is given.

        Without one, WWL is low and the bitlines sit at VDD, as in hold, so the pass gate
        still leaks into the node. That leak matters only in weak inversion, where it lifts
        the low node of the retention test.
        """
        pull_up, pull_down, gate = SIDES[side]
        current = self.channel(pull_up, vin, self.vdd, vout) - self.channel(pull_down, vin, vout, 0.0)
        if bitline is None:
            current += self.channel(gate, 0.0, self.vdd, vout)
        else:
            current += self.channel(gate, self.vdd, bitline, vout)
        if self.law == "weak":
            # near the retention voltage at -40 C the off devices carry less than the
            # simulator's junction gmin, so the PU drain (to the well) and the PD and PG
            # junctions (to the substrate) are kept
            current += GMIN_S * (self.vdd - vout) - 2 * GMIN_S * vout
        return current

    def output(self, side: int, vin: float, bitline=None) -> float:
        """Output of one side for a given input, WWL at VDD when a bitline voltage is given."""
        def balance(vout):
            return self.into_node(side, vin, vout, bitline)
        if balance(0.0) <= 0:
            return 0.0
        if balance(self.vdd) >= 0:
            return self.vdd
        return brentq(balance, 0.0, self.vdd, xtol=SOLVE_TOLERANCE_V)

    def switching_point(self, side: int, bitline=None) -> float:
        """Input at which a side's output equals its input."""
        def gap(v):
            return self.output(side, v, bitline) - v
        if gap(0.0) <= 0:
            return 0.0
        if gap(self.vdd) >= 0:
            return self.vdd
        return brentq(gap, 0.0, self.vdd, xtol=SOLVE_TOLERANCE_V)

    def write_trip(self) -> WriteTrip:
        """WBL at which a cell holding Q high flips, with WWL and WBLB at VDD.

        For each Q between the switching point of the QB side and VDD, QB sits on the QB
        side's transfer curve and PG0 must carry to WBL what PU0 delivers less what PD0 sinks;
        the lowest such WBL over Q is the fold of the branch with Q high, which is the trip.
        """
        vdd = self.vdd
        switching = self.switching_point(1, bitline=vdd)
        floor = -vdd

        def needed(q):
            qb = self.output(1, q, bitline=vdd)
            demand = self.channel("PU0", qb, vdd, q) - self.channel("PD0", qb, q, 0.0)

            def surplus(wbl):
                return self.channel("PG0", vdd, q, wbl) - demand
            if surplus(floor) <= 0:
                return floor
            if surplus(vdd) >= 0:
                return vdd
            return brentq(surplus, floor, vdd, xtol=SOLVE_TOLERANCE_V)

        grid = np.linspace(switching, vdd, FOLD_GRID + 1)
        values = [needed(q) for q in grid]
        best = int(np.argmin(values))
        low, high = grid[max(best - 1, 0)], grid[min(best + 1, FOLD_GRID)]
        refined = minimize_scalar(needed, bounds=(low, high), method="bounded",
                                  options={"xatol": SOLVE_TOLERANCE_V})
        if refined.fun < values[best]:
            return WriteTrip(float(refined.fun), float(refined.x), switching)
        return WriteTrip(float(values[best]), float(grid[best]), switching)

    def low_state(self, bitline) -> tuple:
        """(Q, QB) of a cell storing 0, found by iterating both sides from Q = 0, QB = VDD."""
        q, qb = 0.0, self.vdd
        for _ in range(200):
            q_next = self.output(0, qb, bitline)
            qb_next = self.output(1, q_next, bitline)
            if abs(q_next - q) < SOLVE_TOLERANCE_V and abs(qb_next - qb) < SOLVE_TOLERANCE_V:
                return q_next, qb_next
            q, qb = q_next, qb_next
        raise CellError("the stored-0 state did not settle in 200 iterations")

    def halfselect_margin(self) -> tuple:
        """(low node, QB side switching point) of a stored 0 with WWL, WBL and WBLB at VDD."""
        low, _ = self.low_state(self.vdd)
        return low, self.switching_point(1, bitline=self.vdd)

    def transfer(self, side: int, inputs, bitline=None) -> np.ndarray:
        return np.array([self.output(side, float(v), bitline) for v in inputs])

    def hold_snm(self, bitline=None, points: int = SNM_GRID) -> tuple:
        """Lobes (Q low, Q high) of the butterfly, side of the largest square in each (V)."""
        inputs = np.linspace(0.0, self.vdd, points)
        return butterfly_lobes(inputs, self.transfer(1, inputs, bitline),
                               self.transfer(0, inputs, bitline))


def butterfly_lobes(inputs, qb_of_q, q_of_qb) -> tuple:
    """Largest squares (Q low lobe, Q high lobe) of a butterfly, by Seevinck's rotation.

    In axes turned by 45 degrees the distance between the two curves along the diagonal of a
    square is its side times sqrt(2), so each lobe's square is the largest such distance
    between the crossings that bound it. A butterfly that has lost a state returns both
    lobes as zero.
    """
    inputs = np.asarray(inputs, dtype=float)
    qb_of_q = np.asarray(qb_of_q, dtype=float)
    q_of_qb = np.asarray(q_of_qb, dtype=float)
    if not (inputs.shape == qb_of_q.shape == q_of_qb.shape) or inputs.size < 3:
        raise CellError("butterfly curves must be equal arrays of at least three points")
    if not (np.all(np.isfinite(qb_of_q)) and np.all(np.isfinite(q_of_qb))):
        raise CellError("butterfly curves are not finite")
    root = math.sqrt(2.0)

    # first curve: (Q, QB(Q)); second: (Q(QB), QB)
    u_first = (inputs - qb_of_q) / root
    v_first = (inputs + qb_of_q) / root
    u_second = (q_of_qb - inputs) / root
    v_second = (q_of_qb + inputs) / root
    order_first = np.argsort(u_first, kind="stable")
    order_second = np.argsort(u_second, kind="stable")
    low = max(u_first.min(), u_second.min())
    high = min(u_first.max(), u_second.max())
    if not high > low:
        raise CellError("butterfly curves do not overlap")
    u = np.linspace(low, high, 4 * inputs.size + 1)
    gap = (np.interp(u, u_first[order_first], v_first[order_first])
           - np.interp(u, u_second[order_second], v_second[order_second]))
    gap[np.abs(gap) < 1e-6] = 0.0

    # runs of one sign; runs that never leave the noise of the interpolation are dropped so
    # that nearly parallel curves around the metastable point do not split a lobe
    runs = []
    for value in gap:
        sign = int(np.sign(value))
        if sign == 0:
            continue
        if runs and runs[-1][0] == sign:
            runs[-1][1] = max(runs[-1][1], abs(value))
        else:
            runs.append([sign, abs(value)])
    kept = []
    for sign, peak in runs:
        if peak < WIGGLE_V:
            continue
        if kept and kept[-1][0] == sign:
            kept[-1][1] = max(kept[-1][1], peak)
        else:
            kept.append([sign, peak])

    # the stored-0 lobe is the first positive run and the stored-1 lobe the last negative one;
    # in between, a strong pass gate can leave a third, shallow state near Q = QB
    plus = [i for i, (sign, _) in enumerate(kept) if sign > 0]
    minus = [i for i, (sign, _) in enumerate(kept) if sign < 0]
    if not plus or not minus or plus[0] > minus[-1]:
        return 0.0, 0.0
    lobe_low, lobe_high = kept[plus[0]][1] / root, kept[minus[-1]][1] / root
    return float(lobe_low), float(lobe_high)


def write_trip(devices, sizes, vdd, shifts=None, law="alpha") -> WriteTrip:
    return Cell(devices, sizes, vdd, shifts, law).write_trip()


def hold_snm(devices, sizes, vdd, shifts=None, law="alpha") -> float:
    """Hold SNM (also the read SNM of this cell, whose read port loads only gates)."""
    return min(Cell(devices, sizes, vdd, shifts, law).hold_snm())


def latch_sigmas(sizes) -> dict:
    """Threshold sigma (V) of every latch device."""
    sigmas = {}
    for device in DEVICE_TABLE:
        if device.name in LATCH:
            size = sizes[device.role]
            sigmas[device.name] = sigma_vth_mv(device.kind, size.w, size.l, size.nf) / 1000
    return sigmas


def halfselect(devices, sizes, vdd, seeds: int = 40, law="alpha") -> HalfSelect:
    """Margin of a stored 0 with WWL open on an undriven WBL pair, and its mismatch sigma.

    PG0 lifts the low node against PD0 while the QB side, loaded by PG1, switches lower than
    in hold; the margin is the largest square in the stored-0 lobe of that butterfly. Its
    sigma is the root sum of squares of the margin's change for a one-sigma Pelgrom shift of
    each latch device, so a seed flips with probability Q(margin/sigma).
    """
    if seeds < 1:
        raise CellError("at least one seed is needed")
    cell = Cell(devices, sizes, vdd, law=law)
    low, switching = cell.halfselect_margin()
    margin = cell.hold_snm(bitline=vdd)[0]
    spread = 0.0
    for name, sigma in latch_sigmas(sizes).items():
        shifted = Cell(devices, sizes, vdd, {name: sigma}, law).hold_snm(bitline=vdd)[0]
        spread += (shifted - margin) ** 2
    return HalfSelect(low, switching, margin, math.sqrt(spread), seeds)


def retention(devices, sizes, vmax, lobe_v=0.010, step_v=0.005, low_v=0.02) -> float:
    """Lowest supply at which both butterfly lobes of the weak-inversion cell reach lobe_v.

    Every device is in weak inversion at these supplies, so the lobes follow the inverter
    gain there, about (exp(VDD/2UT) - 1)/n for matched devices, and shrink on the side of
    the stronger device otherwise. The gain takes the slope of the devices below their knee,
    and the pass gates leak from the bitlines at VDD into the low nodes. Bisection to step_v
    between low_v and vmax.
    """
    def holds(vdd):
        return min(Cell(devices, sizes, vdd, law="weak").hold_snm()) >= lobe_v
    if not holds(vmax):
        raise CellError(f"the cell does not hold at {vmax} V in weak inversion")
    if holds(low_v):
        return low_v
    low, high = low_v, vmax
    while high - low > step_v:
        middle = 0.5 * (low + high)
        if holds(middle):
            high = middle
        else:
            low = middle
    return high
