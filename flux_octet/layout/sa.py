"""DRWB-SA column slice drawn at the column pitch of the bit-cell tiling.

The slice is a stack of device strips under the cell column.  The strips that touch
IN or INB are mirror images of themselves about the cell's centre line, with IN and
INB, RBL and RBLB, WBL and WBLB exchanged, so that every device and wire on one latch
node has its twin on the other.  The latch nfets form a cross quad over two strips
(N0a N1a above N1b N0b), which is interleaved along each strip and common-centroid
over both.  The channels and runs among those strips are mirror images too: a net
other than a twin pair runs on the centre line or as a pair of runs, and IN and INB
cross once, between two supply shields.  The write drivers sit last, with their gates
facing away from the latch, and the output latch, the data-out mux share and the
switch decoder follow.
"""

from collections import Counter, defaultdict
from dataclasses import dataclass, field

from .. import netlist
from ..blocks import sa as block
from . import cell as cellmod
from . import route
from . import rules as rulesmod
from . import tiling as tilingmod
from .cell import LayoutError, nm
from .magic import Box, Label
from .strip import Dimensions, Finger, Island, Pin, Strip, draw_strip, spread

NAME = block.NAME
PORT = {name: index + 1 for index, name in enumerate(block.PORTS)}

# phases and controls that run across every slice of the array
THROUGH = ("PRE_B", "RSE", "SAE", "WE", "WBE", "OLE", "READ", "WRITE", "RESET", "VDD", "VSS")

TWIN_DEVICE = {"PG0": "PG1", "PRR0": "PRR1", "PRW0": "PRW1", "PR0": "PR1", "P0": "P1", "N0": "N1",
               "NW0": "NW1", "NWD0": "NWD1", "NB0": "NB1", "NBE0": "NBE1", "OI0P": "OI1P",
               "OI0N": "OI1N", "TN": "TDN", "TP": "TDP"}
TWIN_DEVICE.update({b: a for a, b in list(TWIN_DEVICE.items())})
TWIN_NET = {"IN": "INB", "RBL": "RBLB", "WBL": "WBLB", "b0": "b1", "w0": "w1", "DIN": "DINB",
            "D": "DD", "X": "DX"}
TWIN_NET.update({b: a for a, b in list(TWIN_NET.items())})
PAIRS = (("IN", "INB"), ("RBL", "RBLB"), ("WBL", "WBLB"), ("b0", "b1"), ("D", "DD"), ("X", "DX"), ("DIN", "DINB"))

TAP = "tap"
LATCH = ("IN", "INB")
# trials that the search for a plan of runs may take before it gives up
RUN_TRIALS = 20000


def fold(device: str, nf: int) -> list:
    return [(device, index) for index in range(nf)]


def stack(outer: str, inner: str, nf: int) -> list:
    """A series pair folded so that its fingers alternate around shared nodes."""
    chain = []
    for index in range(nf):
        pair = [(outer, index), (inner, index)]
        chain += pair if index % 2 == 0 else pair[::-1]
    return chain


def floorplan(nf: dict) -> list:
    """Strips from the top: name, kind, whether sources and drains face up, whether the strip
    is symmetric, and its islands of (device, finger) items.  A symmetric strip gives its left
    half and its centre; its right half is the twin of the left.  The left half's islands are
    spread from the edge, and its inner ones are packed against the centre."""
    latch = nf["N0"]
    for device in ("PG1", "PRW0", "P0", "NWD1", "NW1", "TDN", "OI1N", "TDP", "OI1P", "PRR1", "PRQR", "PR1", "PRQ"):
        if nf[device] != 1:
            raise LayoutError(f"the floorplan draws {device} in one finger, the sizes give {nf[device]}")
    if latch % 2 or nf["N1"] != latch:
        raise LayoutError(f"the latch cross quad needs an even and equal finger count for N0 and N1, "
                          f"got {nf['N0']} and {nf['N1']}")
    half = latch // 2
    if nf["NB0"] != nf["NBE0"]:
        raise LayoutError("the write-back stack needs as many enable fingers as driver fingers")
    quad_top = [[("N0", 2 * k), ("N1", 2 * k)] for k in range(half)]
    quad_bottom = [[("N1", 2 * k + 1), ("N0", 2 * k + 1)] for k in range(half)]
    tail = fold("NT", nf["NT"])
    tail_left = tail[: len(tail) // 2]
    tail_centre = [tail[len(tail) // 2]] if len(tail) % 2 else []
    return [
        ("bitline", "p", True, True, {
            "left": [[("PG1", 0, "drain_left")], [TAP]],
            "centre": [[("PRW0", 0), ("PRR1", 0), ("PRQR", 0), ("PRR0", 0), ("PRW1", 0)]]}),
        ("writeback", "n", True, True, {
            "left": [stack("NB0", "NBE0", nf["NB0"])],
            "centre": [[TAP]]}),
        ("latch_p", "p", True, True, {
            "left": [[TAP], [("P0", 0)]],
            "centre": [[("PR0", 0), ("PRQ", 0), ("PR1", 0)]]}),
        ("latch_top", "n", False, True, {
            "left": [[TAP], tail_left] if tail_left else [[TAP]],
            "centre": quad_top + ([tail_centre] if tail_centre else [])}),
        ("latch_bottom", "n", False, True, {
            "left": [[TAP]],
            "centre": quad_bottom}),
        ("sense_n", "n", False, True, {
            "left": [[("TDN", 0)], [TAP]],
            "inner": [[("OI1N", 0, "drain_left")]],
            "centre": [[TAP]]}),
        ("sense_p", "p", True, True, {
            "left": [[("TDP", 0)], [TAP]],
            "inner": [[("OI1P", 0, "drain_left")]],
            "centre": [[TAP]]}),
        ("write", "n", True, True, {
            "inner": [[("NWD1", 0), ("NW1", 0)]],
            "centre": [[TAP]]}),
        ("output_p", "p", True, False, [
            [TAP], [("OLBP", 0), ("XIP", 0)], [("KP1", 0), ("KP2", 0)],
            [("MXBP", 0)] + [item for i in range(nf["OP1"]) for item in ([("OP1", i), ("OP2", i)] if i % 2 == 0
                                                                          else [("OP2", i), ("OP1", i)])]]),
        ("output_n", "n", False, False, [
            [TAP], [("OLBN", 0), ("XIN", 0)], [("KN1", 0), ("KN2", 0), ("NRST", 0)],
            [("MXBN", 0)] + stack("ON1", "ON2", nf["ON1"])]),
        ("driver_n", "n", True, False, [
            [TAP], [("DBN", 0), ("RSIN", 0)], [("RSDNA", 0), ("RSDNB", 0)], [("WSDNA", 0), ("WSDNB", 0)]]),
        ("driver_p", "p", False, False, [
            [TAP], [("DBP", 0), ("RSIP", 0)], [("RSDPA", 0), ("RSDPB", 0)], [("WSDPA", 0), ("WSDPB", 0)]]),
        ("decoder_p", "p", True, False, [
            [TAP], [("SBP", 0), ("EBP", 0)], [("RSAPA2", 0, "drain_left"), ("RSAPA1", 0), ("RSAPB1", 0), ("RSAPB2", 0)],
            [("WSAPA2", 0, "drain_left"), ("WSAPA1", 0), ("WSAPB1", 0), ("WSAPB2", 0)]]),
        ("decoder_n", "n", False, False, [
            [TAP], [("SBN", 0), ("EBN", 0)], [("RSANA2", 0), ("RSANA1", 0), ("RSANB1", 0), ("RSANB2", 0)],
            [("WSANA2", 0), ("WSANA1", 0), ("WSANB1", 0), ("WSANB2", 0)]]),
    ]


def partner(device: str, index: int, nf: dict) -> tuple:
    twin = TWIN_DEVICE.get(device, device)
    return (twin, index) if twin != device else (device, nf[device] - 1 - index)


def finger_name(device: str, index: int, nf: dict) -> str:
    return device + netlist.finger_suffix(index, nf[device])


def orient(items: list, devices: dict, sizes: dict, nf: dict) -> list:
    """Fingers of an island, each one's left net continuing its left neighbour's right net.

    An item may end with "drain_left" to fix the side of a lone finger's drain.
    """
    fingers = []
    for position, item in enumerate(items):
        device_name, index = item[0], item[1]
        device = devices[device_name]
        size = sizes[device.role]
        if index >= size.nf:
            raise LayoutError(f"{device_name} has {size.nf} fingers, the floorplan places finger {index}")
        ends = (device.drain, device.source)
        if position == 0:
            if "drain_left" in item:
                right = device.source
            elif len(items) > 1:
                after = devices[items[1][0]]
                shared = set(ends) & {after.drain, after.source}
                if not shared:
                    raise LayoutError(f"{device_name} shares no diffusion with {items[1][0]}")
                right = device.drain if device.drain in shared else device.source
            else:
                right = device.drain
        else:
            left = fingers[-1].right
            if left not in ends:
                raise LayoutError(f"{device_name} does not continue the diffusion of {fingers[-1].name} ({left})")
            right = device.source if left == device.drain else device.drain
        left = device.source if right == device.drain else device.drain
        fingers.append(Finger(finger_name(device_name, index, nf), device.kind, device.gate, left, right,
                              nm(size.w), nm(size.l)))
    return fingers


def split(fingers: list) -> list:
    """Break an island wherever the width changes, because a gate beside taller diffusion
    would sit closer to it than the poly spacing."""
    parts, current = [], []
    for finger in fingers:
        if current and current[-1].w != finger.w:
            parts.append(current)
            current = []
        current.append(finger)
    if current:
        parts.append(current)
    return parts


def build_islands(items_list: list, devices: dict, sizes: dict, nf: dict, kind: str,
                  split_widths: bool = True) -> list:
    islands = []
    for items in items_list:
        if items == [TAP]:
            islands.append(Island([], tap="VSS" if kind == "n" else "VDD"))
            continue
        fingers = orient(items, devices, sizes, nf)
        for part in split(fingers) if split_widths else [fingers]:
            for finger in part:
                if finger.kind != kind + "fet":
                    raise LayoutError(f"{finger.name} is a {finger.kind} in an {kind} strip")
            islands.append(Island(part))
    return islands


def mirrored(island: Island, devices: dict, sizes: dict, nf: dict) -> Island:
    """The twin of an island: fingers in reverse order, each replaced by its twin device (at
    that device's own size) with the twin nets on the opposite sides."""
    if island.tap:
        return Island([], tap=island.tap)
    fingers = []
    names = {finger_name(name, index, nf): (name, index) for name in devices for index in range(nf[name])}
    for finger in reversed(island.fingers):
        device, index = names[finger.name]
        twin, twin_index = partner(device, index, nf)
        table = devices[twin]
        size = sizes[table.role]
        left, right = TWIN_NET.get(finger.right, finger.right), TWIN_NET.get(finger.left, finger.left)
        if {left, right} != {table.drain, table.source}:
            raise LayoutError(f"{twin} is not the mirror image of {device}")
        fingers.append(Finger(finger_name(twin, twin_index, nf), finger.kind, table.gate, left, right,
                              nm(size.w), nm(size.l)))
    return Island(fingers, from_right=not island.from_right)


def wiring(island: Island) -> list:
    return [(finger.name, finger.gate, finger.left, finger.right) for finger in island.fingers]


def transform(box: Box, ref: int, up: bool) -> Box:
    if up:
        return Box(box.x0, box.y0 + ref, box.x1, box.y1 + ref)
    return Box(box.x0, ref - box.y1, box.x1, ref - box.y0)


def landing_columns(cell_drawn: cellmod.Drawn) -> list:
    """Metal1 columns of the cell that continue into the slice, named by the cell's labels."""
    columns = []
    for shape in cell_drawn.shapes:
        box = shape.box
        if shape.layer == "metal1" and box.y0 == 0 and box.y1 == cell_drawn.height:
            names = [label.text for label in cell_drawn.labels
                     if label.layer == "metal1" and (label.box.x0, label.box.x1) == (box.x0, box.x1)]
            twin = [label.text for label in cell_drawn.labels if label.layer == "metal1"
                    and (cell_drawn.width - label.box.x1, cell_drawn.width - label.box.x0) == (box.x0, box.x1)]
            net = names[0] if names else (twin[0] if twin and twin[0] in ("VSS", "VDD") else None)
            if net is None:
                raise LayoutError(f"the cell's metal1 column at x = {box.x0} nm has no label")
            columns.append(Pin(net, (box.x0 + box.x1) // 2, 0, "column", "cell", box.x1 - box.x0,
                               (box.x0, box.x1)))
    return sorted(columns, key=lambda column: column.x)


def top_keepout(cell_drawn: cellmod.Drawn, rules: rulesmod.Rules) -> dict:
    """How far below its top edge each layer class of the slice must stay, from the cell's
    shapes at its bottom edge and, for a mirrored first row, at its top edge."""
    height = cell_drawn.height
    keep = {}
    for name, (_layers, rule) in tilingmod.SPACING.items():
        margins = []
        for shape in cell_drawn.shapes:
            if name not in tilingmod.classes(shape.layer) or name == "nwell":
                continue
            if shape.layer == "metal1" and shape.box.y0 == 0 and shape.box.y1 == height:
                continue
            margins += [shape.box.y0, height - shape.box.y1]
        keep[name] = max(0, rules[rule] - min(margins)) if margins else 0
    ndiff = [min(s.box.y0, height - s.box.y1) for s in cell_drawn.shapes
             if s.layer in ("ndiffusion", "ndcontact")]
    keep["well"] = max(0, rules["diff/tap.9"] - min(ndiff)) if ndiff else 0
    keep["ndiff"] = rules["diff/tap.9"]
    return keep


def draw(sizes: dict, rules: rulesmod.Rules, table: dict | None = None,
         tile: tilingmod.Tiling | None = None, cell_drawn: cellmod.Drawn | None = None) -> "Slice":
    d = Dimensions.from_rules(rules)
    cell_drawn = cell_drawn or cellmod.drawn(rules=rules)
    tile = tile or tilingmod.tiling(cell_drawn, rules)
    width = tile.pitch
    axis = tile.cell_width
    devices = {device.name: device for device in block.device_table(table or block.TRUTH_TABLE)}
    nf = {name: sizes[device.role].nf for name, device in devices.items()}

    # a diffusion shared by the only two terminals of its net needs no contact
    count = Counter()
    for device in devices.values():
        for _finger in range(nf[device.name]):
            count[device.drain] += 1
            count[device.source] += 1
            count[device.gate] += 1
    named = set(block.PORTS) | set(block.INNER)
    uncontacted = {net for net, number in count.items() if number == 2 and net not in named}

    # strips
    # Diffusion keeps an implant enclosure from the side edges, because the implants count
    # in the slice's outline, which must be exactly the pitch.
    margin_sym = max(-(-(d.diff_space - tile.gap) // 10) * 5, d.implant)
    margin = max(-(-d.diff_space // 10) * 5, d.implant)
    strips = []
    for name, kind, faces_up, symmetric, plan in floorplan(nf):
        # p diffusion keeps inside the slice's own n-well
        edge_sym = max(margin_sym, d.well_pdiff) if kind == "p" else margin_sym
        edge = max(margin, d.well_pdiff) if kind == "p" else margin
        if symmetric:
            outer = build_islands(plan.get("left", []), devices, sizes, nf, kind)
            inner = build_islands(plan.get("inner", []), devices, sizes, nf, kind)
            left = outer + inner
            centre = []
            for items in plan["centre"]:
                whole = build_islands([items], devices, sizes, nf, kind, split_widths=False)[0]
                if wiring(mirrored(whole, devices, sizes, nf)) != wiring(whole):
                    raise LayoutError(f"strip {name}: a centre island is not its own mirror image")
                centre += build_islands([items], devices, sizes, nf, kind)
            right = [mirrored(island, devices, sizes, nf) for island in reversed(left)]
            widths = [island.width(d) for island in centre]
            total = sum(widths) + d.diff_space * (len(centre) - 1)
            if (axis - total) % 10:
                raise LayoutError(f"strip {name}: the centre islands cannot sit on the axis on the grid")
            x = (axis - total) // 2
            for island, island_width in zip(centre, widths):
                island.x0 = x
                x += island_width + d.diff_space
            x = centre[0].x0
            for island in reversed(inner):
                x -= island.width(d) + d.diff_space
                island.x0 = x
            if outer:
                spread(outer, edge_sym, x, d, flush_right=False)
            elif x < edge_sym:
                raise LayoutError(f"strip {name}: islands of {centre[0].x0 - x} nm do not fit in "
                                  f"{centre[0].x0 - edge_sym} nm beside the centre")
            for island, twin in zip(left, reversed(right)):
                twin.x0 = axis - island.x0 - island.width(d)
            if any(a.x0 + a.width(d) + d.diff_space > b.x0 for a, b in zip(right, right[1:])) or \
                    (right and centre[-1].x0 + centre[-1].width(d) + d.diff_space > right[0].x0):
                raise LayoutError(f"strip {name}: the right half does not fit beside its twin's place")
            islands = left + centre + right
        else:
            islands = build_islands(plan, devices, sizes, nf, kind)
            spread(islands, edge, width - edge, d)
        strips.append(Strip(name, kind, islands, faces_up, symmetric))

    placed = Counter(finger.name for strip in strips for island in strip.islands for finger in island.fingers)
    expected = Counter(finger_name(name, index, nf) for name in devices for index in range(nf[name]))
    if placed != expected:
        raise LayoutError(f"the floorplan misses {sorted((expected - placed).elements())} and repeats "
                          f"{sorted((placed - expected).elements())}")

    for strip in strips:
        draw_strip(strip, d, uncontacted)
    return assemble(strips, d, rules, tile, cell_drawn)


@dataclass
class Slice:
    width: int
    height: int
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    strips: list = field(default_factory=list)
    channels: list = field(default_factory=list)
    trunks: list = field(default_factory=list)
    columns: list = field(default_factory=list)
    offset: int = 0

    def bbox(self, implant: int) -> Box:
        boxes = [box for _layer, box, _net in self.shapes]
        boxes += [box.grown(implant) for layer, box, _net in self.shapes if layer in cellmod.ACTIVE]
        return Box(min(b.x0 for b in boxes), min(b.y0 for b in boxes),
                   max(b.x1 for b in boxes), max(b.y1 for b in boxes))


def class_extents(shapes, up: bool) -> dict:
    """Lowest and highest y of each spacing class (plus poly contacts, n diffusion and p
    diffusion) of a strip in its own frame, after facing it up or down."""
    found = {}
    groups = dict((name, layers) for name, (layers, _rule) in tilingmod.SPACING.items())
    groups["polycont"] = ("polycont",)
    groups["ndiff"] = ("ndiffusion", "ndcontact", "psubstratepdiff", "psubstratepcontact")
    groups["pdiff"] = ("pdiffusion", "pdcontact", "nsubstratendiff", "nsubstratencontact")
    for layer, box, _net in shapes:
        y0, y1 = (box.y0, box.y1) if up else (-box.y1, -box.y0)
        for name, layers in groups.items():
            if layer in layers:
                low, high = found.get(name, (y0, y1))
                found[name] = (min(low, y0), max(high, y1))
    return found


def through_cut(pin: Pin, d: Dimensions) -> Box:
    return Box(pin.x - d.cont // 2, pin.y - d.cont // 2, pin.x - d.cont // 2 + d.cont, pin.y - d.cont // 2 + d.cont)


def latch_sides(channels: list, axis: int) -> dict:
    """Channel index to the sides of the centre line ("L", "R") on which IN has pins there."""
    sides = {}
    for channel in channels:
        found = set()
        for pin in channel.upper + channel.lower:
            if pin.net == "IN":
                found |= ({"L"} if 2 * pin.x <= axis else set()) | ({"R"} if 2 * pin.x >= axis else set())
        if found:
            sides[channel.index] = found
    return sides


def latch_chains(channels: list, axis: int) -> list:
    """Runs of IN as (first, last, side).

    The channels where IN has pins left of the centre line are chained by runs on the left, and
    those with pins on the right by runs on the right.  Unless a channel already holds both, the
    two chains meet once, in the channel whose pins lie closest to the centre line, because IN
    and INB overlap there and need a shield.
    """
    sides = latch_sides(channels, axis)
    if not sides:
        raise LayoutError("IN has no pin in the slice")
    chains = {side: sorted(index for index, found in sides.items() if side in found) for side in "LR"}
    if chains["L"] and chains["R"] and not set(chains["L"]) & set(chains["R"]):
        def cost(index):
            other = "R" if "L" in sides[index] else "L"
            inside = chains[other][0] < index < chains[other][-1]
            spread_x = max(abs(2 * pin.x - axis) for pin in channels[index].upper + channels[index].lower
                           if pin.net == "IN")
            return (not inside, spread_x, index)

        crossing = min(sides, key=cost)
        other = "R" if "L" in sides[crossing] else "L"
        chains[other] = sorted(chains[other] + [crossing])
    return [(first, last, side) for side, stops in chains.items() for first, last in zip(stops, stops[1:])]


def latch_reach(channels: list, runs: list, width: int, d: Dimensions, trunk_pad: int, half_run: int) -> dict:
    """Channel index to the x extent of the metal of IN and INB in or across that channel."""
    reach = {}
    for channel in channels:
        spans = route.segments(channel, width, d.stub, trunk_pad)
        extents = [spans[net] for net in LATCH if net in spans]
        extents += [(run.x - half_run, run.x + half_run) for run in runs
                    if run.net in LATCH and run.first <= channel.index <= run.last]
        if extents:
            reach[channel.index] = (min(x0 for x0, _x1 in extents), max(x1 for _x0, x1 in extents))
    return reach


def hull(*spans) -> tuple:
    return (min(x0 for x0, _x1 in spans), max(x1 for _x0, x1 in spans))


def symmetric_tracks(channel: route.Channel, reach: tuple, twins: dict, axis: int, near: int,
                     d: Dimensions, width: int, trunk_pad: int) -> None:
    """Tracks of a channel that IN or INB runs in or across, drawn as their own mirror image.

    Segments that come near the latch nodes are widened to their mirror image, or to their
    twin's, and IN and INB share one track.  Where they overlap, they take two tracks between
    two shields of one supply, joined at their ends into a ring.
    """
    spans = channel.spans

    def mirror(span):
        return (axis - span[1], axis - span[0])

    for net, span in list(spans.items()):
        if net not in twins and span != (0, width) and span[1] + near > reach[0] and span[0] - near < reach[1]:
            spans[net] = hull(span, mirror(span))
    for net in list(spans):
        twin = twins.get(net)
        if twin in spans and net < twin:
            joined = hull(spans[net], mirror(spans[twin]))
            spans[net], spans[twin] = joined, mirror(joined)

    space = d.m2_space

    def apart(a, b):
        return a[1] + space <= b[0] or b[1] + space <= a[0]

    shield = None
    if all(net in spans for net in LATCH) and not apart(spans["IN"], spans["INB"]):
        shield = next((net for net in ("VSS", "VDD") if net in spans), None)
        if shield is None:
            raise LayoutError(f"channel {channel.index}: IN and INB overlap and no supply runs there to shield them")
        channel.shielded = shield
        fresh = route.segments(channel, width, d.stub, trunk_pad)
        ring0 = min(spans["IN"][0], spans["INB"][0]) - space - d.landing
        ring = (ring0, axis - ring0)
        for name in (shield, shield + route.SHIELD):
            found = fresh.get(name, ring)
            spans[name] = hull(found, mirror(found), ring)
        channel.rings.append(ring)

    pairs = route.constraints(channel, d.stub, d.m1_space)
    units, done = [], set()
    if shield:
        first, second = ("INB", "IN") if ("INB", "IN") in pairs else ("IN", "INB")
        if (second, first) in pairs:
            raise LayoutError(f"channel {channel.index}: vertical constraints form a cycle among IN and INB")
        # Each shield is two tracks deep, so that a net beyond it sees the nearer of the two
        # latch nodes little more than the farther.
        lower = shield + route.SHIELD
        rows = [[(shield, *spans[shield])], [], [(first, *spans[first])], [(second, *spans[second])], [],
                [(lower, *spans[lower])]]
        units.append(route.Unit(rows, [[spans[shield]]] + [[ring]] * 4 + [[spans[lower]]], (0, 0, "")))
        done |= {shield, first, second, lower}
    for net in sorted(spans, key=lambda net: (spans[net][0], net)):
        if net in done:
            continue
        twin = twins.get(net)
        if twin in spans:
            a, b = spans[net], spans[twin]
            if apart(a, b):
                # nothing else shares the latch nodes' track
                rows, keep = [[(net, *a), (twin, *b)]], [[(0, width)] if net in LATCH else [a, b]]
            else:
                upper, lower = (twin, net) if (twin, net) in pairs else (net, twin)
                rows, keep = [[(upper, *spans[upper])], [(lower, *spans[lower])]], [[spans[upper]], [spans[lower]]]
            done |= {net, twin}
            rank = (0 if net in LATCH else 1, spans[net][0], net)
        else:
            rows, keep = [[(net, *spans[net])]], [[spans[net]]]
            done.add(net)
            rank = (2, spans[net][0], net)
        units.append(route.Unit(rows, keep, rank))
    route.assign_units(channel, units, pairs, space)


def assemble(strips, d, rules, tile, cell_drawn) -> Slice:
    width, axis = tile.pitch, tile.cell_width
    keep = top_keepout(cell_drawn, rules)
    spacing = {name: rules[rule] for name, (_layers, rule) in tilingmod.SPACING.items()}
    pitch = d.track
    inner = d.mcon // 2 + d.m1_mcon_dir
    trunk_pad = d.via2 + 2 * d.via2_m2
    m3_pad = d.via2 + 2 * d.via2_m3
    channels = [route.Channel(index, pitch=pitch) for index in range(len(strips) + 1)]

    # each pin joins the channel on the side it faces
    for index, strip in enumerate(strips):
        for pin in strip.pins:
            pin.width = d.stub
            outward_up = (pin.side == "sd") == strip.faces_up
            (channels[index].lower if outward_up else channels[index + 1].upper).append(pin)

    # A tap's pin on its gate side stays where its supply has other pins there, and among the
    # latch nodes' channels also where it has pins further on, because the supply then crosses
    # the strip without a run.
    last_core = max(latch_sides(channels, axis))
    for index, strip in enumerate(strips):
        gate_side = channels[index + 1] if strip.faces_up else channels[index]
        beyond = channels[index + 1:] if strip.faces_up else channels[:index + 1]
        if gate_side.index > last_core:
            beyond = [gate_side]
        side = gate_side.upper if strip.faces_up else gate_side.lower
        for pin in [pin for pin in side if pin.side == "through"]:
            if not any(other.net == pin.net and other.side != "through"
                       for channel in beyond for other in channel.upper + channel.lower):
                side.remove(pin)
                strip.pins.remove(pin)
                # a tap of one contact row shares its cut with its other pin
                if not any((other.x, other.y) == (pin.x, pin.y) for other in strip.pins):
                    strip.shapes.remove(("viali", through_cut(pin, d), pin.net))
    columns = landing_columns(cell_drawn)
    for column in columns:
        # the via landing is wider than the column; keep it inside the cell's outline
        x0, x1 = column.column
        centre = min(max((x0 + x1) // 2, d.stub // 2), axis - d.stub // 2)
        column.x, column.width = centre, d.stub
        channels[0].upper.append(column)

    # through nets take the full width where most of their pins are
    where = defaultdict(Counter)
    for channel in channels:
        for pin in channel.upper + channel.lower:
            where[pin.net][channel.index] += 1
    for net in THROUGH:
        if net not in where:
            raise LayoutError(f"{net} has no pin in the slice")
        best = max(where[net].items(), key=lambda item: (item[1], -item[0]))[0]
        channels[best].full.add(net)

    # vertical runs on metal3 or metal4 join a net's segments in consecutive channels
    twins = {}
    for a, b in PAIRS:
        twins[a], twins[b] = b, a

    def pins_of(net):
        return [pin for channel in channels for pin in channel.upper + channel.lower if pin.net == net]

    def median(net):
        xs = sorted(pin.x for pin in pins_of(net))
        return xs[len(xs) // 2]

    # Columns lie a run pitch apart about the centre line, on it or straddling it, whichever
    # gives more of them.  The outermost keeps half a pitch, less the gap, from the slice's
    # edge, so that it clears the neighbouring slice's.
    trunk_pitch = max(m3_pad + d.m3_space, d.via3 + 2 * d.via3_m4 + d.m4_space)
    edge = max(max(m3_pad, d.via3 + 2 * d.via3_m4) // 2, -(-(trunk_pitch - tile.gap) // 2))
    reach = (axis // 2 - edge) // trunk_pitch
    columns_x = [axis // 2 + k * trunk_pitch for k in range(-reach, reach + 1)]
    straddle = (axis // 2 - edge - trunk_pitch // 2) // trunk_pitch
    if 2 * straddle + 2 > len(columns_x) and trunk_pitch % 10 == 0:
        columns_x = [axis // 2 + trunk_pitch // 2 + k * trunk_pitch for k in range(-straddle - 1, straddle + 1)]
    # two channels are close where the strip between holds its pins nearer than a run's pad
    # and the layer's spacing
    close = frozenset((index, index + 1) for index, strip in enumerate(strips)
                      if max(pin.y for pin in strip.pins) - min(pin.y for pin in strip.pins) <
                      max(m3_pad, -(-rules["m3.6"] // m3_pad)) + d.m3_space)
    grid = [route.Column(x, close=close) for x in columns_x]

    # channels that a tap joins across its strip need no run between them
    joined = defaultdict(dict)
    for index, strip in enumerate(strips):
        for pin in strip.pins:
            if pin.side == "through":
                joined[pin.net][index + 1] = index
    pieces = []
    for net, used in where.items():
        if net in LATCH:
            continue
        stops = [stop for stop in sorted(used) if joined[net].get(stop) not in used]
        ends = {}
        for stop in sorted(used):
            ends[stop] = ends[joined[net][stop]] if joined[net].get(stop) in used else stop
        lasts = {}
        for stop in sorted(used):
            lasts[ends[stop]] = stop
        pieces += [(net, lasts[a], b) for a, b in zip(stops, stops[1:])]

    # Every run that starts above the latch nodes' last channel has its mirror image: the twin
    # of its net, or its own net at the mirror column or alone at the centre, so that IN and
    # INB see mirror-image neighbours.  A net whose pins there lie in the two outermost
    # columns' reach on one side may also run alone in them.
    chains = latch_chains(channels, axis)
    mirrored = [route.Mirrored("IN", "INB", first, last, side) for first, last, side in chains]
    alone = []
    for net, first, last in pieces:
        twin = twins.get(net)
        if first >= last_core:
            alone.append((net, first, last))
        elif twin and (twin, first, last) in pieces:
            if net < twin:
                mirrored.append(route.Mirrored(net, twin, first, last, "twins"))
        else:
            xs = [2 * pin.x - axis for channel in channels[first:min(last, last_core) + 1]
                  for pin in channel.upper + channel.lower if pin.net == net]
            outer = 2 * (columns_x[-2] - trunk_pitch // 2) - axis
            kind = "outer R" if min(xs) >= outer else "outer L" if max(xs) <= -outer else "mirror"
            mirrored.append(route.Mirrored(net, net, first, last, kind))
    wanted = {net: median(net) for net in where}
    runs = route.plan_runs(mirrored, alone, grid, wanted, twins, RUN_TRIALS)
    for run in runs:
        for index in (run.first, run.last):
            channels[index].trunks.setdefault(run.net, set()).add(run.x)
    half_run = max(m3_pad, d.via3 + 2 * d.via3_m4) // 2
    reach_of = latch_reach(channels, runs, width, d, trunk_pad, half_run)

    # tracks
    ranking = [net for pair in PAIRS for net in pair]
    for channel in channels:
        channel.spans = route.segments(channel, width, d.stub, trunk_pad)
        for pin in channel.upper + channel.lower:
            if pin.net not in channel.spans:
                raise LayoutError(f"the {pin.side} pin of {pin.owner} on {pin.net} has nothing to join")
        if channel.index in reach_of:
            symmetric_tracks(channel, reach_of[channel.index], twins, axis, 2 * d.track, d, width, trunk_pad)
        else:
            route.assign(channel, channel.spans, route.constraints(channel, d.stub, d.m1_space), d.m2_space,
                         ranking)

    # strips from the top edge down
    channels[0].top = -max(keep["metal3"] + max(m3_pad, d.via3 + 2 * d.via3_m3) // 2,
                           keep["metal2"] + d.landing // 2)
    previous = None
    well_above = None
    n_between = False
    all_shapes = []
    for index, strip in enumerate(strips):
        up = strip.faces_up
        sign = 1 if up else -1
        ext = class_extents(strip.shapes, up)
        bounds = []
        channel = channels[index]
        if channel.lower:
            limit = channel.top - max(channel.count - 1, 0) * pitch
            bounds += [limit - sign * pin.y for pin in channel.lower]
        diffusion_top = ext["diffusion"][1]
        if previous is None:
            for name in ("diffusion", "poly", "locali", "metal2", "metal3"):
                if name in ext:
                    bounds.append(-keep[name] - ext[name][1])
            if strip.kind == "n":
                bounds.append(-keep["ndiff"] - diffusion_top)
            else:
                bounds.append(-keep["well"] - d.well_pdiff - diffusion_top)
        else:
            for name in ("diffusion", "poly", "locali"):
                if name in ext and name in previous:
                    bounds.append(previous[name] - spacing[name] - ext[name][1])
            if "polycont" in previous:
                bounds.append(previous["polycont"] - d.pc_pdiff - diffusion_top)
            if "polycont" in ext:
                bounds.append(previous["diffusion"] - d.pc_pdiff - ext["polycont"][1])
            if strip.kind == "n" and "well" in previous:
                bounds.append(previous["well"] - d.well_ndiff - diffusion_top)
            if strip.kind == "p" and "ndiff" in previous:
                bounds.append(previous["ndiff"] - d.well_ndiff - d.well_pdiff - diffusion_top)
            if strip.kind == "p" and well_above is not None and n_between:
                bounds.append(well_above - d.well_space - d.well_pdiff - diffusion_top)
        ref = min(bounds) // 5 * 5
        strip.y = ref
        all_shapes += [(layer, transform(box, ref, up), net) for layer, box, net in strip.shapes]
        for pin in strip.pins:
            pin.y = ref + sign * pin.y
        previous = {name: ref + low_high[0] for name, low_high in ext.items()}
        if strip.kind == "p":
            previous["well"] = ref + ext["diffusion"][0] - d.well_pdiff
            well_above, n_between = previous["well"], False
        else:
            n_between = True
        below = channels[index + 1]
        if below.upper:
            below.top = min(pin.y for pin in below.upper)
        else:
            below.top = previous.get("metal1", previous["diffusion"]) - d.m1_space - d.landing // 2
    # routing
    shapes = list(all_shapes)

    def add(layer, box, net):
        shapes.append((layer, box, net))

    half = d.stub // 2
    m3_area = rules["m3.6"]

    def pad3(x, y, toward):
        """Metal3 under a via3, long enough for the layer's least area, stretched along the run."""
        tall = max(m3_pad, -(-m3_area // m3_pad // 10) * 10)
        y0 = y - m3_pad // 2 if toward > 0 else y + m3_pad // 2 - tall
        return Box(x - m3_pad // 2, y0, x - m3_pad // 2 + m3_pad, y0 + tall)

    landing_half = d.landing // 2
    cut_pitch = rules["via.1a_a"] + rules["via.2"]
    pads = []
    for channel in channels:
        for name, (x0, x1) in channel.spans.items():
            y = channel.y(name)
            add("metal2", Box(x0, y - landing_half, x1, y + landing_half), route.net_of(name))
        if channel.rings:
            top = channel.y(channel.shielded) + landing_half
            bottom = channel.y(channel.shielded + route.SHIELD) - landing_half
            for x0, x1 in channel.rings:
                add("metal2", Box(x0, bottom, x0 + d.landing, top), channel.shielded)
                add("metal2", Box(x1 - d.landing, bottom, x1, top), channel.shielded)
                add("metal2", Box(x0, top - pitch - d.landing, x1, top), channel.shielded)
                add("metal2", Box(x0, bottom, x1, bottom + pitch + d.landing), channel.shielded)
        vias = defaultdict(list)
        for pin in channel.upper + channel.lower:
            segment = channel.segment(pin)
            y = channel.y(segment)
            via = Box(pin.x - half, y - half, pin.x - half + d.via, y - half + d.via)
            landing = via.grown(0, d.via_m1)
            add("metal1", landing, pin.net)
            # two stubs of one net closer than a via pitch share one via and a metal1 bridge
            near = [other for other in vias[segment] if abs(other.x0 - via.x0) < d.via + d.m1_space]
            if near:
                other = near[0]
                add("metal1", Box(min(other.x0, via.x0), landing.y0, max(other.x1, via.x1), landing.y1), pin.net)
            if not near or abs(near[0].x0 - via.x0) >= cut_pitch:
                vias[segment].append(via)
                add("via1", via, pin.net)
            if pin.side == "column":
                add("metal1", Box(pin.column[0], landing.y0, pin.column[1], 0), pin.net)
            elif pin in channel.upper:
                add("metal1", Box(pin.x - half, landing.y0, pin.x - half + d.stub,
                                  max(pin.y + inner, landing.y1)), pin.net)
            else:
                add("metal1", Box(pin.x - half, min(pin.y - inner, landing.y0), pin.x - half + d.stub,
                                  landing.y1), pin.net)
        for net, xs in channel.trunks.items():
            y = channel.y(net)
            for x in xs:
                via2 = Box(x - d.via2 // 2, y - d.via2 // 2, x - d.via2 // 2 + d.via2, y - d.via2 // 2 + d.via2)
                add("via2", via2, net)
                add("metal2", via2.grown(d.via2_m2, 0), net)
                add("metal3", via2.grown((m3_pad - d.via2) // 2), net)
    for run in runs:
        top, bottom = channels[run.first].y(run.net), channels[run.last].y(run.net)
        # Where IN and INB take two tracks, both their runs reach the farther one, so that
        # they stay equally long.
        reach_top, reach_bottom = top, bottom
        if run.net in LATCH and channels[run.first].shielded:
            reach_top = max(channels[run.first].y(net) for net in LATCH)
        if run.net in LATCH and channels[run.last].shielded:
            reach_bottom = min(channels[run.last].y(net) for net in LATCH)
        if run.layer == "metal3":
            add("metal3", Box(run.x - m3_pad // 2, reach_bottom - m3_pad // 2, run.x - m3_pad // 2 + m3_pad,
                              reach_top + m3_pad // 2), run.net)
            continue
        m4_pad = d.via3 + 2 * d.via3_m4
        add("metal4", Box(run.x - m4_pad // 2, reach_bottom - m4_pad // 2, run.x - m4_pad // 2 + m4_pad,
                          reach_top + m4_pad // 2), run.net)
        for y in (top, bottom):
            via3 = Box(run.x - d.via3 // 2, y - d.via3 // 2, run.x - d.via3 // 2 + d.via3, y - d.via3 // 2 + d.via3)
            add("via3", via3, run.net)
            add("metal3", via3.grown(0, d.via3_m3), run.net)
            pads.append((run, y, -1 if y == top else 1))

    # A pad stretched along its run can reach another net's metal3 in the next channel when the
    # strip between is short; it is then stretched the other way.
    metal3 = [(box, net) for layer, box, net in shapes if layer in ("metal3", "via2", "via3")]
    for run, y, toward in pads:
        for way in (toward, -toward):
            pad = pad3(run.x, y, way)
            if not any(net != run.net and box.x0 < pad.x1 + d.m3_space and pad.x0 < box.x1 + d.m3_space and
                       box.y0 < pad.y1 + d.m3_space and pad.y0 < box.y1 + d.m3_space for box, net in metal3):
                break
        add("metal3", pad, run.net)
        metal3.append((pad, run.net))

    # n-wells
    wells = well_spans(strips, d)
    ndiff = [box for layer, box, _net in all_shapes if layer in ("ndiffusion", "psubstratepdiff")]
    for y0, y1 in wells:
        for box in ndiff:
            if box.y1 > y0 - d.well_ndiff and box.y0 < y1 + d.well_ndiff:
                raise LayoutError(f"n diffusion at y = {box.y0} nm lies within {d.well_ndiff} nm of an n-well")
        shapes.append(("nwell", Box(0, y0, width, y1), None))
    cell_wells = [s.box for s in cell_drawn.shapes if s.layer == "nwell"]
    if wells and cell_wells and -max(y1 for _y0, y1 in wells) < d.well_space:
        top = max(y1 for _y0, y1 in wells)
        x0 = min(min(b.x0, axis - b.x1) for b in cell_wells)
        x1 = max(max(b.x1, axis - b.x0) for b in cell_wells)
        shapes.append(("nwell", Box(x0, top - d.well_pdiff, x1, 0), None))

    result = Slice(width, 0, shapes=shapes, strips=strips, channels=channels, trunks=runs, columns=columns)
    result.gates = [gate for strip in strips for gate in strip.gates]
    return result


def well_spans(strips, d) -> list:
    spans = []
    for strip in strips:
        if strip.kind != "p":
            continue
        ys = [box for layer, box, _net in strip_shapes(strip) if layer in ("pdiffusion", "nsubstratendiff")]
        spans.append([min(b.y0 for b in ys) - d.well_pdiff, max(b.y1 for b in ys) + d.well_pdiff])
    spans.sort()
    merged = []
    for span in spans:
        if merged and span[0] - merged[-1][1] < d.well_space:
            merged[-1][1] = max(merged[-1][1], span[1])
        else:
            merged.append(span)
    return merged


def strip_shapes(strip):
    up = strip.faces_up
    return [(layer, transform(box, strip.y, up), net) for layer, box, net in strip.shapes]


def labelled(result: Slice, d: Dimensions) -> list:
    """Port labels on metal, and labels on the inner nets that benches probe."""
    labels = []
    full = {}
    segments = defaultdict(list)
    for channel in result.channels:
        for net, (x0, x1) in channel.spans.items():
            if net != route.net_of(net):
                continue
            y = channel.y(net)
            box = Box(x0, y - d.via // 2, x1, y - d.via // 2 + d.via)
            segments[net].append(box)
            if net in channel.full:
                full.setdefault(net, box)
    for column in result.columns:
        if column.net in ("RBL", "RBLB", "WBL", "WBLB"):
            x0, x1 = column.column
            labels.append(Label(column.net, "metal1", Box(x0, -d.landing // 2, x1, 0), PORT[column.net]))
    for net in block.PORTS:
        if net in ("RBL", "RBLB", "WBL", "WBLB"):
            continue
        box = full.get(net) or (segments[net][0] if segments[net] else None)
        if box is None:
            raise LayoutError(f"port {net} has no metal2 to carry its label")
        labels.append(Label(net, "metal2", Box(box.x0, box.y0, box.x0 + d.via, box.y1), PORT[net]))
    for net in block.INNER:
        if not segments[net]:
            raise LayoutError(f"inner net {net} has no metal2 to carry its label")
        box = segments[net][0]
        labels.append(Label(net, "metal2", Box(box.x0, box.y0, box.x0 + d.via, box.y1)))
    return labels


def drawn(sizes: dict | None = None, rules: rulesmod.Rules | None = None, table: dict | None = None,
          cell_sizes: dict | None = None) -> Slice:
    """The slice with its bottom edge at y = 0 and its top edge, where the cells land, at its height.

    The column pitch is that of the bit cell drawn from cell_sizes, by default the design's."""
    rules = rules or rulesmod.load()
    sizes = sizes or block.sizes()
    d = Dimensions.from_rules(rules)
    cell_drawn = cellmod.drawn(cell_sizes, rules)
    result = draw(sizes, rules, table, tilingmod.tiling(cell_drawn, rules), cell_drawn)
    result.labels = labelled(result, d)
    box = result.bbox(d.implant)
    if box.y1 != 0 or box.x0 != 0 or box.x1 != result.width:
        raise LayoutError(f"the slice spans {box}, not the pitch of {result.width} nm under y = 0")
    shift = -box.y0
    result.shapes = [(layer, Box(b.x0, b.y0 + shift, b.x1, b.y1 + shift), net) for layer, b, net in result.shapes]
    result.labels = [Label(l.text, l.layer, Box(l.box.x0, l.box.y0 + shift, l.box.x1, l.box.y1 + shift), l.port)
                     for l in result.labels]
    result.height = box.height
    result.offset = shift
    wiring = ("poly", "locali", "metal1", "metal2", "metal3", "metal4")
    problems = route.check_spacing(result.shapes, {name: rules[tilingmod.SPACING[name][1]] for name in wiring},
                                   {layer: [name for name in tilingmod.classes(layer) if name in wiring]
                                    for layers, _rule in tilingmod.SPACING.values() for layer in layers})
    if problems:
        name, net_a, net_b, a, b = problems[0]
        raise LayoutError(f"{len(problems)} spacing conflicts; first on {name} between {net_a} at {a} "
                          f"and {net_b} at {b}")
    return result


def area_model(sizes: dict | None = None) -> tuple:
    """Width and height in um of the slice as drawn, implants and wells included."""
    result = drawn(sizes)
    return (result.width / 1000, result.height / 1000)
