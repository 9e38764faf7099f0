"""Reading signoff run folders and tabulating them"""
import math
import re


class RunError(Exception):
    pass


def last_match(pattern, text, where):
    """Last group that pattern matches in text, line by line."""
    match = re.findall(pattern, text, re.M)
    if not match:
        raise RunError(f"{where}: nothing matches {pattern}")
    return match[-1]


def finite(text, where):
    """Text as a finite number."""
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise RunError(f"{where}: {text!r} is not a finite number")
    return value


def rst_table(headings, rows):
    """A simple RST table of strings."""
    widths = [max(len(row[column]) for row in [headings] + rows) for column in range(len(headings))]
    rule = "  ".join("=" * width for width in widths)
    lines = ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()
             for row in [headings] + rows]
    return "\n".join([rule, lines[0], rule] + lines[1:] + [rule])
