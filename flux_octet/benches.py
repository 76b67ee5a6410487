"""Testbenches of every block: the decks that signoff runs, and drivers for the project's own
studies."""

import hashlib
import importlib
import os
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import BUILD, netlist
from . import kit as kitmod
from .blocks import cell, column, sa
from .spice import env, runner

DECKS = BUILD / "benches"
RUNS = runner.RUNS / "benches"
CELL_FILE = f"{cell.NAME}.spice"

# each block's netlist, and the blocks whose netlists its benches include before its own
NETLISTS = {cell.NAME: netlist.cell_netlist, sa.NAME: netlist.sa_netlist,
            column.NAME: netlist.column_netlist}
INCLUDES = {cell.NAME: (), sa.NAME: (), column.NAME: (cell.NAME, sa.NAME)}
COLUMN_TIMING = {"split_v": 1.5, "period_low": "12n", "period_high": "5n", "first_edge": "2.5n",
                 "reset_end": "0.4n", "hold": "0.5n", "slew": "50p", "step": "10p", "max_step": "50p",
                 "dout_load": "5f"}


# a read of the SA slice: bitline capacitance of a 16-row column, phase edges in s, DOUT load
SA_READ = {"cbl": "15f", "load": "20f", "edge": 20e-12, "release": 1e-9, "develop": 0.5e-9,
           "resolve": 1.5e-9, "step": "5p"}


@dataclass(frozen=True)
class Bench:
    name: str
    figures: tuple
    values: dict = field(default_factory=dict)
    post: str = ""
    block: str = cell.NAME

    @property
    def template(self) -> str:
        return f"{self.name}.sp.j2"

    @property
    def blocks(self) -> tuple:
        return (*INCLUDES[self.block], self.block)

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
    Bench("ncurve", ("svnm_mv", "sinm_ua", "wtv_mv", "wti_ua"), {"step": 0.001, "beyond": 0.1},
          post="flux_octet.ncurve"),
    Bench("sa_offset", ("offset_mv",), dict(SA_READ, window=0.5, resolution_mv=0.25, passes=24),
          block=sa.NAME),
    Bench("sa_kickback", ("kick_mv",), dict(SA_READ), block=sa.NAME),
    Bench("sa_output", ("sae_dout_ns",), dict(SA_READ, hold=4e-9, precharge=1e-9, sensed_mv=50),
          block=sa.NAME),
    Bench("column_read", ("access_ns", "dv_sae_mv"),
          {**COLUMN_TIMING, "row": 15, "expect_one": 1, "expect_zero": 0, "waves": ""}, block=column.NAME),
    Bench("column_write", ("wb_slack_ns", "wwl_close_ns"),
          {**COLUMN_TIMING, "row": 15, "other": 0, "waves": ""}, block=column.NAME),
    Bench("column_powerup", ("read_errors",),
          {**COLUMN_TIMING, "row": 15, "reset": 1, "reset_start": "0.5n", "reset_end": "1.5n",
           "first_edge": "3.5n", "sample": "50p", "busy_state": column.BUSY_STATE}, block=column.NAME),
)}

# second methods, run only by the project
STUDIES = {bench.name: bench for bench in (
    Bench("seevinck", ("seevinck_read_snm_mv", "seevinck_hold_snm_mv"), {"points": 600}),
    Bench("ncurve_trip", ("ncurve_trip_mv",), {"step": 0.001, "below": 0.1,
                                               "resolution": 0.0005, "passes": 24}),
    Bench("halfselect_snm", ("halfselect_snm_mv",), {"step": 0.001},
          post="flux_octet.halfselect_snm"),
    Bench("halfselect_mc", ("flips", "instances"), {"instances": 40, "step": "1p", "open": "2n",
                                                    "close": "2.02n", "stop": "4n"}),
    Bench("bitline_cap", ("rbl_ff",), {"rows": 16, "frequency": "1meg"}),
    Bench("rwl_drop", ("rwl_drop_mv",), {"current": "4.1m"}, block=column.NAME),
)}


def bench(name: str) -> Bench:
    if name in BENCHES:
        return BENCHES[name]
    if name in STUDIES:
        return STUDIES[name]
    raise KeyError(f"no bench named {name!r}; known: {', '.join([*BENCHES, *STUDIES])}")


def render(name: str, folder: str = "../netlists", kit: kitmod.Kit | None = None, **values) -> str:
    """Deck text of one bench, with the plain tt section and its block's netlists included
    from `folder`."""
    chosen = bench(name)
    kit = kit or kitmod.find()
    settings = dict(chosen.values)
    unknown = set(values) - set(settings)
    if unknown:
        raise KeyError(f"bench {name} has no setting {', '.join(sorted(unknown))}")
    settings.update(values)
    paths = [f"{folder}/{block}.spice" if folder else f"{block}.spice" for block in chosen.blocks]
    return env.render(chosen.template, models=kit.models, netlist=paths[-1], netlists=paths,
                      **settings)


def write_decks(folder: Path = DECKS) -> list:
    """Write the signoff decks and the block netlists that they include."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlists = (folder / ".." / "netlists").resolve()
    netlists.mkdir(parents=True, exist_ok=True)
    for block in sorted({block for chosen in BENCHES.values() for block in chosen.blocks}):
        (netlists / f"{block}.spice").write_text(NETLISTS[block]())
    paths = []
    for name in BENCHES:
        path = folder / f"{name}.sp"
        path.write_text(render(name))
        paths.append(path)
    return paths


def stage_netlist(block: str, sizes=None, netlist_path=None) -> Path:
    """Write a block's netlist for these sizes, or a copy of `netlist_path`, once, under a
    folder named from its text."""
    if block not in NETLISTS:
        raise runner.RunError(f"no netlist writer for block {block!r}")
    if netlist_path is not None:
        source = Path(netlist_path)
        if not source.is_file():
            raise runner.RunError(f"{block} netlist {source} not found")
        text = source.read_text()
    else:
        text = NETLISTS[block](sizes)
    digest = hashlib.sha1(text.encode()).hexdigest()[:10]
    name = f"{block}.spice"
    path = RUNS / "netlists" / digest / name
    if not path.is_file():
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_name(f"{name}.{os.getpid()}.{threading.get_ident()}")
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
    """Run one bench at one point (and seed) and return its figures.

    `sizes` and `netlist_path` (for example an extracted netlist) apply to the bench's own
    block; the blocks it includes besides are rendered from the design sizes. `point` needs
    process, vdd and temp (a spec.Point will do). Runs that differ only in a setting given
    through `values` must be told apart by `tag`.
    """
    chosen = bench(name)
    staged = [stage_netlist(block) for block in chosen.blocks[:-1]]
    staged.append(stage_netlist(chosen.block, sizes, netlist_path))
    digest = staged[-1].parent.name
    if len(staged) > 1:
        digest = hashlib.sha1("".join(path.parent.name for path in staged).encode()).hexdigest()[:10]
    folder = run_folder(name, point, seed, tag, digest)
    deck = runner.corner_header(render(name, "", **values), point.process, point.vdd,
                                point.temp, seed)
    owed = () if chosen.post else chosen.figures
    result = runner.run_deck(deck, folder, owed, includes=staged)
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
