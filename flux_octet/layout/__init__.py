"""Layout generators: Magic Tcl scripts computed from the kit's logic rules."""

from pathlib import Path

from .. import BUILD, ROOT
from .. import kit as kitmod
from . import cell, magic
from .magic import MagicError

SCRIPTS = BUILD / "layout"
MAG = BUILD / "mag"
GDS = BUILD / "gds"


def write_cell(sizes=None, build: Path = BUILD) -> list:
    found = kitmod.find()
    build = Path(build)
    scripts, mags, gdss = build / "layout", build / "mag", build / "gds"
    for folder in (scripts, mags, gdss):
        folder.mkdir(parents=True, exist_ok=True)
    drawn = cell.drawn(sizes)
    mag = mags / f"{cell.NAME}.mag"
    gds = gdss / f"{cell.NAME}.gds"
    script = scripts / f"{cell.NAME}.tcl"
    script.write_text(magic.script(cell.NAME, drawn.shapes, drawn.labels, _relative(mag), _relative(gds),
                                   "design/sizes.toml"))
    magic.run(script, (mag, gds), cwd=ROOT, log=scripts / f"{cell.NAME}.log", found=found)
    return [script, mag, gds]


def _relative(path: Path) -> Path:
    path = Path(path).resolve()
    try:
        return path.relative_to(ROOT)
    except ValueError:
        return path


def write_all() -> list:
    return write_cell()


__all__ = ["MagicError", "write_all", "write_cell"]
