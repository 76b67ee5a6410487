"""DRWB-SA column slice: switch truth table and device table."""

from dataclasses import dataclass

from ..kit import DEVICES
from . import sizes as sizesmod

NAME = "drwb_sa"
PORTS = ("RBL", "RBLB", "WBL", "WBLB", "SEL", "READ", "WRITE", "DIN",
         "PRE_B", "RSE", "SAE", "WE", "WBE", "OLE", "MUX", "RESET", "DOUT", "VDD", "VSS")
PHASES = ("PRE_B", "RSE", "SAE", "WE", "WBE", "OLE")
INNER = ("IN", "INB", "RS_B", "WSE")
ROLES = ("pre", "rs", "latch_n0", "latch_n1", "latch_p", "tail", "write", "writeback", "logic_n", "logic_p",
         "keeper", "out_n", "out_p", "drive_n", "drive_p")

# switch truth table (reference paper, section II d, Table I); "din" and "dinb" are on only
# when DIN is 1 or 0
CONDITIONS = ("selected_read", "selected_write", "unselected_read", "unselected_write")
SWITCH_STATES = ("on", "off", "din", "dinb")
TRUTH_TABLE = {
    "RS": {"selected_read": "on", "selected_write": "off",
           "unselected_read": "off", "unselected_write": "on"},
    "WS": {"selected_read": "off", "selected_write": "din",
           "unselected_read": "off", "unselected_write": "off"},
    "WSB": {"selected_read": "off", "selected_write": "dinb",
            "unselected_read": "off", "unselected_write": "off"},
}


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    role: str
    group: str

    @property
    def model(self) -> str:
        return DEVICES[self.kind]


def check_table(table: dict) -> None:
    if set(table) != {"RS", "WS", "WSB"}:
        raise TableError(f"truth table needs RS, WS and WSB, got {sorted(table)}")
    for switch, entries in table.items():
        if set(entries) != set(CONDITIONS):
            raise TableError(f"{switch}: entries for {sorted(entries)}, needed {list(CONDITIONS)}")
        for condition, state in entries.items():
            if state not in SWITCH_STATES:
                raise TableError(f"{switch} {condition}: unknown state {state!r}")


def tie(entries: dict, selected: bool, allowed: tuple) -> str:
    """The net that an AOI22 input takes for one half of the SEL decode.

    The switch is on in a read when the read entry is set and in a write when the write entry
    is set, so the input is READ, WRITE, either (VDD, because the phase input gates it) or
    neither (VSS).
    """
    prefix = "selected" if selected else "unselected"
    read = entries[f"{prefix}_read"]
    write = entries[f"{prefix}_write"]
    for state in (read, write):
        if state not in allowed:
            raise TableError(f"state {state!r} cannot be built by this decoder")
    read_on, write_on = read != "off", write != "off"
    if read_on and write_on:
        return "VDD"
    if read_on:
        return "READ"
    if write_on:
        return "WRITE"
    return "VSS"


def decoder_ties(table: dict = TRUTH_TABLE) -> dict:
    """Inputs of the RS and write-enable AOI22 gates, from the truth table.

    RS is on or off in each case. WS is on only with DIN at 1 and WSB only with DIN at 0, and
    both share one write enable, because the write buffers carry DIN and its complement in
    their own stacks.
    """
    check_table(table)
    ws = {condition: state != "off" for condition, state in table["WS"].items()}
    wsb = {condition: state != "off" for condition, state in table["WSB"].items()}
    if ws != wsb:
        raise TableError("WS and WSB must be enabled in the same cases to share the write enable")
    return {
        "rs_selected": tie(table["RS"], True, ("on", "off")),
        "rs_unselected": tie(table["RS"], False, ("on", "off")),
        "ws_selected": tie(table["WS"], True, ("din", "off")),
        "ws_unselected": tie(table["WS"], False, ("din", "off")),
        "wsb_selected": tie(table["WSB"], True, ("dinb", "off")),
        "wsb_unselected": tie(table["WSB"], False, ("dinb", "off")),
    }


def _pfet(name, drain, gate, source, role, group, body="VDD"):
    return Device(name, "pfet", drain, gate, source, body, role, group)


def _nfet(name, drain, gate, source, role, group, body="VSS"):
    return Device(name, "nfet", drain, gate, source, body, role, group)


def inverter(name: str, a: str, y: str, group: str, roles=("logic_p", "logic_n")) -> list:
    pfet, nfet = roles
    return [_pfet(f"{name}P", y, a, "VDD", pfet, group),
            _nfet(f"{name}N", y, a, "VSS", nfet, group)]


def nand2(name: str, a: str, b: str, y: str, group: str, roles=("logic_p", "logic_n")) -> list:
    pfet, nfet = roles
    return [_pfet(f"{name}PA", y, a, "VDD", pfet, group),
            _pfet(f"{name}PB", y, b, "VDD", pfet, group),
            _nfet(f"{name}NA", y, a, f"{name.lower()}_m", nfet, group),
            _nfet(f"{name}NB", f"{name.lower()}_m", b, "VSS", nfet, group)]


def nor2(name: str, a: str, b: str, y: str, group: str) -> list:
    return [_pfet(f"{name}PA", f"{name.lower()}_m", a, "VDD", "logic_p", group),
            _pfet(f"{name}PB", y, b, f"{name.lower()}_m", "logic_p", group),
            _nfet(f"{name}NA", y, a, "VSS", "logic_n", group),
            _nfet(f"{name}NB", y, b, "VSS", "logic_n", group)]


def aoi22(name: str, a1: str, a2: str, b1: str, b2: str, y: str, group: str) -> list:
    """y = not (a1 a2 + b1 b2)."""
    top = f"{name.lower()}_p"
    return [_pfet(f"{name}PA1", top, a1, "VDD", "logic_p", group),
            _pfet(f"{name}PA2", top, a2, "VDD", "logic_p", group),
            _pfet(f"{name}PB1", y, b1, top, "logic_p", group),
            _pfet(f"{name}PB2", y, b2, top, "logic_p", group),
            _nfet(f"{name}NA1", y, a1, f"{name.lower()}_a", "logic_n", group),
            _nfet(f"{name}NA2", f"{name.lower()}_a", a2, "VSS", "logic_n", group),
            _nfet(f"{name}NB1", y, b1, f"{name.lower()}_b", "logic_n", group),
            _nfet(f"{name}NB2", f"{name.lower()}_b", b2, "VSS", "logic_n", group)]


def device_table(table: dict = TRUTH_TABLE) -> tuple:
    """Every device of the slice; a role of several fingers in the sizes becomes one instance
    per finger in the netlist."""
    ties = decoder_ties(table)
    devices = []

    # precharge and equalisation
    devices += [
        _pfet("PRR0", "RBL", "PRE_B", "VDD", "pre", "precharge"),
        _pfet("PRR1", "RBLB", "PRE_B", "VDD", "pre", "precharge"),
        _pfet("PRQR", "RBL", "PRE_B", "RBLB", "pre", "precharge"),
        _pfet("PRW0", "WBL", "PRE_B", "VDD", "pre", "precharge"),
        _pfet("PRW1", "WBLB", "PRE_B", "VDD", "pre", "precharge"),
        _pfet("PR0", "IN", "PRE_B", "VDD", "pre", "precharge"),
        _pfet("PR1", "INB", "PRE_B", "VDD", "pre", "precharge"),
        _pfet("PRQ", "IN", "PRE_B", "INB", "pre", "precharge"),
    ]

    # read switches
    devices += [_pfet("PG0", "RBL", "RS_B", "IN", "rs", "read"),
                _pfet("PG1", "RBLB", "RS_B", "INB", "rs", "read")]

    # latch sense amplifier
    devices += [_pfet("P0", "IN", "INB", "VDD", "latch_p", "latch"),
                _pfet("P1", "INB", "IN", "VDD", "latch_p", "latch")]
    # each half of the input pair has its own size entry, equal in the design
    devices += [_nfet("N0", "IN", "INB", "TAIL", "latch_n0", "latch"),
                _nfet("N1", "INB", "IN", "TAIL", "latch_n1", "latch"),
                _nfet("NT", "TAIL", "SAE", "VSS", "tail", "latch")]

    # write buffers: the enable sits on the latch node, so the data stack never loads it
    devices += [_nfet("NW0", "IN", "WSE", "w0", "write", "write"),
                _nfet("NWD0", "w0", "DIN", "VSS", "write", "write"),
                _nfet("NW1", "INB", "WSE", "w1", "write", "write"),
                _nfet("NWD1", "w1", "DINB", "VSS", "write", "write")]

    # write-back drivers pull the WBL of the opposite data low
    devices += [_nfet("NB0", "WBL", "IN", "b0", "writeback", "writeback"),
                _nfet("NBE0", "b0", "WBE", "VSS", "writeback", "writeback"),
                _nfet("NB1", "WBLB", "INB", "b1", "writeback", "writeback"),
                _nfet("NBE1", "b1", "WBE", "VSS", "writeback", "writeback")]

    # sense inverters; the INB one and its gate load are dummies that match the IN side
    devices += inverter("OI0", "IN", "D", "output")
    devices += inverter("OI1", "INB", "DD", "output")
    devices += [_nfet("TDN", "DD", "VSS", "DX", "logic_n", "output"),
                _pfet("TDP", "DD", "VDD", "DX", "logic_p", "output")]

    # output latch with reset
    devices += inverter("OLB", "OLE", "OLEB", "output")
    devices += [_nfet("TN", "D", "OLE", "X", "logic_n", "output"),
                _pfet("TP", "D", "OLEB", "X", "logic_p", "output")]
    # XB drives the keeper and the tri-state output, so its inverter is the drivers' size
    devices += inverter("XI", "X", "XB", "output", ("drive_p", "drive_n"))
    devices += [_pfet("KP1", "k1", "XB", "VDD", "keeper", "output"),
                _pfet("KP2", "X", "OLE", "k1", "keeper", "output"),
                _nfet("KN2", "X", "OLEB", "k2", "keeper", "output"),
                _nfet("KN1", "k2", "XB", "VSS", "keeper", "output"),
                _nfet("NRST", "X", "RESET", "VSS", "logic_n", "output")]

    # data-out share of the column mux: a tri-state inverter enabled by MUX
    devices += inverter("MXB", "MUX", "MUXB", "output")
    devices += [_pfet("OP1", "o1", "XB", "VDD", "out_p", "output"),
                _pfet("OP2", "DOUT", "MUXB", "o1", "out_p", "output"),
                _nfet("ON2", "DOUT", "MUX", "o2", "out_n", "output"),
                _nfet("ON1", "o2", "XB", "VSS", "out_n", "output")]

    # switch decoder
    devices += inverter("SB", "SEL", "SELB", "decoder")
    devices += inverter("DB", "DIN", "DINB", "decoder")
    devices += inverter("EB", "WE", "WEB", "decoder")
    devices += aoi22("RSA", "SEL", ties["rs_selected"], "SELB", ties["rs_unselected"], "RSN", "decoder")
    devices += inverter("RSI", "RSN", "RSC", "decoder")
    # RS_B runs the length of the latch beside IN and INB, so its driver is wider than a gate
    devices += nand2("RSD", "RSE", "RSC", "RS_B", "decoder", ("drive_p", "drive_n"))
    devices += aoi22("WSA", "SEL", ties["ws_selected"], "SELB", ties["ws_unselected"], "WSN", "decoder")
    devices += nor2("WSD", "WEB", "WSN", "WSE", "decoder")
    return tuple(devices)


DEVICE_TABLE = device_table()


def sizes(path=sizesmod.SIZES) -> dict:
    table = sizesmod.load(NAME, path)
    missing = set(ROLES) - set(table)
    extra = set(table) - set(ROLES)
    if missing or extra:
        raise sizesmod.SizeError(f"{NAME} sizes: missing {sorted(missing)}, unknown {sorted(extra)}")
    return table
