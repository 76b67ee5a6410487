"""Channel routing between strips: metal1 stubs, metal2 tracks, metal3 and metal4 runs.

Pins face a channel from above or below.  Every net gets one metal2 segment in each
channel where it has pins, on a track chosen by the left-edge rule under the
vertical constraints (an upper pin's net lies above the net of any lower pin in the
same metal1 column).  Segments of one net in consecutive channels are joined by a
vertical run on metal3 or metal4 in one of a fixed set of columns.
"""

from collections import defaultdict
from dataclasses import dataclass, field

from .cell import LayoutError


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

    def y(self, net: str) -> int:
        return self.top - self.tracks[net] * self.pitch


def segments(channel: Channel, width: int, stub: int, trunk_pad: int) -> dict:
    """x extent of each net's metal2 in a channel; a net on the full width spans it all."""
    found = {}
    points = defaultdict(list)
    for pin in channel.upper + channel.lower:
        half = max(stub, pin.width) // 2
        points[pin.net].append((pin.x - half, pin.x + half))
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
    """Pairs (a, b): net a must lie above net b."""
    pairs = set()
    for upper in channel.upper:
        for lower in channel.lower:
            if upper.net == lower.net:
                continue
            near = (max(upper.width, reach) + max(lower.width, reach)) // 2 + space
            if abs(upper.x - lower.x) < near:
                pairs.add((upper.net, lower.net))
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
    x: int
    runs: dict = field(default_factory=lambda: {"metal3": [], "metal4": []})

    def free(self, net: str, first: int, last: int, layer: str) -> bool:
        for run in self.runs[layer]:
            if run.net != net and not (last < run.first or run.last < first):
                return False
        if layer == "metal3":
            # a metal4 run stops on metal3 pads at its two ends
            return all(run.net == net or not (first <= end <= last)
                       for run in self.runs["metal4"] for end in (run.first, run.last))
        return all(run.net == net or not (run.first <= end <= run.last)
                   for run in self.runs["metal3"] for end in (first, last))


def choose(columns: list, net: str, twin: str | None, first: int, last: int, balanced: bool,
           home: int | None, wanted: int) -> list | None:
    count = len(columns)
    centre = count // 2

    def rank(index):
        if balanced:
            return (abs(index - centre), index)
        return (0 if home == index else 1, abs(columns[index].x - wanted), index)

    layers = ("metal4", "metal3") if last - first >= 2 else ("metal3", "metal4")
    for index in sorted(range(count), key=rank):
        for layer in layers:
            if not columns[index].free(net, first, last, layer):
                continue
            other = count - 1 - index
            if twin:
                if other != index and columns[other].free(twin, first, last, layer):
                    return [(index, net, layer), (other, twin, layer)]
            elif balanced and other != index:
                if columns[other].free(net, first, last, layer):
                    return [(index, net, layer), (other, net, layer)]
            else:
                return [(index, net, layer)]
    return None


def place_runs(pieces: list, columns: list, wanted: dict, twins: dict, centred: set) -> list:
    """Give every piece (net, first channel, last channel) a column and a layer.

    Pieces are taken in the order of their first channel, which colours plain intervals
    with the fewest columns.  A piece of a net with a twin takes the mirror column for its
    twin at once.  A piece whose pins are their own mirror image takes the centre column,
    or else a column and its mirror; other pieces keep their net's previous column where
    they can.
    """
    placed, done, last_column = [], set(), {}
    for net, first, last in sorted(pieces, key=lambda piece: (piece[1], piece[1] - piece[2], piece[0])):
        if (net, first, last) in done:
            continue
        twin = twins.get(net)
        with_twin = twin is not None and (twin, first, last) in pieces
        chosen = None
        for balanced in ((True, False) if (net, first, last) in centred else (False,)):
            chosen = choose(columns, net, twin if with_twin else None, first, last, balanced,
                            last_column.get(net), wanted[net])
            if chosen:
                break
        if not chosen:
            raise LayoutError(f"no column is free for {net} from channel {first} to {last}")
        for index, name, layer in chosen:
            run = Trunk(name, columns[index].x, first, last, layer)
            columns[index].runs[layer].append(run)
            placed.append(run)
            done.add((name, first, last))
            last_column[name] = index
    return placed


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
