"""The cell's own studies outside CI: every bench over the full grid, and its Monte Carlo."""

import argparse
import math
import statistics
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import BUILD, ROOT, benches, rst
from . import spec as specmod
from .blocks import cell
from .kit import PROCESSES, KitError
from .spice import runner

EXTRACTED = BUILD / "extracted" / f"{cell.NAME}.spice"
REPORTS = ROOT / "doc" / "reports"
EXTRACT_COMMAND = f"signoff extract signoff/z8t.toml {cell.NAME}"

TEMPERATURES = (-40.0, 27.0, 125.0)
SUPPLIES = (1.2, 1.8, 1.95)
CROSSINGS = (("ss", 1.2, -40.0), ("ff", 1.2, 125.0))
GRID_BENCHES = ("snm", "write_trip", "retention", "leakage", "halfselect")

SEEDS = tuple(range(1, 41))
HALFSELECT_SUPPLY = 1.95
HALFSELECT_TEMP = 125.0
HALFSELECT_ORDER = ("ff", "sf", "tt", "ss", "fs")
WRITE_PROCESS = "fs"
WRITE_SUPPLY = 1.2
WRITE_TEMPS = (-40.0, 125.0)

LOW = "low"
HIGH = "high"


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Figure:
    bench: str
    name: str
    worse: str
    unit: str
    row: str | None = None

    @property
    def key(self) -> str:
        return f"{self.bench}.{self.name}"

    def text(self, value: float) -> str:
        if self.unit == "mV":
            return f"{value:.1f}"
        if self.unit == "nA":
            return f"{value:.3g}"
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


@dataclass(frozen=True)
class Summary:
    count: int
    mean: float
    sigma: float
    least: float
    least_at: object
    greatest: float
    greatest_at: object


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
        return (f"``{self.command}`` made this page at commit {self.commit}{state}. It ran "
                f"{self.runs} ngspice runs of {netlist} on {self.workers} workers in "
                f"{self.minutes:.1f} min.")


# grid and inputs

def grid(processes=PROCESSES, temperatures=TEMPERATURES, supplies=SUPPLIES) -> list:
    return [specmod.Point(process, process, float(vdd), float(temp))
            for process in processes for temp in temperatures for vdd in supplies]


def crossing_points() -> list:
    return [specmod.Point(process, process, vdd, temp) for process, vdd, temp in CROSSINGS]


def check_netlist(path: Path = EXTRACTED) -> Path:
    """Fail unless `path` holds the cell's subcircuit with its ports in the schematic's order."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"extracted netlist {path} not found; run {EXTRACT_COMMAND} first "
                         "(make corners and make mc do)")
    wanted = [cell.NAME.lower(), *(port.lower() for port in cell.PORTS)]
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if [field.lower() for field in fields[1:]] == wanted:
                return path
            raise StudyError(f"{path}: subcircuit line {line.strip()!r} is not "
                             f"{cell.NAME} {' '.join(cell.PORTS)}")
    raise StudyError(f"{path}: no .subckt line")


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


def worst(samples, name: str, worse: str) -> tuple:
    """Return (value, key) of the worst figure over (key, figures) pairs; ties keep the first."""
    samples = list(samples)
    if not samples:
        raise StudyError(f"no runs to pick the worst {name} from")
    if worse not in (LOW, HIGH):
        raise StudyError(f"worse must be {LOW!r} or {HIGH!r}, not {worse!r}")
    values = [(value_of(figures, name, key), key) for key, figures in samples]
    pick = min if worse == LOW else max
    return pick(values, key=lambda item: item[0])


def summarize(samples, name: str) -> Summary:
    samples = list(samples)
    if len(samples) < 2:
        raise StudyError(f"{name}: {len(samples)} sample(s), at least 2 are needed for a sigma")
    least, least_at = worst(samples, name, LOW)
    greatest, greatest_at = worst(samples, name, HIGH)
    values = [value_of(figures, name, key) for key, figures in samples]
    return Summary(len(values), statistics.fmean(values), statistics.stdev(values),
                   least, least_at, greatest, greatest_at)


def count_below(samples, name: str, bound: float) -> int:
    return sum(value_of(figures, name, key) < bound for key, figures in samples)


def count_flips(samples) -> int:
    flips = 0
    for key, figures in samples:
        value = value_of(figures, "flipped", key)
        if value not in (0.0, 1.0):
            raise StudyError(f"{key}: flipped = {value:g} is neither 0 nor 1")
        flips += int(value)
    return flips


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
    if len(samples) > 1 and all(value_of(figures, figure.name, key) == value
                                for key, figures in samples):
        return value, "every point"
    return value, point.label


def at_point(samples, point) -> tuple:
    """The one (point, figures) pair at a point's process, supply and temperature."""
    here = [(key, figures) for key, figures in samples
            if (key.process, key.vdd, key.temp) == (point.process, point.vdd, point.temp)]
    if len(here) != 1:
        raise StudyError(f"{len(here)} runs at {point.label}, expected exactly one")
    return here[0]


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
            rows.append([figure.key, f"{vdd:g}", figure.text(value), place, bound_text(row),
                         verdict(spec, row, at_supply, figure)])
    out += rst.table(["figure", "VDD (V)", "worst", "point", "bound", "verdict"], rows)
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
            rows.append([crossing.label, figure.key, figure.text(value), bound_text(row), state])
    out += rst.table(["point", "figure", "value", "bound", "verdict"], rows)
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


def mc_text(spec, halfselect: dict, write: dict, info: RunInfo) -> str:
    """Page for the Monte Carlo; both dicts map a point to its (seed, figures) pairs."""
    hold = spec.row("halfselect_hold")
    trip_row = spec.row("write_trip")
    if trip_row.min is None:
        raise StudyError("row write_trip has no lower bound")
    judged = {point.process for point in spec.points(hold.name)}

    out = [".. generated by flux_octet.corners (make mc, python3 -m flux_octet.corners mc); "
           "do not edit by hand", ""]
    out += rst.title("Bit-cell Monte Carlo")
    out += [f"Every sample is its own ngspice run of the extracted ``z8t_cell`` on the kit's "
            f"mismatch section of its process, with a fixed seed from {SEEDS[0]} to {SEEDS[-1]}. "
            + info.sentence("the extracted cell"), ""]

    out += rst.title("Half-select hold", "-")
    out += [f"The halfselect testbench holds a cell storing 0 with WWL open for 2 ns while both "
            f"WBLs sit at VDD, here at {HALFSELECT_SUPPLY:g} V and {HALFSELECT_TEMP:g} C. The low "
            "node (``q_end_mv``) is the voltage of Q at the end of that time, when WWL starts to "
            "close. The specification judges ff alone "
            f"({bound_text(hold)} flips over {hold.samples} seeds). The hand model puts sf at "
            "this supply and temperature as the weaker point (Bit-cell sizing, section Hand and "
            "ngspice), so sf is listed next to ff.", ""]
    rows = []
    for process in HALFSELECT_ORDER:
        matches = [point for point in halfselect if point.process == process]
        if len(matches) != 1:
            raise StudyError(f"{len(matches)} half-select points at {process}")
        samples = halfselect[matches[0]]
        flips = count_flips(samples)
        low = summarize(samples, "q_end_mv")
        if process in judged:
            state = "met" if hold.holds(flips / len(samples)) else "not met"
        else:
            state = "information"
        rows.append([process, f"{flips} of {len(samples)}", state, f"{low.greatest:.1f}",
                     low.greatest_at, f"{low.mean:.1f}", f"{low.sigma:.1f}"])
    out += rst.table(["process", "flips", "verdict", "highest low node (mV)", "seed", "mean (mV)",
                  "sigma (mV)"], rows)
    out += [""]

    out += rst.title("Write trip", "-")
    out += [f"The write_trip testbench sweeps WBL down with WWL at VDD until Q and QB cross, here "
            f"at {WRITE_PROCESS}, {WRITE_SUPPLY:g} V, the write-worst process. The row "
            f"({bound_text(trip_row)}) judges the trip without mismatch, so the count of seeds "
            "below its bound is for information.", ""]
    rows = []
    for point, samples in write.items():
        trip = summarize(samples, "trip_mv")
        below = count_below(samples, "trip_mv", trip_row.min)
        rows.append([point.label, f"{trip.mean:.1f}", f"{trip.sigma:.1f}", f"{trip.least:.1f}",
                     trip.least_at, f"{below} of {trip.count}"])
    out += rst.table(["point", "mean (mV)", "sigma (mV)", "worst (mV)", "seed",
                  f"below {trip_row.min:g} mV"], rows)
    out += ["", "Sigma is the sample standard deviation over the seeds.", ""]
    return "\n".join(out)


# runs

def run_corners(netlist: Path, workers: int) -> dict:
    points = grid()
    results = {}
    for name in GRID_BENCHES:
        figures = benches.run_points(name, points, workers=workers, netlist_path=netlist)
        results[name] = list(zip(points, figures))
    return results


def run_mc(netlist: Path, workers: int) -> tuple:
    hold_points = [specmod.Point(process, process, HALFSELECT_SUPPLY, HALFSELECT_TEMP)
                   for process in HALFSELECT_ORDER]
    write_points = [specmod.Point(WRITE_PROCESS, WRITE_PROCESS, WRITE_SUPPLY, temp)
                    for temp in WRITE_TEMPS]
    halfselect = benches.run_points("halfselect", hold_points, seeds=SEEDS, workers=workers,
                                    netlist_path=netlist)
    write = benches.run_points("write_trip", write_points, seeds=SEEDS, workers=workers,
                               netlist_path=netlist)
    return by_point(hold_points, halfselect), by_point(write_points, write)


def by_point(points, figures) -> dict:
    """Split run_points output (every seed of a point together) into (seed, figures) per point."""
    figures = list(figures)
    if len(figures) != len(points) * len(SEEDS):
        raise StudyError(f"{len(figures)} results for {len(points)} points of {len(SEEDS)} seeds")
    grouped = {}
    for index, point in enumerate(points):
        chunk = figures[index * len(SEEDS):(index + 1) * len(SEEDS)]
        grouped[point] = list(zip(SEEDS, chunk))
    return grouped


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m flux_octet.corners")
    parser.add_argument("study", choices=("corners", "mc"))
    parser.add_argument("-j", "--workers", type=int, default=0,
                        help="parallel ngspice runs (default: cores and memory)")
    parser.add_argument("--netlist", type=Path, default=EXTRACTED)
    parser.add_argument("--report", type=Path)
    args = parser.parse_args(argv)
    workers = args.workers if args.workers > 0 else runner.pool_size()
    report = args.report or REPORTS / f"cell_{args.study}.rst"

    try:
        spec = specmod.load()
        netlist = check_netlist(args.netlist)
        commit, dirty = git_state()
        start = time.monotonic()
        if args.study == "corners":
            results = run_corners(netlist, workers)
            runs = sum(len(samples) for samples in results.values())
        else:
            halfselect, write = run_mc(netlist, workers)
            runs = sum(len(samples) for group in (halfselect, write) for samples in group.values())
        minutes = (time.monotonic() - start) / 60
        info = RunInfo(f"make {args.study}", commit, dirty, runs, workers, minutes)
        if args.study == "corners":
            text = corners_text(spec, results, info)
        else:
            text = mc_text(spec, halfselect, write, info)
    except (StudyError, runner.RunError, specmod.SpecError, KitError) as error:
        print(f"{args.study}: {error}", file=sys.stderr)
        return 1

    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(text)
    print(f"wrote {report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
