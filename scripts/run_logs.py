"""Figures that a bench prints as 'name = number' in its ngspice log."""
import math
import re

FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


def logged_figures(log):
    """Every figure line of one run's log, by name. A value that is not a number reads as nan."""
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                figures[match.group(1)] = math.nan
    return figures
