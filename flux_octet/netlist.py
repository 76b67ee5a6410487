import tomllib
from pathlib import Path

from . import BUILD
from .blocks import cell, sa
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


def has_table(block: str, path: Path = sizesmod.SIZES) -> bool:
    path = Path(path)
    if not path.is_file():
        raise sizesmod.SizeError(f"sizes file {path} not found")
    try:
        return block in tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise sizesmod.SizeError(f"{path}: {error}") from error


def write_all(folder: Path = NETLISTS, sizes_path: Path = sizesmod.SIZES) -> list:
    """Write every block netlist whose sizes the design holds; the slice waits for its table."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.NAME}.spice"
    path.write_text(cell_netlist(cell.sizes(sizes_path)))
    paths = [path]
    if has_table(sa.NAME, sizes_path):
        path = folder / f"{sa.NAME}.spice"
        path.write_text(sa_netlist(sa.sizes(sizes_path)))
        paths.append(path)
    return paths
