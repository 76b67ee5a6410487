"""Bit-cell benches: the decks that signoff runs, and drivers for the project's own studies."""

import hashlib
import importlib
import os
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import BUILD, netlist
from . import kit as kitmod
from .blocks import cell
from .spice import env, runner

DECKS = BUILD / "benches"
RUNS = runner.RUNS / "benches"
CELL_FILE = f"{cell.NAME}.spice"


@dataclass(frozen=True)
class Bench:
    name: str
    figures: tuple
    values: dict = field(default_factory=dict)
    post: str = ""

    @property
    def template(self) -> str:
        return f"{self.name}.sp.j2"

    @property
    def post_command(self) -> str:
        return f"python3 -m {self.post}" if self.post else ""


BENCHES = {bench.name: bench for bench in (
    Bench("snm", ("read_snm_mv", "hold_snm_mv"), {"step": 0.001}, post="flux_octet.butterfly"),
    Bench("write_trip", ("trip_mv",), {"step": 0.0005}),
    Bench("halfselect", ("flipped",), {"step": "1p", "open": "2n", "close": "2.02n", "stop": "4n"}),
    Bench("retention", ("drv_mv",), {"floor": 0.025, "resolution": 0.005, "lobe": 0.01,
                                     "points": 300, "passes": 24}),
    Bench("leakage", ("bit_leakage_na",)),
)}

# second methods, run only by the project
STUDIES = {bench.name: bench for bench in (
    Bench("seevinck", ("seevinck_read_snm_mv", "seevinck_hold_snm_mv"), {"points": 600}),
    Bench("ncurve_trip", ("ncurve_trip_mv",), {"step": 0.001, "below": 0.1,
                                               "resolution": 0.0005, "passes": 24}),
)}


def bench(name: str) -> Bench:
    if name in BENCHES:
        return BENCHES[name]
    if name in STUDIES:
        return STUDIES[name]
    raise KeyError(f"no bench named {name!r}; known: {', '.join([*BENCHES, *STUDIES])}")


def render(name: str, netlist: str = f"../netlists/{CELL_FILE}", kit: kitmod.Kit | None = None,
           **values) -> str:
    """Deck text of one bench, with the plain tt section and the cell included from `netlist`."""
    chosen = bench(name)
    kit = kit or kitmod.find()
    settings = dict(chosen.values)
    unknown = set(values) - set(settings)
    if unknown:
        raise KeyError(f"bench {name} has no setting {', '.join(sorted(unknown))}")
    settings.update(values)
    return env.render(chosen.template, models=kit.models, netlist=netlist, **settings)


def write_decks(folder: Path = DECKS) -> list:
    """Write the signoff decks and the cell netlist that they include."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    include = f"../netlists/{CELL_FILE}"
    cell_path = (folder / include).resolve()
    cell_path.parent.mkdir(parents=True, exist_ok=True)
    cell_path.write_text(netlist.cell_netlist())
    paths = []
    for name in BENCHES:
        path = folder / f"{name}.sp"
        path.write_text(render(name, include))
        paths.append(path)
    return paths


def _stage_cell(sizes, netlist_path=None) -> Path:
    """Write the cell netlist for these sizes, or a copy of `netlist_path`, once, under a name
    taken from its text."""
    if netlist_path is not None:
        source = Path(netlist_path)
        if not source.is_file():
            raise runner.RunError(f"cell netlist {source} not found")
        text = source.read_text()
    else:
        text = netlist.cell_netlist(sizes)
    digest = hashlib.sha1(text.encode()).hexdigest()[:10]
    path = RUNS / "cells" / digest / CELL_FILE
    if not path.is_file():
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_name(f"{CELL_FILE}.{os.getpid()}.{threading.get_ident()}")
        partial.write_text(text)
        os.replace(partial, path)
    return path


def run_folder(name: str, point, seed=None, tag: str = "", digest: str = "") -> Path:
    parts = [f"{point.process}_{point.vdd:g}V_{point.temp:g}C"]
    if seed is not None:
        parts.append(f"seed{int(seed)}")
    if tag:
        parts.append(tag)
    if digest:
        parts.append(digest)
    return RUNS / name / "_".join(parts)


def run(name: str, point, seed=None, sizes=None, tag: str = "", netlist_path=None,
        **values) -> dict:
    """Run one bench at one point (and seed) for the given cell sizes and return its figures.

    `point` needs process, vdd and temp (a spec.Point will do). Runs that differ only in a
    setting given through `values` must be told apart by `tag`. A `netlist_path` (for example
    the extracted cell) is staged in place of the netlist rendered from the sizes.
    """
    chosen = bench(name)
    cell_path = _stage_cell(sizes, netlist_path)
    folder = run_folder(name, point, seed, tag, cell_path.parent.name)
    deck = runner.corner_header(render(name, CELL_FILE, **values), point.process, point.vdd,
                                point.temp, seed)
    owed = () if chosen.post else chosen.figures
    result = runner.run_deck(deck, folder, owed, includes=[cell_path])
    figures = dict(result.figures)
    if chosen.post:
        figures.update(post_figures(chosen, folder, point.vdd, result.deck))
    missing = [name for name in chosen.figures if name not in figures]
    if missing:
        raise runner.RunError(f"{result.deck}: no figure for {', '.join(missing)}")
    return figures


def post_figures(chosen: Bench, folder: Path, vdd: float, deck: Path) -> dict:
    """Run a bench's post-processing in this process, as signoff runs it after the deck."""
    module = importlib.import_module(chosen.post)
    try:
        return module.margins(folder, vdd)
    except module.PostError as error:
        raise runner.RunError(f"{deck}: {error}") from None


def run_points(name: str, points, seeds=None, sizes=None, workers: int | None = None,
               netlist_path=None) -> list:
    """Run a bench over points, and over seeds at each point, in a thread pool.

    The list follows the points in order, with every seed of a point next to each other.
    The first failure is raised.
    """
    jobs = [(point, seed) for point in points for seed in (seeds if seeds is not None else [None])]
    workers = workers or runner.pool_size()
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = [pool.submit(run, name, point, seed, sizes, netlist_path=netlist_path)
                   for point, seed in jobs]
        return [future.result() for future in futures]
