"""Hand model of the column read path.

The replica bitline (REPLICA_CELLS cells on a column's worth of bitline) reaches the sense-enable
NAND's threshold, near VDD/2, after C dV / I. SENSE_STAGES gate stages later SAE rises, and
OUTPUT_STAGES more bring the data to DOUT. The read cell pulls RBL down far faster than the read
switch (a pfet with its gate at VSS) can follow with IN, so IN falls as the switch's own current
discharges the latch node, C dV/dt = -I(V), towards the level at which the worst background holds
RBL. The differential at SAE is the smaller of the bitline's I t / C, bounded by that level, and
VDD less IN.
"""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from .. import BUILD, rst
from .. import kit as kitmod
from .. import spec as specmod
from ..blocks import cell, column, sa
from ..spice import env, raw, runner

TEMPLATE = "column_hand.sp.j2"
RUNS = runner.RUNS / "hand" / "column"
EXTRACTED = BUILD / "extracted" / f"{cell.NAME}.spice"

SENSE_STAGES = 3  # SL1, SAG and SAI of the timer
OUTPUT_STAGES = 6  # the latch's regeneration, OLG, OLI, the output latch's pass gate, XI, DOUT driver
RAMP_V_PER_NS = 0.3
SWITCH_STEP_V = 0.005
SWITCH_FILE = "switch.raw"
SWITCH_VECTORS = ("v(v-sweep)", "i(vswitch)")
EDGE = "20p"
STEPS = 2000

# access within 25 % and the differential at SAE within 40 % of column_read; both catch a
# factor of 2 either way
ACCESS_TOLERANCE = 0.25
DV_TOLERANCE = 0.40


class HandError(ValueError):
    pass


@dataclass(frozen=True)
class Inputs:
    vdd: float
    read_a: float
    c_cell_f: float
    c_slice_on_f: float
    c_slice_off_f: float
    stage_s: float
    bitline_floor_v: float
    switch_v: tuple
    switch_a: tuple

    def __post_init__(self):
        for item in fields(self):
            if item.name.startswith("switch"):
                continue
            value = getattr(self, item.name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise HandError(f"{item.name} = {value!r} is not a positive number")
        if self.bitline_floor_v >= self.vdd:
            raise HandError(f"bitline floor {self.bitline_floor_v} V is not below VDD {self.vdd} V")
        if self.c_slice_on_f <= self.c_slice_off_f:
            raise HandError("the slice with its read switch on is no heavier than with it off")
        volts, amps = np.asarray(self.switch_v, float), np.asarray(self.switch_a, float)
        if volts.ndim != 1 or len(volts) < 10 or volts.shape != amps.shape:
            raise HandError("the read-switch curve needs at least 10 points of voltage and current")
        if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(amps))):
            raise HandError("the read-switch curve has a value that is not finite")
        if np.any(np.diff(volts) <= 0) or volts[0] > 1e-6 or volts[-1] < self.vdd - 1e-6:
            raise HandError(f"the read-switch curve does not sweep 0 to {self.vdd} V upwards")

    @property
    def c_bitline_f(self) -> float:
        """RBL and the slice's side of the read switch."""
        return column.ROWS * self.c_cell_f + self.c_slice_off_f

    @property
    def c_latch_f(self) -> float:
        """IN and what hangs on it, behind the read switch."""
        return self.c_slice_on_f - self.c_slice_off_f

    @property
    def c_replica_f(self) -> float:
        return column.ROWS * self.c_cell_f + self.c_slice_off_f

    def switch_current(self, volts: float) -> float:
        return float(np.interp(volts, self.switch_v, np.maximum(self.switch_a, 0.0)))


@dataclass(frozen=True)
class Prediction:
    replica_s: float
    sense_s: float
    access_s: float
    dv_bitline_v: float
    dv_latch_v: float

    @property
    def dv_sae_v(self) -> float:
        return min(self.dv_bitline_v, self.dv_latch_v)


def latch_node(inputs: Inputs, time_s: float, steps: int = STEPS) -> float:
    """IN after the read switch has discharged it for time_s from VDD."""
    volts, step = inputs.vdd, time_s / steps
    for _ in range(steps):
        volts -= inputs.switch_current(volts) * step / inputs.c_latch_f
    return max(volts, 0.0)


def predict(inputs: Inputs, replica_cells: int = column.REPLICA_CELLS) -> Prediction:
    if replica_cells < 1:
        raise HandError(f"{replica_cells} replica cells")
    replica = inputs.c_replica_f * (inputs.vdd / 2) / (replica_cells * inputs.read_a)
    sense = replica + SENSE_STAGES * inputs.stage_s
    access = sense + OUTPUT_STAGES * inputs.stage_s
    dv_bitline = min(inputs.read_a * sense / inputs.c_bitline_f, inputs.vdd - inputs.bitline_floor_v)
    dv_latch = inputs.vdd - latch_node(inputs, sense)
    return Prediction(replica, sense, access, dv_bitline, dv_latch)


def within(hand: float, simulated: float, tolerance: float) -> bool:
    """The hand figure lies within tolerance (a share) of the simulated one."""
    for value in (hand, simulated):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise HandError(f"{value!r} is not a finite figure")
    if simulated == 0:
        raise HandError("simulated figure is zero")
    return abs(hand - simulated) <= tolerance * abs(simulated)


def worst_error(pairs: dict) -> tuple:
    """The point whose hand figure is furthest, as a share, from its simulated figure."""
    if not pairs:
        raise HandError("no points to compare")
    errors = {}
    for label, (hand, simulated) in pairs.items():
        within(hand, simulated, 0.0)
        errors[label] = (hand - simulated) / abs(simulated)
    label = max(errors, key=lambda key: abs(errors[key]))
    return label, errors[label]


INPUT_FIGURES = ("read_ua", "c_cell_ff", "c_slice_on_ff", "c_slice_off_ff", "stage_ps",
                 "bitline_floor_mv", "switch_points")


def deck(cell_file: str, slice_file: str, kit: kitmod.Kit | None = None, sizes=None) -> str:
    kit = kit or kitmod.find()
    own = sizes or column.sizes()
    slice_sizes = sa.sizes()
    return env.render(TEMPLATE, models=kit.models, netlists=[cell_file, slice_file],
                      ramp=RAMP_V_PER_NS, edge=EDGE, switch_step=SWITCH_STEP_V, switch_file=SWITCH_FILE,
                      nfet=kitmod.NFET, pfet=kitmod.PFET, n=own["n"], p=own["p"], rs=slice_sizes["rs"],
                      rows=column.ROWS)


def characterize(point, cell_netlist=EXTRACTED, tag: str = "") -> Inputs:
    """Measure the model's inputs at one point, with the cell taken from `cell_netlist`."""
    cell_path = Path(cell_netlist)
    if not cell_path.is_file():
        raise HandError(f"cell netlist {cell_path} not found; run signoff extract signoff/z8t.toml z8t_cell")
    from .. import benches
    folder = RUNS / "_".join(filter(None, [f"{point.process}_{point.vdd:g}V_{point.temp:g}C", tag]))
    slice_path = benches.stage_netlist(sa.NAME)
    text = runner.corner_header(deck(cell_path.name, slice_path.name), point.process, point.vdd,
                                point.temp)
    result = runner.run_deck(text, folder, INPUT_FIGURES, includes=[cell_path, slice_path])
    return inputs_from(result.figures, point.vdd, read_curve(folder / SWITCH_FILE))


def read_curve(path: Path) -> tuple:
    """IN voltage and the current that the read switch draws from IN."""
    volts, source = raw.read(path, SWITCH_VECTORS, HandError)
    return tuple(volts), tuple(-source)


def inputs_from(figures: dict, vdd: float, curve: tuple) -> Inputs:
    missing = [name for name in INPUT_FIGURES if name not in figures]
    if missing:
        raise HandError(f"no figure for {', '.join(missing)}")
    return Inputs(vdd=vdd, read_a=figures["read_ua"] * 1e-6, c_cell_f=figures["c_cell_ff"] * 1e-15,
                  c_slice_on_f=figures["c_slice_on_ff"] * 1e-15,
                  c_slice_off_f=figures["c_slice_off_ff"] * 1e-15,
                  stage_s=figures["stage_ps"] * 1e-12, bitline_floor_v=figures["bitline_floor_mv"] * 1e-3,
                  switch_v=curve[0], switch_a=curve[1])


def compare(points, cell_netlist=EXTRACTED, jobs: int = 3) -> list:
    """Hand and column_read figures side by side at each point."""
    from .. import benches

    def one(point):
        inputs = characterize(point, cell_netlist)
        figures = benches.run("column_read", point, tag="hand")
        return point, inputs, predict(inputs), figures

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(one, points))


def table(rows) -> list:
    header = ["point", "I read (uA)", "C bitline (fF)", "C latch (fF)", "stage (ps)",
              "access hand (ns)", "access column_read (ns)", "dv_sae hand (mV)", "dv_sae column_read (mV)"]
    body = []
    for point, inputs, hand, figures in rows:
        body.append([point.label, f"{inputs.read_a * 1e6:.1f}", f"{inputs.c_bitline_f * 1e15:.1f}",
                     f"{inputs.c_latch_f * 1e15:.1f}", f"{inputs.stage_s * 1e12:.0f}",
                     f"{hand.access_s * 1e9:.3f}", f"{figures['access_ns']:.3f}",
                     f"{hand.dv_sae_v * 1e3:.0f}", f"{figures['dv_sae_mv']:.0f}"])
    return rst.table(header, body)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m flux_octet.hand.column")
    parser.add_argument("--cell", type=Path, default=EXTRACTED,
                        help="cell netlist, by default the extracted one")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    limits = specmod.load()
    points = [specmod.Point(c.name, c.process, c.vdd, c.temp) for c in limits.corners]
    rows = compare(points, args.cell, args.jobs)
    print("\n".join(table(rows)))
    status = 0
    for point, _inputs, hand, figures in rows:
        checks = [("access", hand.access_s * 1e9, figures["access_ns"], ACCESS_TOLERANCE),
                  ("dv_sae", hand.dv_sae_v * 1e3, figures["dv_sae_mv"], DV_TOLERANCE)]
        for name, hand_value, simulated, tolerance in checks:
            if not within(hand_value, simulated, tolerance):
                print(f"{point.label}: {name} hand {hand_value:.3f} against {simulated:.3f}, "
                      f"outside {tolerance:.0%}", file=sys.stderr)
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
