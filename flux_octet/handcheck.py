"""Hand equations of the bit cell against the schematic testbenches over the full grid."""

import argparse
import math
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from . import ROOT, benches, devices, rst
from . import spec as specmod
from .blocks import cell as cellblock
from .blocks import sizes as sizesmod
from .corners import REPORTS, RunInfo, StudyError, git_state, grid
from .hand import cell as hand
from .hand import ncurve as handncurve
from .hand.models import ModelError
from .kit import KitError
from .spice import runner

COMMAND = "python3 -m flux_octet.handcheck"
TARGET = "make hand"
REPORT = REPORTS / "cell_hand.rst"
JOBS = 3
RUN_TAG = "handcheck"
# leading "folder/file: " parts of a run error
PATH_PREFIX = re.compile(r"^(?:\S*/\S*: )+")


class HandCheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Figure:
    name: str
    title: str
    bench: str
    measure: str
    unit: str
    digits: int = 1

    def text(self, value: float) -> str:
        return f"{value:.{self.digits}f}" if math.isfinite(value) else "none"

    def signed(self, value: float) -> str:
        return f"{value:+.{self.digits}f}" if math.isfinite(value) else "none"


FIGURES = (
    Figure("hold_snm", "hold SNM", "snm", "hold_snm_mv", "mV"),
    Figure("read_snm", "read SNM", "snm", "read_snm_mv", "mV"),
    Figure("write_trip", "write trip", "write_trip", "trip_mv", "mV"),
    Figure("retention", "retention voltage", "retention", "drv_mv", "mV"),
    Figure("svnm", "N-curve SVNM", "ncurve", "svnm_mv", "mV"),
    Figure("sinm", "N-curve SINM", "ncurve", "sinm_ua", "uA", 2),
    Figure("wtv", "N-curve WTV", "ncurve", "wtv_mv", "mV"),
    Figure("wti", "N-curve WTI", "ncurve", "wti_ua", "uA", 2),
)

# largest allowed |hand - ngspice| in the figure's unit; at a point the bound is the smaller
# of this and RELATIVE of |ngspice|, so that a factor of 2 either way or a swapped sign misses
TOLERANCES = {
    "hold_snm": 20.0,
    "read_snm": 20.0,
    "write_trip": 15.0,
    "retention": 50.0,
    "svnm": 25.0,
    "sinm": 6.0,
    "wtv": 25.0,
    "wti": 1.0,
}
RELATIVE = 0.4


def figure(name: str) -> Figure:
    for item in FIGURES:
        if item.name == name:
            return item
    raise HandCheckError(f"no figure named {name!r}")


def point_key(point) -> tuple:
    return (point.process, float(point.vdd), float(point.temp))


# hand figures

def hand_figures(devices_at, sizes: dict, vdd: float, names) -> dict:
    """Hand value of every named figure at one point, in the figure's unit."""
    names = set(names)
    values = {}
    if names & {"hold_snm", "read_snm"}:
        snm = 1000 * hand.hold_snm(devices_at, sizes, vdd)
        values["hold_snm"] = values["read_snm"] = snm
    if "write_trip" in names:
        values["write_trip"] = 1000 * hand.write_trip(devices_at, sizes, vdd).trip_v
    if "retention" in names:
        settings = benches.bench("retention").values
        values["retention"] = 1000 * hand.retention(
            devices_at, sizes, vdd, lobe_v=settings["lobe"], step_v=settings["resolution"],
            low_v=settings["floor"])
    if names & {"svnm", "sinm", "wtv", "wti"}:
        curve = handncurve.ncurve(devices_at, sizes, vdd)
        values.update(svnm=1000 * curve.svnm_v, sinm=1e6 * curve.sinm_a,
                      wtv=1000 * curve.wtv_v, wti=1e6 * curve.wti_a)
    return {name: values[name] for name in names}


def _reason(error) -> str:
    """Error text without the run folders it names, which differ between checkouts."""
    text = str(error).replace(f"{ROOT}/", "")
    return PATH_PREFIX.sub("", text)


def _hand_job(job):
    key, devices_at, sizes, names = job
    values, failures = {}, {}
    for group in _by_bench(names).values():
        try:
            values.update(hand_figures(devices_at, sizes, key[1], group))
        except hand.CellError as error:
            failures.update({name: f"no hand figure ({_reason(error)})" for name in group})
    return values, failures


def _by_bench(names) -> dict:
    groups = {}
    for name in names:
        groups.setdefault(figure(name).bench, []).append(name)
    return groups


def hand_grid(points, sets: dict, sizes: dict, figures=FIGURES, jobs: int = JOBS) -> tuple:
    """Hand figures keyed by point, and the figures the equations could not give, with why."""
    names = [item.name for item in figures]
    jobs_in = []
    for point in points:
        key = point_key(point)
        if key not in sets:
            raise HandCheckError(f"no device fits at {point.label}")
        jobs_in.append((key, sets[key], sizes, names))
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(_hand_job, jobs_in))
    values = {job[0]: result[0] for job, result in zip(jobs_in, results)}
    failures = {job[0]: result[1] for job, result in zip(jobs_in, results) if result[1]}
    return values, failures


# ngspice figures

def _spice_job(name, point, sizes):
    try:
        return benches.run(name, point, sizes=sizes, tag=RUN_TAG), ""
    except runner.RunError as error:
        return {}, _reason(error)


def spice_grid(points, sizes: dict, figures=FIGURES, jobs: int = JOBS) -> tuple:
    """Bench figures keyed by point, the figures a run did not give with why, and the run count.

    A run that fails is kept as a failure of its figures at that point, so that the report
    lists it and the other benches still report. The runs carry their own tag, so that a
    sizing or corner study of the same cell at the same time never shares their folders.
    """
    wanted = _by_bench(item.name for item in figures)
    jobs_in = [(name, point) for name in wanted for point in points]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(_spice_job, name, point, sizes) for name, point in jobs_in]
        results = [future.result() for future in futures]
    values, failures = {}, {}
    for (name, point), (found, reason) in zip(jobs_in, results):
        key = point_key(point)
        values.setdefault(key, {}).update(found)
        if reason:
            for item in wanted[name]:
                failures.setdefault(key, {})[item] = f"no ngspice figure ({reason})"
    return values, failures, len(jobs_in)


def merge_failures(*tables) -> dict:
    merged = {}
    for table in tables:
        for key, reasons in table.items():
            for name, reason in reasons.items():
                here = merged.setdefault(key, {})
                here[name] = f"{here[name]}, {reason}" if name in here else reason
    return merged


# comparison

def _value(table: dict, key: tuple, name: str, source: str) -> float:
    where = f"{key[0]}/{key[1]:g}V/{key[2]:g}C"
    if key not in table:
        raise HandCheckError(f"{source}: no figures at {where}")
    if name not in table[key]:
        raise HandCheckError(f"{source}: no {name} at {where}")
    value = table[key][name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise HandCheckError(f"{source}: {name} = {value!r} at {where} is not a finite number")
    return float(value)


def _value_or_none(table: dict, key: tuple, name: str) -> float:
    value = table.get(key, {}).get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        return math.nan
    return float(value)


def compare(points, hand_values: dict, spice_values: dict, figures=FIGURES,
            failures=None) -> pd.DataFrame:
    """One row per figure and point with the hand value, the ngspice value and hand - ngspice.

    `failures` maps a point key to {figure: reason} for the figures that a source could not
    give; those rows carry the reason and no difference. Any other missing or non-finite
    value fails.
    """
    points = list(points)
    failures = failures or {}
    if not points:
        raise HandCheckError("no points to compare")
    keys = [point_key(point) for point in points]
    if len(set(keys)) != len(keys):
        raise HandCheckError("a point is given twice")
    rows = []
    for item in figures:
        for point, key in zip(points, keys):
            reason = failures.get(key, {}).get(item.name, "")
            if reason:
                hand_value = _value_or_none(hand_values, key, item.name)
                spice_value = _value_or_none(spice_values, key, item.measure)
            else:
                hand_value = _value(hand_values, key, item.name, "hand")
                spice_value = _value(spice_values, key, item.measure, "ngspice")
            rows.append({
                "figure": item.name, "point": point.label, "process": point.process,
                "vdd": key[1], "temp": key[2], "hand": hand_value, "ngspice": spice_value,
                "failure": reason,
            })
    frame = pd.DataFrame(rows)
    frame["difference"] = frame["hand"] - frame["ngspice"]
    frame.loc[frame["failure"] != "", "difference"] = math.nan
    return frame


def _checked(frame: pd.DataFrame, points=None) -> pd.DataFrame:
    """Refuse an empty or garbled frame, and one without every figure at every point."""
    needed = {"figure", "point", "hand", "ngspice", "difference"}
    if frame.empty or not needed <= set(frame.columns):
        raise HandCheckError("no comparison to judge")
    if "failure" not in frame.columns:
        frame = frame.assign(failure="")
    compared = frame[frame["failure"] == ""]
    try:
        numbers = compared[["hand", "ngspice", "difference"]].to_numpy(dtype=float)
    except (TypeError, ValueError):
        raise HandCheckError("a compared value is not a number") from None
    if not np.isfinite(numbers).all():
        raise HandCheckError("a compared value is not a finite number")
    if frame.duplicated(["figure", "point"]).any():
        raise HandCheckError("a figure is given twice at one point")
    labels = list(dict.fromkeys(frame["point"])) if points is None else [p.label for p in points]
    for name, group in frame.groupby("figure", sort=False):
        absent = sorted(set(labels) - set(group["point"]))
        if absent:
            raise HandCheckError(f"{name} has no value at {', '.join(absent)}")
    return frame


def worst(frame: pd.DataFrame, points=None) -> pd.DataFrame:
    """Per figure, the point of largest |hand - ngspice|; of equal ones the first is kept.

    A figure that was compared at no point gets a row without a point.
    """
    frame = _checked(frame, points)
    picks = []
    for name, group in frame.groupby("figure", sort=False):
        compared = group[group["failure"] == ""]
        if compared.empty:
            picks.append({"figure": name, "point": None, "hand": math.nan, "ngspice": math.nan,
                          "difference": math.nan})
            continue
        pick = compared.loc[compared["difference"].abs().idxmax()]
        picks.append({"figure": name, **{column: pick[column]
                                         for column in ("point", "hand", "ngspice", "difference")}})
    return pd.DataFrame(picks).set_index("figure")


def tolerance_of(name: str, tolerances: dict) -> float:
    if name not in tolerances:
        raise HandCheckError(f"no tolerance for {name}")
    value = tolerances[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 \
            or not math.isfinite(value):
        raise HandCheckError(f"tolerance of {name} is {value!r}, not a positive number")
    return float(value)


def allowed(frame: pd.DataFrame, tolerances: dict = TOLERANCES) -> pd.Series:
    """Largest allowed |hand - ngspice| of every row: the figure's tolerance, or RELATIVE of
    |ngspice| where that is smaller."""
    absolute = frame["figure"].map(lambda name: tolerance_of(name, tolerances))
    return np.minimum(absolute, RELATIVE * frame["ngspice"].abs())


def misses(frame: pd.DataFrame, tolerances: dict = TOLERANCES, points=None) -> pd.DataFrame:
    """Rows whose |hand - ngspice| is above the allowed difference there, with that bound and
    the excess, and rows that a source could not give."""
    frame = _checked(frame, points)
    limit = allowed(frame, tolerances)
    excess = frame["difference"].abs() - limit
    return frame.assign(tolerance=limit, excess=excess)[(excess > 0) | (frame["failure"] != "")]


# report

def sizes_rows(sizes: dict) -> list:
    names = {role: " ".join(d.name for d in cellblock.DEVICE_TABLE if d.role == role)
             for role in cellblock.ROLES}
    return [[role, names[role], f"{sizes[role].w:g}", f"{sizes[role].l:g}", sizes[role].nf]
            for role in cellblock.ROLES]


def figure_table(frame: pd.DataFrame, item: Figure) -> list:
    """Hand, ngspice and difference per supply, one row per process and temperature."""
    rows = frame[frame["figure"] == item.name]
    supplies = sorted(rows["vdd"].unique())
    header = ["process", "T (C)"]
    for vdd in supplies:
        header += [f"{vdd:g} V hand", f"{vdd:g} V ngspice", f"{vdd:g} V diff"]
    body = []
    for (process, temp), group in rows.groupby(["process", "temp"], sort=False):
        line = [process, f"{temp:g}"]
        by_supply = group.set_index("vdd")
        for vdd in supplies:
            entry = by_supply.loc[vdd]
            line += [item.text(entry["hand"]), item.text(entry["ngspice"]),
                     item.signed(entry["difference"])]
        body.append(line)
    return rst.table(header, body)


def report_text(frame: pd.DataFrame, sizes: dict, info: RunInfo, figures=FIGURES,
                tolerances: dict = TOLERANCES, points=None) -> str:
    picks = worst(frame, points)
    missed = misses(frame, tolerances, points)
    count = frame["point"].nunique()

    out = [f".. generated by flux_octet.handcheck ({TARGET}, {COMMAND}); do not edit by hand", ""]
    out += rst.title("Bit-cell hand figures")
    out += ["The hand equations of the sizing engine (Bit-cell sizing, section Hand equations) "
            "were evaluated with the device parameters fitted at each point and set beside the "
            f"schematic testbenches at the design sizes of ``design/sizes.toml``, at all {count} "
            "points of the full grid: processes tt, ss, ff, sf and fs, temperatures -40, 27 and "
            "125 C, and supplies 1.2, 1.8 and 1.95 V. " + info.sentence("the schematic cell")
            + " The device sweeps behind the fits are cached per point and are not counted.", ""]
    out += rst.table(["role", "devices", "W (um)", "L (um)", "fingers"], sizes_rows(sizes))
    out += [""]

    out += rst.title("Worst differences", "-")
    out += ["A difference is hand less ngspice. At every point it must stay within the smaller "
            f"of the figure's tolerance and {RELATIVE * 100:g} % of the ngspice value, so that a hand "
            "value off by a factor of 2 either way or of the wrong sign misses wherever it "
            "occurs. The read SNM has the same hand value as the hold SNM, because the read "
            "port of this cell loads only gates.", ""]
    bounds = allowed(frame, tolerances)
    rows = []
    for item in figures:
        pick = picks.loc[item.name]
        over = missed[missed["figure"] == item.name]
        tolerance = tolerance_of(item.name, tolerances)
        mine = frame["figure"] == item.name
        telling = int((frame.loc[mine, "ngspice"].abs() / 2 > bounds[mine]).sum())
        rows.append([item.title, item.unit, item.text(abs(pick["difference"])),
                     pick["point"] or "none", item.text(pick["hand"]), item.text(pick["ngspice"]),
                     item.text(tolerance), f"{len(over)} of {count}", f"{telling} of {count}"])
    out += rst.table(["figure", "unit", "largest difference", "point", "hand", "ngspice",
                      "tolerance", "points missed", "factor of 2 caught"], rows)
    out += ["", "A factor of 2 is caught at a point when half the ngspice value is larger than "
            "the allowed difference there. A point where either source gives no figure counts as "
            "missed.", ""]

    item = figure("write_trip")
    trips = frame[(frame["figure"] == item.name) & (frame["failure"] == "")]
    if item in figures and not trips.empty:
        parts = []
        for vdd, group in trips.groupby("vdd"):
            pick = group.loc[group["difference"].abs().idxmax()]
            parts.append(f"{item.text(abs(pick['difference']))} mV at {vdd:g} V "
                         f"({pick['point']})")
        listed = parts[0] if len(parts) == 1 else ", ".join(parts[:-1]) + f" and {parts[-1]}"
        out += [f"The largest write-trip difference per supply is {listed}.", ""]

    out += rst.title("Misses", "-")
    if missed.empty:
        out += ["Every figure is within its tolerance at every point.", ""]
    else:
        out += ["These points miss their figure's tolerance:", ""]
        for item in figures:
            for _, row in missed[(missed["figure"] == item.name) & (missed["failure"] == "")].iterrows():
                out.append(f"- {item.title} at {row['point']}: hand {item.text(row['hand'])} "
                           f"{item.unit}, ngspice {item.text(row['ngspice'])} {item.unit}, "
                           f"{item.text(row['excess'])} {item.unit} past the "
                           f"{item.text(row['tolerance'])} {item.unit} allowed there")
        out += [""]
        failed = missed[missed["failure"] != ""]
        if not failed.empty:
            out += ["These figures have no value from one source or both, so they were not "
                    "compared:", ""]
            order = {item.name: index for index, item in enumerate(figures)}
            for (point, reason), group in failed.groupby(["point", "failure"], sort=False):
                names = sorted(group["figure"], key=order.get)
                titles = ", ".join(figure(name).title for name in names)
                out.append(f"- {titles} at {point}: {reason}")
            out += [""]

    out += rst.title("Figures by point", "-")
    for item in figures:
        out += rst.title(f"{item.title[0].upper()}{item.title[1:]} ({item.unit})", "~")
        out += figure_table(frame, item)
        out += [""]
    return "\n".join(out)


# run

def study(sizes: dict, points, figures=FIGURES, jobs: int = JOBS) -> tuple:
    sets = devices.measure_many(points, jobs=jobs, found=devices.design_geometries(sizes))
    spice_values, spice_failures, runs = spice_grid(points, sizes, figures, jobs)
    hand_values, hand_failures = hand_grid(points, sets, sizes, figures, jobs)
    failures = merge_failures(hand_failures, spice_failures)
    return compare(points, hand_values, spice_values, figures, failures), runs


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("-j", "--jobs", type=int, default=JOBS,
                        help=f"parallel ngspice runs and hand workers (default {JOBS})")
    parser.add_argument("--report", type=Path, default=REPORT)
    args = parser.parse_args(argv)
    jobs = max(1, args.jobs)

    try:
        sizes = sizesmod.load(cellblock.NAME)
        points = grid()
        commit, dirty = git_state()
        start = time.monotonic()
        frame, runs = study(sizes, points, FIGURES, jobs)
        minutes = (time.monotonic() - start) / 60
        info = RunInfo(TARGET, commit, dirty, runs, jobs, minutes)
        text = report_text(frame, sizes, info, FIGURES, TOLERANCES, points)
        missed = misses(frame, TOLERANCES, points)
    except (HandCheckError, StudyError, runner.RunError, devices.DeviceError, sizesmod.SizeError,
            specmod.SpecError, KitError, hand.CellError, ModelError, ImportError) as error:
        print(f"handcheck: {error}", file=sys.stderr)
        return 1

    args.report.parent.mkdir(parents=True, exist_ok=True)
    args.report.write_text(text)
    print(f"wrote {args.report}")
    picks = worst(frame, points)
    for item in FIGURES:
        pick = picks.loc[item.name]
        print(f"{item.name}: worst {item.signed(pick['difference'])} {item.unit} at "
              f"{pick['point'] or 'no point'}, tolerance {item.text(TOLERANCES[item.name])} {item.unit}")
    if not missed.empty:
        print(f"handcheck: {len(missed)} figure values miss their tolerance or were not given; "
              f"see {args.report}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
