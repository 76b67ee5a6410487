"""Where the process kit is and what the project takes from it."""

import os
import re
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

    def section_lines(self, section: str) -> list:
        """The .param and .include lines of one section of the model library, with every
        included path made absolute, so that a deck loads the same models without ngspice
        reading the whole library file."""
        return expand_section(self.models, section)


SECTION_START = re.compile(r"^\.lib\s+(\S+)\s*$", re.IGNORECASE)
SECTION_END = re.compile(r"^\.endl\b", re.IGNORECASE)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
NESTED = re.compile(r"^\.lib\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)


def expand_section(library: Path, section: str, depth: int = 0) -> list:
    library = Path(library)
    if depth > 4:
        raise KitError(f"{library}: sections nest too deep at {section}")
    if not library.is_file():
        raise KitError(f"model library {library} not found")
    lines, inside, found = [], False, False
    for raw in library.read_text().splitlines():
        line = raw.strip()
        if not inside:
            match = SECTION_START.match(line)
            if match and match.group(1).lower() == section.lower():
                inside = found = True
            continue
        if SECTION_END.match(line):
            inside = False
            break
        if not line or line.startswith("*"):
            continue
        include = INCLUDE.match(line)
        nested = NESTED.match(line)
        if include:
            path = (library.parent / include.group(1).strip("\"'")).resolve()
            if not path.is_file():
                raise KitError(f"{library}: section {section} includes {path}, which is missing")
            lines.append(f".include {path}")
        elif nested:
            path = (library.parent / nested.group(1).strip("\"'")).resolve()
            lines += expand_section(path, nested.group(2), depth + 1)
        elif line.lower().startswith(".param"):
            lines.append(line)
        else:
            raise KitError(f"{library}: section {section} has a line the runner does not expand: {line!r}")
    if not found:
        raise KitError(f"{library}: no section {section}")
    if inside:
        raise KitError(f"{library}: section {section} has no .endl")
    if not any(line.startswith(".include") for line in lines):
        raise KitError(f"{library}: section {section} includes no model file")
    return lines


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
