def table(header, rows) -> list:
    """A reStructuredText simple table, each column as wide as its widest entry."""
    cells = [[str(item) for item in header]] + [[str(item) for item in row] for row in rows]
    widths = [max(len(row[i]) for row in cells) for i in range(len(cells[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(item.ljust(width) for item, width in zip(cells[0], widths)).rstrip(), rule]
    for row in cells[1:]:
        lines.append("  ".join(item.ljust(width) for item, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return lines


def title(text: str, underline: str = "=") -> list:
    return [text, underline * len(text), ""]
