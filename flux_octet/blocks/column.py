"""16-row column: row driver, input latch and self-timed timer, and how they are wired."""

from dataclasses import dataclass

from . import cell, sa
from . import sizes as sizesmod
from .sa import Device

NAME = "z8t_column16"
ROWS = 16
ROW_PORTS = tuple(f"ROW{row}" for row in range(ROWS))
PORTS = (*ROW_PORTS, "CLK", "RESET", "READ", "WRITE", "SEL", "DIN", "DOUT", "VDD", "VSS")

# replica bitline: cells whose RWL the timer pulls, out of ROWS on the replica column
REPLICA_CELLS = 4
# inverter stages of the start pulse, of the wait before precharge restarts and of the wait for
# the output latch at the end of a read
START_PULSE_STAGES = 3
PRECHARGE_DELAY_STAGES = 3
OUTPUT_DELAY_STAGES = 4

ROLES = ("n", "p", "stack_n", "stack_p", "buf_n", "buf_p", "pass_n", "pass_p", "keep_n",
         "keep_p", "reset_n", "trip_n", "trip_p", "rwl_n", "rwl_p", "rwl_mid_n", "rwl_mid_p",
         "wwl_n", "wwl_p", "delay_n", "delay_p", "out_n", "out_p", "cap_n", "cap_p")
# roles that the replicas copy from the cell and the slice, so that they track them; each
# replica load device stands for the pass gates of LOAD_ROWS cells
BORROWED = {"sa_pre": (sa, "pre"), "sa_writeback": (sa, "writeback")}
LOAD_ROWS = 4
LOADS = ROWS // LOAD_ROWS


@dataclass(frozen=True)
class Instance:
    name: str
    nets: tuple
    cell: str


@dataclass(frozen=True)
class Block:
    name: str
    title: str
    ports: tuple
    devices: tuple = ()
    instances: tuple = ()


def _nfet(name, drain, gate, source, role, group):
    return Device(name, "nfet", drain, gate, source, "VSS", role, group)


def _pfet(name, drain, gate, source, role, group):
    return Device(name, "pfet", drain, gate, source, "VDD", role, group)


def inverter(name, a, y, group, n="n", p="p"):
    return [_pfet(f"{name}P", y, a, "VDD", p, group), _nfet(f"{name}N", y, a, "VSS", n, group)]


def chain(name, a, y, stages, group, n="n", p="p"):
    """Inverters in series from a to y; the inner nets are named after the chain."""
    devices, node = [], a
    for stage in range(stages):
        out = y if stage == stages - 1 else f"{name.lower()}{stage}"
        devices += inverter(f"{name}{stage}", node, out, group, n, p)
        node = out
    return devices


def nand(name, inputs, y, group, n="stack_n", p="p"):
    devices = [_pfet(f"{name}P{k}", y, a, "VDD", p, group) for k, a in enumerate(inputs)]
    top = y
    for k, a in enumerate(inputs):
        bottom = "VSS" if k == len(inputs) - 1 else f"{name.lower()}_{k}"
        devices.append(_nfet(f"{name}N{k}", top, a, bottom, n, group))
        top = bottom
    return devices


def nor(name, inputs, y, group, n="n", p="stack_p"):
    devices = [_nfet(f"{name}N{k}", y, a, "VSS", n, group) for k, a in enumerate(inputs)]
    top = "VDD"
    for k, a in enumerate(inputs):
        bottom = y if k == len(inputs) - 1 else f"{name.lower()}_{k}"
        devices.append(_pfet(f"{name}P{k}", bottom, a, top, p, group))
        top = bottom
    return devices


def row_driver() -> Block:
    # the RWL pull-down sinks the read current of a whole 16-column row (see rwl_n)
    devices = nand("RN", ("ROW", "RWLEN"), "rn", "read")
    devices += inverter("RM", "rn", "rm", "read", "rwl_mid_n", "rwl_mid_p")
    devices += inverter("RO", "rm", "RWL", "read", "rwl_n", "rwl_p")
    devices += nand("WN", ("ROW", "WWLEN"), "wn", "write")
    devices += inverter("WO", "wn", "WWL", "write", "wwl_n", "wwl_p")
    return Block("z8t_rowdrv", "row driver: RWL active low, WWL active high",
                 ("ROW", "RWLEN", "WWLEN", "RWL", "WWL", "VDD", "VSS"), tuple(devices))


def input_latch() -> Block:
    group = "latch"
    devices = [_nfet("TN", "D", "CAPT", "X", "pass_n", group),
               _pfet("TP", "D", "CAPTB", "X", "pass_p", group)]
    devices += inverter("XI", "X", "XB", group)
    devices += inverter("QI", "XB", "Q", group, "out_n", "out_p")
    devices += [_pfet("KP1", "k1", "XB", "VDD", "keep_p", group),
                _pfet("KP2", "X", "CAPT", "k1", "keep_p", group),
                _nfet("KN2", "X", "CAPTB", "k2", "keep_n", group),
                _nfet("KN1", "k2", "XB", "VSS", "keep_n", group),
                _nfet("NRST", "X", "RESET", "VSS", "reset_n", group)]
    return Block("z8t_inlatch", "input latch, transparent while CAPT is high, cleared by RESET",
                 ("D", "CAPT", "CAPTB", "RESET", "Q", "VDD", "VSS"), tuple(devices))


TIMER_PORTS = ("CLK", "RESET", "READ", "WRITE", "READ_L", "WRITE_L", "RWLEN", "WWLEN", "PRE_B", "RSE",
               "SAE", "WE", "WBE", "OLE", "CAPT", "CAPTB", "VDD", "VSS")
# a timer that is busy with nothing to finish: sensed, past its write pulse, and with no
# operation captured; the power-up bench forces these nodes with .ic
BUSY_STATE = {"busy": 1, "busyb": 0, "sael": 1, "saelb": 0, "wps": 1, "wpsb": 0,
              "xlread.x": 0, "xlread.xb": 1, "xlwrite.x": 0, "xlwrite.xb": 1}


def timer() -> Block:
    devices = []

    # start pulse on the rising clock edge, only when READ or WRITE is captured and RESET is low
    group = "start"
    devices += chain("CD", "CLK", "cdl", START_PULSE_STAGES, group, "delay_n", "delay_p")
    devices += inverter("RDI", "READ_L", "readb", group)
    devices += inverter("WRI", "WRITE_L", "writeb", group)
    devices += inverter("RTI", "RESET", "resetb", group)
    devices += nand("OPG", ("readb", "writeb"), "op", group)
    devices += nand("STG", ("CLK", "cdl", "op", "resetb"), "setb", group, "buf_n")

    # busy latch; RESET and the end of the cycle clear it
    group = "busy"
    devices += nand("BL1", ("setb", "busyb"), "busy", group)
    devices += nand("BL2", ("busy", "dorn", "donewn", "resetb"), "busyb", group)
    devices += inverter("EB", "busy", "enb", group, "cap_n", "cap_p")
    devices += inverter("EI", "enb", "en", group, "cap_n", "cap_p")

    # input capture closes on the clock edge and stays closed while busy or in reset
    group = "capture"
    devices += nor("CA", ("CLK", "en", "RESET"), "CAPT", group, "cap_n", "cap_p")
    devices += inverter("CKI", "CLK", "clkb", group, "buf_n", "buf_p")
    devices += nand("CB", ("clkb", "enb", "resetb"), "CAPTB", group, "cap_n", "cap_p")

    # precharge is released with the cycle and restarts a few stages after it ends
    group = "precharge"
    devices += chain("ED", "en", "edb", PRECHARGE_DELAY_STAGES, group)
    devices += nand("PG", ("enb", "edb"), "PRE_B", group, "buf_n", "buf_p")

    # a read is READ without WRITE
    group = "mode"
    devices += nor("RDO", ("readb", "WRITE_L"), "rdo", group)

    # RWL: the whole cycle in a write, until the sense enable is through in a read
    group = "rwl"
    devices += nand("RDS", ("rdo", "saed"), "rkeep", group)
    devices += nand("RWG", ("en", "rkeep"), "rwlenb", group, "buf_n", "buf_p")
    devices += inverter("RWI", "rwlenb", "RWLEN", group, "cap_n", "cap_p")

    # replica bitline and sense enable; the replica recovers through its own cells once
    # their RWL closes, so the sense enable is held by a latch until the cycle ends
    group = "sense"
    devices += [_pfet("PRR", "rblr", "PRE_B", "VDD", "sa_pre", group)]
    devices += nand("SL1", ("rblr", "saelb"), "sael", group, p="buf_p")
    devices += nand("SL2", ("sael", "en"), "saelb", group)
    devices += nand("SAG", ("en", "sael"), "saen", group, "buf_n", "buf_p")
    devices += inverter("SAI", "saen", "SAE", group, "buf_n", "buf_p")
    devices += chain("SD", "SAE", "saed", 2, group)

    # the read switches open with the cycle and close as the sense enable starts
    devices += nand("RSG", ("en", "saen"), "rsen", group)
    devices += inverter("RSI", "rsen", "RSE", group)
    devices += inverter("WEI", "enb", "WE", group)

    # output latch in reads, write-back in writes
    group = "data"
    devices += nand("OLG", ("rdo", "SAE", "en"), "olen", group, "buf_n")
    devices += inverter("OLI", "olen", "OLE", group)
    devices += nand("WBG", ("WRITE_L", "SAE", "en"), "wben", group, "buf_n", "buf_p")
    devices += inverter("WBI", "wben", "WBE", group, "buf_n", "buf_p")

    # replica write bitline: the slice's write-back stack on the pass-gate drains of a column
    group = "writeback"
    devices += [_pfet("PRW", "wblr", "PRE_B", "VDD", "sa_pre", group),
                _nfet("NBR", "wblr", "VDD", "br", "sa_writeback", group),
                _nfet("NBER", "br", "WBE", "VSS", "sa_writeback", group)]
    devices += [_nfet(f"LB{k}", "wblr", "VSS", "VDD", "cell_pg_load", group) for k in range(LOADS)]
    devices += inverter("WTD", "wblr", "wbr", group, "trip_n", "trip_p")

    # WWL opens once the replica write bitline is down, and closes once the replica WWL, which
    # carries the gate load of a 16-cell row, is up; the write ends once that is down again
    group = "wwl"
    devices += nand("WWG", ("WRITE_L", "wbr", "wpsb", "en"), "wwlenb", group, "buf_n", "buf_p")
    devices += inverter("WWI", "wwlenb", "WWLEN", group, "cap_n", "cap_p")
    devices += [_nfet(f"LW{k}{side}", tie, "wwlr", tie, "cell_pg_load", group)
                for k in range(LOADS) for side, tie in (("a", "VSS"), ("b", "VDD"))]
    devices += inverter("WCD", "wwlr", "wcl", group, "trip_n", "trip_p")
    devices += nand("WL1", ("wcl", "wpsb"), "wps", group)
    devices += nand("WL2", ("wps", "en"), "wpsb", group)
    devices += nand("DWG", ("WRITE_L", "wps", "wcl"), "donewn", group, "buf_n")

    # a read ends once the output latch has had time to take the data
    group = "done"
    devices += chain("SE", "saed", "saed2", OUTPUT_DELAY_STAGES, group)
    devices += nand("DRG", ("rdo", "saed2"), "dorn", group)

    # the operation is captured here, with the other inputs, so that it is part of the timer's state
    instances = [Instance(f"xl{net.lower()}", (net, "CAPT", "CAPTB", "RESET", f"{net}_L", "VDD", "VSS"),
                          "z8t_inlatch") for net in ("READ", "WRITE")]
    instances += [
        Instance("xrwr", ("VDD", "RWLEN", "VSS", "rwlr", "wwl_spare", "VDD", "VSS"), "z8t_rowdrv"),
        Instance("xwwr", ("VDD", "VSS", "WWLEN", "rwl_spare", "wwlr", "VDD", "VSS"), "z8t_rowdrv")]
    # replica cells are held through their open pass gates: the pulled ones store 1, so NR0
    # discharges rblr, and the idle ones store 0, so that none of them holds rblr up
    for row in range(ROWS):
        pulled = row < REPLICA_CELLS
        data = ("VDD", "VSS") if pulled else ("VSS", "VDD")
        instances.append(Instance(f"xrc{row}", (*data, "rblr", "VDD", "VDD", "rwlr" if pulled else "VDD",
                                                "VDD", "VSS"), cell.NAME))
    return Block("z8t_timer", "self-timed column timer with replica bitlines", TIMER_PORTS,
                 tuple(devices), tuple(instances))


def top() -> Block:
    instances = []
    for row in range(ROWS):
        instances.append(Instance(f"xc{row}", ("wbl", "wblb", "rbl", "rblb", f"wwl{row}", f"rwl{row}",
                                               "VDD", "VSS"), cell.NAME))
    for row in range(ROWS):
        instances.append(Instance(f"xrd{row}", (f"row{row}_l", "rwlen", "wwlen", f"rwl{row}", f"wwl{row}",
                                                "VDD", "VSS"), "z8t_rowdrv"))
    for net in (*ROW_PORTS, "SEL", "DIN"):
        instances.append(Instance(f"xl{net.lower()}", (net, "capt", "captb", "RESET", f"{net.lower()}_l",
                                                       "VDD", "VSS"), "z8t_inlatch"))
    timer_nets = ("CLK", "RESET", "READ", "WRITE", "read_l", "write_l", "rwlen", "wwlen", "pre_b", "rse",
                  "sae", "we", "wbe", "ole", "capt", "captb", "VDD", "VSS")
    instances.append(Instance("xtimer", timer_nets, "z8t_timer"))
    slice_nets = {"RBL": "rbl", "RBLB": "rblb", "WBL": "wbl", "WBLB": "wblb", "SEL": "sel_l",
                  "READ": "read_l", "WRITE": "write_l", "DIN": "din_l", "PRE_B": "pre_b", "RSE": "rse",
                  "SAE": "sae", "WE": "we", "WBE": "wbe", "OLE": "ole", "MUX": "VDD", "RESET": "RESET",
                  "DOUT": "DOUT", "VDD": "VDD", "VSS": "VSS"}
    instances.append(Instance("xsa", tuple(slice_nets[port] for port in sa.PORTS), sa.NAME))
    return Block(NAME, "16-row column: cells, slice, row drivers, input latches and timer", PORTS,
                 (), tuple(instances))


BLOCKS = (row_driver(), input_latch(), timer())
TOP = top()


def sizes(path=sizesmod.SIZES) -> dict:
    """The column's own roles, with the replica roles taken from the cell and the slice."""
    table = sizesmod.load(NAME, path)
    missing = set(ROLES) - set(table)
    extra = set(table) - set(ROLES)
    if missing or extra:
        raise sizesmod.SizeError(f"{NAME} sizes: missing {sorted(missing)}, unknown {sorted(extra)}")
    for role, (module, source) in BORROWED.items():
        table[role] = module.sizes(path)[source]
    pg = cell.sizes(path)["pg"]
    table["cell_pg_load"] = sizesmod.Size(round(pg.total_w * LOAD_ROWS, 3), pg.l)
    return table
