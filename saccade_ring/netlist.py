"""SPICE netlist text: logical lines and subcircuit definitions."""

import re


def logical_lines(text):
    """Lines of text, each + continuation joined to the line it continues."""
    return re.sub(r"\n[ \t]*\+", " ", text).split("\n")


def split_words(line):
    """Words of a line, none for a comment."""
    return [] if line.lstrip().startswith("*") else line.split()


def definitions(lines, cell):
    """Indices of the lines that open a definition of cell."""
    return [index for index, line in enumerate(lines)
            if [word.lower() for word in split_words(line)[:2]] == [".subckt", cell.lower()]]


def definition_end(lines, start):
    """Index of the .ends that closes the .subckt at start, or None."""
    depth = 0
    for index in range(start, len(lines)):
        first = (split_words(lines[index]) or [""])[0].lower()
        depth += (first == ".subckt") - (first == ".ends")
        if depth == 0:
            return index
    return None


def span(lines, cell, error=ValueError):
    """First and last line (.subckt, .ends) of the one definition of cell; error otherwise."""
    starts = definitions(lines, cell)
    if len(starts) != 1:
        raise error(f"the netlist defines {cell} {len(starts)} times, not once")
    end = definition_end(lines, starts[0])
    if end is None:
        raise error(f"the subcircuit {cell} has no .ends")
    return starts[0], end
