"""Figures that a deck echoes, read through libngspice."""

import re

from ctb.ngspice import Session

FIGURE = re.compile(r"^\s*(\w+) = (\S+)\s*$")


def echoed(log, deck):
    """Every 'name = number' line that the deck echoes, and its whole output."""
    session = Session(log)
    start = len(session.lines)
    session.load(deck)
    lines = session.lines[start:]
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures, lines
