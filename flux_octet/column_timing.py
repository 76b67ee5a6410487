"""Edge times of a column read and of a column write with SEL low, for the column description."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import benches, rst
from . import spec as specmod
from .spice import raw, runner

WAVES = "edges.raw"
TIME = "time"

# (edge, vector of the waveform, direction, share of VDD); the read is the first cycle of
# column_read's xdut1, the write the second cycle of column_write
READ_EDGES = (
    ("CLK rises", "v(clk)", "rise", 0.5),
    ("PRE_B rises, precharge off", "v(xdut1.pre_b)", "rise", 0.5),
    ("RWL15 falls", "v(xdut1.rwl15)", "fall", 0.5),
    ("replica bitline at VDD/2", "v(xdut1.xtimer.rblr)", "fall", 0.5),
    ("SAE rises", "v(xdut1.sae)", "rise", 0.5),
    ("RSE falls, read switches off", "v(xdut1.rse)", "fall", 0.5),
    ("OLE rises", "v(xdut1.ole)", "rise", 0.5),
    ("DOUT crosses VDD/2", "v(dout1)", "rise", 0.5),
    ("RWL15 rises", "v(xdut1.rwl15)", "rise", 0.5),
    ("OLE falls", "v(xdut1.ole)", "fall", 0.5),
    ("PRE_B falls, precharge on", "v(xdut1.pre_b)", "fall", 0.5),
)
WRITE_EDGES = (
    ("CLK rises", "v(clk)", "rise", 0.5),
    ("PRE_B rises, precharge off", "v(xdut.pre_b)", "rise", 0.5),
    ("RWL0 falls", "v(xdut.rwl0)", "fall", 0.5),
    ("SAE rises", "v(xdut.sae)", "rise", 0.5),
    ("WBE rises", "v(xdut.wbe)", "rise", 0.5),
    ("WBL at 10 % of VDD", "v(xdut.wbl)", "fall", 0.1),
    ("WWL0 rises", "v(xdut.wwl0)", "rise", 0.5),
    ("replica WWL rises", "v(xdut.xtimer.wwlr)", "rise", 0.5),
    ("WWL0 below 10 % of VDD", "v(xdut.wwl0)", "fall", 0.1),
    ("PRE_B falls, precharge on", "v(xdut.pre_b)", "fall", 0.5),
    ("RWL0 rises", "v(xdut.rwl0)", "rise", 0.5),
)
RUNS = {"column_read": (READ_EDGES, 1), "column_write": (WRITE_EDGES, 2)}


class TimingError(RuntimeError):
    pass


def crossing(time, values, level: float, direction: str, after: float) -> float:
    """First time after `after` at which values cross level in the given direction."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    above = values > level
    for index in range(1, len(time)):
        if time[index] <= after or above[index] == above[index - 1]:
            continue
        if above[index] != (direction == "rise"):
            continue
        share = (level - values[index - 1]) / (values[index] - values[index - 1])
        return float(time[index - 1] + share * (time[index] - time[index - 1]))
    raise TimingError(f"no {direction} through {level:.3f} V after {after * 1e9:.3f} ns")


def read_waves(path, table, error=TimingError) -> dict:
    """Time and every vector that a table of edges needs, by name, from a run's raw file."""
    names = [TIME, *dict.fromkeys(vector for _label, vector, _direction, _share in table)]
    return dict(zip(names, raw.read(path, names, error)))


def edges(waves: dict, table, vdd: float, start: float) -> list:
    """Each edge's time after the clock edge at `start`, in the order of the table."""
    found = []
    for label, vector, direction, share in table:
        found.append((label, crossing(waves[TIME], waves[vector], share * vdd, direction, start) - start))
    return found


def measure(point) -> dict:
    """Edge times of both benches at one point."""
    result = {}
    for name, (table, cycle) in RUNS.items():
        chosen = benches.bench(name)
        benches.run(name, point, tag="edges", waves=WAVES)
        # the newest run folder of this point is the one just made
        pattern = f"{point.process}_{point.vdd:g}V_{point.temp:g}C_edges_*"
        folders = sorted(benches.RUNS.joinpath(name).glob(pattern), key=lambda folder: folder.stat().st_mtime)
        if not folders:
            raise TimingError(f"no run folder for {name} at {point.label}")
        waves = read_waves(folders[-1] / WAVES, table)
        period = period_s(chosen.values, point.vdd)
        start = seconds(chosen.values["first_edge"]) + (cycle - 1) * period
        result[name] = edges(waves, table, point.vdd, start)
    return result


def seconds(text: str) -> float:
    scale = {"p": 1e-12, "n": 1e-9}
    if not text or text[-1] not in scale:
        raise TimingError(f"time {text!r} is not in ps or ns")
    return float(text[:-1]) * scale[text[-1]]


def period_s(values: dict, vdd: float) -> float:
    return seconds(values["period_low"] if vdd < values["split_v"] else values["period_high"])


def table(points, found) -> list:
    lines = []
    for name, (edges_table, _cycle) in RUNS.items():
        header = ["edge"] + [f"{point.corner} (ns)" for point in points]
        rows = []
        for index, (label, *_rest) in enumerate(edges_table):
            rows.append([label] + [f"{found[point.corner][name][index][1] * 1e9:.3f}" for point in points])
        lines += [name, ""] + rst.table(header, rows) + [""]
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m flux_octet.column_timing")
    parser.add_argument("corners", nargs="*", default=["tt", "ss_hot"])
    args = parser.parse_args(argv)
    limits = specmod.load()
    points = [specmod.Point(c.name, c.process, c.vdd, c.temp) for c in map(limits.corner, args.corners)]
    with ThreadPoolExecutor(max_workers=min(3, len(points))) as pool:
        found = dict(zip(args.corners, pool.map(measure, points)))
    print("\n".join(table(points, found)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TimingError, runner.RunError) as error:
        print(f"column_timing: {error}", file=sys.stderr)
        sys.exit(1)
