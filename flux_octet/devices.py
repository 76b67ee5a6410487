"""Hand-model parameters fitted to single-device ngspice sweeps."""

import argparse
import os
import threading
import hashlib
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import BUILD
from . import kit as kitmod
from .hand import models
from .hand.models import AlphaPower, DeviceSet, Fit, SquareLaw
from .spice import raw, runner
from .spice.env import TEMPLATES, render

TEMPLATE = "device_sweep.sp.j2"
CACHE = BUILD / "devices"
RUNS = runner.RUNS / "sizing" / "devices"
OUTPUT = "sweep.raw"
SCALE = "v(v-sweep)"

LENGTHS_UM = (0.15, 0.18, 0.25)
WIDTHS_UM = (0.42, 0.55, 0.7, 0.84, 1.0, 1.26, 1.5)
BODY_V = (0.0, 0.4, 0.8)
STEP_V = 0.025
MAX_JOBS = 3

# currents below this share of the device's largest current weigh as if they were this large,
# so that the fit follows strong inversion and is not pulled by the subthreshold tail
FLOOR_SHARE = 0.05
SUBTHRESHOLD_MARGIN_V = 0.1
FLOOR_MULTIPLE = 10
SUBTHRESHOLD_VDS_V = 0.05
THRESHOLD_CURRENT_A = 1e-7


class DeviceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Geometry:
    kind: str
    w: float
    l: float
    vsb: float = 0.0

    @property
    def tag(self) -> str:
        return f"{self.kind[0]}{round(self.w * 1000)}_{round(self.l * 1000)}_{round(self.vsb * 1000)}"


def geometries(lengths=LENGTHS_UM, widths=WIDTHS_UM, body=BODY_V) -> list:
    for value in list(lengths) + list(widths):
        if kitmod.snap(value) != round(value, 3):
            raise DeviceError(f"{value} um is off the {kitmod.GRID_UM * 1000:g} nm grid")
    if min(lengths) < kitmod.MIN_L_UM - 1e-9:
        raise DeviceError(f"L = {min(lengths)} um is below the smallest model bin")
    if min(widths) < kitmod.MIN_W_UM - 1e-9:
        raise DeviceError(f"W = {min(widths)} um is below the smallest model bin")
    found = [Geometry("nfet", w, l, vsb) for l in lengths for w in widths for vsb in body]
    found += [Geometry("pfet", w, l) for l in lengths for w in widths]
    return found


def design_geometries(sizes=None) -> list:
    """The swept geometries plus every length of the cell's sizes, so that the hand model
    fits the drawn lengths themselves rather than blending between swept ones."""
    from .blocks import cell
    sizes = sizes or cell.sizes()
    lengths = sorted({*LENGTHS_UM, *(round(size.l, 3) for size in sizes.values())})
    return geometries(lengths=lengths)


def deck(vmax: float, found, kit: kitmod.Kit) -> str:
    nfets = [g for g in found if g.kind == "nfet"]
    pfets = [g for g in found if g.kind == "pfet"]
    return render(TEMPLATE, models=kit.models, vmax=vmax, step=STEP_V, nfets=nfets,
                  pfets=pfets, output=OUTPUT, nfet=kitmod.NFET, pfet=kitmod.PFET)


def sweep_grid(vmax: float) -> np.ndarray:
    count = int(round(vmax / STEP_V)) + 1
    if abs((count - 1) * STEP_V - vmax) > 1e-9:
        raise DeviceError(f"sweep top {vmax} V is not a multiple of the {STEP_V} V step")
    return np.linspace(0.0, vmax, count)


def read_sweep(path: Path, vmax: float, found) -> dict:
    """Drain-current magnitude of every geometry on the (Vgs, Vds) grid."""
    names = [f"i(vm_{geometry.tag})" for geometry in found]
    drain, *columns = raw.read(path, [SCALE, *names], DeviceError)
    grid = sweep_grid(vmax)
    count = len(grid)
    if len(drain) != count * count:
        raise DeviceError(f"{path}: expected {count * count} sweep points, got {len(drain)}")
    if not np.allclose(drain, np.tile(grid, count), atol=1e-6):
        raise DeviceError(f"{path}: drain sweep is not the expected grid")
    return {geometry: np.abs(values).reshape(count, count) for geometry, values in zip(found, columns)}


def _region(grid, vmax, vsb):
    vgs, vds = np.meshgrid(grid, grid, indexing="ij")
    keep = (vgs + vsb <= vmax + 1e-9) & (vds + vsb <= vmax + 1e-9)
    return vgs[keep], vds[keep], keep


def constant_current_threshold(grid, current, ratio) -> float:
    """Gate voltage at which the current reaches 100 nA per square at the lowest fitted Vds."""
    column = int(round(SUBTHRESHOLD_VDS_V / STEP_V))
    values = current[:, column] / ratio
    above = np.nonzero(values >= THRESHOLD_CURRENT_A)[0]
    if len(above) == 0 or above[0] == 0:
        raise DeviceError("the constant-current threshold is outside the sweep")
    high = above[0]
    low = high - 1
    share = (np.log(THRESHOLD_CURRENT_A) - np.log(max(values[low], 1e-30))) / (
        np.log(values[high]) - np.log(max(values[low], 1e-30)))
    return float(grid[low] + share * (grid[high] - grid[low]))


def fit_geometry(kind, w, l, sets, vmax, temp) -> Fit:
    """Fit one finger geometry; sets maps Vsb to its (Vgs, Vds) current grid."""
    if 0.0 not in sets:
        raise DeviceError(f"{kind} {w}/{l}: no sweep at zero body bias")
    grid = sweep_grid(vmax)
    vgs_all, vds_all, vsb_all, current_all = [], [], [], []
    for vsb, current in sorted(sets.items()):
        vgs, vds, keep = _region(grid, vmax, vsb)
        vgs_all.append(vgs)
        vds_all.append(vds)
        vsb_all.append(np.full(vgs.shape, vsb))
        current_all.append(current[keep])
    vgs, vds, vsb, current = (np.concatenate(a) for a in (vgs_all, vds_all, vsb_all, current_all))
    peak = current.max()
    if not peak > 0:
        raise DeviceError(f"{kind} {w}/{l}: no current in the sweep")
    scale = current + FLOOR_SHARE * peak
    zero = vsb == 0

    # alpha-power over every body bias
    ratio = w / l
    vth0 = 0.45
    b0 = peak / ratio / (vmax - vth0) ** 1.3
    body = kind == "nfet" and len(sets) > 1
    vsmooth0 = 2.5 * models.thermal_voltage(temp)

    def alpha_model(p):
        return AlphaPower(vth=p[0], alpha=p[1], b=p[2] * b0, kv=p[3], lam=p[4], dibl=p[5],
                          vsmooth=p[6] * vsmooth0, gamma=p[7] if body else 0.0)

    def alpha_residual(p):
        return (alpha_model(p).current(w, l, vgs, vds, vsb) - current) / scale

    start = [vth0, 1.3, 1.0, 0.6, 0.05, 0.05, 1.0] + ([0.3] if body else [])
    low = [0.0, 0.8, 1e-3, 0.02, 0.0, 0.0, 0.3] + ([0.0] if body else [])
    high = [1.5, 2.5, 1e3, 5.0, 2.0, 0.5, 4.0] + ([2.0] if body else [])
    solved = least_squares(alpha_residual, start, bounds=(low, high), x_scale="jac")
    if not solved.success:
        raise DeviceError(f"{kind} {w}/{l}: alpha-power fit did not converge ({solved.message})")
    alpha = alpha_model(solved.x)
    alpha_error = float(np.sqrt(np.mean((alpha.current(w, l, vgs, vds, vsb) - current) ** 2)) / peak)

    # square law over the same points
    k0 = 2 * peak / ratio / (vmax - vth0) ** 2

    def square_model(p):
        return SquareLaw(vth=p[0], kprime=p[1] * k0, lam=p[2], gamma=p[3] if body else 0.0)

    def square_residual(p):
        return (square_model(p).current(w, l, vgs, vds, vsb) - current) / scale

    solved = least_squares(square_residual, [vth0, 1.0, 0.05] + ([0.3] if body else []),
                           bounds=([0.0, 1e-3, 0.0] + ([0.0] if body else []),
                                   [1.5, 1e3, 2.0] + ([2.0] if body else [])), x_scale="jac")
    if not solved.success:
        raise DeviceError(f"{kind} {w}/{l}: square-law fit did not converge ({solved.message})")
    square = square_model(solved.x)
    square_error = float(np.sqrt(np.mean((square.current(w, l, vgs, vds, vsb) - current) ** 2)) / peak)

    # weak inversion below the constant-current threshold, with the knee of models.Subthreshold
    vt = constant_current_threshold(grid, sets[0.0], ratio)
    # the drain current includes the simulator's gmin across the drain junction; weak
    # inversion is fitted on what is left, and only well above that floor
    channel = current - models.GMIN_S * vds
    # the grid points carry rounding, so the lower bounds are taken a hair low
    weak = (zero & (vgs >= STEP_V - 1e-9) & (vgs <= vt - SUBTHRESHOLD_MARGIN_V)
            & (vds >= SUBTHRESHOLD_VDS_V - 1e-9)
            & (channel > FLOOR_MULTIPLE * models.GMIN_S * vds))
    try:
        sub = models.fit_subthreshold(vgs[weak], vds[weak], channel[weak] / ratio, vt, temp)
    except models.ModelError as error:
        raise DeviceError(f"{kind} {w}/{l}: {error}") from error

    return Fit(kind, w, l, square, alpha, sub, square_error, alpha_error)


def fit_sweep(currents: dict, vmax: float, temp: float) -> list:
    groups = {}
    for geometry, values in currents.items():
        groups.setdefault((geometry.kind, geometry.w, geometry.l), {})[geometry.vsb] = values
    return [fit_geometry(kind, w, l, sets, vmax, temp)
            for (kind, w, l), sets in sorted(groups.items())]


def _source_digest() -> str:
    digest = hashlib.sha256()
    for path in (Path(__file__), Path(models.__file__), TEMPLATES / TEMPLATE):
        digest.update(path.read_bytes())
    return digest.hexdigest()


def cache_key(process: str, vdd: float, temp: float, found, kit: kitmod.Kit) -> str:
    inputs = {
        "process": process, "vdd": round(float(vdd), 4), "temp": round(float(temp), 3),
        "geometries": [(g.kind, g.w, g.l, g.vsb) for g in found], "step": STEP_V,
        "models": str(kit.models), "models_size": kit.models.stat().st_size,
        "source": _source_digest(),
    }
    return hashlib.sha256(json.dumps(inputs, sort_keys=True).encode()).hexdigest()[:20]


def label(process: str, vdd: float, temp: float) -> str:
    return f"{process}_{vdd:g}V_{temp:g}C"


def load_cached(path: Path, process: str, vdd: float, temp: float) -> DeviceSet:
    try:
        table = json.loads(Path(path).read_text())
        fits = [Fit.from_dict(entry) for entry in table["fits"]]
    except (OSError, ValueError, KeyError, models.ModelError) as error:
        raise DeviceError(f"device cache {path} is unreadable: {error}") from error
    return DeviceSet(fits, temp, vdd, process)


def measure(process: str, vdd: float, temp: float, kit=None, found=None, refresh=False,
            runs: Path = RUNS, cache: Path = CACHE) -> DeviceSet:
    """Fitted devices at one point, from the cache when its inputs are unchanged."""
    kit = kit or kitmod.find()
    kit.section(process)
    found = found or geometries()
    path = Path(cache) / f"{label(process, vdd, temp)}_{cache_key(process, vdd, temp, found, kit)}.json"
    if path.is_file() and not refresh:
        return load_cached(path, process, vdd, temp)

    text = runner.corner_header(deck(vdd, found, kit), process, vdd, temp, kit=kit)
    # one folder per worker, because two studies may sweep the same point at once
    folder = Path(runs) / f"{label(process, vdd, temp)}_{os.getpid()}_{threading.get_ident()}"
    result = runner.run_deck(text, folder, owed=["points"])
    expected = len(sweep_grid(vdd)) ** 2
    if int(result.figures["points"]) != expected:
        raise DeviceError(f"{result.deck}: {int(result.figures['points'])} sweep points, expected {expected}")
    fits = fit_sweep(read_sweep(folder / OUTPUT, vdd, found), vdd, temp)

    path.parent.mkdir(parents=True, exist_ok=True)
    table = {"process": process, "vdd": vdd, "temp": temp, "fits": [fit.as_dict() for fit in fits]}
    partial = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}")
    partial.write_text(json.dumps(table, indent=1) + "\n")
    os.replace(partial, path)
    return DeviceSet(fits, temp, vdd, process)


def measure_many(points, jobs: int = MAX_JOBS, **options) -> dict:
    """Device sets keyed by (process, vdd, temp), at most jobs ngspice runs at once."""
    keys = []
    for point in points:
        key = (point.process, float(point.vdd), float(point.temp))
        if key not in keys:
            keys.append(key)
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, MAX_JOBS))) as pool:
        futures = {key: pool.submit(measure, *key, **options) for key in keys}
        return {key: future.result() for key, future in futures.items()}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m flux_octet.devices")
    parser.add_argument("process", choices=kitmod.PROCESSES)
    parser.add_argument("vdd", type=float)
    parser.add_argument("temp", type=float)
    parser.add_argument("--refresh", action="store_true")
    args = parser.parse_args(argv)
    devices = measure(args.process, args.vdd, args.temp, refresh=args.refresh)
    print(f"{'kind':5} {'W':>5} {'L':>5} | {'Vth':>6} {'kprime':>9} {'lambda':>6} {'err':>6} | "
          f"{'Vth':>6} {'alpha':>6} {'B':>9} {'Kv':>5} {'lambda':>6} {'sigma':>6} {'Vs':>6} "
          f"{'gamma':>6} {'err':>6} | {'Vt_cc':>6} {'n':>5}")
    for (kind, l), entries in sorted(devices.table.items()):
        for fit in entries:
            sq, al, sub = fit.square, fit.alpha, fit.sub
            print(f"{kind:5} {fit.w:5.2f} {fit.l:5.2f} | {sq.vth:6.3f} {sq.kprime:9.3e} {sq.lam:6.3f} "
                  f"{fit.square_error:6.3f} | {al.vth:6.3f} {al.alpha:6.3f} {al.b:9.3e} {al.kv:5.2f} "
                  f"{al.lam:6.3f} {al.dibl:6.3f} {al.vsmooth:6.3f} {al.gamma:6.3f} "
                  f"{fit.alpha_error:6.3f} | {sub.vt:6.3f} {sub.n:5.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
