import sys

from . import MagicError, write_all, write_cell, write_sa
from .cell import LayoutError

WRITERS = {"z8t_cell": write_cell, "drwb_sa": write_sa}


def main(argv=None) -> int:
    names = sys.argv[1:] if argv is None else argv
    unknown = [name for name in names if name not in WRITERS]
    if unknown:
        print(f"layout: no generator for {', '.join(unknown)}; known: {', '.join(WRITERS)}",
              file=sys.stderr)
        return 2
    try:
        paths = [path for name in names for path in WRITERS[name]()] if names else write_all()
    except (MagicError, LayoutError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
