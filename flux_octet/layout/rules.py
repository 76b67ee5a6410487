"""SKY130 logic design rules read from the kit's own rule files.

Every value is looked up by its rule name in the Magic technology file's DRC
section or in the KLayout manufacturing deck, so a kit update changes the
drawn geometry and a rule the kit no longer has stops the generator.
"""

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .. import kit as kitmod


class RuleError(RuntimeError):
    pass


@dataclass(frozen=True)
class Entry:
    name: str
    source: str
    phrase: str
    unit: str = "um"


# magic entries: the message of the DRC statement starts with the phrase and ends with (name)
# klayout entries: the phrase is the text after "name :" in the output message
TABLE = (
    Entry("nwell.1", "magic", "N-well width"),
    Entry("nwell.2a", "magic", "N-well spacing"),
    Entry("diff/tap.1", "magic", "Diffusion width"),
    Entry("diff/tap.2", "magic", "Transistor width"),
    Entry("diff/tap.3", "magic", "Diffusion spacing"),
    Entry("diff/tap.8", "magic", "N-well overlap of P-Diffusion"),
    Entry("diff/tap.9", "magic", "N-Diffusion spacing to N-well"),
    Entry("diff/tap.10", "magic", "N-well overlap of N-tap"),
    Entry("diff/tap.11", "magic", "P-tap spacing to N-well"),
    Entry("nsd.5a", "magic", "P-Diffusion to N-tap spacing"),
    Entry("nsd.10b", "magic", "N-tap minimum area", "um2"),
    Entry("poly.1a", "magic", "poly width"),
    Entry("poly.2", "magic", "poly spacing"),
    Entry("poly.4", "magic", "poly spacing to Diffusion"),
    Entry("poly.5", "magic", "poly spacing to diffusion tap"),
    Entry("poly.6", "magic", "Butting P-tap spacing to NMOS gate"),
    Entry("poly.7", "magic", "N-Diffusion overhang of nFET"),
    Entry("poly.8", "magic", "poly overhang of transistor"),
    Entry("licon.1", "magic", "N-diffusion contact width"),
    Entry("licon.2", "magic", "Diffusion contact spacing"),
    Entry("licon.5a", "magic", "N-diffusion overlap of N-diffusion contact"),
    Entry("licon.5b", "magic", "Min. space between P-tap contact and butting N diffusion"),
    Entry("licon.5c", "magic", "N-diffusion overlap of N-diffusion contact"),
    Entry("licon.7", "magic", "P-tap overlap of P-tap contact"),
    Entry("licon.8", "magic", "poly overlap of poly contact"),
    Entry("licon.8a", "magic", "poly overlap of poly contact"),
    Entry("licon.9 + psdm.5a", "magic", "poly contact spacing to P-diffusion"),
    Entry("licon.11", "magic", "Diffusion contact to gate"),
    Entry("licon.14", "magic", "poly contact spacing to diffusion"),
    Entry("li.1", "magic", "Local interconnect width"),
    Entry("li.3", "magic", "Local interconnect spacing"),
    Entry("li.5", "magic", "Local interconnect overlap of diffusion contact"),
    Entry("li.6", "magic", "Local interconnect minimum area", "um2"),
    Entry("mcon.1", "magic", "mcon.width"),
    Entry("mcon.2", "magic", "mcon.spacing"),
    Entry("met1.1", "magic", "Metal1 width"),
    Entry("met1.2", "magic", "Metal1 spacing"),
    Entry("met1.4", "magic", "Metal1 overlap of local interconnect contact"),
    Entry("met1.5", "magic", "Metal1 overlap of local interconnect contact"),
    Entry("met1.6", "magic", "Metal1 minimum area", "um2"),
    Entry("via.1a_a", "klayout", "min. width of via outside of moduleCut"),
    Entry("via.2", "klayout", "min. via spacing"),
    Entry("via.4a", "klayout", "min. m1 enclosure of 0.15um via"),
    Entry("via.5a", "klayout", "min. m1 enclosure of 0.15um via of 2 adjacent edges"),
    Entry("m2.1", "klayout", "min. m2 width"),
    Entry("m2.2", "klayout", "min. m2 spacing"),
    Entry("m2.4", "klayout", "min. m2 enclosure of via"),
    Entry("m2.5", "klayout", "min. m2 enclosure of via of 2 adjacent edges"),
    Entry("m2.6", "klayout", "min. m2 area", "um2"),
    Entry("via2.1a_a", "klayout", "min. width of via2 outside of moduleCut"),
    Entry("via2.2", "klayout", "min. via2 spacing"),
    Entry("via2.4", "klayout", "min. m2 enclosure of via2"),
    Entry("via2.5", "klayout", "min. m3 enclosure of via2 of 2 adjacent edges"),
    Entry("m3.1", "klayout", "min. m3 width"),
    Entry("m3.2", "klayout", "min. m3 spacing"),
    Entry("m3.4", "klayout", "min. m3 enclosure of via2"),
    Entry("m3.6", "klayout", "min. m3 area", "um2"),
    Entry("via3.1_a", "klayout", "min. width of via3 outside of moduleCut"),
    Entry("via3.2", "klayout", "min. via3 spacing"),
    Entry("via3.4", "klayout", "min. m3 enclosure of via3"),
    Entry("via3.5", "klayout", "min. m3 enclosure of via3 of 2 adjacent edges"),
    Entry("m4.1", "klayout", "min. m4 width"),
    Entry("m4.2", "klayout", "min. m4 spacing"),
    Entry("m4.3", "klayout", "min. m4 enclosure of via3"),
    Entry("m4.4a", "klayout", "min. m4 area", "um2"),
)

NAMES = tuple(entry.name for entry in TABLE)


@dataclass(frozen=True)
class Rules:
    """Rule values in integer nanometres (square nanometres for areas)."""

    values: dict
    sources: dict

    def __getitem__(self, name: str) -> int:
        if name not in self.values:
            raise RuleError(f"rule {name!r} is not in the layout rule table")
        return self.values[name]

    def um(self, name: str) -> float:
        scale = 1e6 if _entry(name).unit == "um2" else 1e3
        return self[name] / scale


def _entry(name: str) -> Entry:
    for entry in TABLE:
        if entry.name == name:
            return entry
    raise RuleError(f"rule {name!r} is not in the layout rule table")


def magic_statements(text: str, where: str) -> list:
    """The DRC section of a Magic technology file, one statement a line."""
    lines = text.replace("\\\n", " ").splitlines()
    start = None
    for index, line in enumerate(lines):
        if line.strip() == "drc":
            start = index + 1
            break
    if start is None:
        raise RuleError(f"{where}: no drc section")
    statements = []
    for line in lines[start:]:
        stripped = line.strip()
        if stripped == "end":
            return statements
        if stripped and not stripped.startswith("#"):
            statements.append(stripped)
    raise RuleError(f"{where}: drc section has no end")


MESSAGE = re.compile(r'"([^"]*)"')


def magic_value(statements: list, entry: Entry, where: str) -> int:
    tag = f"({entry.name})"
    for statement in statements:
        found = MESSAGE.search(statement)
        if not found:
            continue
        message = found.group(1).strip()
        if not (message.endswith(tag) and message.startswith(entry.phrase)):
            continue
        head = statement[:found.start()].split()
        numbers = [token for token in head[1:] if token.isdigit()]
        if not numbers:
            raise RuleError(f"{where}: rule {entry.name} has no value in {statement!r}")
        return int(numbers[0])
    raise RuleError(f"{where}: no DRC statement for rule {entry.name} ({entry.phrase})")


def klayout_value(text: str, entry: Entry, where: str) -> int:
    pattern = re.compile(r'\.output\(\s*"' + re.escape(entry.name) + r'"\s*,\s*"([^"]*)"\s*\)')
    for found in pattern.finditer(text):
        message = found.group(1)
        head, _, value = message.rpartition(":")
        if entry.phrase not in head:
            continue
        number = re.fullmatch(r"\s*([0-9]*\.?[0-9]+)\s*(um²|um2|um)\s*", value)
        if not number:
            raise RuleError(f"{where}: rule {entry.name} has no value in {message!r}")
        scale = 1e6 if entry.unit == "um2" else 1e3
        return round(float(number.group(1)) * scale)
    raise RuleError(f"{where}: no output for rule {entry.name} ({entry.phrase})")


def read(magic_tech: Path, klayout_deck: Path) -> Rules:
    magic_tech, klayout_deck = Path(magic_tech), Path(klayout_deck)
    for needed in (magic_tech, klayout_deck):
        if not needed.is_file():
            raise RuleError(f"rule file {needed} not found")
    statements = magic_statements(magic_tech.read_text(errors="replace"), str(magic_tech))
    deck = klayout_deck.read_text(errors="replace")
    values, sources = {}, {}
    for entry in TABLE:
        if entry.source == "magic":
            values[entry.name] = magic_value(statements, entry, str(magic_tech))
            sources[entry.name] = magic_tech.name
        else:
            values[entry.name] = klayout_value(deck, entry, str(klayout_deck))
            sources[entry.name] = klayout_deck.name
    return Rules(values, sources)


@lru_cache(maxsize=4)
def _cached(magic_tech: str, klayout_deck: str) -> Rules:
    return read(Path(magic_tech), Path(klayout_deck))


def load(found: kitmod.Kit | None = None) -> Rules:
    found = found or kitmod.find()
    return _cached(str(found.magic_tech), str(found.klayout_drc))
