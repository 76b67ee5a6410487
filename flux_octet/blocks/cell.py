from dataclasses import dataclass

from ..kit import DEVICES
from . import sizes as sizesmod

NAME = "z8t_cell"
PORTS = ("WBL", "WBLB", "RBL", "RBLB", "WWL", "RWL", "VDD", "VSS")
ROLES = ("pu", "pd", "pg", "nr")


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    role: str

    @property
    def model(self) -> str:
        return DEVICES[self.kind]


DEVICE_TABLE = (
    Device("PU0", "pfet", "Q", "QB", "VDD", "VDD", "pu"),
    Device("PU1", "pfet", "QB", "Q", "VDD", "VDD", "pu"),
    Device("PD0", "nfet", "Q", "QB", "VSS", "VSS", "pd"),
    Device("PD1", "nfet", "QB", "Q", "VSS", "VSS", "pd"),
    Device("PG0", "nfet", "WBL", "WWL", "Q", "VSS", "pg"),
    Device("PG1", "nfet", "WBLB", "WWL", "QB", "VSS", "pg"),
    Device("NR0", "nfet", "RBL", "Q", "RWL", "VSS", "nr"),
    Device("NR1", "nfet", "RBLB", "QB", "RWL", "VSS", "nr"),
)


def sizes(path=sizesmod.SIZES) -> dict:
    table = sizesmod.load(NAME, path)
    missing = set(ROLES) - set(table)
    extra = set(table) - set(ROLES)
    if missing or extra:
        raise sizesmod.SizeError(f"{NAME} sizes: missing {sorted(missing)}, unknown {sorted(extra)}")
    return table
