"""Waveforms that a deck writes with ngspice's `write`, read with spicelib."""

from pathlib import Path

import numpy as np
from spicelib import RawRead

BINARY = b"\nBinary:\n"
VALUE_BYTES = 8


class RawError(ValueError):
    pass


def read(path, names, error=RawError) -> tuple:
    """The named vectors of the one real plot in a binary raw file, as float arrays.

    Names are matched without regard to case, as ngspice writes them: the plot's scale
    (v(v-sweep) of a dc sweep, time of a transient), node voltages as v(node) and source
    currents as i(source). Every failure is raised as `error`, naming the file.
    """
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: raw file not found")
    content = path.read_bytes()

    # spicelib raises exceptions of several kinds on a damaged header, so any of them fails here
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
        plots = raw.get_nr_plots()
        if plots == 1:
            found = [name.lower() for name in raw.get_trace_names()]
            points, variables, flags = raw.nPoints, raw.nVariables, raw.flags
    except Exception as problem:
        raise error(f"{path}: not a readable raw file ({problem})") from None
    if plots != 1:
        raise error(f"{path}: raw file holds {plots} plots, expected one")

    # spicelib ignores any bytes past the points that the header declares
    start = content.find(BINARY)
    if start < 0:
        raise error(f"{path}: not a binary raw file")
    size = start + len(BINARY) + points * variables * VALUE_BYTES
    if "real" not in [flag.lower() for flag in flags] or len(found) != variables:
        raise error(f"{path}: header is garbled (flags {' '.join(flags)}, {len(found)} of "
                    f"{variables} variables named)")
    if len(content) != size:
        raise error(f"{path}: raw file has {len(content)} bytes, its header calls for {size}")

    vectors = []
    for name in names:
        if name.lower() not in found:
            raise error(f"{path}: no vector {name} (found {', '.join(found)})")
        values = np.array(raw.get_wave(found.index(name.lower())), dtype=float)
        if not np.all(np.isfinite(values)):
            raise error(f"{path}: vector {name} is not finite")
        vectors.append(values)
    return tuple(vectors)
