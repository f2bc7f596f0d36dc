"""SPICE netlist text: statements with their continuation lines joined."""


class NetlistError(ValueError):
    """A netlist that cannot be split by group."""


def logical_lines(text):
    """Join '+' continuations; returns the logical lines, each a string without its newline."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not lines or not lines[-1].strip() or lines[-1].lstrip().startswith("*"):
                raise NetlistError(f"line {number} continues no statement")
            lines[-1] = lines[-1].rstrip() + " " + line[1:].strip()
        else:
            lines.append(line)
    return lines
