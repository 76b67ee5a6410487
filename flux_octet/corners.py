"""Own studies of every block outside CI: its testbenches over the full grid, and its Monte Carlo."""

import argparse
import hashlib
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import pandas as pd

from . import BUILD, ROOT, benches, column_timing, netlist, rst
from . import devices as devicemod
from . import spec as specmod
from .blocks import cell, column, sa
from .blocks import sizes as sizesmod
from .blocks.sizes import SizeError
from .hand import cell as handcell
from .hand import sa as handsa
from .kit import PROCESSES, KitError
from .spice import env, runner

EXTRACTED = BUILD / "extracted" / f"{cell.NAME}.spice"
REPORTS = ROOT / "doc" / "reports"
EXTRACT_COMMAND = f"signoff extract signoff/z8t.toml {cell.NAME}"
SIGNOFF_CONFIG = ROOT / "signoff" / "z8t.toml"
PORTS = {cell.NAME: cell.PORTS, sa.NAME: sa.PORTS}

TEMPERATURES = (-40.0, 27.0, 125.0)
SUPPLIES = (1.2, 1.8, 1.95)
CROSSINGS = (("ss", 1.2, -40.0), ("ff", 1.2, 125.0))
GRID_BENCHES = ("snm", "write_trip", "retention", "leakage", "halfselect")

SAMPLES = 40
SEEDS = tuple(range(1, SAMPLES + 1))
HALFSELECT_SUPPLY = 1.95
HALFSELECT_TEMP = 125.0
HALFSELECT_ORDER = ("ff", "sf", "tt", "ss", "fs")
# six decks of 40 copies for every 40 seeds, so 240 half-select samples by default
HALFSELECT_DECKS_PER_40 = 6
WRITE_PROCESS = "fs"
WRITE_SUPPLY = 1.2
WRITE_TEMPS = (-40.0, 125.0)
READ_SUPPLY = 1.2
HAND_TEMP = -40.0
MC_BENCHES = ("halfselect", "halfselect_mc", "write_trip", "snm", "halfselect_snm")
# the Pelgrom sigma must land within 30 % of the simulated one, which catches a factor of 2
HAND_SIGMA_TOLERANCE = 0.3
ARRAY_CELLS = 256

LOW = "low"
HIGH = "high"
# the value farthest from zero, for a figure bounded on both sides
MAGNITUDE = "magnitude"
WORSE = (LOW, HIGH, MAGNITUDE)


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Figure:
    bench: str
    name: str
    worse: str
    unit: str
    row: str | None = None
    places: int | None = None

    @property
    def key(self) -> str:
        return f"{self.bench}.{self.name}"

    def text(self, value: float) -> str:
        if self.places is not None:
            return f"{value:.{self.places}f}"
        if self.unit == "mV":
            return f"{value:.1f}"
        if self.unit == "nA":
            return f"{value:.3g}"
        if self.unit == "ns":
            return f"{value:.3f}"
        return f"{value:g}"


FIGURES = (
    Figure("snm", "read_snm_mv", LOW, "mV", "read_snm"),
    Figure("snm", "hold_snm_mv", LOW, "mV"),
    Figure("write_trip", "trip_mv", LOW, "mV", "write_trip"),
    Figure("retention", "drv_mv", HIGH, "mV", "retention"),
    Figure("leakage", "bit_leakage_na", HIGH, "nA", "bit_leakage"),
    Figure("halfselect", "flipped", HIGH, "", "halfselect_hold"),
    Figure("halfselect", "q_end_mv", HIGH, "mV"),
)

SA_SAMPLES = 1000
SA_CORNERS = ("tt", "ss_hot")
SA_GRID_BENCHES = ("sa_offset", "sa_kickback", "sa_output")
SA_FIGURES = (
    Figure("sa_offset", "offset_mv", MAGNITUDE, "mV", "sa_offset_systematic", 2),
    Figure("sa_kickback", "kick_mv", HIGH, "mV", "kickback", 3),
    Figure("sa_output", "sae_dout_ns", HIGH, "ns", "sa_output_delay"),
)
SA_EXTRACT_COMMAND = f"signoff extract signoff/z8t.toml {sa.NAME}"
SLICE_RUNS = runner.RUNS / "studies" / "slice"
# RBL differential at the two SAE edges of sa_output, in V; the deck measures both before it
# judges DOUT, so they are printed where the delay is not
SA_SENSED = (("sensed_one", "RBL pair, read 1 (mV)"), ("sensed_two", "RBL pair, read 0 (mV)"))
# signoff judges the offset sigma over this many seeds
SA_SIGNOFF_SEEDS = 40
# a gate source of this size stands for a threshold shift of the opposite sign
SHIFT_V = 0.02
# device, its gate net and the sign of the gate source that makes the device stronger
SHIFTED = {"latch_n0": ("N0", "INB", 1), "latch_p": ("P0", "INB", -1), "rs": ("PG0", "RS_B", -1)}
BITLINE_CORNERS = ("tt", "ss_hot", "ff_cold")

COLUMN_FIGURES = (
    Figure("column_read", "access_ns", HIGH, "ns", "read_access"),
    Figure("column_read", "dv_sae_mv", LOW, "mV", "sense_margin"),
    Figure("column_write", "wb_slack_ns", LOW, "ns", "writeback_slack"),
    Figure("column_write", "wwl_close_ns", LOW, "ns", "writeback_close"),
    Figure("column_powerup", "read_errors", HIGH, "", "powerup_recovery"),
)
COLUMN_TIMING_POINT = specmod.Point("tt", "tt", 1.2, 27.0)
COLUMN_RUNS = runner.RUNS / "studies" / "column"
COLUMN_EXTRACT_COMMAND = f"signoff extract signoff/z8t.toml {cell.NAME} {sa.NAME}"
# each candidate bench is timed this often, the benches taking turns, and its least time counts
TIMING_ROUNDS = 2
# repeated runs of one column deck on the shared machine spread by about this share, so a bench
# within it of the fastest counts as equally short and the one judging more rows is taken
TIMING_SPREAD = 0.1
WAVES = column_timing.WAVES
# edges of column_timing's tables and the deck's own measurement of each, in s
DECK_EDGES = {
    "column_read": {"RWL15 falls": "t_rwl_one", "SAE rises": "t_sae_one",
                    "DOUT crosses VDD/2": "t_dout_one"},
    "column_write": {"WBL at 10 % of VDD": "t_wb_zero", "WWL0 rises": "t_open_zero",
                     "WWL0 below 10 % of VDD": "t_shut_zero",
                     "PRE_B falls, precharge on": "t_pre_zero"},
}
EDGE_TOLERANCE_NS = 0.002
# how a deck says why it printed no figure
DECK_REASON = re.compile(r"\b(not (measured|timed)|did not settle|gave no flip)\b")
MEASURE_FAILED = re.compile(r"^\s*meas\s+\w+\s+(\w+)\s.*\bfailed!\s*$", re.IGNORECASE)
# what ngspice says next about a failed measurement, and about a line that uses its result
MEASURE_INTERVAL = re.compile(r"^\s*Error: measure\s+(\w+)\s.*out of interval\s*$")
MEASURE_USED = re.compile(r'^\s*Error: RHS "(.*)" invalid\s*$')


@dataclass(frozen=True)
class Summary:
    count: int
    mean: float
    sigma: float
    least: float
    least_at: object
    greatest: float
    greatest_at: object

    def margin(self, bound: float = 0.0) -> float:
        """Distance of the mean above a lower bound, in sigmas."""
        if not self.sigma > 0:
            raise StudyError("the samples have no spread, so they carry no mismatch")
        return (self.mean - bound) / self.sigma


@dataclass(frozen=True)
class RunInfo:
    command: str
    commit: str
    dirty: bool
    runs: int
    workers: int
    minutes: float

    def sentence(self, netlist: str) -> str:
        state = " with uncommitted changes in the working tree" if self.dirty else ""
        workers = "1 worker" if self.workers == 1 else f"{self.workers} workers"
        return (f"``{self.command}`` made this page at commit {self.commit}{state}. It ran "
                f"{self.runs} ngspice runs of {netlist} on {workers} in {self.minutes:.1f} min.")


@dataclass(frozen=True)
class HandSigma:
    """Pelgrom sigma of the write trip: one entry (device, sigma Vth, trip change) per device."""
    point: object
    trip_mv: float
    devices: tuple

    @property
    def sigma_mv(self) -> float:
        return math.sqrt(sum(change ** 2 for _, _, change in self.devices))


@dataclass
class MonteCarlo:
    """Every sample of make mc; each dict maps a point to its (seed, figures) pairs."""
    seeds: tuple
    halfselect: dict
    hold: dict
    butterfly: dict
    write: dict
    read_grid: list
    read: dict
    hand: HandSigma


@dataclass(frozen=True)
class Source:
    """Netlist of a block's runs: a file (an extraction), or the schematic of some sizes."""
    block: str
    path: Path | None = None
    sizes: dict | None = None
    label: str = ""

    def run_points(self, name: str, points, seeds=None, workers: int | None = None) -> list:
        return benches.run_points(name, points, seeds=seeds, sizes=self.sizes, workers=workers,
                                  netlist_path=self.path)


@dataclass
class SaMonteCarlo:
    """make mc of the SA slice; offset and nominal map a point to its (seed, figures) pairs
    and to its figures without mismatch."""
    seeds: tuple
    offset: dict
    nominal: dict
    hand: object
    shifts: dict
    bitline: list
    cbl_ff: float
    label: str


@dataclass(frozen=True)
class ColumnNetlists:
    """Staged copies of the cell's, the slice's and the column's netlists, in that order."""
    paths: tuple
    origins: tuple
    extracted: bool

    @property
    def digest(self) -> str:
        text = "".join(Path(path).parent.name for path in self.paths)
        return hashlib.sha1(text.encode()).hexdigest()[:10]

    @property
    def label(self) -> str:
        if self.extracted:
            return f"the extracted ``{cell.NAME}`` and ``{sa.NAME}``"
        return f"the ``{cell.NAME}`` and ``{sa.NAME}`` schematics"


@dataclass(frozen=True)
class ColumnRun:
    bench: str
    point: object
    figures: dict
    period_ns: float
    cycle_ns: float | None = None
    reason: str = ""
    seconds: float = 0.0
    edge_error_ns: float | None = None

    @property
    def missing(self) -> list:
        return left_out(self.bench, self.figures)


@dataclass(frozen=True)
class ColumnStudy:
    """The chosen bench, the run times of every candidate by round, and the grid runs."""
    bench: str
    times: dict
    runs: list


@dataclass(frozen=True)
class BenchRun:
    """One run of a bench at one point: its own figures, everything the deck printed, and the
    deck's reason for any figure it left out."""
    bench: str
    point: object
    figures: dict
    reason: str = ""
    printed: dict = field(default_factory=dict)

    @property
    def missing(self) -> list:
        return left_out(self.bench, self.figures)


@dataclass(frozen=True)
class SliceStudy:
    """Grid runs of the slice's benches, every one on the same staged copy of its netlist."""
    runs: list
    label: str
    copy: Path
    extracted: bool


def left_out(bench: str, figures: dict) -> list:
    return [name for name in benches.bench(bench).figures if name not in figures]


# grid and inputs

def grid(processes=PROCESSES, temperatures=TEMPERATURES, supplies=SUPPLIES) -> list:
    return [specmod.Point(process, process, float(vdd), float(temp))
            for process in processes for temp in temperatures for vdd in supplies]


def crossing_points() -> list:
    return [specmod.Point(process, process, vdd, temp) for process, vdd, temp in CROSSINGS]


def seeds_for(samples: int) -> tuple:
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise StudyError(f"SAMPLES={samples!r}: at least 2 seeds are needed for a sigma")
    return tuple(range(1, samples + 1))


def halfselect_decks(samples: int) -> int:
    """Decks of the many-copy half-select bench for a count of seeds."""
    seeds_for(samples)
    return math.ceil(HALFSELECT_DECKS_PER_40 * samples / 40)


def mc_command(samples: int) -> str:
    return "make mc" if samples == SAMPLES else f"make mc SAMPLES={samples}"


def extracted(block: str = cell.NAME) -> Path:
    return BUILD / "extracted" / f"{block}.spice"


def check_netlist(path: Path = EXTRACTED, block: str = cell.NAME) -> Path:
    """Fail unless `path` holds the block's subcircuit with its ports in the schematic's order."""
    path = Path(path)
    if block not in PORTS:
        raise StudyError(f"no study for block {block!r}")
    if not path.is_file():
        raise StudyError(f"extracted netlist {path} not found; run signoff extract "
                         f"signoff/z8t.toml {block} first (make corners and make mc do)")
    wanted = [block.lower(), *(port.lower() for port in PORTS[block])]
    for line in logical_lines(path.read_text()):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if [field.lower() for field in fields[1:]] == wanted:
                return path
            raise StudyError(f"{path}: subcircuit line {line.strip()!r} is not "
                             f"{block} {' '.join(PORTS[block])}")
    raise StudyError(f"{path}: no .subckt line")


def logical_lines(text: str) -> list:
    """SPICE lines with their continuation lines (a leading +) joined on."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def toml_value(value) -> str:
    """TOML text of a value as tomllib reads it: a string, number, boolean, list or table."""
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise StudyError(f"{value!r} has no TOML form")


def project_spec(limits: Path = specmod.LIMITS, config: Path = SIGNOFF_CONFIG):
    """The locked rows followed by the project's own rows of the signoff configuration.

    signoff reads the configuration with the locked file included, so rows such as
    sa_output_delay live only there. They are written back as TOML and go through the same
    parser as the locked rows.
    """
    limits, config = Path(limits), Path(config)
    for path in (limits, config):
        if not path.is_file():
            raise StudyError(f"{path} not found")
    try:
        tables = tomllib.loads(config.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{config}: {error}") from None
    if not isinstance(tables, list) or not all(isinstance(table, dict) for table in tables):
        raise StudyError(f"{config}: spec is not a list of tables")
    lines = []
    for table in tables:
        lines += ["", "[[spec]]"]
        lines += [f"{key} = {toml_value(value)}" for key, value in table.items()]
    spec = specmod.parse(limits.read_text() + "\n".join(lines) + "\n",
                         f"{shown(limits)} with the rows of {shown(config)}")
    names = [row.name for row in spec.rows]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise StudyError(f"{shown(config)} repeats the row(s) {', '.join(repeated)}")
    return spec


def git_state(root: Path = ROOT) -> tuple:
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, check=True,
                                capture_output=True, text=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                 cwd=root, check=True, capture_output=True, text=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise StudyError(f"cannot name the commit of this run: {error}") from None
    if not commit:
        raise StudyError("git rev-parse printed no commit")
    return commit, bool(changes.strip())


# picks and statistics

def value_of(figures: dict, name: str, where) -> float:
    if name not in figures:
        raise StudyError(f"{where}: the run gave no {name}")
    value = figures[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{where}: {name} = {value!r} is not a finite number")
    return float(value)


def values(samples, name: str) -> tuple:
    """(keys, pandas Series of the figure by position) of (key, figures) pairs."""
    samples = list(samples)
    keys = [key for key, _ in samples]
    return keys, pd.Series([value_of(figures, name, key) for key, figures in samples],
                           dtype=float)


def worst(samples, name: str, worse: str) -> tuple:
    """Return (value, key) of the worst figure over (key, figures) pairs; ties keep the first."""
    samples = list(samples)
    if not samples:
        raise StudyError(f"no runs to pick the worst {name} from")
    if worse not in WORSE:
        raise StudyError(f"worse must be one of {', '.join(map(repr, WORSE))}, not {worse!r}")
    keys, series = values(samples, name)
    if worse == MAGNITUDE:
        position = int(series.abs().idxmax())
    else:
        position = int(series.idxmin() if worse == LOW else series.idxmax())
    return float(series.iloc[position]), keys[position]


def summarize(samples, name: str) -> Summary:
    samples = list(samples)
    if len(samples) < 2:
        raise StudyError(f"{name}: {len(samples)} sample(s), at least 2 are needed for a sigma")
    keys, series = values(samples, name)
    least, most = int(series.idxmin()), int(series.idxmax())
    return Summary(len(series), float(series.mean()), float(series.std(ddof=1)),
                   float(series.iloc[least]), keys[least], float(series.iloc[most]), keys[most])


def count_below(samples, name: str, bound: float) -> int:
    _, series = values(samples, name)
    return int((series < bound).sum())


def count_flips(samples) -> int:
    flips = 0
    for key, figures in samples:
        value = value_of(figures, "flipped", key)
        if value not in (0.0, 1.0):
            raise StudyError(f"{key}: flipped = {value:g} is neither 0 nor 1")
        flips += int(value)
    return flips


def count_instance_flips(samples, instances: int) -> tuple:
    """(flips, samples) over decks of the many-copy bench, each deck owing `instances` copies."""
    flips = total = 0
    for key, figures in samples:
        copies = value_of(figures, "instances", key)
        flipped = value_of(figures, "flips", key)
        if copies != instances:
            raise StudyError(f"{key}: the deck judged {copies:g} copies, expected {instances}")
        if flipped != int(flipped) or not 0 <= flipped <= copies:
            raise StudyError(f"{key}: flips = {flipped:g} is not a count of {copies:g} copies")
        flips += int(flipped)
        total += int(copies)
    if not total:
        raise StudyError("no half-select decks to count")
    return flips, total


def arrays_clear(margin: float, cells: int = ARRAY_CELLS) -> float:
    """Share of arrays of `cells` cells with no cell below the bound, for a normal spread."""
    below = 0.5 * math.erfc(margin / math.sqrt(2))
    return (1.0 - below) ** cells


def hand_write_sigma(devices, sizes, vdd: float, point=None) -> HandSigma:
    """Write-trip sigma from the hand equation: each latch device is shifted by plus and minus
    its Pelgrom sigma, and the changes add as a root sum of squares."""
    try:
        nominal = handcell.write_trip(devices, sizes, vdd).trip_v
        entries = []
        for name, sigma in handcell.latch_sigmas(sizes).items():
            up = handcell.write_trip(devices, sizes, vdd, {name: sigma}).trip_v
            down = handcell.write_trip(devices, sizes, vdd, {name: -sigma}).trip_v
            entries.append((name, 1000 * sigma, 1000 * (up - down) / 2))
    except (handcell.CellError, ValueError, KeyError) as error:
        raise StudyError(f"hand write trip: {error}") from None
    for name, _, change in entries:
        if not math.isfinite(change):
            raise StudyError(f"hand write trip: change for {name} is not finite")
    return HandSigma(point, 1000 * nominal, tuple(entries))


def hand_agrees(hand_sigma: float, simulated_sigma: float,
                tolerance: float = HAND_SIGMA_TOLERANCE) -> bool:
    if not (simulated_sigma > 0 and hand_sigma > 0):
        raise StudyError("a sigma of zero cannot be compared")
    return abs(hand_sigma - simulated_sigma) <= tolerance * simulated_sigma


# judging against the rows

def row_of(spec, figure: Figure):
    if figure.row is None:
        return None
    row = spec.row(figure.row)
    if row.figure != figure.key:
        raise StudyError(f"row {row.name} judges {row.figure}, not {figure.key}")
    return row


def has_bound(row) -> bool:
    return row is not None and (row.min is not None or row.max is not None)


def bound_text(row) -> str:
    if row is None:
        return ""
    unit = f" {row.unit}" if row.unit else ""
    if row.min is not None and row.max is not None:
        if row.min == row.max:
            return f"{row.min:g}{unit}"
        return f"{row.min:g} to {row.max:g}{unit}"
    if row.min is not None:
        return f"at least {row.min:g}{unit}"
    if row.max is not None:
        return f"at most {row.max:g}{unit}"
    return "measured"


def judged_points(spec, row) -> set:
    """Points at which the specification judges a row without mismatch."""
    if not has_bound(row) or row.samples:
        return set()
    return {(point.process, point.vdd, point.temp) for point in spec.points(row.name)}


def verdict(spec, row, samples, figure: Figure) -> str:
    """Judge the worst of the samples that the row is judged at; the rest are for information."""
    if row is None:
        return ""
    if not has_bound(row):
        return "measured"
    judged = judged_points(spec, row)
    inside = [(point, figures) for point, figures in samples
              if (point.process, point.vdd, point.temp) in judged]
    overall, overall_point = worst(samples, figure.name, figure.worse)
    if not inside:
        return "information, bound holds" if row.holds(overall) else "information, bound not held"
    value, point = worst(inside, figure.name, figure.worse)
    text = "met" if row.holds(value) else "not met"
    if point != overall_point:
        text += f", judged worst {figure.text(value)} at {point.label}"
        if not row.holds(overall):
            text += f", bound not held at {overall_point.label} for information"
    return text


def worst_place(samples, figure: Figure) -> tuple:
    """Worst value and where; a value shared by every sample has no single place."""
    value, point = worst(samples, figure.name, figure.worse)
    _, series = values(samples, figure.name)
    if len(samples) > 1 and bool((series == value).all()):
        return value, "every point"
    return value, point.label


def at_point(samples, point) -> tuple:
    """The one (point, figures) pair at a point's process, supply and temperature."""
    here = [(key, figures) for key, figures in samples
            if (key.process, key.vdd, key.temp) == (point.process, point.vdd, point.temp)]
    if len(here) != 1:
        raise StudyError(f"{len(here)} runs at {point.label}, expected exactly one")
    return here[0]


def hold_processes(spec) -> list:
    """Processes at which the half-select row is judged, in the report's order."""
    judged = {point.process for point in spec.points("halfselect_hold")}
    return [process for process in HALFSELECT_ORDER if process in judged]


def one_point(grouped: dict, process: str, what: str):
    matches = [point for point in grouped if point.process == process]
    if len(matches) != 1:
        raise StudyError(f"{len(matches)} {what} points at {process}")
    return matches[0]


# tables

def table(frame: pd.DataFrame) -> list:
    """reStructuredText lines of a pandas table, through the project's table writer."""
    return rst.table([str(column) for column in frame.columns],
                     frame.astype(str).values.tolist())


def signed(value: float) -> str:
    text = f"{value:+.1f}"
    return "0.0" if text in ("+0.0", "-0.0") else text


def listing(items) -> str:
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


# reports

def corners_text(spec, results: dict, info: RunInfo) -> str:
    """Page for the full grid; `results` maps a bench name to its (point, figures) pairs."""
    for name in GRID_BENCHES:
        if name not in results or not results[name]:
            raise StudyError(f"no runs of {name} to report")

    out = [".. generated by flux_octet.corners (make corners, python3 -m flux_octet.corners "
           "corners); do not edit by hand", ""]
    out += rst.title("Bit-cell corners")
    out += ["The extracted ``z8t_cell`` (Magic extraction with its wiring capacitance, written by "
            f"``{EXTRACT_COMMAND}``) was run through the cell testbenches at every point of the "
            "full grid: processes tt, ss, ff, sf and fs, temperatures -40, 27 and 125 C, and "
            "supplies 1.2, 1.8 and 1.95 V. The testbenches are snm, write_trip, retention, "
            "leakage and halfselect, all without mismatch. " + info.sentence("the extracted cell"),
            ""]

    out += rst.title("Worst figures", "-")
    out += ["Every figure is given at its worst point for each supply, over the 15 points of "
            "process and temperature at that supply. A bound is judged at the points where the "
            "specification judges its row. The read SNM and the write trip are judged at 1.2 V "
            "alone, so the other supplies are listed for information. The half-select row is "
            "judged over mismatch seeds (Bit-cell Monte Carlo), and the leakage row is measured "
            "without a bound.", ""]
    rows = []
    for figure in FIGURES:
        row = row_of(spec, figure)
        samples = results[figure.bench]
        for vdd in SUPPLIES:
            at_supply = [(point, figures) for point, figures in samples if point.vdd == vdd]
            if not at_supply:
                raise StudyError(f"no runs of {figure.bench} at {vdd:g} V")
            value, place = worst_place(at_supply, figure)
            rows.append({"figure": figure.key, "VDD (V)": f"{vdd:g}", "worst": figure.text(value),
                         "point": place, "bound": bound_text(row),
                         "verdict": verdict(spec, row, at_supply, figure)})
    out += table(pd.DataFrame(rows))
    out += ["", "Values are in mV except ``bit_leakage_na`` (nA) and ``flipped`` (0 or 1).", ""]
    for figure in FIGURES:
        row = row_of(spec, figure)
        if row is None or has_bound(row):
            continue
        for place in spec.points(row.name):
            here = at_point(results[figure.bench], place)
            value = value_of(here[1], figure.name, here[0].label)
            out += [f"The {row.name} row is measured at {here[0].label}, where "
                    f"``{figure.name}`` is {figure.text(value)} {figure.unit}.", ""]

    out += rst.title("Crossing points", "-")
    out += ["The process and temperature crossings of the flux-octet architecture (section "
            "Corners) are ss at -40 C and ff at 125 C, both at 1.2 V.", ""]
    rows = []
    broken = []
    for crossing in crossing_points():
        for figure in FIGURES:
            row = row_of(spec, figure)
            here = at_point(results[figure.bench], crossing)
            value = value_of(here[1], figure.name, crossing.label)
            state = verdict(spec, row, [here], figure)
            if state in ("not met", "information, bound not held"):
                broken.append(f"{figure.key} at {crossing.label}")
            rows.append({"point": crossing.label, "figure": figure.key,
                         "value": figure.text(value), "bound": bound_text(row), "verdict": state})
    out += table(pd.DataFrame(rows))
    out += [""]
    if broken:
        out += [f"A bound is not held at a crossing: {', '.join(broken)}.", ""]
    else:
        out += ["Every bound holds at both crossings.", ""]

    out += rst.title("Not run", "-")
    out += ["This study leaves out the following, which other runs cover:", "",
            "- mismatch, which ``make mc`` runs (Bit-cell Monte Carlo),",
            "- the crossing of ff devices with high R and C against ss devices with low R and C, "
            "which belongs to ``make crossings`` and needs extractions at the high and low R "
            "and C corners, while the netlist used here carries one set of wiring capacitances "
            "and no resistance,",
            "- the schematic netlist and the second methods (Seevinck SNM and N-curve trip),",
            "- the SA slice, the column and the array, whose rows have no testbench yet.", ""]
    return "\n".join(out)


def mc_text(spec, study: MonteCarlo, info: RunInfo) -> str:
    """Page for the Monte Carlo."""
    hold = spec.row("halfselect_hold")
    trip_row = spec.row("write_trip")
    read_row = spec.row("read_snm")
    for row in (trip_row, read_row):
        if row.min is None:
            raise StudyError(f"row {row.name} has no lower bound")
    judged = hold_processes(spec)
    seeds = study.seeds
    first, last = seeds[0], seeds[-1]
    instances = benches.bench("halfselect_mc").values["instances"]

    out = [".. generated by flux_octet.corners (make mc, python3 -m flux_octet.corners mc); "
           "do not edit by hand", ""]
    out += rst.title("Bit-cell Monte Carlo")
    out += [f"Every sample is its own ngspice run of the extracted ``z8t_cell`` on the kit's "
            f"mismatch section of its process, with a fixed seed from {first} to {last}, except "
            f"the half-select decks, which place {instances} copies of the cell in one run so "
            "that each copy draws its own mismatch. " + info.sentence("the extracted cell"), ""]

    # write trip
    out += rst.title("Write trip", "-")
    out += [f"The write_trip testbench sweeps WBL down with WWL at VDD until Q and QB cross, here "
            f"at {WRITE_PROCESS}, {WRITE_SUPPLY:g} V, the write-worst process. The row "
            f"({bound_text(trip_row)}) judges the trip without mismatch, so the count of seeds "
            "below its bound is for information. The margin is the mean less the bound, in "
            f"sigmas, and the last column is the share of {ARRAY_CELLS}-cell arrays that would "
            "keep every cell above the bound if the spread were normal.", ""]
    rows = []
    cold = None
    for point, samples in study.write.items():
        trip = summarize(samples, "trip_mv")
        margin = trip.margin(trip_row.min)
        if point.temp == HAND_TEMP:
            cold = trip
        rows.append({"point": point.label, "mean (mV)": f"{trip.mean:.1f}",
                     "sigma (mV)": f"{trip.sigma:.1f}", "worst (mV)": f"{trip.least:.1f}",
                     "seed": trip.least_at,
                     f"below {trip_row.min:g} mV": f"{count_below(samples, 'trip_mv', trip_row.min)}"
                                                   f" of {trip.count}",
                     "margin (sigma)": f"{margin:.2f}",
                     "arrays clear": f"{100 * arrays_clear(margin):.1f} %"})
    if cold is None:
        raise StudyError(f"no write-trip samples at {HAND_TEMP:g} C for the hand comparison")
    out += table(pd.DataFrame(rows))
    out += ["", "Sigma is the sample standard deviation over the seeds.", ""]

    # hand sigma
    hand = study.hand
    out += rst.title("Write-trip sigma by hand", "-")
    out += [f"The second method for the sigma is the alpha-power hand equation of the write trip "
            f"at {hand.point.label}, with device parameters fitted to ngspice sweeps at that "
            "point. Each latch device is shifted by plus and minus its Pelgrom threshold sigma "
            "(3.356 mV um over sqrt(WL) with the kit's size factors for the nfets, 5.856 mV um "
            "over sqrt(WL) for the pfets), and the changes of the trip add as a root sum of "
            f"squares. The hand trip without mismatch is {hand.trip_mv:.1f} mV.", ""]
    rows = [{"device": name, "sigma Vth (mV)": f"{sigma:.1f}",
             "trip change per sigma (mV)": signed(change)} for name, sigma, change in hand.devices]
    out += table(pd.DataFrame(rows))
    agrees = hand_agrees(hand.sigma_mv, cold.sigma)
    ratio = hand.sigma_mv / cold.sigma
    out += ["", f"The hand sigma is {hand.sigma_mv:.1f} mV against {cold.sigma:.1f} mV over the "
            f"seeds, a ratio of {ratio:.2f}, which is "
            + ("within" if agrees else "outside")
            + f" the {100 * HAND_SIGMA_TOLERANCE:.0f} % that the comparison allows.", ""]

    # read SNM
    read_point, read_samples = one_entry(study.read, "read SNM")
    nominal, nominal_point = worst(study.read_grid, "read_snm_mv", LOW)
    if nominal_point != read_point:
        raise StudyError(f"read SNM seeds ran at {read_point.label}, but the worst nominal point "
                         f"is {nominal_point.label}")
    snm = summarize(read_samples, "read_snm_mv")
    out += rst.title("Read SNM", "-")
    out += [f"The snm testbench ran without mismatch at the {len(study.read_grid)} points of "
            f"{READ_SUPPLY:g} V, and the read SNM was least at {read_point.label} "
            f"({nominal:.1f} mV). The seeds ran there. The margin is the mean less the row's "
            f"bound ({bound_text(read_row)}), in sigmas.", ""]
    rows = [{"point": read_point.label, "nominal (mV)": f"{nominal:.1f}",
             "mean (mV)": f"{snm.mean:.1f}", "sigma (mV)": f"{snm.sigma:.1f}",
             "worst (mV)": f"{snm.least:.1f}", "seed": snm.least_at,
             f"below {read_row.min:g} mV": f"{count_below(read_samples, 'read_snm_mv', read_row.min)}"
                                           f" of {snm.count}",
             "margin (sigma)": f"{snm.margin(read_row.min):.2f}"}]
    out += table(pd.DataFrame(rows))
    out += [""]

    # half-select hold
    judged_text = listing(judged)
    out += rst.title("Half-select hold", "-")
    out += [f"The halfselect testbench holds a cell storing 0 with WWL open for 2 ns while both "
            f"WBLs sit at VDD, here at {HALFSELECT_SUPPLY:g} V and {HALFSELECT_TEMP:g} C. The low "
            "node (``q_end_mv``) is the voltage of Q at the end of that time, when WWL starts to "
            f"close. The specification judges {judged_text} ({bound_text(hold)} flips over "
            f"{hold.samples} seeds), and the other processes are listed for information.", ""]
    rows = []
    for process in HALFSELECT_ORDER:
        samples = study.halfselect[one_point(study.halfselect, process, "half-select")]
        flips = count_flips(samples)
        low = summarize(samples, "q_end_mv")
        if process in judged:
            state = "met" if hold.holds(flips / len(samples)) else "not met"
        else:
            state = "information"
        rows.append({"process": process, "flips": f"{flips} of {len(samples)}", "verdict": state,
                     "highest low node (mV)": f"{low.greatest:.1f}", "seed": low.greatest_at,
                     "mean (mV)": f"{low.mean:.1f}", "sigma (mV)": f"{low.sigma:.1f}"})
    out += table(pd.DataFrame(rows))
    out += [""]

    decks = len(next(iter(study.hold.values()))) if study.hold else 0
    out += [f"The halfselect_mc testbench places {instances} copies of the cell in one deck, each "
            "in the same state and judged by the same criterion as the halfselect testbench, and "
            f"was run with seeds 1 to {decks} at every process. The verdict applies the row's "
            "bound, no flip, to every copy, which is stricter than the row's own 40 seeds.", ""]
    rows = []
    for process in HALFSELECT_ORDER:
        samples = study.hold[one_point(study.hold, process, "half-select deck")]
        flips, total = count_instance_flips(samples, instances)
        if process in judged:
            state = "met" if hold.holds(flips / total) else "not met"
        else:
            state = "information"
        rows.append({"process": process, "decks": len(samples), "copies": total,
                     "flips": f"{flips} of {total}", "verdict": state})
    out += table(pd.DataFrame(rows))
    out += [""]

    # half-select butterfly
    out += rst.title("Half-select butterfly", "-")
    out += ["The halfselect_snm testbench gives the smaller of the two outer eyes of the "
            "butterfly with WWL and both WBLs at VDD, the eyes next to the stored states, here at "
            f"{HALFSELECT_SUPPLY:g} V and {HALFSELECT_TEMP:g} C over seeds {first} to {last}. The "
            "margin is the mean over the sigma, because an eye of zero loses the stored value. "
            "Where the curves cross five times, a third stable state near mid-supply leaves two "
            "inner eyes between the outer ones, and the smaller inner eye is listed over the "
            "seeds that have it.", ""]
    rows = []
    for process in HALFSELECT_ORDER:
        samples = study.butterfly[one_point(study.butterfly, process, "half-select butterfly")]
        lobe = summarize(samples, "halfselect_snm_mv")
        five = []
        for seed, figures in samples:
            crossings = value_of(figures, "halfselect_crossings", f"{process}, seed {seed}")
            if crossings not in (3, 5):
                raise StudyError(f"{process}, seed {seed}: the butterfly has {crossings:g} "
                                 "crossings, expected 3 or 5")
            if crossings == 5:
                five.append((seed, figures))
        inner = values(five, "halfselect_inner_mv")[1]
        rows.append({"process": process, "mean (mV)": f"{lobe.mean:.1f}",
                     "sigma (mV)": f"{lobe.sigma:.1f}", "least (mV)": f"{lobe.least:.1f}",
                     "seed": lobe.least_at, "margin (sigma)": f"{lobe.margin():.2f}",
                     "five crossings": f"{len(five)} of {len(samples)}",
                     "inner mean (mV)": f"{inner.mean():.1f}" if five else "none",
                     "inner least (mV)": f"{inner.min():.1f}" if five else "none"})
    out += table(pd.DataFrame(rows))
    return "\n".join(out).rstrip("\n") + "\n"


def one_entry(grouped: dict, what: str) -> tuple:
    if len(grouped) != 1:
        raise StudyError(f"{len(grouped)} {what} points, expected one")
    return next(iter(grouped.items()))


# runs

def run_corners(netlist: Path, workers: int) -> dict:
    return run_grid(GRID_BENCHES, Source(cell.NAME, Path(netlist)), workers)


def hold_points() -> list:
    return [specmod.Point(process, process, HALFSELECT_SUPPLY, HALFSELECT_TEMP)
            for process in HALFSELECT_ORDER]


def run_seeds(name: str, points, seeds, netlist, workers: int) -> dict:
    """Run a bench over seeds at points on a Source or a netlist file; (seed, figures) by point."""
    source = netlist if isinstance(netlist, Source) else Source(cell.NAME, Path(netlist))
    return by_point(points, source.run_points(name, points, seeds, workers), seeds)


def run_grid(names, source: Source, workers: int, points=None) -> dict:
    """Every bench of `names` at every point of the grid; (point, figures) by bench."""
    points = grid() if points is None else points
    return {name: list(zip(points, source.run_points(name, points, workers=workers)))
            for name in names}


def read_grid(netlist: Path, workers: int) -> list:
    points = grid(supplies=(READ_SUPPLY,))
    return list(zip(points, benches.run_points("snm", points, workers=workers,
                                               netlist_path=netlist)))


def run_hand(point) -> HandSigma:
    try:
        sizes = cell.sizes()
        fitted = devicemod.measure(point.process, point.vdd, point.temp,
                                   found=devicemod.design_geometries(sizes))
    except (devicemod.DeviceError, SizeError) as error:
        raise StudyError(str(error)) from None
    return hand_write_sigma(fitted, sizes, point.vdd, point)


def check_benches(names) -> None:
    """Fail before the first run when a testbench has no template."""
    for name in names:
        try:
            template = env.TEMPLATES / benches.bench(name).template
        except KeyError as error:
            raise StudyError(str(error)) from None
        if not template.is_file():
            raise StudyError(f"testbench {name} has no template {template.name}")


def run_mc(netlist: Path, workers: int, samples: int = SAMPLES) -> MonteCarlo:
    seeds = seeds_for(samples)
    check_benches(MC_BENCHES)
    points = hold_points()
    write_points = [specmod.Point(WRITE_PROCESS, WRITE_PROCESS, WRITE_SUPPLY, temp)
                    for temp in WRITE_TEMPS]
    halfselect = run_seeds("halfselect", points, seeds, netlist, workers)
    hold = run_seeds("halfselect_mc", points, tuple(range(1, halfselect_decks(samples) + 1)),
                     netlist, workers)
    write = run_seeds("write_trip", write_points, seeds, netlist, workers)
    nominal = read_grid(netlist, workers)
    _, worst_read = worst(nominal, "read_snm_mv", LOW)
    read = run_seeds("snm", [worst_read], seeds, netlist, workers)
    butterfly = run_seeds("halfselect_snm", points, seeds, netlist, workers)
    hand = run_hand(specmod.Point(WRITE_PROCESS, WRITE_PROCESS, WRITE_SUPPLY, HAND_TEMP))
    return MonteCarlo(seeds, halfselect, hold, butterfly, write, nominal, read, hand)


def mc_runs(study: MonteCarlo) -> int:
    grouped = (study.halfselect, study.hold, study.butterfly, study.write, study.read)
    return len(study.read_grid) + sum(len(samples) for group in grouped
                                      for samples in group.values())


def by_point(points, figures, seeds=SEEDS) -> dict:
    """Split run_points output (every seed of a point together) into (seed, figures) per point."""
    figures = list(figures)
    seeds = tuple(seeds)
    if len(figures) != len(points) * len(seeds):
        raise StudyError(f"{len(figures)} results for {len(points)} points of {len(seeds)} seeds")
    grouped = {}
    for index, point in enumerate(points):
        chunk = figures[index * len(seeds):(index + 1) * len(seeds)]
        grouped[point] = list(zip(seeds, chunk))
    return grouped


# runs that may leave a figure out

def deck_reason(log: str) -> str:
    """The line in which a deck says why it printed no figure."""
    for line in log.splitlines():
        if DECK_REASON.search(line):
            return line.strip()
    return ""


def deck_output(deck: str, folder: Path, includes, owed=None) -> tuple:
    """(log, figures) of one ngspice run of a deck that may leave a figure out.

    A column deck can ask for an edge that a failing column never makes, and a slice deck
    measures a figure it cannot give on purpose, and ngspice then reports the measurement as
    failed. That run is kept, so that its missing figure shows where the block stops. With
    `owed`, only failed measurements of those figures are kept. Every other error fails the
    study.
    """
    try:
        result = runner.run_deck(deck, folder, (), includes=includes)
    except runner.RunError as error:
        path = Path(folder) / "run.out"
        if "ngspice reported:" not in str(error) or not path.is_file():
            raise
        log = path.read_text()
        if not measures_failed_alone(log, owed):
            raise
        return log, runner.parse_figures(log, (), Path(folder) / "deck.sp")
    return result.log, result.figures


def measures_failed_alone(log: str, owed=None) -> bool:
    """True when every complaint in an ngspice log comes from a failed measurement, and with
    `owed`, from one of those figures."""
    complaints = [line for line in log.splitlines() if runner.ERROR.search(line)]
    failed = {match.group(1).lower() for match in map(MEASURE_FAILED.match, complaints) if match}
    if not failed:
        return False
    if owed is not None and not failed <= {name.lower() for name in owed}:
        return False
    for line in complaints:
        if MEASURE_FAILED.match(line):
            continue
        interval = MEASURE_INTERVAL.match(line)
        if interval and interval.group(1).lower() in failed:
            continue
        used = MEASURE_USED.match(line)
        if used and failed & set(re.findall(r"\w+", used.group(1).lower())):
            continue
        return False
    return True


def bench_output(name: str, deck: str, folder: Path, includes, owed=None) -> tuple:
    """(the bench's figures, everything printed, the deck's reason for a figure left out, wall
    time in s) of one run."""
    chosen = benches.bench(name)
    start = time.perf_counter()
    log, printed = deck_output(deck, folder, includes, owed)
    seconds = time.perf_counter() - start
    figures = {figure: value_of(printed, figure, Path(folder) / "deck.sp")
               for figure in chosen.figures if figure in printed}
    complete = len(figures) == len(chosen.figures)
    reason = "" if complete else deck_reason(log) or "the deck printed no reason"
    return figures, printed, reason, seconds


def run_stops(run, rows, figures) -> list:
    """(point, finding, the deck's reason) for each figure that a run left out and each that
    lies past the bound of one of `rows`."""
    stops = [(run.point, f"no {name}", run.reason) for name in run.missing]
    for row in rows:
        if row.measure not in run.figures:
            continue
        value = value_of(run.figures, row.measure, run.point.label)
        if not row.holds(value):
            unit = f" {row.unit}" if row.unit else ""
            text = [figure.text(value) for figure in figures
                    if figure.bench == run.bench and figure.name == row.measure]
            # a rounded value that looks within the bound is shown in full
            shown_value = text[0] if text and not row.holds(float(text[0])) else f"{value:g}"
            stops.append((run.point, f"{row.measure} is {shown_value}{unit} against "
                          f"{bound_text(row)} ({row.name})", ""))
    return stops


def stop_sentence(stops, block: str = "column") -> str:
    if not stops:
        return f"The {block} works at every point of the grid."
    places = list(dict.fromkeys(point.label for point, _, _ in stops))
    return (f"The {block} stops working at {len(places)} of the {len(grid())} points: "
            f"{listing(places)}.")


def worst_records(spec, figures, runs) -> list:
    """The worst of each figure at each supply over the runs that gave it, with its row's bound
    and verdict. Runs without the figure are counted, and a row that misses its figure at a
    point where it is judged is not met."""
    records = []
    for figure in figures:
        row = row_of(spec, figure)
        judged = judged_points(spec, row)
        for vdd in SUPPLIES:
            mine = [run for run in runs if run.bench == figure.bench and run.point.vdd == vdd]
            at_supply = [(run.point, run.figures) for run in mine if figure.name in run.figures]
            lost = [run.point for run in mine if figure.name not in run.figures]
            if not at_supply:
                records.append({"figure": figure.key, "VDD (V)": f"{vdd:g}", "worst": "none",
                                "point": "every point", "bound": bound_text(row),
                                "verdict": "no figure"})
                continue
            value, place = worst_place(at_supply, figure)
            state = verdict(spec, row, at_supply, figure)
            if lost:
                points = "point" if len(lost) == 1 else "points"
                missed = any((point.process, point.vdd, point.temp) in judged for point in lost)
                state = (f"no figure at {len(lost)} {points}"
                         + (", not met" if missed else f", {state}" if state else ""))
            records.append({"figure": figure.key, "VDD (V)": f"{vdd:g}",
                            "worst": figure.text(value), "point": place,
                            "bound": bound_text(row), "verdict": state})
    return records


# the SA slice

def sa_points(spec) -> list:
    return [corner_point(spec, name) for name in SA_CORNERS]


def corner_point(spec, name: str):
    corner = spec.corner(name)
    return specmod.Point(corner.name, corner.process, corner.vdd, corner.temp)


def sa_source(netlist: Path | None = None, sizes_path: Path | None = None) -> Source:
    """The slice's extraction when given, else its schematic from a sizes file (by default
    the design's)."""
    if netlist is not None and sizes_path is not None:
        raise StudyError("give an extracted netlist or a sizes file, not both")
    if netlist is not None:
        path = check_netlist(netlist, sa.NAME)
        return Source(sa.NAME, path, label=f"the extracted ``{sa.NAME}`` ({path.name})")
    path = Path(sizes_path) if sizes_path is not None else sizesmod.SIZES
    try:
        sizes = sa.sizes(path)
    except SizeError as error:
        raise StudyError(str(error)) from None
    where = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    return Source(sa.NAME, None, sizes, f"the ``{sa.NAME}`` schematic with the sizes of {where}")


def cbl_ff() -> float:
    """Bitline capacitance of the SA testbenches, in fF."""
    text = str(benches.bench("sa_offset").values["cbl"])
    if not text.endswith("f"):
        raise StudyError(f"bitline capacitance {text!r} is not given in fF")
    try:
        return float(text[:-1])
    except ValueError:
        raise StudyError(f"bitline capacitance {text!r} is not a number") from None


def shifted_netlist(text: str, device: str, gate: str, shift: float) -> str:
    """A schematic netlist with a DC source of `shift` V between `gate` and the gate of every
    finger of `device`."""
    moved = f"{gate}_shifted"
    lines, fingers = [], 0
    pattern = re.compile(rf"^X{re.escape(device)}[a-z]?$")
    for line in text.splitlines():
        fields = line.split()
        if fields and pattern.match(fields[0]):
            if fields[2] != gate:
                raise StudyError(f"{fields[0]} has gate {fields[2]}, not {gate}")
            fields[2] = moved
            line = " ".join(fields)
            fingers += 1
        if fields and fields[0].lower() == ".ends":
            lines.append(f"vshift_{device.lower()} {moved} {gate} dc {shift:g}")
        lines.append(line)
    if not fingers:
        raise StudyError(f"no device {device} in the netlist")
    return "\n".join(lines) + "\n"


def run_shifts(sizes: dict, point, workers: int) -> dict:
    """Offset change per unit threshold shift of one device of each role, from a gate source."""
    base = netlist.sa_netlist(sizes)
    folder = runner.RUNS / "studies" / "sa_shifts"
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for role, (device, gate, sign) in SHIFTED.items():
        path = folder / f"{device}_{hashlib.sha1(base.encode()).hexdigest()[:10]}.spice"
        path.write_text(shifted_netlist(base, device, gate, sign * SHIFT_V))
        paths[role] = path
    plain = folder / f"plain_{hashlib.sha1(base.encode()).hexdigest()[:10]}.spice"
    plain.write_text(base)
    jobs = [("plain", plain), *paths.items()]
    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(jobs)))) as pool:
        futures = {name: pool.submit(benches.run, "sa_offset", point, None, None, f"shift_{name}",
                                     path) for name, path in jobs}
        found = {name: value_of(future.result(), "offset_mv", name) for name, future in futures.items()}
    return {role: abs(found[role] - found["plain"]) / (1000 * SHIFT_V) for role in SHIFTED}


def run_sa_mc(spec, source: Source, workers: int, samples: int = SA_SAMPLES,
              cell_netlist: Path = EXTRACTED) -> SaMonteCarlo:
    seeds = seeds_for(samples)
    check_benches(("sa_offset", "bitline_cap"))
    cell_netlist = check_netlist(cell_netlist)
    sizes = source.sizes if source.sizes is not None else sa.sizes()
    points = sa_points(spec)
    offset = run_seeds("sa_offset", points, seeds, source, workers)
    nominal = dict(zip(points, source.run_points("sa_offset", points, workers=workers)))
    shifts = run_shifts(sizes, points[0], workers)
    corners_of_bitline = [corner_point(spec, name) for name in BITLINE_CORNERS]
    bitline = list(zip(corners_of_bitline, benches.run_points(
        "bitline_cap", corners_of_bitline, workers=workers, netlist_path=cell_netlist)))
    try:
        hand = handsa.offset(sizes)
    except handsa.SizingError as error:
        raise StudyError(f"hand offset: {error}") from None
    return SaMonteCarlo(seeds, offset, nominal, hand, shifts, bitline, cbl_ff(), source.label)


def sa_mc_runs(study: SaMonteCarlo) -> int:
    return (sum(len(samples) for samples in study.offset.values()) + len(study.nominal)
            + len(SHIFTED) + 1 + len(study.bitline))


def sa_mc_text(spec, study: SaMonteCarlo, info: RunInfo) -> str:
    sigma_row = spec.row("sa_offset_sigma")
    systematic = spec.row("sa_offset_systematic")
    if sigma_row.max is None or systematic.min is None or systematic.max is None:
        raise StudyError("the SA offset rows have lost their bounds")
    judged = {(point.process, point.vdd, point.temp) for point in spec.points(sigma_row.name)}
    seeds = study.seeds
    if len(seeds) < SA_SIGNOFF_SEEDS:
        raise StudyError(f"{len(seeds)} seeds, fewer than the {SA_SIGNOFF_SEEDS} that signoff takes")
    if not study.offset or not study.nominal or not study.bitline:
        raise StudyError("the SA Monte Carlo is missing a section")

    out = [".. generated by flux_octet.corners (make mc, python3 -m flux_octet.corners mc "
           "--block drwb_sa); do not edit by hand", ""]
    out += rst.title("SA offset Monte Carlo")
    out += [f"The sa_offset testbench finds the input offset at the RBL pair by bisection in one "
            f"ngspice run for every seed from {seeds[0]} to {seeds[-1]}, on {study.label} and "
            "the kit's mismatch section of each process. " + info.sentence("the slice"), ""]

    out += rst.title("Offset under mismatch", "-")
    out += [f"Sigma is the sample standard deviation. The row sa_offset_sigma "
            f"({bound_text(sigma_row)}) is judged on the sigma over {sigma_row.samples} seeds at "
            f"{listing(sigma_row.corners)}, and the column beside the full sigma gives the sigma "
            f"over seeds 1 to {SA_SIGNOFF_SEEDS}. The margin is the bound less the sigma.", ""]
    rows = []
    hand_point = None
    for point, samples in study.offset.items():
        summary = summarize(samples, "offset_mv")
        first = summarize(samples[:SA_SIGNOFF_SEEDS], "offset_mv")
        inside = (point.process, point.vdd, point.temp) in judged
        if inside:
            hand_point = (point, summary)
        state = ("met" if sigma_row.holds(summary.sigma) else "not met") if inside else "information"
        rows.append({"point": point.label, "mean (mV)": f"{summary.mean:.2f}",
                     "sigma (mV)": f"{summary.sigma:.2f}",
                     f"sigma, seeds 1 to {SA_SIGNOFF_SEEDS} (mV)": f"{first.sigma:.2f}",
                     "least (mV)": f"{summary.least:.1f}", "seed of least": summary.least_at,
                     "greatest (mV)": f"{summary.greatest:.1f}",
                     "seed of greatest": summary.greatest_at,
                     "margin (mV)": f"{sigma_row.max - summary.sigma:.1f}",
                     "bound over sigma": f"{sigma_row.max / summary.sigma:.2f}", "verdict": state})
    out += table(pd.DataFrame(rows))
    out += [""]
    if hand_point is None:
        raise StudyError(f"no offset samples at a point of row {sigma_row.name}")

    out += rst.title("Offset without mismatch", "-")
    out += [f"The row sa_offset_systematic ({bound_text(systematic)}) is judged at every corner "
            "(SA corners); these are the same points as above.", ""]
    rows = []
    for point, figures in study.nominal.items():
        value = value_of(figures, "offset_mv", point.label)
        rows.append({"point": point.label, "offset (mV)": f"{value:.2f}",
                     "bound": bound_text(systematic),
                     "verdict": "met" if systematic.holds(value) else "not met"})
    out += table(pd.DataFrame(rows))
    out += [""]

    point, summary = hand_point
    hand = study.hand
    out += rst.title("Offset sigma by hand", "-")
    out += ["The hand sigma adds the Pelgrom threshold sigma of every input-pair nfet, latch "
            "pfet and read switch (3.356 mV um over sqrt(WL) with the kit's size factors for the "
            "nfets, 5.856 mV um over sqrt(WL) for the pfets, each finger drawn on its own), each "
            "times its sensitivity, as a root sum of squares. The measured sensitivity is the "
            f"change of the offset at {point.label} without mismatch when a {1000 * SHIFT_V:g} mV "
            "source in series with the gate of one device of the role makes it stronger.", ""]
    rows = []
    for term in hand.terms:
        shift = study.shifts.get(term.role)
        rows.append({"device": term.device, "role": term.role,
                     "sigma Vth (mV)": f"{term.sigma_vth_mv:.2f}",
                     "hand sensitivity": f"{term.sensitivity:.3f}",
                     "measured sensitivity": "" if shift is None else f"{shift:.3f}",
                     "term (mV)": f"{term.sigma_mv:.2f}"})
    out += table(pd.DataFrame(rows))
    agrees = hand_agrees(hand.sigma_mv, summary.sigma)
    out += ["", f"The hand sigma is {hand.sigma_mv:.2f} mV against {summary.sigma:.2f} mV over "
            f"the seeds at {point.label}, a ratio of {hand.sigma_mv / summary.sigma:.2f}, which is "
            + ("within" if agrees else "outside")
            + f" the {100 * HAND_SIGMA_TOLERANCE:.0f} % that the comparison allows.", ""]

    out += rst.title("Bitline capacitance", "-")
    out += [f"The SA testbenches load RBL and RBLB with {study.cbl_ff:g} fF each. The bitline_cap "
            "testbench gives the small-signal capacitance of RBL in 16 rows of the extracted "
            f"``{cell.NAME}`` at the precharge level, with every row unselected and alternate rows "
            "storing 1.", ""]
    rows = []
    for where, figures in study.bitline:
        value = value_of(figures, "rbl_ff", where.label)
        rows.append({"point": where.label, "RBL, 16 rows (fF)": f"{value:.2f}",
                     "testbench (fF)": f"{study.cbl_ff:g}",
                     "difference": f"{100 * (study.cbl_ff - value) / value:+.0f} %"})
    out += table(pd.DataFrame(rows))
    return "\n".join(out).rstrip("\n") + "\n"


def pooled(function, jobs, workers: int) -> list:
    """function(*job) for every job, in order, on a pool of threads."""
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = [pool.submit(function, *job) for job in jobs]
        try:
            return [future.result() for future in futures]
        except BaseException:
            # drop the queued runs, because the study has already failed
            pool.shutdown(cancel_futures=True)
            raise


def slice_copy(source: Source) -> Path:
    """One staged copy of the slice's netlist for every run of a study, so that a new
    extraction cannot change the study half way."""
    try:
        return benches.stage_netlist(sa.NAME, source.sizes, source.path)
    except (SizeError, runner.RunError) as error:
        raise StudyError(str(error)) from None


def run_slice(name: str, point, copy: Path) -> BenchRun:
    """One run of a slice bench at one point.

    A figure that the deck leaves out, with or without a failed measurement of that figure,
    is a failure of the slice and is kept with the deck's reason. Any other ngspice error or
    a garbled figure fails the study.
    """
    try:
        chosen = benches.bench(name)
    except KeyError as error:
        raise StudyError(str(error)) from None
    if chosen.block != sa.NAME:
        raise StudyError(f"{name} is not a testbench of {sa.NAME}")
    deck = runner.corner_header(benches.render(name, ""), point.process, point.vdd, point.temp)
    where = f"{point.process}_{point.vdd:g}V_{point.temp:g}C"
    folder = SLICE_RUNS / name / f"{where}_{Path(copy).parent.name}"
    figures, printed, reason, _ = bench_output(name, deck, folder, (copy,), chosen.figures)
    return BenchRun(name, point, figures, reason, printed)


def run_slice_study(source: Source, workers: int, points=None) -> SliceStudy:
    check_benches(SA_GRID_BENCHES)
    copy = slice_copy(source)
    points = grid() if points is None else list(points)
    jobs = [(name, point, copy) for point in points for name in SA_GRID_BENCHES]
    runs = pooled(run_slice, jobs, workers)
    label = (f"the extracted ``{sa.NAME}`` ({shown(source.path)})" if source.path is not None
             else source.label)
    return SliceStudy(runs, label, copy, source.path is not None)


def slice_stops(spec, runs) -> list:
    """(point, finding, the deck's reason) wherever the slice stops working: a figure left out,
    or a figure past the bound of a binding row, which is applied at every point."""
    rows = binding_rows(spec, sa.NAME)
    order = {name: index for index, name in enumerate(SA_GRID_BENCHES)}
    places = {(point.process, point.vdd, point.temp): index for index, point in enumerate(grid())}
    ranked = sorted(runs, key=lambda run: (places.get((run.point.process, run.point.vdd,
                                                       run.point.temp), len(places)),
                                           order.get(run.bench, len(order))))
    stops = []
    for run in ranked:
        stops += run_stops(run, [row for row in rows if row.bench == run.bench], SA_FIGURES)
    return stops


def sa_corners_text(spec, study: SliceStudy, info: RunInfo) -> str:
    """Page for the SA slice over the full grid, with the points where it stops working."""
    runs = list(study.runs)
    wanted = {(point.process, point.vdd, point.temp) for point in grid()}
    by_run = {}
    for name in SA_GRID_BENCHES:
        found = [(run.point.process, run.point.vdd, run.point.temp) for run in runs
                 if run.bench == name]
        if not found:
            raise StudyError(f"no runs of {name} to report")
        if len(found) != len(set(found)) or set(found) != wanted:
            raise StudyError(f"{len(found)} runs of {name} do not cover the {len(wanted)} points "
                             "of the grid once each")
    for run in runs:
        if run.bench not in SA_GRID_BENCHES:
            raise StudyError(f"{run.bench} is not a testbench of this study")
        by_run[(run.bench, run.point.process, run.point.vdd, run.point.temp)] = run
    corner_names = {(corner.process, corner.vdd, corner.temp): corner.name
                    for corner in spec.corners}
    stops = slice_stops(spec, runs)
    copy = Path(study.copy)

    out = [".. generated by flux_octet.corners (make corners, python3 -m flux_octet.corners "
           "corners --block drwb_sa); do not edit by hand", ""]
    out += rst.title("SA corners")
    out += [f"The testbenches sa_offset, sa_kickback and sa_output ran on {study.label} at every "
            "point of the full grid: processes tt, ss, ff, sf and fs, temperatures -40, 27 and "
            "125 C, and supplies 1.2, 1.8 and 1.95 V, all without mismatch. Every run included "
            f"the same copy of the netlist (``{copy.parent.name}/{copy.name}`` under the run "
            "folder's ``netlists`` folder, named by a hash of its text)."
            + (f" The extraction was written by ``{SA_EXTRACT_COMMAND}``." if study.extracted
               else "")
            + " " + info.sentence("the slice"), ""]

    out += rst.title("Rows", "-")
    out += ["The rows below judge the figures of these testbenches at the corners of the "
            "specification, and their verdicts are taken there. The bound of "
            "sa_offset_systematic is also applied at every other point of the grid, to find "
            "where the slice stops working. The offset sigma row takes mismatch and belongs to "
            "the SA offset Monte Carlo.", ""]
    records = []
    for figure in SA_FIGURES:
        row = row_of(spec, figure)
        records.append({"row": row.name, "figure": row.figure, "bound": bound_text(row),
                        "kind": "stretch" if row.stretch else "binding",
                        "corners": listing([point.corner for point in spec.points(row.name)])})
    out += table(pd.DataFrame(records))
    out += [""]

    out += rst.title("Figures", "-")
    out += ["Every point has one run of each testbench, and a figure that its run did not give "
            "reads none. The last two columns are the RBL differential at SAE in the two reads "
            "of sa_output, as the magnitudes that the deck measures before it judges DOUT. The "
            "deck scales its read current in a first run to give 50 mV in the read of 1, and "
            "the read of 0 takes the same current.", ""]
    flagged = {point.label for point, _, _ in stops}
    records = []
    for point in grid():
        key = (point.process, point.vdd, point.temp)
        record = {"point": point.label, "corner": corner_names.get(key, "")}
        for figure in SA_FIGURES:
            run = by_run[(figure.bench, *key)]
            heading = f"{figure.name} ({figure.unit})"
            record[heading] = (figure.text(run.figures[figure.name])
                               if figure.name in run.figures else "none")
        output = by_run[("sa_output", *key)]
        for name, heading in SA_SENSED:
            record[heading] = (f"{1000 * value_of(output.printed, name, point.label):.1f}"
                               if name in output.printed else "none")
        record["state"] = "stops" if point.label in flagged else "works"
        records.append(record)
    out += table(pd.DataFrame(records))
    out += [""]

    out += rst.title("Worst figures", "-")
    out += ["Every figure is given at its worst point for each supply, and the offset's worst is "
            "the value farthest from zero. The verdict is taken at the points where the "
            "specification judges the row, and the other points are for information.", ""]
    out += table(pd.DataFrame(worst_records(spec, SA_FIGURES, runs)))
    out += ["", "Values are in mV except ``sae_dout_ns`` (ns).", ""]

    out += rst.title("Crossing points", "-")
    out += ["The process and temperature crossings of the flux-octet architecture (section "
            "Corners) are ss at -40 C and ff at 125 C, both at 1.2 V.", ""]
    records = []
    for crossing in crossing_points():
        key = (crossing.process, crossing.vdd, crossing.temp)
        for figure in SA_FIGURES:
            row = row_of(spec, figure)
            run = by_run[(figure.bench, *key)]
            if figure.name in run.figures:
                value = figure.text(run.figures[figure.name])
                state = verdict(spec, row, [(run.point, run.figures)], figure)
            else:
                value, state = "none", "no figure"
            records.append({"point": crossing.label, "figure": figure.key, "value": value,
                            "bound": bound_text(row), "verdict": state})
    out += table(pd.DataFrame(records))
    out += [""]

    out += rst.title("Where the slice stops working", "-")
    out += ["A point stops the slice when one of its runs gives no figure, or when the offset "
            "lies outside the bound of sa_offset_systematic.", ""]
    if stops:
        records = [{"point": point.label,
                    "corner": corner_names.get((point.process, point.vdd, point.temp), ""),
                    "finding": finding, "deck's message": reason}
                   for point, finding, reason in stops]
        out += table(pd.DataFrame(records))
        out += ["", stop_sentence(stops, "slice"), ""]
    else:
        out += [stop_sentence(stops, "slice") + " Every run gave its figure, and every offset "
                "lies within the bound.", ""]

    out += rst.title("Not run", "-")
    out += ["This study leaves out the following, which other runs cover:", "",
            "- mismatch, which ``make mc`` runs (SA offset Monte Carlo),",
            "- the crossing of ff devices with high R and C against ss devices with low R and C, "
            "which ``make crossings`` runs (Crossings),",
            "- the slice inside the column, driven by the column's own timer (Column corners).",
            ""]
    return "\n".join(out).rstrip("\n") + "\n"


def sa_mc_command(samples: int, sizes_path: Path | None = None) -> str:
    """The command that repeats a run: make mc, or the module itself for a sizes file of its
    own."""
    if sizes_path is not None:
        return (f"python3 -m flux_octet.corners mc --block {sa.NAME} --sizes {sizes_path} "
                f"--samples {samples}")
    return "make mc" if samples == SA_SAMPLES else f"make mc SA_SAMPLES={samples}"


# the column

def binding_rows(spec, block: str) -> list:
    """Rows of a block judged without mismatch by a bench of the project's own."""
    return [row for row in spec.rows if row.cell == block and not row.stretch and not row.samples
            and row.bench in benches.BENCHES and has_bound(row)]


def shown(path: Path) -> str:
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def column_netlists(cell_path: Path | None = None, slice_path: Path | None = None,
                    schematic: bool = False) -> ColumnNetlists:
    """Copies of the cell's and the slice's netlists (their extractions unless `schematic`) and
    of the column's schematic, taken once, so that a new extraction cannot change a study
    half way."""
    if schematic and (cell_path is not None or slice_path is not None):
        raise StudyError("give extracted netlists or ask for the schematics, not both")
    staged, origins = [], []
    try:
        for block, path in ((cell.NAME, cell_path), (sa.NAME, slice_path)):
            if schematic:
                staged.append(benches.stage_netlist(block))
                origins.append(f"schematic, sizes of {shown(sizesmod.SIZES)}")
                continue
            path = check_netlist(extracted(block) if path is None else path, block)
            staged.append(benches.stage_netlist(block, netlist_path=path))
            origins.append(f"extraction, {shown(path)}")
        staged.append(benches.stage_netlist(column.NAME))
    except (SizeError, runner.RunError) as error:
        raise StudyError(str(error)) from None
    origins.append(f"schematic, sizes of {shown(sizesmod.SIZES)}")
    return ColumnNetlists(tuple(staged), tuple(origins), not schematic)


def run_column(name: str, point, netlists: ColumnNetlists, tag: str = "",
               rc: str = runner.NOMINAL) -> ColumnRun:
    """One run of a column bench at one point, with the cycle it times read from its waveform.

    A figure that the deck leaves out is a failure of the column and is kept as such. An
    ngspice error or a garbled figure fails the study instead.
    """
    try:
        chosen = benches.bench(name)
    except KeyError as error:
        raise StudyError(str(error)) from None
    if chosen.block != column.NAME:
        raise StudyError(f"{name} is not a testbench of {column.NAME}")
    waves = name in column_timing.RUNS and "waves" in chosen.values
    deck = runner.corner_header(benches.render(name, "", **({"waves": WAVES} if waves else {})),
                                point.process, point.vdd, point.temp, res=rc, cap=rc)
    parts = [f"{point.process}_{point.vdd:g}V_{point.temp:g}C"]
    parts += [part for part in (tag, "" if rc == runner.NOMINAL else f"{rc}rc") if part]
    folder = COLUMN_RUNS / name / "_".join([*parts, netlists.digest])
    figures, printed, reason, seconds = bench_output(name, deck, folder, netlists.paths)
    try:
        period = column_timing.period_s(chosen.values, point.vdd)
    except column_timing.TimingError as error:
        raise StudyError(f"{name}: {error}") from None
    complete = len(figures) == len(chosen.figures)
    cycle = error_ns = None
    if waves:
        cycle, error_ns = cycle_end(name, folder / WAVES, printed, point.vdd, period, complete)
    return ColumnRun(name, point, figures, 1e9 * period, cycle, reason, seconds, error_ns)


def cycle_end(name: str, path: Path, printed: dict, vdd: float, period: float,
              complete: bool = True) -> tuple:
    """(end of the timed cycle after its clock edge, largest difference from the deck's own
    measurement of the same edges), both in ns, from a run's waveform.

    The end is the last edge of the bench's table in column_timing. A cycle whose edges are
    not all found has no end if the deck gave no figure either, and fails the study if it did.
    """
    table, cycle = column_timing.RUNS[name]
    waves = column_timing.read_waves(path, table, StudyError)
    start = column_timing.seconds(benches.bench(name).values["first_edge"]) + (cycle - 1) * period
    try:
        found = dict(column_timing.edges(waves, table, vdd, start))
    except column_timing.TimingError as error:
        if complete:
            raise StudyError(f"{path}: the deck timed its cycle, but {error}") from None
        return None, None
    error_ns = 0.0
    for label, figure in DECK_EDGES.get(name, {}).items():
        if figure not in printed:
            continue
        own = start + found[label]
        difference = 1e9 * abs(own - printed[figure])
        if difference > EDGE_TOLERANCE_NS:
            raise StudyError(f"{path}: {label} is at {1e9 * own:.4f} ns on the waveform, but the "
                             f"deck measured {figure} = {1e9 * printed[figure]:.4f} ns")
        error_ns = max(error_ns, difference)
    return 1e9 * max(found.values()), error_ns


def time_column(rows, netlists: ColumnNetlists, rounds: int = TIMING_ROUNDS,
                point=COLUMN_TIMING_POINT) -> dict:
    """Wall times in s of each row's bench at one point, one for every round."""
    names = list(dict.fromkeys(row.bench for row in rows))
    if not names:
        raise StudyError("no bench to time")
    times = {name: [] for name in names}
    # the benches take turns, so that a busy spell of the machine falls on all of them
    for number in range(1, rounds + 1):
        for name in names:
            times[name].append(run_column(name, point, netlists, f"timing{number}").seconds)
    return times


def least_time(seconds) -> float:
    seconds = list(seconds) if isinstance(seconds, (list, tuple)) else [seconds]
    if not seconds or not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                              and math.isfinite(value) and value > 0 for value in seconds):
        raise StudyError(f"run times {seconds!r} are not all positive numbers")
    return float(min(seconds))


def pick_bench(times: dict, judged: dict) -> str:
    """The bench of least time, or one within TIMING_SPREAD of it that judges more rows; among
    equals the faster, then the first, is kept."""
    if not times:
        raise StudyError("no bench to choose from")
    least = {name: least_time(seconds) for name, seconds in times.items()}
    shortest = min(least.values())
    close = [name for name in least if least[name] <= shortest * (1 + TIMING_SPREAD)]
    return max(close, key=lambda name: (judged.get(name, 0), -least[name]))


def column_rows(spec, bench: str) -> list:
    rows = [row for row in binding_rows(spec, column.NAME) if row.bench == bench]
    if not rows:
        raise StudyError(f"{bench} judges no binding row of {column.NAME}")
    return rows


def column_figures(bench: str) -> list:
    figures = [figure for figure in COLUMN_FIGURES if figure.bench == bench]
    if not figures:
        raise StudyError(f"{bench} has no figures of {column.NAME}")
    return figures


def run_column_grid(name: str, netlists: ColumnNetlists, workers: int, points=None) -> list:
    points = grid() if points is None else list(points)
    return pooled(run_column, [(name, point, netlists) for point in points], workers)


def run_column_study(spec, netlists: ColumnNetlists, workers: int) -> ColumnStudy:
    rows = binding_rows(spec, column.NAME)
    check_benches(dict.fromkeys(row.bench for row in rows))
    times = time_column(rows, netlists)
    judged = {name: sum(row.bench == name for row in rows) for name in times}
    chosen = pick_bench(times, judged)
    return ColumnStudy(chosen, times, run_column_grid(chosen, netlists, workers))


def column_stops(spec, runs) -> list:
    """(point, finding, the deck's reason) wherever the column stops working: a figure left
    out, a figure past its row's bound, or a cycle that ends after its clock period."""
    stops = []
    for run in runs:
        stops += run_stops(run, column_rows(spec, run.bench), column_figures(run.bench))
        if run.cycle_ns is not None and run.cycle_ns > run.period_ns:
            stops.append((run.point, f"the cycle ends {run.cycle_ns:.3f} ns after its clock "
                          f"edge, past the {run.period_ns:g} ns period", ""))
    return stops


def column_corners_text(spec, study: ColumnStudy, netlists: ColumnNetlists,
                        info: RunInfo) -> str:
    """Page for the column over the full grid."""
    chosen = study.bench
    rows = column_rows(spec, chosen)
    figures = column_figures(chosen)
    runs = list(study.runs)
    wanted = {(point.process, point.vdd, point.temp) for point in grid()}
    found = [(run.point.process, run.point.vdd, run.point.temp) for run in runs]
    if len(found) != len(set(found)) or set(found) != wanted:
        raise StudyError(f"{len(runs)} runs of {chosen} do not cover the {len(wanted)} points "
                         "of the grid once each")
    if any(run.bench != chosen for run in runs):
        raise StudyError(f"the grid holds runs of a bench other than {chosen}")
    if chosen not in study.times:
        raise StudyError(f"{chosen} was not timed")
    corner_names = {(corner.process, corner.vdd, corner.temp): corner.name
                    for corner in spec.corners}
    waves = chosen in column_timing.RUNS
    stops = column_stops(spec, runs)

    out = [".. generated by flux_octet.corners (make corners, python3 -m flux_octet.corners "
           "corners --block z8t_column16); do not edit by hand", ""]
    out += rst.title("Column corners")
    out += [f"The ``{column.NAME}`` schematic, with {netlists.label}, was run through the "
            f"{chosen} testbench at every point of the full grid: processes tt, ss, ff, sf and "
            "fs, temperatures -40, 27 and 125 C, and supplies 1.2, 1.8 and 1.95 V, all without "
            "mismatch. The column is not drawn yet, so its row drivers, timer, latches and "
            "wiring are the schematic's, and only the cell and the slice carry the capacitance "
            "of their layouts. " + info.sentence("the column"), ""]
    frame = pd.DataFrame([{"block": block, "netlist": origin,
                           "copy": f"{Path(path).parent.name}/{Path(path).name}"}
                          for block, origin, path in zip((cell.NAME, sa.NAME, column.NAME),
                                                         netlists.origins, netlists.paths)])
    out += table(frame)
    out += ["", "The copy is the file that every run included, under the run folder's "
            "``netlists`` folder, named by a hash of its text."
            + (f" The extractions were written by ``{COLUMN_EXTRACT_COMMAND}``."
               if netlists.extracted else ""), ""]

    out += rst.title("Choice of testbench", "-")
    rounds = max(len(seconds) if isinstance(seconds, (list, tuple)) else 1
                 for seconds in study.times.values())
    often = {1: "once", 2: "twice"}.get(rounds, f"{rounds} times")
    out += [f"Every column testbench that judges a binding row was run {often} at "
            f"{COLUMN_TIMING_POINT.label} on the same netlists, the benches taking turns, and "
            "its least wall time counts. A bench within "
            f"{100 * TIMING_SPREAD:.0f} % of the fastest counts as equally short, because "
            "repeated runs of one deck on the shared machine spread by about that much, and "
            "of those the one that judges more rows is taken.", ""]
    records = []
    for name, seconds in study.times.items():
        seconds = list(seconds) if isinstance(seconds, (list, tuple)) else [seconds]
        record = {"bench": name, "rows": ", ".join(row.name for row in binding_rows(spec, column.NAME)
                                                    if row.bench == name)}
        for number in range(rounds):
            record[f"run {number + 1} (s)"] = (f"{seconds[number]:.1f}" if number < len(seconds)
                                               else "")
        record["least (s)"] = f"{least_time(seconds):.1f}"
        record["chosen"] = "yes" if name == chosen else "no"
        records.append(record)
    out += table(pd.DataFrame(records))
    least = {name: least_time(seconds) for name, seconds in study.times.items()}
    fastest = min(least, key=least.get)
    out += ["", f"{chosen} was chosen, at {least[chosen]:.1f} s."
            + ("" if fastest == chosen else
               f" {fastest} took {least[fastest]:.1f} s, which is within the spread, and "
               f"judges fewer rows."), ""]

    out += rst.title("Rows", "-")
    out += [f"The rows that {chosen} judges are listed below. The specification judges them at "
            "the points named, and this page applies their bounds at every point of the grid, "
            "with the specification's corners marked in the tables.", ""]
    frame = pd.DataFrame([{"row": row.name, "figure": row.figure, "bound": bound_text(row),
                           "judged at": listing([point.label for point in spec.points(row.name)])}
                          for row in rows])
    out += table(frame)
    out += [""]

    out += rst.title("Figures", "-")
    unit_of = {figure.name: figure.unit for figure in figures}
    text_of = {figure.name: figure for figure in figures}
    names = list(benches.bench(chosen).figures)
    periods = sorted({run.period_ns for run in runs})
    out += [f"Every point has one run. The clock period follows the supply alone "
            f"({listing([f'{period:g} ns' for period in periods])}), because a deck cannot "
            "see the process."
            + (" The cycle end is the time from the starting clock edge to the last phase edge "
               "of the cycle that column_timing reads for this bench, taken from the run's own "
               "waveform." if waves else ""), ""]
    records = []
    by_point = {(run.point.process, run.point.vdd, run.point.temp): run for run in runs}
    flagged = {}
    for point, finding, _ in stops:
        flagged.setdefault(point.label, []).append(finding)
    for point in grid():
        run = by_point[(point.process, point.vdd, point.temp)]
        record = {"point": point.label,
                  "corner": corner_names.get((point.process, point.vdd, point.temp), "")}
        for name in names:
            unit = unit_of.get(name, "")
            heading = f"{name} ({unit})" if unit else name
            if name in run.figures:
                figure = text_of.get(name)
                record[heading] = figure.text(run.figures[name]) if figure else f"{run.figures[name]:g}"
            else:
                record[heading] = "none"
        record["period (ns)"] = f"{run.period_ns:g}"
        if waves:
            record["cycle end (ns)"] = "none" if run.cycle_ns is None else f"{run.cycle_ns:.3f}"
        record["state"] = "stops" if point.label in flagged else "works"
        records.append(record)
    out += table(pd.DataFrame(records))
    out += [""]

    out += rst.title("Worst figures", "-")
    out += ["Every figure is given at its worst point for each supply. The verdict is taken at "
            "the points where the specification judges the row, and the other points are for "
            "information.", ""]
    out += table(pd.DataFrame(worst_records(spec, figures, runs)))
    out += [""]

    if waves:
        out += rst.title("Clock period", "-")
        out += ["A cycle that does not end within its clock period stops the column at that "
                "period, even where the bench still prints its figures. The longest cycle at "
                "each supply is below. The period must also cover the precharge after the "
                "cycle end and the set-up of the input latches, which the cycle end leaves out, "
                "so the longest cycle end is a lower bound of the period that the column needs.",
                ""]
        records = []
        for vdd in SUPPLIES:
            timed = [run for run in runs if run.point.vdd == vdd and run.cycle_ns is not None]
            untimed = [run for run in runs if run.point.vdd == vdd and run.cycle_ns is None]
            if not timed:
                records.append({"VDD (V)": f"{vdd:g}", "period (ns)": "", "longest cycle (ns)": "none",
                                "point": "", "margin (ns)": "", "no cycle end": f"{len(untimed)}"})
                continue
            longest = max(timed, key=lambda run: run.cycle_ns)
            records.append({"VDD (V)": f"{vdd:g}", "period (ns)": f"{longest.period_ns:g}",
                            "longest cycle (ns)": f"{longest.cycle_ns:.3f}",
                            "point": longest.point.label,
                            "margin (ns)": f"{longest.period_ns - longest.cycle_ns:.3f}",
                            "no cycle end": f"{len(untimed)}"})
        out += table(pd.DataFrame(records))
        out += [""]
        checked = [run.edge_error_ns for run in runs if run.edge_error_ns is not None]
        edges = listing([f"``{figure}``" for figure in DECK_EDGES.get(chosen, {}).values()])
        if checked:
            out += [f"The edges come from the waveform that each run writes. At each of the "
                    f"{len(checked)} points with a cycle end, the same edges measured by the "
                    f"deck itself ({edges}) agree with them within {1000 * max(checked):.2g} ps, "
                    f"against a tolerance of {1000 * EDGE_TOLERANCE_NS:g} ps.", ""]

    out += rst.title("Where the column stops working", "-")
    out += ["A point stops the column when its run gives no figure, when a figure lies outside "
            "its row's bound, or when its cycle ends after its clock period.", ""]
    if stops:
        frame = pd.DataFrame([{"point": point.label,
                               "corner": corner_names.get((point.process, point.vdd, point.temp), ""),
                               "finding": finding, "deck's message": reason}
                              for point, finding, reason in stops])
        out += table(frame)
        out += ["", stop_sentence(stops), ""]
    else:
        margins = [(run.period_ns - run.cycle_ns, run.point.label) for run in runs
                   if run.cycle_ns is not None]
        sentence = stop_sentence(stops) + (" Every run gave every figure of its bench, every "
                                           "figure lies within its row's bound")
        if margins:
            margin, place = min(margins)
            sentence += (f", and every cycle ended within its period, the closest by "
                         f"{margin:.3f} ns at {place}.")
        else:
            sentence += "."
        out += [sentence, ""]

    out += rst.title("Not run", "-")
    out += ["This study leaves out the following:", "",
            "- mismatch, which the column's rows do not judge,",
            "- the column's other testbenches, which signoff runs at the corners of the "
            "specification,",
            "- the column's own layout and its wiring, which is not drawn yet,",
            "- the array.", ""]
    return "\n".join(out).rstrip("\n") + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m flux_octet.corners")
    parser.add_argument("study", choices=("corners", "mc"))
    parser.add_argument("--block", choices=(*PORTS, column.NAME), default=cell.NAME)
    parser.add_argument("-j", "--workers", type=int, default=0,
                        help="parallel ngspice runs (default: cores and memory)")
    parser.add_argument("--samples", type=int,
                        help=f"seeds of every Monte Carlo study (default {SAMPLES} for the cell, "
                             f"{SA_SAMPLES} for the SA slice)")
    parser.add_argument("--netlist", type=Path,
                        help="extracted netlist (default: the cell's extraction; the SA slice "
                             "runs its schematic unless given one; for the column, the cell's)")
    parser.add_argument("--slice-netlist", type=Path,
                        help="the slice's extracted netlist in the column (default: its extraction)")
    parser.add_argument("--schematic", action="store_true",
                        help="run the column with the cell and slice schematics")
    parser.add_argument("--sizes", type=Path, help="sizes file of the SA slice's schematic")
    parser.add_argument("--report", type=Path)
    parser.add_argument("--figures", type=Path, help="folder of the SA offset histogram")
    args = parser.parse_args(argv)
    workers = args.workers if args.workers > 0 else runner.pool_size()
    slice_study = args.block == sa.NAME
    prefix = {sa.NAME: "sa", column.NAME: "column"}.get(args.block, "cell")
    report = args.report or REPORTS / f"{prefix}_{args.study}.rst"
    samples = args.samples if args.samples is not None else (SA_SAMPLES if slice_study else SAMPLES)
    if args.block == column.NAME:
        return column_main(args, workers, report)
    if args.slice_netlist is not None or args.schematic:
        print(f"{args.study}: --slice-netlist and --schematic apply to the column",
              file=sys.stderr)
        return 1

    try:
        spec = specmod.load()
        if args.study == "mc":
            seeds_for(samples)
        if slice_study:
            source = sa_source(args.netlist, args.sizes)
        elif args.sizes is not None:
            raise StudyError("--sizes applies to the SA slice")
        else:
            path = check_netlist(args.netlist or EXTRACTED)
        commit, dirty = git_state()
        start = time.monotonic()
        if slice_study and args.study == "corners":
            spec = project_spec()
            study = run_slice_study(source, workers)
            runs = len(study.runs)
            command = study_command(args, workers)
        elif slice_study:
            study = run_sa_mc(spec, source, workers, samples)
            runs = sa_mc_runs(study)
            command = sa_mc_command(samples, args.sizes)
        elif args.study == "corners":
            results = run_corners(path, workers)
            runs = sum(len(samples) for samples in results.values())
            command = "make corners"
        else:
            study = run_mc(path, workers, samples)
            runs = mc_runs(study)
            command = mc_command(samples)
        minutes = (time.monotonic() - start) / 60
        info = RunInfo(command, commit, dirty, runs, workers, minutes)
        if slice_study and args.study == "corners":
            text = sa_corners_text(spec, study, info)
        elif slice_study:
            text = sa_mc_text(spec, study, info)
        elif args.study == "corners":
            text = corners_text(spec, results, info)
        else:
            text = mc_text(spec, study, info)
        if slice_study and args.study == "mc":
            from . import plots
            try:
                plots.sa_histogram(study, args.figures or plots.FIGURES, command, commit, dirty)
            except plots.PlotError as error:
                raise StudyError(str(error)) from None
    except (StudyError, runner.RunError, specmod.SpecError, KitError) as error:
        print(f"{args.study}: {error}", file=sys.stderr)
        return 1

    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(text)
    print(f"wrote {report}")
    if slice_study and args.study == "corners":
        print(stop_sentence(slice_stops(spec, study.runs), "slice"))
    return 0


def study_command(args, workers: int) -> str:
    """The module command that repeats a grid study with its own netlists."""
    parts = [f"python3 -m flux_octet.corners {args.study}", f"--block {args.block}"]
    if args.netlist is not None:
        parts.append(f"--netlist {shown(args.netlist)}")
    if args.slice_netlist is not None:
        parts.append(f"--slice-netlist {shown(args.slice_netlist)}")
    if args.schematic:
        parts.append("--schematic")
    if args.sizes is not None:
        parts.append(f"--sizes {shown(args.sizes)}")
    parts.append(f"-j {workers}")
    return " ".join(parts)


def column_main(args, workers: int, report: Path) -> int:
    try:
        if args.study != "corners":
            raise StudyError(f"the column has no {args.study} study; its rows take no mismatch")
        if args.sizes is not None or args.samples is not None:
            raise StudyError("--sizes and --samples do not apply to the column")
        spec = specmod.load()
        netlists = column_netlists(args.netlist, args.slice_netlist, args.schematic)
        commit, dirty = git_state()
        start = time.monotonic()
        study = run_column_study(spec, netlists, workers)
        minutes = (time.monotonic() - start) / 60
        runs = len(study.runs) + sum(len(seconds) for seconds in study.times.values())
        info = RunInfo(study_command(args, workers), commit, dirty, runs, workers, minutes)
        text = column_corners_text(spec, study, netlists, info)
    except (StudyError, runner.RunError, specmod.SpecError, KitError) as error:
        print(f"{args.study}: {error}", file=sys.stderr)
        return 1

    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(text)
    print(f"wrote {report}")
    print(stop_sentence(column_stops(spec, study.runs)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
