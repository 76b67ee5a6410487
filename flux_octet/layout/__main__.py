import sys

from . import MagicError, write_all
from .cell import LayoutError


def main() -> int:
    try:
        paths = write_all()
    except (MagicError, LayoutError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
