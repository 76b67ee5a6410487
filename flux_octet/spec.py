"""Reader for the locked specification (corners and rows)."""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import kit as kitmod

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "z8t.limits.toml"

TOP_KEYS = {"kind", "kit", "corner", "spec"}
CORNER_KEYS = {"name", "process", "vdd", "temp", "res", "cap"}
CORNER_REQUIRED = {"name", "process", "vdd", "temp"}
SPEC_KEYS = {"name", "figure", "min", "max", "unit", "about", "cell", "at", "corners",
             "reason", "samples", "statistic", "stretch"}
SPEC_REQUIRED = {"name", "figure"}
AT_KEYS = {"vdd", "temp"}


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nominal"
    cap: str = "nominal"


@dataclass(frozen=True)
class Point:
    """One simulation point: a corner with its supply and temperature set."""
    corner: str
    process: str
    vdd: float
    temp: float

    @property
    def label(self) -> str:
        return f"{self.corner}/{self.vdd:g}V/{self.temp:g}C"


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    min: float | None = None
    max: float | None = None
    unit: str = ""
    about: str = ""
    cell: str | None = None
    at: dict = field(default_factory=dict)
    corners: tuple = ()
    samples: int = 0
    statistic: str = ""
    stretch: bool = False

    @property
    def bench(self) -> str:
        return self.figure.split(".", 1)[0]

    @property
    def measure(self) -> str:
        return self.figure.split(".", 1)[1]

    def holds(self, value: float) -> bool:
        if self.min is not None and value < self.min:
            return False
        if self.max is not None and value > self.max:
            return False
        return True


@dataclass(frozen=True)
class Spec:
    kind: str
    kit: str
    corners: tuple
    rows: tuple

    def corner(self, name: str) -> Corner:
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise SpecError(f"no corner named {name!r}")

    def row(self, name: str) -> Row:
        for row in self.rows:
            if row.name == name:
                return row
        raise SpecError(f"no row named {name!r}")

    def points(self, row_name: str) -> list:
        """Every corner, supply and temperature that a row is judged at."""
        row = self.row(row_name)
        corners = [self.corner(n) for n in row.corners] if row.corners else list(self.corners)
        points = []
        for corner in corners:
            vdds = _as_list(row.at.get("vdd", corner.vdd))
            temps = _as_list(row.at.get("temp", corner.temp))
            for vdd in vdds:
                for temp in temps:
                    points.append(Point(corner.name, corner.process, float(vdd), float(temp)))
        return points


def _as_list(value):
    return list(value) if isinstance(value, list) else [value]


def _check_keys(table: dict, allowed: set, required: set, where: str):
    unknown = set(table) - allowed
    if unknown:
        raise SpecError(f"{where}: unknown key(s) {', '.join(sorted(unknown))}")
    missing = required - set(table)
    if missing:
        raise SpecError(f"{where}: missing key(s) {', '.join(sorted(missing))}")


def _number(value, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"{where}: {value!r} is not a number")
    return float(value)


def parse(text: str, source: str = "limits") -> Spec:
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{source}: {error}") from error
    _check_keys(data, TOP_KEYS, TOP_KEYS, source)

    corners = []
    for index, table in enumerate(data["corner"]):
        where = f"{source}: corner {index + 1}"
        _check_keys(table, CORNER_KEYS, CORNER_REQUIRED, where)
        if table["process"] not in kitmod.PROCESSES:
            raise SpecError(f"{where}: process {table['process']!r} is not a kit section")
        corners.append(Corner(
            name=str(table["name"]), process=table["process"],
            vdd=_number(table["vdd"], where), temp=_number(table["temp"], where),
            res=table.get("res", "nominal"), cap=table.get("cap", "nominal")))
    names = [c.name for c in corners]
    if len(set(names)) != len(names):
        raise SpecError(f"{source}: corner names repeat")

    rows = []
    for index, table in enumerate(data["spec"]):
        where = f"{source}: spec {table.get('name', index + 1)}"
        _check_keys(table, SPEC_KEYS, SPEC_REQUIRED, where)
        if "." not in table["figure"]:
            raise SpecError(f"{where}: figure {table['figure']!r} is not BENCH.NAME")
        at = table.get("at", {})
        _check_keys(at, AT_KEYS, set(), f"{where}: at")
        for key, value in at.items():
            for item in _as_list(value):
                _number(item, f"{where}: at.{key}")
        for corner in table.get("corners", []):
            if corner not in names:
                raise SpecError(f"{where}: corner {corner!r} is not defined")
        rows.append(Row(
            name=table["name"], figure=table["figure"],
            min=_number(table["min"], where) if "min" in table else None,
            max=_number(table["max"], where) if "max" in table else None,
            unit=table.get("unit", ""), about=table.get("about", ""),
            cell=table.get("cell"), at=at, corners=tuple(table.get("corners", [])),
            samples=int(table.get("samples", 0)), statistic=table.get("statistic", ""),
            stretch=bool(table.get("stretch", False))))
    return Spec(kind=data["kind"], kit=data["kit"], corners=tuple(corners), rows=tuple(rows))


def load(path: str | Path = LIMITS) -> Spec:
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"limits file {path} not found")
    return parse(path.read_text(), str(path))
