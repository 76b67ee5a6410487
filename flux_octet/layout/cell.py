"""Zigzag 8T bit cell drawn from the device table and the kit's logic rules.

One half of the cell (NR1, PG0, PD0, PU0, their taps, the QB poly and the Q
wiring) is drawn and the other half is its 180-degree rotation about the cell
centre, which maps every device and net onto its twin (Q to QB, WBL to WBLB,
RBLB to RBL).  Lines that map onto themselves (VDD, RWL, WWL, the VSS links)
are drawn once.

Columns from the left are NR1, the PG0/PD0 strip, PU0 and PU1 in the n-well,
the PD1/PG1 strip and NR0.  Gate line B at the bottom carries QB through NR1,
PD0 and PU0 and WWL over PG1.  Gate line A at the top carries Q through PU1,
PD1 and NR0 and WWL over PG0.  Each finger is a strip of its own.
"""

from dataclasses import dataclass, field

from .. import netlist
from ..blocks import cell as block
from . import rules as rulesmod
from .magic import Box, Label, Shape

NAME = block.NAME
GRID = 5
ACTIVE = ("ndiffusion", "pdiffusion", "nsubstratendiff", "psubstratepdiff",
          "ndcontact", "pdcontact", "nsubstratencontact", "psubstratepcontact")
TWIN_NET = {"Q": "QB", "WBL": "WBLB", "RBLB": "RBL"}
TWIN_DEVICE = {"NR1": "NR0", "PD0": "PD1", "PG0": "PG1", "PU0": "PU1"}
PORT = {name: index + 1 for index, name in enumerate(block.PORTS)}


class LayoutError(ValueError):
    pass


@dataclass
class Drawn:
    width: int
    height: int
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    gates: list = field(default_factory=list)

    def bbox(self, implant: int) -> Box:
        """Extent of everything Magic writes, implants included."""
        boxes = [shape.box for shape in self.shapes]
        boxes += [shape.box.grown(implant) for shape in self.shapes if shape.layer in ACTIVE]
        return Box(min(b.x0 for b in boxes), min(b.y0 for b in boxes),
                   max(b.x1 for b in boxes), max(b.y1 for b in boxes))


@dataclass(frozen=True)
class Device:
    name: str
    w: int
    l: int
    nf: int
    pitch: int

    def fingers(self, x0: int) -> list:
        return [(x0 + index * self.pitch, x0 + index * self.pitch + self.w) for index in range(self.nf)]


def nm(value_um: float) -> int:
    return int(round(value_um * 1000))


def up(value: float) -> int:
    """Round up to the manufacturing grid, in nm."""
    return -(-int(round(value)) // GRID) * GRID


def even(value: int) -> int:
    """Round up to twice the grid, so that a half still lies on the grid."""
    return -(-value // (2 * GRID)) * 2 * GRID


def contact_row(x0: int, x1: int, size: int, pitch: int) -> list:
    """As many contacts as fit between x0 and x1, spread evenly."""
    room = x1 - x0
    if room < size:
        raise LayoutError(f"no room for a contact between {x0} and {x1} nm")
    count = 1 + (room - size) // pitch
    if count == 1:
        start = x0 + (room - size) // 2 // GRID * GRID
        return [(start, start + size)]
    step = (room - size) // (count - 1) // GRID * GRID
    return [(x0 + index * step, x0 + index * step + size) for index in range(count)]


def draw(sizes: dict, rules: rulesmod.Rules) -> Drawn:
    r = rules
    diff_space = r["diff/tap.3"]
    cont = r["licon.1"]
    cont_space = r["licon.2"]
    cont_gate = r["licon.11"]
    cont_end = r["licon.5a"]
    cont_side = r["licon.5c"]
    tap_side = r["licon.7"]
    tap_butt = r["licon.5b"]
    pc_over = r["licon.8"]
    pc_over_dir = r["licon.8a"]
    pc_diff = r["licon.14"]
    pc_pdiff = r["licon.9 + psdm.5a"]
    poly_w = r["poly.1a"]
    poly_space = r["poly.2"]
    poly_diff = r["poly.4"]
    poly_tap = r["poly.5"]
    overhang = r["poly.7"]
    endcap = r["poly.8"]
    well_pdiff = r["diff/tap.8"]
    well_ndiff = r["diff/tap.9"]
    well_ntap = r["diff/tap.10"]
    ptap_well = r["diff/tap.11"]
    implant = r["nsd.5a"]
    li_space = r["li.3"]
    li_over = r["li.5"]
    mcon = r["mcon.1"]
    m1_mcon = r["met1.4"]
    m1_space = r["met1.2"]
    via = r["via.1a_a"] + 2 * r["via.4a"]
    via_m1 = r["via.5a"] - r["via.4a"]
    via_m2 = r["m2.5"] - r["m2.4"]
    m2_w = r["m2.1"]
    m2_space = r["m2.2"]
    via2 = r["via2.1a_a"] + 2 * r["via2.4"]
    via2_m2 = r["via2.5"] - r["via2.4"]
    via2_m3 = r["m3.4"] - r["via2.4"]
    m1_line = mcon + 2 * m1_mcon
    contact_stack = cont_gate + cont + cont_end

    def device(role: str, name: str) -> Device:
        size = sizes[role]
        w = nm(size.w)
        return Device(name, w, nm(size.l), size.nf, w + diff_space)

    nr = device("nr", "NR1")
    pd = device("pd", "PD0")
    pg = device("pg", "PG0")
    pu = device("pu", "PU0")
    wide_pd = max(pd.l, poly_w)
    wide_pg = max(pg.l, poly_w)

    # rows: line B gates are bottom aligned at gate_b, line A gates top aligned at gate_a
    row0 = max(implant, well_pdiff) + cont_end
    gate_b = row0 + cont + cont_gate
    split = max(
        pg.l + pd.l + 2 * cont_gate + cont,  # shared PG/PD drain contact
        pg.l + wide_pd + poly_diff + overhang,  # PG0 wider than PD0 clears line B
        wide_pg + pd.l + poly_diff + overhang,  # PD0 wider than PG0 clears line A
        wide_pg + wide_pd + 2 * poly_diff + r["diff/tap.1"],
        wide_pg + pd.l + contact_stack + poly_diff,  # PD0 drain contact below line A
        nr.l + contact_stack + poly_diff + poly_w,  # NR1 drain under the WWL poly
        pu.l + contact_stack + poly_diff + poly_w,  # PU0 drain under the Q poly
        pu.l + contact_stack + diff_space - poly_tap,  # n-tap under PU1
    )
    height = even(2 * gate_b + split)
    gate_a = height - gate_b
    link_top = gate_b + poly_w
    tap_top = gate_b - poly_diff
    reach = up((diff_space ** 2 - (gate_b - tap_top) ** 2) ** 0.5)
    tap_bottoms = {"p": implant, "n": max(row0 - cont_end, well_ntap)}
    tap_ws = {kind: max(tap_butt + cont + tap_side, up(r["nsd.10b"] / (tap_top - bottom)))
              for kind, bottom in tap_bottoms.items()}
    drain_row = {dev.name: gate_b + dev.l + cont_gate for dev in (nr, pd, pu)}
    q_bottom = gate_b + wide_pd + poly_diff
    q_top = gate_a - wide_pg - poly_diff

    # columns, left to right
    nr_fingers = nr.fingers(endcap)
    group_x0 = nr_fingers[-1][1] + diff_space
    pd_fingers = pd.fingers(group_x0)
    pg_fingers = pg.fingers(group_x0)
    pd_x1 = pd_fingers[-1][1]
    group_x1 = max(pd_x1, pg_fingers[-1][1])
    # each tap butts a source stub that keeps it a diff/tap.3 spacing from the channel corner
    vss_stub = Box(pd_x1, tap_bottoms["p"], pd_x1 + reach, tap_top)
    ptap = Box(vss_stub.x1, vss_stub.y0, vss_stub.x1 + tap_ws["p"], tap_top)
    if q_bottom - ptap.y1 < diff_space:
        raise LayoutError("the p-tap under PG0 is too close to the shared drain")
    well_x0 = max(group_x1 + well_ndiff, ptap.x1 + ptap_well)
    pu_fingers = pu.fingers(well_x0 + well_pdiff)
    pu_x1 = pu_fingers[-1][1]
    vdd_stub = Box(pu_x1, tap_bottoms["n"], pu_x1 + reach, tap_top)
    ntap = Box(vdd_stub.x1, vdd_stub.y0, vdd_stub.x1 + tap_ws["n"], tap_top)
    psc = Box(ptap.x0 + tap_butt, tap_top - cont, ptap.x0 + tap_butt + cont, tap_top)
    nsc = Box(ntap.x0 + tap_butt, tap_top - cont, ntap.x0 + tap_butt + cont, tap_top)

    # the QB poly contact sits below line B under PU1; its twin on Q above line A over PU0
    pu1_bottom = gate_a - pu.l - contact_stack
    pc_y1 = pu1_bottom - pc_pdiff
    pc_x0 = max(ntap.x1 + pc_diff, pu_x1 + pc_pdiff)
    centre = max(pu_x1 + up(diff_space / 2), well_x0 + up(r["nwell.1"] / 2),
                 up((ntap.x1 + well_ntap + well_x0) / 2))
    for _ in range(50):
        vdd_strap_x1 = max(nsc.x1 + li_over, centre + mcon // 2)
        pc_x0 = max(pc_x0, up(centre + li_space / 2), vdd_strap_x1 + li_space)
        needed = up((pc_x0 + cont + pc_over + poly_space + endcap + group_x1) / 2)
        if needed <= centre:
            break
        centre = needed
    else:
        raise LayoutError("cell width did not settle")
    width = 2 * centre
    qb_pc = Box(pc_x0, pc_y1 - cont, pc_x0 + cont, pc_y1)
    q_pc = qb_pc.rotated(width, height)

    half, labels, gates = [], [], []

    def add(layer: str, box: Box) -> Box:
        half.append(Shape(layer, box))
        return box

    # diffusion
    nr_top = drain_row["NR1"] + cont + cont_end
    for x0, x1 in nr_fingers:
        add("ndiffusion", Box(x0, row0 - cont_end, x1, nr_top))
    for x0, x1 in pd_fingers:
        add("ndiffusion", Box(x0, row0 - cont_end, x1, q_top))
    for x0, x1 in pg_fingers:
        add("ndiffusion", Box(x0, q_bottom, x1, gate_a + contact_stack))
    add("ndiffusion", Box(group_x0, q_bottom, group_x1, q_top))
    add("ndiffusion", vss_stub)
    add("psubstratepdiff", ptap)
    for x0, x1 in pu_fingers:
        add("pdiffusion", Box(x0, row0 - cont_end, x1, drain_row["PU0"] + cont + cont_end))
    add("pdiffusion", vdd_stub)
    add("nsubstratendiff", ntap)

    # poly: each device's gate spans its fingers, joined by a minimum-width link
    for dev, fingers, y0 in ((nr, nr_fingers, gate_b), (pd, pd_fingers, gate_b),
                             (pu, pu_fingers, gate_b), (pg, pg_fingers, None)):
        bottom = gate_a - dev.l if y0 is None else y0
        add("polysilicon", Box(fingers[0][0] - endcap, bottom, fingers[-1][1] + endcap, bottom + dev.l))
        for index in range(dev.nf):
            gates.append((dev.name, index, dev.nf, dev.w, dev.l))
    add("polysilicon", Box(0, gate_b, qb_pc.x1 + pc_over, link_top))
    add("polysilicon", Box(qb_pc.x0 - pc_over, qb_pc.y0 - pc_over_dir, qb_pc.x1 + pc_over,
                           max(link_top, qb_pc.y1 + pc_over_dir)))
    add("polycont", qb_pc)

    # the RWL and WWL stacks share one x beside the RBLB column
    rblb = Box(0, 0, m1_line, height)
    stack_x = rblb.x1 + m1_space + via_m1 + via // 2
    rwl_y0 = height // 2 - m2_w // 2
    rwl_y1 = rwl_y0 + m2_w
    rwl_m1_top = max(rwl_y1, drain_row["NR1"] + cont + m1_mcon)
    pc_mid = max(nr_top + pc_diff + cont // 2,
                 drain_row["NR1"] + cont + li_space + li_over + cont // 2,
                 rwl_m1_top + m1_space + via // 2,
                 rwl_y1 + m2_space + via // 2)
    wwl_pc = Box(stack_x - cont // 2, pc_mid - cont // 2, stack_x - cont // 2 + cont, pc_mid - cont // 2 + cont)
    if wwl_pc.x1 + pc_diff > group_x0:
        raise LayoutError("the WWL poly contact does not fit beside PG0")
    add("polysilicon", Box(wwl_pc.x0 - pc_over, gate_a - poly_w, group_x0, gate_a))
    add("polysilicon", Box(wwl_pc.x0 - pc_over, min(gate_a - poly_w, wwl_pc.y0 - pc_over_dir),
                           wwl_pc.x1 + pc_over, wwl_pc.y1 + pc_over_dir))
    add("polycont", wwl_pc)

    # diffusion contacts
    def contacts(layer: str, fingers: list, y0: int) -> list:
        boxes = []
        for x0, x1 in fingers:
            for c0, c1 in contact_row(x0 + cont_side, x1 - cont_side, cont, cont + cont_space):
                boxes.append(add(layer, Box(c0, y0, c1, y0 + cont)))
        return boxes

    add("psubstratepcontact", psc)
    add("nsubstratencontact", nsc)
    rblb_c = contacts("ndcontact", nr_fingers, row0)
    rwl_c = contacts("ndcontact", nr_fingers, drain_row["NR1"])
    vss_c = contacts("ndcontact", pd_fingers, row0)
    q_c = contacts("ndcontact", pd_fingers, drain_row["PD0"])
    wbl_c = contacts("ndcontact", pg_fingers, gate_a + cont_gate)
    vdd_c = contacts("pdcontact", pu_fingers, row0)
    qd_c = contacts("pdcontact", pu_fingers, drain_row["PU0"])

    # local interconnect
    def strap(boxes: list, x0: int | None = None, x1: int | None = None) -> Box:
        left = min(b.x0 for b in boxes) - li_over
        right = max(b.x1 for b in boxes) + li_over
        left = left if x0 is None else min(left, x0)
        right = right if x1 is None else max(right, x1)
        return add("locali", Box(left, min(b.y0 for b in boxes), right, max(b.y1 for b in boxes)))

    rblb_mcon = Box(rblb.x0 + m1_mcon, row0, rblb.x0 + m1_mcon + mcon, row0 + cont)
    rwl_mcon = Box(stack_x - mcon // 2, drain_row["NR1"], stack_x - mcon // 2 + mcon, drain_row["NR1"] + cont)
    vdd_mcon = Box(centre - mcon // 2, row0, centre - mcon // 2 + mcon, row0 + cont)
    strap(rblb_c, x0=rblb_mcon.x0)
    strap(rwl_c, x0=rwl_mcon.x0, x1=rwl_mcon.x1)
    strap(vss_c + [psc])
    strap(wbl_c)
    strap(vdd_c + [nsc], x1=vdd_mcon.x1)
    add("locali", Box(wwl_pc.x0, wwl_pc.y0 - li_over, wwl_pc.x1, wwl_pc.y1 + li_over))
    q_strap = strap(q_c + qd_c, x1=q_pc.x1)
    add("locali", Box(q_pc.x0, q_strap.y0, q_pc.x1, q_pc.y1 + li_over))
    labels.append(Label("Q", "locali", Box(q_strap.x0 + li_over, q_strap.y0,
                                            q_strap.x0 + li_over + cont, q_strap.y1)))

    # metal1 columns of this half
    def column(x0: int, x1: int) -> Box:
        return add("metal1", Box(x0, 0, x1, height))

    add("metal1", rblb)
    add("viali", rblb_mcon)
    wbl_mcon = add("viali", wbl_c[0])
    wbl = column(wbl_mcon.x0 - m1_mcon, wbl_mcon.x1 + m1_mcon)
    add("viali", psc)
    vss = column(psc.x0 + cont // 2 - via // 2, psc.x0 + cont // 2 - via // 2 + via)
    if wbl.x0 - (stack_x + via // 2 + via_m1) < m1_space or vss.x0 - wbl.x1 < m1_space:
        raise LayoutError("the metal1 columns of WBL and VSS do not fit over PG0")

    # RWL: metal2 along the middle of the cell
    rwl_via = add("via1", Box(stack_x - via // 2, rwl_y1 - via, stack_x - via // 2 + via, rwl_y1))
    add("viali", rwl_mcon)
    add("metal1", Box(rwl_via.x0 - via_m1, min(rwl_via.y0, rwl_mcon.y0 - m1_mcon),
                      rwl_via.x1 + via_m1, max(rwl_via.y1, rwl_mcon.y1 + m1_mcon)))
    add("metal2", Box(rwl_via.x0 - via_m2, rwl_via.y0, rwl_via.x1 + via_m2, rwl_via.y1))

    # WWL: poly contact up to metal3
    add("viali", Box(stack_x - mcon // 2, pc_mid - mcon // 2, stack_x - mcon // 2 + mcon, pc_mid - mcon // 2 + mcon))
    wwl_via = add("via1", Box(stack_x - via // 2, pc_mid - via // 2, stack_x - via // 2 + via, pc_mid - via // 2 + via))
    add("metal1", Box(wwl_via.x0 - via_m1, wwl_via.y0, wwl_via.x1 + via_m1, wwl_via.y1))
    if wwl_pc.y1 + li_over > height or wwl_pc.y1 + pc_over_dir > height:
        raise LayoutError("the WWL poly contact does not fit under the top edge")
    via2_y0 = max(pc_mid - via2 // 2, rwl_y1 + m2_space)
    wwl_via2 = add("via2", Box(stack_x - via2 // 2, via2_y0, stack_x - via2 // 2 + via2, via2_y0 + via2))
    add("metal2", Box(wwl_via2.x0 - via2_m2, min(wwl_via.y0, wwl_via2.y0),
                      wwl_via2.x1 + via2_m2, max(wwl_via.y1, wwl_via2.y1)))
    wwl_track = wwl_via2.grown(via2_m3)
    if wwl_track.y1 > height:
        raise LayoutError("the WWL via stack does not fit under the top edge")

    # VSS: metal2 links between the two VSS columns, one at each edge
    link = Box(vss.x0 - via_m2, row0 + cont // 2 - via // 2, width - vss.x0 + via_m2,
               row0 + cont // 2 - via // 2 + via)
    if rwl_y0 - link.y1 < m2_space:
        raise LayoutError("the VSS link runs into RWL")
    add("via1", Box(vss.x0, link.y0, vss.x1, link.y1))
    add("via1", Box(width - vss.x1, link.y0, width - vss.x0, link.y1))

    middle = height // 2
    for text, box in (("WBL", wbl), ("RBLB", rblb), ("VSS", vss)):
        labels.append(Label(text, "metal1", Box(box.x0, middle - 100, box.x1, middle + 100), PORT[text]))

    drawn = Drawn(width, height)
    drawn.shapes = half + [Shape(s.layer, s.box.rotated(width, height)) for s in half]

    # self-symmetric shapes
    low_track = wwl_track.rotated(width, height)
    vdd = Box(centre - m1_line // 2, 0, centre - m1_line // 2 + m1_line, height)
    for layer, box in (
        ("nwell", Box(well_x0, 0, width - well_x0, height)),
        ("metal1", vdd),
        ("viali", vdd_mcon),
        ("viali", vdd_mcon.rotated(width, height)),
        ("metal2", Box(0, rwl_y0, width, rwl_y1)),
        ("metal2", link),
        ("metal2", link.rotated(width, height)),
        ("metal3", Box(0, wwl_track.y0, centre + wwl_track.width // 2, wwl_track.y1)),
        ("metal3", Box(centre - wwl_track.width // 2, low_track.y0, centre + wwl_track.width // 2, wwl_track.y1)),
        ("metal3", Box(centre - wwl_track.width // 2, low_track.y0, width, low_track.y1)),
    ):
        drawn.shapes.append(Shape(layer, box))

    drawn.labels = list(labels)
    for label in labels:
        if label.text in TWIN_NET:
            twin = TWIN_NET[label.text]
            drawn.labels.append(Label(twin, label.layer, label.box.rotated(width, height), PORT.get(twin)))
    drawn.labels.append(Label("WWL", "metal3", Box(0, wwl_track.y0, wwl_track.width, wwl_track.y1), PORT["WWL"]))
    drawn.labels.append(Label("RWL", "metal2", Box(0, rwl_y0, 2 * m2_w, rwl_y1), PORT["RWL"]))
    drawn.labels.append(Label("VDD", "metal1", Box(vdd.x0, middle - 100, vdd.x1, middle + 100), PORT["VDD"]))

    drawn.gates = [(name + netlist.finger_suffix(index, count), w, l) for name, index, count, w, l in gates]
    drawn.gates += [(TWIN_DEVICE[name] + netlist.finger_suffix(index, count), w, l)
                    for name, index, count, w, l in gates]
    return drawn


def drawn(sizes: dict | None = None, rules: rulesmod.Rules | None = None) -> Drawn:
    return draw(sizes or block.sizes(), rules or rulesmod.load())


def area_model(sizes: dict | None = None) -> tuple:
    """Width and height in um of the cell as drawn, implants and well included."""
    rules = rulesmod.load()
    box = drawn(sizes, rules).bbox(rules["nsd.5a"])
    return (box.width / 1000, box.height / 1000)


def drawn_gates(sizes: dict | None = None) -> list:
    """Every gate as drawn, one entry per finger: (device, w um, l um)."""
    return [(name, w / 1000, l / 1000) for name, w, l in drawn(sizes).gates]
