"""Read the figures that a deck prints as "name = number"."""

import re

LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")


class FigureError(Exception):
    """A figure that the deck should have printed is missing or is not a number."""


def parse(text: str, names: list[str]) -> dict[str, float]:
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise FigureError(f"{match.group(1)} is printed as '{match.group(2)}', not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"no {', '.join(missing)} in the output")
    return found
