import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import ROOT
from ..kit import MIN_L_UM, MIN_W_UM, snap

SIZES = ROOT / "design" / "sizes.toml"


class SizeError(ValueError):
    pass


@dataclass(frozen=True)
class Size:
    w: float
    l: float
    nf: int = 1

    @property
    def total_w(self) -> float:
        return round(self.w * self.nf, 4)


def _size(table: dict, where: str) -> Size:
    unknown = set(table) - {"w", "l", "nf"}
    if unknown or not {"w", "l"} <= set(table):
        raise SizeError(f"{where}: needs w and l (and optionally nf), got {sorted(table)}")
    size = Size(float(table["w"]), float(table["l"]), int(table.get("nf", 1)))
    if size.w < MIN_W_UM - 1e-9 or size.l < MIN_L_UM - 1e-9:
        raise SizeError(f"{where}: {size.w}/{size.l} um is below the smallest model bin")
    if snap(size.w) != round(size.w, 3) or snap(size.l) != round(size.l, 3):
        raise SizeError(f"{where}: {size.w}/{size.l} um is off the 5 nm grid")
    if size.nf < 1:
        raise SizeError(f"{where}: nf must be at least 1")
    return size


def load(block: str, path: Path = SIZES) -> dict:
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"sizes file {path} not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path}: {error}") from error
    if block not in data:
        raise SizeError(f"{path}: no [{block}] table")
    return {role: _size(table, f"{path}: {block}.{role}") for role, table in data[block].items()}
