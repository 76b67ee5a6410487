"""Capacitance balance of the SA latch nodes in an extracted netlist."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

NODES = ("IN", "INB")
LIMIT_FF = 0.2

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?f?$", re.IGNORECASE)


class BalanceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Balance:
    nodes: tuple
    sums_ff: tuple
    counts: tuple
    limit_ff: float

    @property
    def difference_ff(self) -> float:
        return self.sums_ff[0] - self.sums_ff[1]

    @property
    def met(self) -> bool:
        return abs(self.difference_ff) <= self.limit_ff


def farads(text: str) -> float:
    match = NUMBER.match(text)
    if not match:
        raise BalanceError(f"{text!r} is not a capacitance")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def logical_lines(text: str):
    """(line number, text) with SPICE continuation lines joined to the line they continue."""
    current, start = None, 0
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+"):
            if current is None:
                raise BalanceError(f"line {number}: continuation with nothing to continue")
            current += " " + line[1:]
            continue
        if current is not None:
            yield start, current
        current, start = line, number
    if current is not None:
        yield start, current


def capacitors(path: Path) -> list:
    """(first net, second net, value in F) of every capacitor in a C-only extraction."""
    path = Path(path)
    if not path.is_file():
        raise BalanceError(f"extracted netlist {path} not found")
    found = []
    for number, line in logical_lines(path.read_text()):
        if not line or line[0] in "*$.":
            continue
        kind = line[0].lower()
        if kind == "r":
            raise BalanceError(f"{path}:{number}: a resistor splits the nets, and the check "
                               "reads a C-only extraction")
        if kind != "c":
            continue
        fields = line.split()
        if len(fields) != 4:
            raise BalanceError(f"{path}:{number}: capacitor line not understood: {line!r}")
        try:
            value = farads(fields[3])
        except BalanceError as error:
            raise BalanceError(f"{path}:{number}: {error}") from None
        if value < 0:
            raise BalanceError(f"{path}:{number}: negative capacitance in {line!r}")
        found.append((fields[1], fields[2], value))
    if not found:
        raise BalanceError(f"{path}: no capacitors")
    return found


def node_sum(found, node: str) -> tuple:
    """(capacitance in fF, count) from `node` to every other net, whatever the case of its name."""
    key = node.lower()
    total, count = 0.0, 0
    for first, second, value in found:
        ends = (first.lower(), second.lower())
        if ends == (key, key):
            continue
        if key in ends:
            total += value
            count += 1
    return 1e15 * total, count


def check(path: Path, nodes=NODES, limit_ff: float = LIMIT_FF) -> Balance:
    if len(nodes) != 2 or nodes[0].lower() == nodes[1].lower():
        raise BalanceError(f"two different nodes are needed, got {list(nodes)}")
    found = capacitors(path)
    sums, counts = [], []
    for node in nodes:
        total, count = node_sum(found, node)
        if not count:
            raise BalanceError(f"{path}: no capacitor on {node}")
        sums.append(total)
        counts.append(count)
    return Balance(tuple(nodes), tuple(sums), tuple(counts), limit_ff)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m flux_octet.capbalance")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--nodes", nargs=2, default=list(NODES), metavar=("A", "B"))
    args = parser.parse_args(argv)
    try:
        balance = check(args.netlist, tuple(args.nodes))
    except BalanceError as error:
        print(f"capbalance: {error}", file=sys.stderr)
        return 1
    for node, total, count in zip(balance.nodes, balance.sums_ff, balance.counts):
        print(f"{node}: {total:.3f} fF over {count} capacitors")
    verdict = "met" if balance.met else "not met"
    print(f"difference {balance.difference_ff:+.3f} fF against {balance.limit_ff:g} fF: {verdict}")
    return 0 if balance.met else 1


if __name__ == "__main__":
    sys.exit(main())
