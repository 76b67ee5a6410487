"""Hand model of the DRWB-SA input offset, and the sizes of the slice."""

import math
from dataclasses import dataclass

from ..blocks import sa
from ..blocks.sizes import Size
from ..kit import MIN_L_UM, MIN_W_UM, snap
from .mismatch import sigma_vth_mv

PAIR = ("latch_n0", "latch_n1")
TARGET_MV = 8.0
ROW_MV = 15.0
# every SA finger keeps a model when the narrow-device fault takes 20 % off it
FAULT_SHARE = 0.2
MIN_SA_FINGER_UM = snap(MIN_W_UM / (1 - FAULT_SHARE))
SA_ROLES = ("latch_n0", "latch_n1", "latch_p", "tail", "rs")
PAIR_FINGER_UM = 1.0
PAIR_LENGTH_UM = 0.5
MAX_FINGERS = 8

# roles that carry no offset term, sized for their own jobs; at 1.2 V and -40 C the pfets
# hardly conduct, so the precharge must refill about 35 fF of extracted latch node in 1 ns and
# the logic pfets must force the latch before SAE in a write
FIXED = {
    "pre": Size(1.68, MIN_L_UM, 1),
    "write": Size(1.0, MIN_L_UM, 1),
    "writeback": Size(1.0, MIN_L_UM, 2),
    "logic_n": Size(MIN_W_UM, MIN_L_UM, 1),
    "logic_p": Size(1.26, MIN_L_UM, 1),
    "keeper": Size(MIN_W_UM, 0.5, 1),
    "out_n": Size(1.26, MIN_L_UM, 1),
    "out_p": Size(0.84, MIN_L_UM, 2),
    "drive_n": Size(1.68, MIN_L_UM, 1),
    "drive_p": Size(1.26, MIN_L_UM, 1),
}


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Term:
    """One device's share of the offset: its Pelgrom sigma and the offset per unit shift."""
    device: str
    role: str
    kind: str
    sigma_vth_mv: float
    sensitivity: float

    @property
    def sigma_mv(self) -> float:
        return abs(self.sensitivity) * self.sigma_vth_mv


@dataclass(frozen=True)
class Offset:
    terms: tuple

    @property
    def sigma_mv(self) -> float:
        return math.sqrt(sum(term.sigma_mv ** 2 for term in self.terms))

    def share(self, role: str) -> float:
        """Sigma of the terms of one role, root sum of squares."""
        return math.sqrt(sum(term.sigma_mv ** 2 for term in self.terms if term.role == role))


def gate_area_um2(sizes: dict, node: str = "IN") -> float:
    """Gate area of every device whose gate is `node`, fingers included."""
    area = 0.0
    for device in sa.DEVICE_TABLE:
        if device.gate == node:
            size = sizes[device.role]
            area += size.w * size.l * size.nf
    if area <= 0:
        raise SizingError(f"no gate on {node}")
    return area


def sensitivities(sizes: dict) -> dict:
    """Offset at the RBL pair per unit threshold shift, by role.

    IN and INB start from the precharge level when SAE rises and fall through the input pair,
    so an nfet's shift acts like the same differential on its gate, while the pfets stay off
    until the decision is made. The read switches open while the latch decides, and a shift
    changes the channel charge that each leaves on its node, in proportion to its gate area
    against the gate area that IN drives.
    """
    rs = sizes["rs"]
    switch = rs.w * rs.l * rs.nf / gate_area_um2(sizes)
    return {"latch_n0": 1.0, "latch_n1": 1.0, "latch_p": 0.0, "rs": switch}


def offset(sizes: dict) -> Offset:
    """Hand offset of the latch pair, its pfets and the read switches."""
    for role in SA_ROLES:
        if role not in sizes:
            raise SizingError(f"sizes have no {role}")
    gains = sensitivities(sizes)
    terms = []
    for device in sa.DEVICE_TABLE:
        if device.role not in gains:
            continue
        size = sizes[device.role]
        try:
            sigma = sigma_vth_mv(device.kind, size.w, size.l, size.nf)
        except ValueError as error:
            raise SizingError(f"{device.name}: {error}") from None
        terms.append(Term(device.name, device.role, device.kind, sigma, gains[device.role]))
    return Offset(tuple(terms))


def check_fingers(sizes: dict) -> None:
    for role in SA_ROLES:
        if sizes[role].w < MIN_SA_FINGER_UM - 1e-9:
            raise SizingError(f"{role} finger {sizes[role].w} um is below {MIN_SA_FINGER_UM} um, "
                              f"so a {100 * FAULT_SHARE:.0f} % narrow copy has no model")


def slice_sizes(fingers: int, finger_w: float = PAIR_FINGER_UM,
                length: float = PAIR_LENGTH_UM) -> dict:
    """Sizes of every role for an input pair of `fingers` fingers on each side.

    The tail carries both halves at the smallest length, with as many fingers as one side of
    the pair. The pfets take one finger of the pair's size, since they carry no offset term.
    The read switches take the pair's finger width at the smallest length, which keeps their
    gate area, and so their charge, small against the gate area on IN.
    """
    pair = Size(snap(finger_w), snap(length), fingers)
    sizes = dict(FIXED)
    sizes.update({
        "latch_n0": pair,
        "latch_n1": pair,
        "latch_p": Size(pair.w, pair.l, 1),
        "tail": Size(pair.w, MIN_L_UM, fingers),
        "rs": Size(pair.w, MIN_L_UM, 1),
    })
    return sizes


def size(target_mv: float = TARGET_MV, finger_w: float = PAIR_FINGER_UM,
         length: float = PAIR_LENGTH_UM, max_fingers: int = MAX_FINGERS) -> dict:
    """The [drwb_sa] sizes: the fewest pair fingers whose hand sigma is within `target_mv`."""
    if not 0 < target_mv < ROW_MV:
        raise SizingError(f"target {target_mv} mV must lie between 0 and the {ROW_MV:g} mV row")
    for fingers in range(1, max_fingers + 1):
        sizes = slice_sizes(fingers, finger_w, length)
        check_fingers(sizes)
        if offset(sizes).sigma_mv <= target_mv:
            missing = set(sa.ROLES) - set(sizes)
            if missing:
                raise SizingError(f"no size for {sorted(missing)}")
            return sizes
    raise SizingError(f"{max_fingers} fingers of {finger_w}/{length} um do not reach "
                      f"{target_mv:g} mV")


def narrowed(sizes: dict, role: str = "latch_n0", share: float = FAULT_SHARE) -> dict:
    """Sizes with one role's fingers narrower by `share`, as the narrow-device fault has them."""
    old = sizes[role]
    width = snap(old.w * (1 - share))
    if width < MIN_W_UM - 1e-9:
        raise SizingError(f"{role} at {width} um has no model")
    return dict(sizes, **{role: Size(width, old.l, old.nf)})


def toml_table(sizes: dict) -> str:
    """The [drwb_sa] table in the form of design/sizes.toml."""
    lines = [f"[{sa.NAME}]"]
    for role in sa.ROLES:
        size = sizes[role]
        lines.append(f"{role} = {{ w = {size.w:g}, l = {size.l:g}, nf = {size.nf} }}")
    return "\n".join(lines) + "\n"
