"""Half-select static noise margin from the rotated-axis sweep of the halfselect_snm bench.

The bench holds two cells on the line Q - QB = c and sweeps c from -VDD to VDD. One cell
gives the curve QB(Q) and its twin the curve Q(QB), each as the sum Q + QB at every c. The
difference of the two sums is twice the side of the square whose diagonal lies on that line.

The curves cross at every stable and metastable state. A bistable cell gives three crossings
and two eyes, one next to each stored state. With a strong pass gate a third stable state sits
near Q = QB, the curves cross five times, and two inner eyes lie between the outer ones. The
figure is the smaller outer eye, because noise must close one of them to lose the data, and the
smaller inner eye and the count of crossings are printed beside it. A butterfly that crosses
once holds one state only and gives no figure.

The same eyes can be taken from one instance whose loop is opened first at Q and then at QB
(the halfselect_one deck), which is the second method for the figure.
"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import benches, butterfly, corners
from . import kit as kitmod
from .blocks import cell
from .spec import Point
from .spice import env, raw, runner

FILE = "halfselect_snm.raw"
VECTORS = ("v(v-sweep)", "v(vdd)", "v(xdut.q)", "v(xdut.qb)", "v(xdut_b.q)", "v(xdut_b.qb)")

# one instance, forced at Q and then at QB through a short, the other node's resistor open
ONE_NAME = "halfselect_one"
ONE_TEMPLATE = "halfselect_one.sp.j2"
ONE_FILES = ("halfselect_q.raw", "halfselect_qb.raw")
ONE_VECTORS = (("v(v-sweep)", "v(vdd)", "v(xdut.qb)"), ("v(v-sweep)", "v(vdd)", "v(xdut.q)"))
SHORT_OHM = 1e-3
OPEN_OHM = 1e12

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
class Eyes:
    """Square sides in V: the outer eyes next to stored 0 and stored 1, and any inner eyes
    in the order of rising Q - QB."""
    crossings: int
    outer: tuple
    inner: tuple = ()

    @property
    def snm(self) -> float:
        return min(self.outer)

    @property
    def inner_snm(self) -> float | None:
        return min(self.inner) if self.inner else None

    def figures(self) -> dict:
        found = {"halfselect_snm_mv": self.snm * 1e3, "halfselect_crossings": self.crossings}
        if self.inner:
            found["halfselect_inner_mv"] = self.inner_snm * 1e3
        return found


def read_sweep(path, vdd: float | None = None) -> Sweep:
    across, supply, q_first, qb_first, q_second, qb_second = raw.read(path, VECTORS,
                                                                      HalfSelectError)
    if len(across) < 3:
        raise HalfSelectError(f"{path}: the sweep has fewer than three points")

    # supply and sweep
    if np.ptp(supply) > SUPPLY_TOLERANCE:
        raise HalfSelectError(f"{path}: supply is not constant")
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


def eyes(across, first, second) -> Eyes:
    """Eyes of the butterfly, found by counting the crossings of its two curves.

    Along rising c the gap first - second is positive inside an eye that holds Q low and
    negative inside one that holds Q high. A run of negative gap before the first eye and of
    positive gap after the last lie beyond the stored states, where the forced node leaves the
    rails, and bound no eye. Every change of sign between them is a crossing, and so are the
    stored states at the two ends.
    """
    across = np.asarray(across, dtype=float)
    gap = np.asarray(first, dtype=float) - np.asarray(second, dtype=float)
    if across.shape != gap.shape or across.size < 3:
        raise HalfSelectError("sweep and curves must be equal arrays of at least three points")
    if not np.all(np.isfinite(gap)):
        raise HalfSelectError("curves are not finite")
    kept = runs(gap)
    if not kept:
        raise HalfSelectError("the two curves never part, so the butterfly has no eye")
    inside = kept[1:] if kept[0][0] < 0 else kept
    inside = inside[:-1] if inside and inside[-1][0] > 0 else inside
    crossings = len(inside) + 1
    if crossings == 1:
        raise HalfSelectError("the butterfly has one crossing, so the cell holds one state only")
    if crossings not in (3, 5):
        raise HalfSelectError(f"the butterfly has {crossings} crossings, expected 3 or 5")
    sides = [peak / 2 for _sign, peak in inside]
    return Eyes(crossings, (float(sides[0]), float(sides[-1])),
                tuple(float(side) for side in sides[1:-1]))


def bench_eyes(folder, vdd: float | None = None) -> Eyes:
    path = Path(folder) / FILE
    sweep = read_sweep(path, vdd)
    try:
        return eyes(sweep.across, sweep.first, sweep.second)
    except HalfSelectError as error:
        raise HalfSelectError(f"{path}: {error}") from None


def margins(folder, vdd: float | None = None) -> dict:
    return bench_eyes(folder, vdd).figures()


# one instance

def one_deck(netlist: str, kit: kitmod.Kit | None = None) -> str:
    kit = kit or kitmod.find()
    return env.render(ONE_TEMPLATE, models=kit.models, netlist=netlist,
                      step=benches.bench("halfselect_snm").values["step"], short=f"{SHORT_OHM:g}",
                      open=f"{OPEN_OHM:g}", forced_q=ONE_FILES[0], forced_qb=ONE_FILES[1])


def one_eyes(folder, vdd: float | None = None) -> Eyes:
    """Eyes of the two curves of one instance, from the raw files of a halfselect_one run."""
    paths = [Path(folder) / name for name in ONE_FILES]
    sweep, supply, qb_of_q = raw.read(paths[0], ONE_VECTORS[0], HalfSelectError)
    sweep_qb, supply_qb, q_of_qb = raw.read(paths[1], ONE_VECTORS[1], HalfSelectError)
    if sweep_qb.shape != sweep.shape or not np.allclose(sweep_qb, sweep, rtol=0, atol=1e-9):
        raise HalfSelectError(f"{paths[1]}: its sweep is not the one of {paths[0].name}")
    label = f"{paths[0]} and {paths[1].name}"
    try:
        curves = butterfly.checked(label, sweep, np.concatenate([supply, supply_qb]), qb_of_q,
                                   q_of_qb, vdd)
    except butterfly.ButterflyError as error:
        raise HalfSelectError(str(error)) from None
    try:
        return eyes(*butterfly.rotated(curves.sweep, curves.qb_of_q, curves.q_of_qb))
    except (butterfly.ButterflyError, HalfSelectError) as error:
        raise HalfSelectError(f"{label}: {error}") from None


def run_one(point, sizes=None, netlist_path=None, seed=None) -> Eyes:
    """Run halfselect_one at one point on the cell of `sizes` or of `netlist_path`."""
    staged = benches.stage_netlist(cell.NAME, sizes, netlist_path)
    folder = benches.run_folder(ONE_NAME, point, seed, "", staged.parent.name)
    deck = runner.corner_header(one_deck(staged.name), point.process, point.vdd, point.temp,
                                seed)
    runner.run_deck(deck, folder, includes=[staged])
    return one_eyes(folder, point.vdd)


def run_both(point, sizes=None, netlist_path=None) -> tuple:
    """(eyes of the halfselect_snm bench, eyes of one instance) at one point."""
    benches.run("halfselect_snm", point, sizes=sizes, netlist_path=netlist_path)
    staged = benches.stage_netlist(cell.NAME, sizes, netlist_path)
    folder = benches.run_folder("halfselect_snm", point, digest=staged.parent.name)
    return bench_eyes(folder, point.vdd), run_one(point, sizes, netlist_path)


def sides(found: Eyes) -> str:
    outer = " / ".join(f"{1e3 * side:.1f}" for side in found.outer)
    inner = " / ".join(f"{1e3 * side:.1f}" for side in found.inner) or "none"
    return f"{found.crossings} crossings, outer {outer} mV, inner {inner} mV"


def spread(samples) -> str:
    """Outer and inner eyes over (seed, figures) pairs, as mean, sigma and least."""
    outer = corners.summarize(samples, "halfselect_snm_mv")
    five = [(seed, figures) for seed, figures in samples if figures["halfselect_crossings"] == 5]
    text = (f"outer mean {outer.mean:.1f} sigma {outer.sigma:.1f} least {outer.least:.1f} mV "
            f"(seed {outer.least_at}), five crossings at {len(five)} of {len(samples)}")
    if len(five) > 1:
        inner = corners.summarize(five, "halfselect_inner_mv")
        text += (f", inner mean {inner.mean:.1f} sigma {inner.sigma:.1f} least "
                 f"{inner.least:.1f} mV (seed {inner.least_at})")
    return text


def compare(processes, netlist_path=None, samples: int = 0, workers: int = 1) -> list:
    """Both methods at the half-select point of make mc, without mismatch and, when samples
    is set, over make mc's seeds, the bench's runs being the ones that make mc makes."""
    lines = []
    for process in processes:
        point = Point(process, process, corners.HALFSELECT_SUPPLY, corners.HALFSELECT_TEMP)
        bench, one = run_both(point, netlist_path=netlist_path)
        lines += [f"{point.label} two instances: {sides(bench)}",
                  f"{point.label} one instance:  {sides(one)}"]
        if not samples:
            continue
        seeds = corners.seeds_for(samples)
        source = corners.Source(cell.NAME, netlist_path)
        two = corners.run_seeds("halfselect_snm", [point], seeds, source, workers)[point]
        with ThreadPoolExecutor(max_workers=workers) as pool:
            found = list(pool.map(lambda seed: run_one(point, None, netlist_path, seed), seeds))
        own = [(seed, result.figures()) for seed, result in zip(seeds, found)]
        label = f"seeds {seeds[0]} to {seeds[-1]}"
        lines += [f"{point.label} two instances, {label}: {spread(two)}",
                  f"{point.label} one instance, {label}:  {spread(own)}"]
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m flux_octet.halfselect_snm")
    parser.add_argument("folder", nargs="?", help="run folder of the bench (default SIGNOFF_DIR)")
    parser.add_argument("--compare", nargs="+", metavar="PROCESS", choices=kitmod.PROCESSES,
                        help="run both methods at the half-select point of make mc")
    parser.add_argument("--netlist", type=Path, help="cell netlist for --compare")
    parser.add_argument("--samples", type=int, default=0, help="seeds for --compare")
    parser.add_argument("-j", type=int, default=1, dest="workers")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)

    if args.compare:
        try:
            print("\n".join(compare(args.compare, args.netlist, args.samples, args.workers)))
        except (HalfSelectError, runner.RunError, corners.StudyError) as error:
            print(f"halfselect_snm: {error}", file=sys.stderr)
            return 1
        return 0

    folder = args.folder or os.environ.get("SIGNOFF_DIR")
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
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
