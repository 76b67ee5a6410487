"""Square-law, alpha-power and subthreshold drain-current models.

Every model works on magnitudes (Vgs, Vds and Vsb as seen by an nfet, or mirrored for a
pfet) with Vds at least 0, and takes the drawn W and L of one finger in um.
"""

import math
from dataclasses import dataclass, fields, replace

import numpy as np
from scipy.optimize import least_squares

KINDS = ("nfet", "pfet")
SURFACE_POTENTIAL_V = 0.8
# ngspice's default gmin, which it places across every junction
GMIN_S = 1e-12


class ModelError(ValueError):
    pass


def thermal_voltage(temp_c: float) -> float:
    return 8.617333262e-5 * (temp_c + 273.15)


def _overdrive(vgs, vth):
    return np.maximum(np.asarray(vgs, dtype=float) - vth, 0.0)


def body_shift(gamma: float, vsb) -> np.ndarray:
    """Threshold rise gamma (sqrt(2phi + Vsb) - sqrt(2phi)) with 2phi fixed at 0.8 V."""
    vsb = np.maximum(np.asarray(vsb, dtype=float), -0.5 * SURFACE_POTENTIAL_V)
    return gamma * (np.sqrt(SURFACE_POTENTIAL_V + vsb) - math.sqrt(SURFACE_POTENTIAL_V))


@dataclass(frozen=True)
class SquareLaw:
    """Long-channel law: k'/2 (W/L) Vov^2 (1 + lambda Vds) in saturation and
    k' (W/L) (Vov Vds - Vds^2/2) (1 + lambda Vds) below Vds = Vov, with the body term of
    body_shift on the threshold."""

    vth: float
    kprime: float
    lam: float
    gamma: float = 0.0

    def current(self, w, l, vgs, vds, vsb=0.0, dvth=0.0):
        vov = _overdrive(vgs, self.vth + dvth + body_shift(self.gamma, vsb))
        vds = np.asarray(vds, dtype=float)
        vdse = np.minimum(vds, vov)
        return self.kprime * (w / l) * (vov * vdse - 0.5 * vdse ** 2) * (1 + self.lam * vds)


@dataclass(frozen=True)
class AlphaPower:
    """Sakurai-Newton law: Idsat = B (W/L) Vov^alpha at Vdsat = Kv Vov^(alpha/2), and
    Idsat (2 - Vds/Vdsat) Vds/Vdsat below Vdsat, both times (1 + lambda Vds).

    The threshold is Vth + body_shift - sigma Vds (drain-induced lowering), and the overdrive
    is smoothed as Vs ln(1 + exp((Vgs - Vt)/Vs)) so that one law covers moderate inversion,
    where the cell's inverters switch at 1.2 V. Vs = 0 gives the plain law.
    """

    vth: float
    alpha: float
    b: float
    kv: float = 1.0
    lam: float = 0.0
    gamma: float = 0.0
    dibl: float = 0.0
    vsmooth: float = 0.0

    def threshold(self, vsb=0.0, vds=0.0, dvth=0.0):
        return self.vth + dvth + body_shift(self.gamma, vsb) - self.dibl * np.asarray(vds, dtype=float)

    def overdrive(self, vgs, vds=0.0, vsb=0.0, dvth=0.0):
        excess = np.asarray(vgs, dtype=float) - self.threshold(vsb, vds, dvth)
        if self.vsmooth <= 0:
            return np.maximum(excess, 0.0)
        return self.vsmooth * np.logaddexp(0.0, excess / self.vsmooth)

    def at(self, w, l, vgs, vds, vsb=0.0, dvth=0.0) -> float:
        """Scalar form of current, for the cell solvers."""
        vt = self.vth + dvth - self.dibl * vds
        if self.gamma:
            vt += self.gamma * (math.sqrt(SURFACE_POTENTIAL_V + max(vsb, -0.5 * SURFACE_POTENTIAL_V))
                                - math.sqrt(SURFACE_POTENTIAL_V))
        excess = vgs - vt
        if self.vsmooth > 0:
            x = excess / self.vsmooth
            vov = self.vsmooth * (x + math.log1p(math.exp(-x)) if x > 0 else math.log1p(math.exp(x)))
        else:
            vov = max(excess, 0.0)
        if vov <= 0:
            return 0.0
        isat = self.b * (w / l) * vov ** self.alpha
        ratio = min(vds / (self.kv * vov ** (0.5 * self.alpha)), 1.0)
        return isat * (2 - ratio) * ratio * (1 + self.lam * vds)

    def current(self, w, l, vgs, vds, vsb=0.0, dvth=0.0):
        vds = np.asarray(vds, dtype=float)
        vov = self.overdrive(vgs, vds, vsb, dvth)
        isat = self.b * (w / l) * vov ** self.alpha
        vdsat = np.maximum(self.kv * vov ** (0.5 * self.alpha), 1e-12)
        ratio = np.minimum(vds / vdsat, 1.0)
        return isat * (2 - ratio) * ratio * (1 + self.lam * vds)


@dataclass(frozen=True)
class Subthreshold:
    """Weak inversion: I0 (W/L) exp((Vgs - Vt + eta Vds) / (n UT)) (1 - exp(-Vds/UT)), divided
    by 1 + exp(ease (Vgs - Vk) / (n UT)), where Vt is the constant-current threshold (100 nA per
    square at the lowest fitted Vds).

    Above the knee Vk the slope eases from n to n / (1 - ease). The sky130 pfet needs the knee:
    its slope is near 1.5 at the lowest gate voltages and near 2.7 from a few hundred mV below
    threshold, so that one exponential through the whole weak range is too shallow at the
    supplies of the retention test. The default knee lies far above any supply and leaves one
    exponential.
    """

    vt: float
    i0: float
    n: float
    dibl: float
    knee: float = 10.0
    ease: float = 0.5

    def at(self, w, l, vgs, vds, temp_c, dvth=0.0) -> float:
        ut = thermal_voltage(temp_c)
        exponent = (vgs - self.vt - dvth + self.dibl * vds) / (self.n * ut)
        bend = self.ease * (vgs - dvth - self.knee) / (self.n * ut)
        exponent -= bend + math.log1p(math.exp(-bend)) if bend > 0 else math.log1p(math.exp(bend))
        return self.i0 * (w / l) * math.exp(exponent) * -math.expm1(-vds / ut)

    def current(self, w, l, vgs, vds, temp_c, dvth=0.0):
        ut = thermal_voltage(temp_c)
        vgs = np.asarray(vgs, dtype=float)
        vds = np.asarray(vds, dtype=float)
        exponent = (vgs - self.vt - dvth + self.dibl * vds) / (self.n * ut)
        exponent -= np.logaddexp(0.0, self.ease * (vgs - dvth - self.knee) / (self.n * ut))
        return self.i0 * (w / l) * np.exp(exponent) * (1 - np.exp(-vds / ut))


# bounds of the weak-inversion fit: slope factor below the knee, and share of slope lost above it
SLOPE_FACTOR = (1.0, 5.0)
EASE = (0.0, 0.9)
KNEE_STARTS = 3


def fit_subthreshold(vgs, vds, per_square, vt: float, temp_c: float) -> Subthreshold:
    """Weak-inversion law through channel currents per square (A), gmin already taken off.

    The log of the current is fitted about the knee rather than about Vt, because the steep
    slope below a low knee would otherwise tie I0 to n. The knee starts from KNEE_STARTS gate
    voltages spread over the points, and the best of those fits is kept.
    """
    vgs, vds, per_square = (np.asarray(a, dtype=float) for a in (vgs, vds, per_square))
    if not (vgs.shape == vds.shape == per_square.shape) or vgs.size < 6:
        raise ModelError(f"too few subthreshold points to fit ({vgs.size})")
    if not (np.all(per_square > 0) and np.all(vds > 0)) or not np.all(np.isfinite(vgs)):
        raise ModelError("subthreshold points must be finite, with positive current and Vds")
    if not vgs.max() > vgs.min():
        raise ModelError("subthreshold points need more than one gate voltage")
    ut = thermal_voltage(temp_c)
    target = np.log(per_square / -np.expm1(-vds / ut))

    matrix = np.column_stack([np.ones(vgs.size), vgs, vds])
    (offset, slope, drain), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if not slope > 0:
        raise ModelError("subthreshold slope has the wrong sign")

    def parts(p):
        level, inverse, drain, knee, ease = p
        above = vgs - knee
        bend = ease * inverse * above
        return level, inverse, drain, above, bend, ease

    def residual(p):
        level, inverse, drain, above, bend, _ = parts(p)
        return level + inverse * above + drain * vds - np.logaddexp(0.0, bend) - target

    def jacobian(p):
        level, inverse, drain, above, bend, ease = parts(p)
        share = 0.5 * (1 + np.tanh(0.5 * bend))
        kept = 1 - ease * share
        return np.column_stack([np.ones(vgs.size), above * kept, vds, -inverse * kept,
                                -share * inverse * above])

    low = [-np.inf, 1 / (SLOPE_FACTOR[1] * ut), -np.inf, float(vgs.min()), EASE[0]]
    high = [np.inf, 1 / (SLOPE_FACTOR[0] * ut), np.inf, float(vgs.max()), EASE[1]]
    inverse = float(np.clip(slope, low[1], high[1]))
    best = None
    for knee in np.linspace(low[3], high[3], KNEE_STARTS + 2)[1:-1]:
        start = [offset + slope * knee + math.log(2.0), inverse, drain, knee, 0.3]
        solved = least_squares(residual, start, jac=jacobian, bounds=(low, high))
        if best is None or solved.cost < best.cost:
            best = solved
    level, inverse, drain, knee, ease = best.x
    n = 1 / (inverse * ut)
    return Subthreshold(vt=float(vt), i0=float(math.exp(level + inverse * (vt - knee))), n=float(n),
                        dibl=float(drain * n * ut), knee=float(knee), ease=float(ease))


@dataclass(frozen=True)
class Fit:
    """Fitted parameters of one finger geometry at one point."""

    kind: str
    w: float
    l: float
    square: SquareLaw
    alpha: AlphaPower
    sub: Subthreshold
    square_error: float
    alpha_error: float

    def as_dict(self) -> dict:
        return {
            "kind": self.kind, "w": self.w, "l": self.l,
            "square": _params(self.square), "alpha": _params(self.alpha), "sub": _params(self.sub),
            "square_error": self.square_error, "alpha_error": self.alpha_error,
        }

    @classmethod
    def from_dict(cls, table: dict) -> "Fit":
        try:
            return cls(kind=table["kind"], w=float(table["w"]), l=float(table["l"]),
                       square=SquareLaw(**table["square"]), alpha=AlphaPower(**table["alpha"]),
                       sub=Subthreshold(**table["sub"]),
                       square_error=float(table["square_error"]),
                       alpha_error=float(table["alpha_error"]))
        except (KeyError, TypeError) as error:
            raise ModelError(f"device fit is incomplete: {error}") from error


def _params(model) -> dict:
    return {item.name: float(getattr(model, item.name)) for item in fields(model)}


def _blend(low, high, share):
    values = {item.name: (1 - share) * getattr(low, item.name) + share * getattr(high, item.name)
              for item in fields(low)}
    return replace(low, **values)


class DeviceSet:
    """The fits of one point, looked up by kind, finger width and length.

    Between two fitted widths every parameter is interpolated linearly; a width outside the
    fitted range or a length that was not swept is refused.
    """

    def __init__(self, fits, temp: float, vdd: float, process: str = ""):
        self.temp = float(temp)
        self.vdd = float(vdd)
        self.process = process
        self.table = {}
        self.memo = {}
        for fit in fits:
            if fit.kind not in KINDS:
                raise ModelError(f"unknown device kind {fit.kind!r}")
            self.table.setdefault((fit.kind, round(fit.l, 3)), []).append(fit)
        for entries in self.table.values():
            entries.sort(key=lambda fit: fit.w)
        if not self.table:
            raise ModelError("no device fits")

    def lengths(self, kind: str) -> list:
        return sorted(l for k, l in self.table if k == kind)

    def fit(self, kind: str, w: float, l: float) -> Fit:
        key = (kind, round(w, 4), round(l, 3))
        if key not in self.memo:
            self.memo[key] = self._interpolate(kind, w, l)
        return self.memo[key]

    def _interpolate(self, kind: str, w: float, l: float) -> Fit:
        entries = self.table.get((kind, round(l, 3)))
        if not entries:
            raise ModelError(f"no {kind} fit at L = {l} um (fitted: {self.lengths(kind)})")
        widths = [fit.w for fit in entries]
        if w < widths[0] - 1e-9 or w > widths[-1] + 1e-9:
            raise ModelError(f"{kind} W = {w} um is outside the fitted range {widths[0]} to {widths[-1]} um")
        for low, high in zip(entries, entries[1:]):
            if w <= high.w + 1e-9:
                share = (w - low.w) / (high.w - low.w)
                return Fit(kind, w, l, _blend(low.square, high.square, share),
                           _blend(low.alpha, high.alpha, share), _blend(low.sub, high.sub, share),
                           max(low.square_error, high.square_error),
                           max(low.alpha_error, high.alpha_error))
        return entries[0]

    def current(self, kind, size, vgs, vds, vsb=0.0, dvth=0.0) -> float:
        """Alpha-power current of every finger of a device (size has w, l and nf)."""
        fit = self.fit(kind, size.w, size.l)
        return size.nf * fit.alpha.at(size.w, size.l, vgs, vds, vsb, dvth)

    def square_current(self, kind, size, vgs, vds, vsb=0.0, dvth=0.0) -> float:
        fit = self.fit(kind, size.w, size.l)
        return size.nf * float(fit.square.current(size.w, size.l, vgs, vds, vsb, dvth))

    def leakage(self, kind, size, vgs, vds, vsb=0.0, dvth=0.0) -> float:
        """Weak-inversion current of every finger; the body term is left out."""
        fit = self.fit(kind, size.w, size.l)
        return size.nf * fit.sub.at(size.w, size.l, vgs, vds, self.temp, dvth)
