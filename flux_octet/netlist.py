from pathlib import Path

from . import BUILD
from .blocks import cell, column, sa
from .blocks import sizes as sizesmod
from .spice.env import render

NETLISTS = BUILD / "netlists"


def finger_suffix(index: int, count: int) -> str:
    return "" if count == 1 else chr(ord("a") + index)


def cell_netlist(sizes=None) -> str:
    sizes = sizes or cell.sizes()
    return render("block.spice.j2", name=cell.NAME, title="zigzag 8T bit cell", ports=cell.PORTS,
                  devices=cell.DEVICE_TABLE, sizes=sizes, finger_suffix=finger_suffix)


def sa_netlist(sizes=None, table=None) -> str:
    sizes = sizes or sa.sizes()
    devices = sa.DEVICE_TABLE if table is None else sa.device_table(table)
    return render("block.spice.j2", name=sa.NAME, title="differential read and write-back sense amplifier slice",
                  ports=sa.PORTS, devices=devices, sizes=sizes, finger_suffix=finger_suffix)


def column_netlist(sizes=None) -> str:
    sizes = sizes or column.sizes()
    return render("z8t_column16.spice.j2", blocks=list(column.BLOCKS), top=column.TOP, sizes=sizes,
                  finger_suffix=finger_suffix)


def write_all(folder: Path = NETLISTS, sizes_path: Path = sizesmod.SIZES) -> list:
    folder = Path(folder)
    texts = ((cell.NAME, cell_netlist(cell.sizes(sizes_path))),
             (sa.NAME, sa_netlist(sa.sizes(sizes_path))),
             (column.NAME, column_netlist(column.sizes(sizes_path))))
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, text in texts:
        path = folder / f"{name}.spice"
        path.write_text(text)
        paths.append(path)
    return paths
