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


SCALES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]?)[fF]?$")


def capacitance(value: str) -> float:
    """A SPICE capacitance such as 4.05e-17, 40.5a or 40.5aF, in farads."""
    match = VALUE.match(value)
    if not match or match.group(2).lower() not in SCALES:
        raise FigureError(f"'{value}' is not a capacitance")
    return float(match.group(1)) * SCALES[match.group(2).lower()]


def coupling(netlist: str, first: str, second: str) -> float:
    """Total capacitance in farads of the capacitors joining two nets of a netlist."""
    total, found = 0.0, False
    for line in netlist.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        if len(fields) < 4:
            raise FigureError(f"capacitor line '{line.strip()}' has no value")
        if {fields[1], fields[2]} == {first, second}:
            total += capacitance(fields[3])
            found = True
    if not found:
        raise FigureError(f"no capacitor joins {first} and {second}")
    return total


def imbalance(first: float, second: float) -> float:
    """The larger of two couplings over the smaller, so 1.0 is an exact balance."""
    if min(first, second) <= 0:
        raise FigureError(f"couplings {first} and {second} must both be positive")
    return max(first, second) / min(first, second)
