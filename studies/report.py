def rst_table(heading, rows, indent=""):
    """The lines of a simple RST table, each column as wide as its widest cell."""
    lines = [heading, *rows]
    widths = [max(len(str(line[k])) for line in lines) for k in range(len(heading))]
    rule = indent + "  ".join("=" * width for width in widths)
    body = [indent + "  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    return [rule, body[0], rule, *body[1:], rule]


def step_label(seconds):
    """A time step in ps below 1 ns and in ns from there."""
    return f"{seconds * 1e9:g} ns" if seconds >= 1e-9 else f"{seconds * 1e12:g} ps"
