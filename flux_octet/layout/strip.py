"""Rows of MOS devices for the blocks around the array.

A strip is one row of n or p devices with vertical gates.  Fingers that follow each
other in an island share the diffusion between them.  Every gate is brought out on
one side of the strip (the gate side) through a poly contact, and every contacted
source or drain on the other side (the pin side), so that a metal1 stub from any pin
runs away from the strip without meeting another pin of the strip.

A strip is drawn with its pin side up and mirrored afterwards when it faces down.
"""

from dataclasses import dataclass, field

from .cell import LayoutError
from .magic import Box


@dataclass(frozen=True)
class Dimensions:
    cont: int
    cont_space: int
    cont_gate: int
    cont_end: int
    cont_side: int
    tap_side: int
    pc_over: int
    pc_over_dir: int
    pc_ndiff: int
    pc_pdiff: int
    poly_space: int
    endcap: int
    diff_space: int
    li_over: int
    li_space: int
    mcon: int
    m1_mcon: int
    m1_mcon_dir: int
    m1_space: int
    via: int
    via_m1: int
    via_m2: int
    via2: int
    via2_m2: int
    via2_m3: int
    m2_space: int
    m3_space: int
    via3: int
    via3_m3: int
    via3_m4: int
    m4_space: int
    well_pdiff: int
    well_ndiff: int
    well_space: int
    implant: int
    overhang: int

    @classmethod
    def from_rules(cls, r) -> "Dimensions":
        return cls(
            cont=r["licon.1"], cont_space=r["licon.2"], cont_gate=r["licon.11"], cont_end=r["licon.5a"],
            cont_side=r["licon.5c"], tap_side=r["licon.7"], pc_over=r["licon.8"], pc_over_dir=r["licon.8a"],
            pc_ndiff=r["licon.14"], pc_pdiff=r["licon.9 + psdm.5a"], poly_space=r["poly.2"],
            endcap=r["poly.8"], diff_space=r["diff/tap.3"], li_over=r["li.5"], li_space=r["li.3"],
            mcon=r["mcon.1"], m1_mcon=r["met1.4"], m1_mcon_dir=r["met1.5"], m1_space=r["met1.2"],
            via=r["via.1a_a"] + 2 * r["via.4a"], via_m1=r["via.5a"] - r["via.4a"], via_m2=r["m2.5"] - r["m2.4"],
            via2=r["via2.1a_a"] + 2 * r["via2.4"], via2_m2=r["via2.5"] - r["via2.4"], via2_m3=r["m3.4"] - r["via2.4"],
            m2_space=r["m2.2"], m3_space=r["m3.2"],
            via3=r["via3.1_a"] + 2 * r["via3.4"], via3_m3=r["via3.5"] - r["via3.4"], via3_m4=r["m4.3"] - r["via3.4"],
            m4_space=r["m4.2"], well_pdiff=max(r["diff/tap.8"], r["diff/tap.10"]), well_ndiff=r["diff/tap.9"],
            well_space=r["nwell.2a"], implant=r["nsd.5a"], overhang=r["poly.7"])

    @property
    def end(self) -> int:
        return max(self.cont_end + self.cont + self.cont_gate, self.overhang)

    @property
    def middle(self) -> int:
        return 2 * self.cont_gate + self.cont

    @property
    def pad(self) -> int:
        """Width of the poly pad around a poly contact."""
        return self.cont + 2 * self.pc_over

    @property
    def level_step(self) -> int:
        """Distance between the two rows of poly contacts."""
        return self.cont + 2 * self.pc_over_dir + self.poly_space

    @property
    def stub(self) -> int:
        """Width of a metal1 stub, which carries a via1 anywhere along it."""
        return self.via

    @property
    def landing(self) -> int:
        """Length of the metal1 or metal2 around a via1, along the line."""
        return self.via + 2 * self.via_m1

    @property
    def track(self) -> int:
        """Pitch of metal2 tracks, so that via landings on two stubs of one column clear."""
        return self.landing + self.m1_space


@dataclass(frozen=True)
class Finger:
    name: str
    kind: str
    gate: str
    left: str
    right: str
    w: int
    l: int


@dataclass
class Pin:
    """Where a net leaves a strip: the centre of its mcon, and the side it leaves by."""
    net: str
    x: int
    y: int
    side: str
    owner: str
    width: int = 0
    column: tuple | None = None


@dataclass
class Island:
    fingers: list
    tap: str | None = None
    x0: int = 0
    from_right: bool = False

    def width(self, d: Dimensions) -> int:
        if self.tap:
            return d.cont + 2 * d.tap_side
        return 2 * d.end + sum(f.l for f in self.fingers) + d.middle * (len(self.fingers) - 1)

    @property
    def height(self) -> int:
        return max(f.w for f in self.fingers) if self.fingers else 0


@dataclass
class Strip:
    name: str
    kind: str
    islands: list
    faces_up: bool = True
    symmetric: bool = False
    shapes: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    y: int = 0

    @property
    def diffusion_height(self) -> int:
        return max(island.height for island in self.islands if not island.tap)


def contact_rows(y0: int, y1: int, d: Dimensions) -> list:
    """Contacts between y0 and y1 from the top down, as many as fit."""
    room = y1 - y0
    if room < d.cont:
        raise LayoutError(f"no room for a contact in {room} nm of diffusion")
    count = 1 + (room - d.cont) // (d.cont + d.cont_space)
    if count == 1:
        return [(y1 - d.cont, y1)]
    step = (room - d.cont) // (count - 1) // 5 * 5
    return [(y1 - d.cont - index * step, y1 - index * step) for index in range(count)]


def draw_strip(strip: Strip, d: Dimensions, uncontacted: set) -> None:
    """Shapes and pins of a strip in its own frame: pin side up, diffusion top at y = 0."""
    diff = "ndiffusion" if strip.kind == "n" else "pdiffusion"
    cont = "ndcontact" if strip.kind == "n" else "pdcontact"
    tap = "psubstratepdiff" if strip.kind == "n" else "nsubstratendiff"
    tap_cont = "psubstratepcontact" if strip.kind == "n" else "nsubstratencontact"
    pc_diff = d.pc_ndiff if strip.kind == "n" else d.pc_pdiff
    deepest = tap_height = strip.diffusion_height
    # the poly contacts' interconnect must also clear that of the lowest diffusion contact
    level_y = [-deepest - max(pc_diff, d.li_space + 2 * d.li_over - d.cont_side) - d.cont]
    level_y.append(level_y[0] - d.level_step)
    shapes, pins, gates = [], [], []

    def sd_column(x0: int, x1: int, height: int, net: str, owner: str, layer: str = cont,
                  through: bool = False) -> None:
        rows = contact_rows(-height + d.cont_side, -d.cont_side, d)
        for y0, y1 in rows:
            shapes.append((layer, Box(x0, y0, x1, y1), net))
        li = Box(x0, rows[-1][0] - d.li_over, x1, rows[0][1] + d.li_over)
        shapes.append(("locali", li, net))
        top = rows[0]
        shapes.append(("viali", Box(x0, top[0], x1, top[1]), net))
        pins.append(Pin(net, (x0 + x1) // 2, (top[0] + top[1]) // 2, "sd", owner))
        if through:
            # a tap also leaves by its gate side, so that its supply crosses the strip
            bottom = rows[-1]
            if len(rows) > 1:
                shapes.append(("viali", Box(x0, bottom[0], x1, bottom[1]), net))
            pins.append(Pin(net, (x0 + x1) // 2, (bottom[0] + bottom[1]) // 2, "through", owner))

    for island in strip.islands:
        x = island.x0
        if island.tap:
            width = island.width(d)
            shapes.append((tap, Box(x, -tap_height, x + width, 0), island.tap))
            sd_column(x + d.tap_side, x + d.tap_side + d.cont, tap_height, island.tap, f"tap {strip.name}",
                      tap_cont, through=True)
            continue
        fingers = island.fingers
        rows = contact_levels(fingers, d, island.from_right)
        for index, finger in enumerate(fingers):
            left_width = d.end if index == 0 else d.middle
            gate_x0 = x + left_width
            gate_x1 = gate_x0 + finger.l
            region_h = finger.w if index == 0 else max(finger.w, fingers[index - 1].w)
            shapes.append((diff, Box(x, -region_h, gate_x0, 0), None))
            if index == 0:
                sd_column(gate_x0 - d.cont_gate - d.cont, gate_x0 - d.cont_gate, finger.w, finger.left, finger.name)
            elif finger.left not in uncontacted:
                sd_column(x + d.cont_gate, x + d.cont_gate + d.cont, region_h, finger.left, finger.name)
            shapes.append((diff, Box(gate_x0, -finger.w, gate_x1, 0), None))

            centre = (gate_x0 + gate_x1) // 2
            half = max(finger.l, d.pad) // 2
            level = rows[index]
            pc_y0 = level_y[level]
            pc = Box(centre - d.cont // 2, pc_y0, centre - d.cont // 2 + d.cont, pc_y0 + d.cont)
            pad = Box(centre - half, pc.y0 - d.pc_over_dir, centre + half, pc.y1 + d.pc_over_dir)
            shapes.append(("polysilicon", Box(gate_x0, pad.y0, gate_x1, d.endcap), finger.gate))
            shapes.append(("polysilicon", pad, finger.gate))
            shapes.append(("polycont", pc, finger.gate))
            shapes.append(("locali", Box(pc.x0, pc.y0 - d.li_over, pc.x1, pc.y1 + d.li_over), finger.gate))
            shapes.append(("viali", pc, finger.gate))
            pins.append(Pin(finger.gate, centre, (pc.y0 + pc.y1) // 2, "gate", finger.name))
            gates.append((finger.name, finger.w, finger.l))
            x = gate_x1
        last = fingers[-1]
        shapes.append((diff, Box(x, -last.w, x + d.end, 0), None))
        sd_column(x + d.cont_gate, x + d.cont_gate + d.cont, last.w, last.right, last.name)

    strip.shapes, strip.pins, strip.gates = shapes, pins, gates


def contact_levels(fingers: list, d: Dimensions, from_right: bool = False) -> list:
    """Row of each gate's poly contact: the row next to the diffusion unless the neighbour
    already taken in the drawing order holds it too close.  A mirrored island counts from
    the right, so that its rows are the mirror image of its twin's."""
    centres, x = [], d.end
    for finger in fingers:
        centres.append(x + finger.l / 2)
        x += finger.l + d.middle
    order = list(range(len(fingers)))
    if from_right:
        order.reverse()
    levels = [0] * len(fingers)
    previous = None
    for index in order:
        finger = fingers[index]
        half = max(finger.l, d.pad) / 2
        if previous is not None:
            before = fingers[previous]
            apart = abs(centres[index] - centres[previous])
            before_half = max(before.l, d.pad) / 2
            if levels[previous] == 0 and apart - half - before_half < d.poly_space:
                levels[index] = 1
            if levels[index] != levels[previous] and min(apart - finger.l / 2 - before_half,
                                                         apart - half - before.l / 2) < d.poly_space:
                raise LayoutError(f"the poly contacts of {finger.name} and {before.name} do not clear")
        previous = index
    return levels


def spread(islands: list, x0: int, x1: int, d: Dimensions, flush_right: bool = True) -> None:
    """Place islands left to right from x0 with equal gaps of at least the diffusion spacing.

    The last island ends at x1, or one gap short of it when flush_right is false.
    """
    widths = [island.width(d) for island in islands]
    room = x1 - x0 - sum(widths)
    gaps = len(islands) - 1 + (0 if flush_right else 1)
    if room < 0 or (gaps and room // gaps < d.diff_space):
        raise LayoutError(f"islands of {sum(widths)} nm do not fit in {x1 - x0} nm with "
                          f"{d.diff_space} nm between them")
    gap = room // gaps // 5 * 5 if gaps else 0
    x = x0
    for island, width in zip(islands, widths):
        island.x0 = x
        x += width + gap
