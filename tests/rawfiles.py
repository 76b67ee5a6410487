"""Binary raw files laid out as ngspice writes them, for tests that feed curves to a reader."""

import numpy as np

KINDS = {"i": "current", "t": "time"}


def write(path, vectors: dict, plot: str = "DC transfer characteristic"):
    """Write `vectors` (name to values, the scale first) as one real plot."""
    names = list(vectors)
    data = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    lines = ["Title: test", "Date: -", "Command: ngspice-45", f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(data)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{KINDS.get(name[0], 'voltage')}"
              for index, name in enumerate(names)]
    lines.append("Binary:")
    path.write_bytes(("\n".join(lines) + "\n").encode() + data.astype("<f8").tobytes())
    return path
