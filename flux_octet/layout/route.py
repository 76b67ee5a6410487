"""Channel routing between strips: metal1 stubs, metal2 tracks, metal3 and metal4 runs.

Pins face a channel from above or below.  Every net gets one metal2 segment in each
channel where it has pins, on a track chosen by the left-edge rule under the
vertical constraints (an upper pin's net lies above the net of any lower pin in the
same metal1 column).  Segments of one net in different channels are joined by
vertical runs on metal3 or metal4 in a fixed set of columns, planned by a bounded
search so that the runs near the latch nodes come in mirror-image pairs.
"""

from collections import defaultdict
from dataclasses import dataclass, field

from .cell import LayoutError


SHIELD = "~shield"


def net_of(name: str) -> str:
    """The net of a segment name; a shield segment is named after its net."""
    return name.removesuffix(SHIELD)


@dataclass
class Channel:
    index: int
    upper: list = field(default_factory=list)
    lower: list = field(default_factory=list)
    full: set = field(default_factory=set)
    trunks: dict = field(default_factory=dict)
    tracks: dict = field(default_factory=dict)
    count: int = 0
    top: int = 0
    pitch: int = 0
    spans: dict = field(default_factory=dict)
    shielded: str | None = None
    rings: list = field(default_factory=list)

    def y(self, net: str) -> int:
        return self.top - self.tracks[net] * self.pitch

    def segment(self, pin) -> str:
        """The segment a pin joins: the lower pins of the shield net land on the lower shield."""
        if pin.net == self.shielded and pin in self.lower:
            return pin.net + SHIELD
        return pin.net


def segments(channel: Channel, width: int, stub: int, trunk_pad: int) -> dict:
    """x extent of each net's metal2 in a channel; a net on the full width spans it all."""
    found = {}
    points = defaultdict(list)
    for pin in channel.upper + channel.lower:
        half = max(stub, pin.width) // 2
        points[channel.segment(pin)].append((pin.x - half, pin.x + half))
    for net, xs in channel.trunks.items():
        for x in xs:
            points[net].append((x - trunk_pad // 2, x + trunk_pad // 2))
    for net, spans in points.items():
        if len(spans) < 2 and net not in channel.full:
            continue
        found[net] = (min(a for a, _b in spans), max(b for _a, b in spans))
    for net in channel.full:
        found[net] = (0, width)
    return found


def constraints(channel: Channel, reach: int, space: int) -> set:
    """Pairs (a, b): segment a must lie above segment b."""
    pairs = set()
    for upper in channel.upper:
        for lower in channel.lower:
            a, b = channel.segment(upper), channel.segment(lower)
            if a == b:
                continue
            near = (max(upper.width, reach) + max(lower.width, reach)) // 2 + space
            if abs(upper.x - lower.x) < near:
                pairs.add((a, b))
    return pairs


def assign(channel: Channel, spans: dict, pairs: set, space: int, order: list | None = None) -> None:
    """Left-edge track assignment from the top under the vertical constraints."""
    above = defaultdict(set)
    for a, b in pairs:
        if a in spans and b in spans:
            above[b].add(a)
    left = set(spans)
    placed = {}
    track = 0
    rank = {net: index for index, net in enumerate(order or [])}
    while left:
        done = set(placed)
        ready = sorted((net for net in left if above[net] <= done),
                       key=lambda net: (rank.get(net, len(rank)), spans[net][0], net))
        taken = []
        for net in ready:
            x0, x1 = spans[net]
            if all(x1 + space <= a or b + space <= x0 for a, b in taken):
                taken.append((x0, x1))
                placed[net] = track
        if not any(placed[n] == track for n in placed):
            stuck = sorted(left)
            raise LayoutError(f"channel {channel.index}: vertical constraints form a cycle among {stuck}")
        left -= set(placed)
        track += 1
    channel.tracks = placed
    channel.count = track


@dataclass
class Unit:
    """Segments that take consecutive tracks together: rows[k] lists the (segment, x0, x1) on the
    unit's k-th track, and keep[k] the extents that no other unit may come near on that track."""
    rows: list
    keep: list
    rank: tuple = ()

    @property
    def names(self) -> list:
        return [name for row in self.rows for name, _x0, _x1 in row]


def assign_units(channel: Channel, units: list, pairs: set, space: int) -> None:
    """Left-edge track assignment of units from the top under the vertical constraints."""
    owner = {name: unit_index for unit_index, unit in enumerate(units) for name in unit.names}
    above = defaultdict(set)
    for a, b in pairs:
        if a in owner and b in owner and owner[a] != owner[b]:
            above[owner[b]].add(owner[a])
    taken = defaultdict(list)
    bottom = {}
    left = set(range(len(units)))
    track = 0
    while left:
        ready = sorted((index for index in left
                        if all(other in bottom and bottom[other] < track for other in above[index])),
                       key=lambda index: units[index].rank)
        for index in ready:
            unit = units[index]
            if all(x1 + space <= a or b + space <= x0
                   for row, keep in enumerate(unit.keep) for x0, x1 in keep for a, b in taken[track + row]):
                for row, keep in enumerate(unit.keep):
                    taken[track + row] += keep
                for row, names in enumerate(unit.rows):
                    for name, _x0, _x1 in names:
                        channel.tracks[name] = track + row
                bottom[index] = track + len(unit.rows) - 1
                left.discard(index)
        pending = any(last >= track for last in bottom.values())
        if not ready and not pending:
            stuck = sorted(name for index in left for name in units[index].names)
            raise LayoutError(f"channel {channel.index}: vertical constraints form a cycle among {stuck}")
        track += 1
    channel.count = max(bottom.values()) + 1 if bottom else 0


@dataclass(frozen=True)
class Trunk:
    """A vertical run of one net from channel first to channel last on metal3 or metal4."""
    net: str
    x: int
    first: int
    last: int
    layer: str = "metal3"


@dataclass
class Column:
    """A column of runs.  close holds the channels (c, c + 1) so near each other that a pad in
    one reaches the other, so that runs of other nets must keep a channel further apart."""
    x: int
    runs: dict = field(default_factory=lambda: {"metal3": [], "metal4": []})
    close: frozenset = frozenset()

    def widened(self, first: int, last: int) -> tuple:
        return (first - ((first - 1, first) in self.close), last + ((last, last + 1) in self.close))

    def free(self, net: str, first: int, last: int, layer: str) -> bool:
        low, high = self.widened(first, last)
        for run in self.runs[layer]:
            if run.net != net and not (high < run.first or run.last < low):
                return False
        # a metal4 run stops on metal3 pads at its two ends
        if layer == "metal3":
            return all(run.net == net or not (low <= end <= high)
                       for run in self.runs["metal4"] for end in (run.first, run.last))
        for run in self.runs["metal3"]:
            run_low, run_high = self.widened(run.first, run.last)
            if run.net != net and (run_low <= first <= run_high or run_low <= last <= run_high):
                return False
        return True


@dataclass(frozen=True)
class Mirrored:
    """A run from channel first to channel last and where it may go.

    kind is "L" or "R" for a latch node's run, which keeps to that side of the centre with its
    twin at the mirror column; "mirror" for a run with its twin (or its own net again) at the
    mirror column, or alone at the centre; "outer L" or "outer R" for one that may also run
    alone in the two outermost columns on that side; "twins" for a twin pair among the latch
    nodes' runs, "pair" for one elsewhere and "alone" for a single run anywhere.
    """
    net: str
    twin: str
    first: int
    last: int
    kind: str = "mirror"

    def meets(self, other: "Mirrored", margin: int = 0) -> bool:
        return not (other.last + margin < self.first or self.last + margin < other.first)


def plan_runs(mirrored: list, pieces: list, columns: list, wanted: dict, twins: dict, limit: int) -> list:
    """Columns and layers for every run, found by a search of at most limit trials.

    The latch nodes' runs are placed first, nearest the centre, then the other runs with a
    mirror image, longest first, and then the rest in the order of their first channel.  A
    branch ends as soon as any run left has no place.  A run tries its net's previous column
    first, then the centre and the columns nearest where its net's pins are.
    """
    count = len(columns)
    centre = count // 2 if count % 2 else None

    def off_centre(index):
        return abs(2 * index - (count - 1))

    latch = sorted((item for item in mirrored if item.kind in ("L", "R")),
                   key=lambda item: (item.first, item.first - item.last))
    others = [item for item in mirrored if item.kind not in ("L", "R")]
    for net, first, last in pieces:
        twin = twins.get(net)
        if twin and (twin, first, last) in pieces:
            if net < twin:
                others.append(Mirrored(net, twin, first, last, "pair"))
        else:
            others.append(Mirrored(net, net, first, last, "alone"))
    # longer runs with a mirror image first, then the rest in the order of their first channel
    others.sort(key=lambda item: (item.kind in ("alone", "pair"),
                                  item.first if item.kind in ("alone", "pair") else item.first - item.last,
                                  item.first - item.last, item.net))
    chosen = []
    trials = 0

    def layers(item):
        return ("metal4", "metal3") if item.last - item.first >= 2 else ("metal3", "metal4")

    def options(item):
        """Every (columns, layer) in the order of preference, without regard to what is taken."""
        mirror = sorted(range((count + 1) // 2), key=off_centre)
        if item.kind in ("L", "R"):
            indices = [index for index in range(count) if (2 * index > count - 1) == (item.kind == "R")
                       and 2 * index != count - 1]
            places = [(index, count - 1 - index) for index in sorted(indices, key=off_centre)]
        elif item.kind == "alone":
            places = [(index,) for index in sorted(range(count), key=lambda index: (
                abs(columns[index].x - wanted[item.net]), index))]
        elif item.kind in ("pair", "twins"):
            places = [(index, count - 1 - index) for index in sorted(
                (index for index in range(count) if index != centre),
                key=lambda index: (abs(columns[index].x - wanted[item.net]), index))]
        else:
            places = [(index,) if index == centre else (index, count - 1 - index) for index in mirror]
            if item.kind in ("outer L", "outer R"):
                edge = [0, 1] if item.kind == "outer L" else [count - 1, count - 2]
                places = [(index,) for index in edge] + places
        return [(place, layer) for place in places for layer in layers(item)]

    def runs_of(item, place, layer):
        nets = (item.net, item.twin)
        return [(index, Trunk(net, columns[index].x, item.first, item.last, layer)) for index, net in zip(place, nets)]

    def allowed(item, place, layer):
        """The rules that keep runs off the latch nodes' runs."""
        alone = len(place) == 1 and place[0] != centre or item.kind in ("alone", "pair")
        for placed, placed_place, placed_layer in chosen:
            if placed.kind not in ("L", "R"):
                continue
            # the runs of the two latch nodes keep a column between them
            if item.kind in ("L", "R") and item.meets(placed) and \
                    any(abs(index - other) == 1 for index in place for other in placed_place):
                return False
            if not alone:
                continue
            # a run without a mirror image keeps off the layer beside a latch run, off the
            # columns next to one, and off its column for a channel after it ends
            if item.kind not in ("alone", "pair") and placed_layer == layer and item.meets(placed):
                return False
            if item.kind in ("alone", "pair") and item.meets(placed) and \
                    any(abs(index - other) <= 1 for index in place for other in placed_place):
                return False
            if placed_layer == layer and item.meets(placed, 1) and set(place) & set(placed_place):
                return False
        return True

    def free(item, place, layer):
        return all(columns[index].free(run.net, run.first, run.last, run.layer)
                   for index, run in runs_of(item, place, layer))

    def put(item, place, layer):
        for index, run in runs_of(item, place, layer):
            columns[index].runs[layer].append(run)
        chosen.append((item, place, layer))

    def take_back(item, place, layer):
        chosen.pop()
        for index, run in runs_of(item, place, layer):
            columns[index].runs[layer].remove(run)

    def count_trial():
        nonlocal trials
        trials += 1
        if trials > limit:
            raise LayoutError(f"no plan of runs found in {limit} trials")

    def place_latch(position):
        if position == len(latch):
            return place_others()
        item = latch[position]
        home = [place for placed, place, _layer in reversed(chosen) if placed.kind == item.kind]
        for place, layer in sorted(options(item), key=lambda option: home[:1] != [option[0]]):
            count_trial()
            if free(item, place, layer) and allowed(item, place, layer):
                put(item, place, layer)
                if place_latch(position + 1):
                    return True
                take_back(item, place, layer)
        return False

    domains = {}

    def place_others():
        for position, item in enumerate(others):
            domains[position] = [option for option in options(item)
                                 if allowed(item, *option) and free(item, *option)]
            if not domains[position]:
                return False
        return search(list(range(len(others))))

    def search(left):
        if not left:
            return True
        position, rest = left[0], left[1:]
        item = others[position]
        home = [place for placed, place, _layer in reversed(chosen) if placed.net == item.net]
        for place, layer in sorted(domains[position], key=lambda option: home[:1] != [option[0]]):
            count_trial()
            put(item, place, layer)
            saved, ended = [], False
            for other in rest:
                if others[other].meets(item, 1):
                    kept = [option for option in domains[other] if free(others[other], *option)]
                    if len(kept) != len(domains[other]):
                        saved.append((other, domains[other]))
                        domains[other] = kept
                    if not kept:
                        ended = True
                        break
            if not ended and search(rest):
                return True
            for other, domain in saved:
                domains[other] = domain
            take_back(item, place, layer)
        return False

    if not place_latch(0):
        raise LayoutError(f"no plan of runs exists for {len(latch) + len(others)} runs")
    return [run for item, place, layer in chosen for _index, run in runs_of(item, place, layer)]


def check_spacing(shapes, spacing: dict, classes: dict) -> list:
    """Pairs of shapes of different nets closer than their layer's spacing.

    shapes are (layer, box, net); a net of None belongs to no routing and is skipped.
    """
    problems = []
    by_class = defaultdict(list)
    for layer, box, net in shapes:
        if net is None:
            continue
        for name in classes.get(layer, ()):
            by_class[name].append((box, net, layer))
    for name, items in by_class.items():
        space = spacing[name]
        items.sort(key=lambda item: item[0].y0)
        for index, (a, net_a, layer_a) in enumerate(items):
            for b, net_b, layer_b in items[index + 1:]:
                if b.y0 >= a.y1 + space:
                    break
                if net_a == net_b:
                    continue
                dx = max(b.x0 - a.x1, a.x0 - b.x1, 0)
                dy = max(b.y0 - a.y1, a.y0 - b.y1, 0)
                if dx * dx + dy * dy < space * space:
                    problems.append((name, net_a, net_b, a, b))
    return problems
