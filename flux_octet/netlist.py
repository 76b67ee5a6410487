from pathlib import Path

from . import BUILD
from .blocks import cell
from .spice.env import render

NETLISTS = BUILD / "netlists"


def finger_suffix(index: int, count: int) -> str:
    return "" if count == 1 else chr(ord("a") + index)


def cell_netlist(sizes=None) -> str:
    sizes = sizes or cell.sizes()
    return render("z8t_cell.spice.j2", name=cell.NAME, ports=cell.PORTS,
                  devices=cell.DEVICE_TABLE, sizes=sizes, finger_suffix=finger_suffix)


def write_all(folder: Path = NETLISTS) -> list:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.NAME}.spice"
    path.write_text(cell_netlist())
    return [path]
