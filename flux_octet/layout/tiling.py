"""Horizontal tiling of the bit cell, shared by the sense amplifier slice and the array.

Columns are translated copies at one pitch, with a gap between them.  Mirroring a
column about its vertical edge would put poly of two different cells edge to edge,
which costs a poly spacing at every such edge and reverses the bitline order in
every other column, while a translated neighbour only meets metal1 of another net
(RBL against RBLB), because the cell's edge poly lies at different heights on its
two sides.  Rows mirror about their top and bottom edges, with the gap their facing
shapes need (none when the cell keeps every diffusion half a spacing from its edges);
metal1 columns and the n-well are carried across it.
"""

from dataclasses import dataclass
from functools import lru_cache

from . import cell as cellmod
from . import rules as rulesmod
from .magic import Box, Label, Shape

# layers that DRC treats as one for spacing, with the spacing rule
SPACING = {
    "diffusion": (("ndiffusion", "pdiffusion", "nsubstratendiff", "psubstratepdiff", "ndcontact",
                   "pdcontact", "nsubstratencontact", "psubstratepcontact"), "diff/tap.3"),
    "poly": (("polysilicon", "polycont"), "poly.2"),
    "locali": (("locali", "ndcontact", "pdcontact", "nsubstratencontact", "psubstratepcontact",
                "polycont", "viali"), "li.3"),
    "metal1": (("metal1", "viali", "via1"), "met1.2"),
    "metal2": (("metal2", "via1", "via2"), "m2.2"),
    "metal3": (("metal3", "via2", "via3"), "m3.2"),
    "metal4": (("metal4", "via3"), "m4.2"),
    "nwell": (("nwell",), "nwell.2a"),
}
# lines that run across the cell edge and continue in the neighbour of the same row
THROUGH = ("metal2", "metal3")
# layers that run through the top and bottom edges into the mirrored row
THROUGH_ROWS = ("metal1", "nwell")
BITLINES = ("RBLB", "WBL", "WBLB", "RBL")


@dataclass(frozen=True)
class Tiling:
    cell_width: int
    cell_height: int
    gap: int
    row_gap: int
    bitlines: dict

    @property
    def pitch(self) -> int:
        return self.cell_width + self.gap

    @property
    def row_pitch(self) -> int:
        return self.cell_height + self.row_gap

    def origin(self, column: int, row: int) -> tuple:
        return column * self.pitch, row * self.row_pitch

    @staticmethod
    def mirrored(row: int) -> bool:
        return row % 2 == 1


def classes(layer: str) -> list:
    return [name for name, (layers, _rule) in SPACING.items() if layer in layers]


def place(box: Box, dx: int, dy: int, height: int, mirror: bool) -> Box:
    if mirror:
        box = Box(box.x0, height - box.y1, box.x1, height - box.y0)
    return Box(box.x0 + dx, box.y0 + dy, box.x1 + dx, box.y1 + dy)


def _stack(shapes, height: int, pitch: int, rows) -> list:
    return [(row, shape.layer, place(shape.box, 0, row * pitch, height, row % 2 == 1))
            for row in rows for shape in shapes]


def _touches_edge(box: Box, width: int) -> bool:
    return box.x0 <= 0 or box.x1 >= width


def required_row_gap(drawn: cellmod.Drawn, rules: rulesmod.Rules) -> int:
    """Least gap between rows mirrored about their common edge.

    Each edge meets its own mirror image, so a metal1 column or the n-well that runs
    through the edge continues into itself and is bridged; every other pair of shapes
    of one spacing class sets a bound.
    """
    height = drawn.height
    gap = 0
    for name, (_layers, rule) in SPACING.items():
        space = rules[rule]
        shapes = [s.box for s in drawn.shapes if name in classes(s.layer)]
        for margin in (lambda box: height - box.y1, lambda box: box.y0):
            near = [box for box in shapes if margin(box) < space]
            for a in near:
                for b in near:
                    if name in THROUGH_ROWS and margin(a) == 0 and (a.x0, a.x1) == (b.x0, b.x1):
                        continue
                    if max(b.x0 - a.x1, a.x0 - b.x1) >= space:
                        continue
                    gap = max(gap, space - margin(a) - margin(b))
    return cellmod.up(gap)


def required_gap(drawn: cellmod.Drawn, rules: rulesmod.Rules, row_gap: int = 0) -> int:
    """Least gap between translated columns, with rows mirrored about their horizontal edges.

    Every pair of shapes of one spacing class, one from each column, whose y ranges come
    within the spacing sets a bound; the metal2 and metal3 lines that cross the cell edge
    are bridged within their row and set none against each other.
    """
    width, height = drawn.width, drawn.height
    pitch = height + row_gap
    reach = max(rules[rule] for _layers, rule in SPACING.values())
    left = [item for item in _stack(drawn.shapes, height, pitch, range(-2, 4)) if item[2].x1 > width - reach]
    right = [item for item in _stack(drawn.shapes, height, pitch, range(0, 2)) if item[2].x0 < reach]
    gap = 0
    for name, (_layers, rule) in SPACING.items():
        space = rules[rule]
        ours = [(row, box) for row, layer, box in left if name in classes(layer)]
        theirs = [(row, box) for row, layer, box in right if name in classes(layer)]
        for row_a, a in ours:
            for row_b, b in theirs:
                if (name in THROUGH and row_a == row_b and _touches_edge(a, width)
                        and _touches_edge(b, width)):
                    continue
                apart = max(b.y0 - a.y1, a.y0 - b.y1)
                if apart >= space:
                    continue
                gap = max(gap, space - (width - a.x1) - b.x0)
    return cellmod.up(gap)


def bitline_columns(drawn: cellmod.Drawn) -> dict:
    """x range of each bitline's metal1 column, from the cell's own port labels."""
    found = {}
    for label in drawn.labels:
        if label.text in BITLINES and label.layer == "metal1":
            found[label.text] = (label.box.x0, label.box.x1)
    missing = set(BITLINES) - set(found)
    if missing:
        raise cellmod.LayoutError(f"the cell has no metal1 label for {sorted(missing)}")
    for name, (x0, x1) in found.items():
        full = [s.box for s in drawn.shapes if s.layer == "metal1" and s.box.x0 == x0 and s.box.x1 == x1
                and s.box.y0 == 0 and s.box.y1 == drawn.height]
        if not full:
            raise cellmod.LayoutError(f"{name} is not a metal1 column over the whole cell height")
    return found


def tiling(drawn: cellmod.Drawn | None = None, rules: rulesmod.Rules | None = None) -> Tiling:
    rules = rules or rulesmod.load()
    drawn = drawn or cellmod.drawn(rules=rules)
    row_gap = required_row_gap(drawn, rules)
    return Tiling(drawn.width, drawn.height, required_gap(drawn, rules, row_gap), row_gap,
                  bitline_columns(drawn))


@lru_cache(maxsize=1)
def _default() -> Tiling:
    return tiling()


def default() -> Tiling:
    """The tiling of the cell drawn from design/sizes.toml."""
    return _default()


def bridges(drawn: cellmod.Drawn, tile: Tiling, rules: rulesmod.Rules, row: int) -> list:
    """Metal that carries the row's through lines across the gap to the next column.

    A line that meets the edge at the same height on both sides gets a straight bridge;
    one that changes height (WWL, which the cell's rotation moves) gets a jog wide enough
    for its layer.
    """
    width, height, gap = drawn.width, drawn.height, tile.gap
    mirror = tile.mirrored(row)
    base = row * tile.row_pitch
    shapes = []
    for layer in THROUGH:
        minimum = rules["m2.1" if layer == "metal2" else "m3.1"]
        ends = [place(s.box, 0, 0, height, mirror) for s in drawn.shapes if s.layer == layer]
        right = [box for box in ends if box.x1 >= width]
        left = [box for box in ends if box.x0 <= 0]
        for a in right:
            for b in left:
                low, high = max(a.y0, b.y0), min(a.y1, b.y1)
                if high - low >= minimum:
                    box = Box(width, low, width + gap, high)
                else:
                    reach = cellmod.up(max(0, minimum - gap) / 2)
                    box = Box(width - reach, min(a.y0, b.y0), width + gap + reach, max(a.y1, b.y1))
                shapes.append(Shape(layer, Box(box.x0, box.y0 + base, box.x1, box.y1 + base)))
    return shapes


def row_bridges(drawn: cellmod.Drawn, tile: Tiling, row: int) -> list:
    """Metal1 columns and n-well carried across the gap above the row."""
    if tile.row_gap == 0:
        return []
    top = row * tile.row_pitch + drawn.height
    edge = 0 if tile.mirrored(row) else drawn.height
    return [Shape(s.layer, Box(s.box.x0, top, s.box.x1, top + tile.row_gap)) for s in drawn.shapes
            if s.layer in THROUGH_ROWS and (s.box.y0 == edge or s.box.y1 == edge)]


def array_shapes(rows: int, columns: int, drawn: cellmod.Drawn | None = None,
                 rules: rulesmod.Rules | None = None) -> tuple:
    """Flat shapes and labels of rows by columns cells in the tiling, bridges included."""
    rules = rules or rulesmod.load()
    drawn = drawn or cellmod.drawn(rules=rules)
    tile = tiling(drawn, rules)
    shapes, labels = [], []
    for row in range(rows):
        mirror = tile.mirrored(row)
        for column in range(columns):
            dx, dy = tile.origin(column, row)
            shapes += [Shape(s.layer, place(s.box, dx, dy, drawn.height, mirror)) for s in drawn.shapes]
            if row < rows - 1:
                shapes += [Shape(s.layer, Box(s.box.x0 + dx, s.box.y0, s.box.x1 + dx, s.box.y1))
                           for s in row_bridges(drawn, tile, row)]
            for label in drawn.labels:
                if label.port is None:
                    continue
                if label.text in ("RWL", "WWL"):
                    name = f"{label.text}_{row}"
                elif label.text in BITLINES:
                    name = f"{label.text}_{column}"
                else:
                    name = label.text
                labels.append(Label(name, label.layer, place(label.box, dx, dy, drawn.height, mirror)))
        for column in range(columns - 1):
            dx = column * tile.pitch
            shapes += [Shape(s.layer, Box(s.box.x0 + dx, s.box.y0, s.box.x1 + dx, s.box.y1))
                       for s in bridges(drawn, tile, rules, row)]
    return shapes, labels
