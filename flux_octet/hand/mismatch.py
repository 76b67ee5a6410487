"""Pelgrom threshold mismatch with the kit's coefficients."""

import math

NFET_AVT_MV_UM = 3.356
PFET_AVT_MV_UM = 5.856


def nfet_size_factor(w: float, l: float) -> float:
    """The kit scales the whole nfet threshold shift, mismatch included, by this product."""
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


def sigma_vth_mv(kind: str, w: float, l: float, nf: int = 1) -> float:
    """Threshold sigma of a device of nf fingers of W by L um each.

    Each finger is its own instance and draws its own sample, so the sigma of the parallel
    device falls as 1/sqrt(nf).
    """
    if w <= 0 or l <= 0 or nf < 1:
        raise ValueError(f"device {w}/{l} um with {nf} fingers has no mismatch figure")
    if kind == "nfet":
        finger = NFET_AVT_MV_UM / math.sqrt(w * l) * nfet_size_factor(w, l)
    elif kind == "pfet":
        finger = PFET_AVT_MV_UM / math.sqrt(w * l)
    else:
        raise ValueError(f"unknown device kind {kind!r}")
    return finger / math.sqrt(nf)
