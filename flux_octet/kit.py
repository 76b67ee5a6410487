"""Where the process kit is and what the project takes from it."""

import os
from dataclasses import dataclass
from pathlib import Path

KIT_NAME = "sky130A"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
DEVICES = {"nfet": NFET, "pfet": PFET}

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
GRID_UM = 0.005
MIN_W_UM = 0.42
MIN_L_UM = 0.15


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Kit:
    root: Path
    name: str

    @property
    def path(self) -> Path:
        return self.root / self.name

    @property
    def models(self) -> Path:
        return self.path / "libs.tech" / "combined" / "sky130.lib.spice"

    @property
    def magicrc(self) -> Path:
        return self.path / "libs.tech" / "magic" / f"{self.name}.magicrc"

    @property
    def magic_tech(self) -> Path:
        return self.path / "libs.tech" / "magic" / f"{self.name}.tech"

    @property
    def klayout_drc(self) -> Path:
        return self.path / "libs.tech" / "klayout" / "drc" / f"{self.name}_mr.drc"

    def section(self, process: str, mismatch: bool = False) -> str:
        if process not in PROCESSES:
            raise KitError(f"process {process!r} is not one of {', '.join(PROCESSES)}")
        return f"{process}_mm" if mismatch else process

    def lib_line(self, process: str, mismatch: bool = False) -> str:
        return f".lib {self.models} {self.section(process, mismatch)}"


def find(name: str = KIT_NAME, root: str | os.PathLike | None = None) -> Kit:
    """Locate a kit under PDK_ROOT and check the files the project reads."""
    if root is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set; point it at the folder that holds sky130A")
    kit = Kit(Path(root), name)
    if not kit.path.is_dir():
        raise KitError(f"kit {name!r} not found under {root}")
    for needed in (kit.models, kit.magicrc, kit.magic_tech):
        if not needed.is_file():
            raise KitError(f"kit {name!r} has no {needed.relative_to(kit.root)}")
    return kit


def snap(value_um: float, grid: float = GRID_UM) -> float:
    """Round a dimension to the manufacturing grid."""
    return round(round(value_um / grid) * grid, 3)
