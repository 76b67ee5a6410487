"""Layout generators: Magic Tcl scripts computed from the kit's logic rules."""

from pathlib import Path

from .. import BUILD, ROOT
from .. import kit as kitmod
from . import cell, magic, tiling
from . import sa as slice_layout
from .magic import MagicError, Shape

SCRIPTS = BUILD / "layout"
MAG = BUILD / "mag"
GDS = BUILD / "gds"


def _write(name: str, shapes, labels, build: Path) -> list:
    found = kitmod.find()
    build = Path(build)
    scripts, mags, gdss = build / "layout", build / "mag", build / "gds"
    for folder in (scripts, mags, gdss):
        folder.mkdir(parents=True, exist_ok=True)
    mag = mags / f"{name}.mag"
    gds = gdss / f"{name}.gds"
    script = scripts / f"{name}.tcl"
    script.write_text(magic.script(name, shapes, labels, _relative(mag), _relative(gds), "design/sizes.toml"))
    magic.run(script, (mag, gds), cwd=ROOT, log=scripts / f"{name}.log", found=found)
    return [script, mag, gds]


def write_cell(sizes=None, build: Path = BUILD) -> list:
    drawn = cell.drawn(sizes)
    return _write(cell.NAME, drawn.shapes, drawn.labels, build)


def write_sa(sizes=None, table=None, build: Path = BUILD) -> list:
    """Write the sense amplifier slice; a truth table other than the block's own is for tests."""
    drawn = slice_layout.drawn(sizes, table=table)
    shapes = [Shape(layer, box) for layer, box, _net in drawn.shapes]
    return _write(slice_layout.NAME, shapes, drawn.labels, build)


def write_tiles(rows: int, columns: int, build: Path = BUILD, name: str = "z8t_tiles") -> list:
    """Write rows by columns bit cells in the array's tiling, flat, for abutment checks."""
    shapes, labels = tiling.array_shapes(rows, columns)
    return _write(name, shapes, labels, build)


def _relative(path: Path) -> Path:
    path = Path(path).resolve()
    try:
        return path.relative_to(ROOT)
    except ValueError:
        return path


def write_all() -> list:
    return write_cell() + write_sa()


__all__ = ["MagicError", "write_all", "write_cell", "write_sa", "write_tiles"]
