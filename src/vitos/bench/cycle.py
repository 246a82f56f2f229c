"""Row clocks and per-cycle inputs of the comparator benches, as ngspice PWL points."""

import tomllib
from pathlib import Path

TABLE = Path(__file__).parent / "comparator.toml"
HIGH = "{vdd}"

def table(path: Path = TABLE) -> dict:
    return tomllib.loads(path.read_text())


def starts(kinds: list[str], cycle: dict) -> list[float]:
    """Start time in ns of each entry of kinds, which are 'row' or 'idle'."""
    if not kinds or kinds[0] != "row":
        raise ValueError("the first entry is a row cycle, which starts in its reset state")
    out, time = [], 0.0
    for kind in kinds:
        if kind not in ("row", "idle"):
            raise ValueError(f"a cycle is 'row' or 'idle', not {kind!r}")
        out.append(time)
        time += cycle["period"] if kind == "row" else cycle["idle_frame"]
    out.append(time)
    return out


def transitions(kinds: list[str], cycle: dict, strobe: str,
                plan: dict) -> dict[str, list[tuple[str, int]]]:
    """Each clock's changes as (time in ns, new level). strobe is LATCH's rise within a row cycle."""
    changes = {name: [] for name in plan}
    times = starts(kinds, cycle)
    for index, kind in enumerate(kinds):
        begin = times[index]
        for name, clock in plan.items():
            edges = (clock.get("every", []) if index else []) + (clock["row"] if kind == "row" else [])
            for key, bit in edges:
                if key == "start":
                    if index:
                        changes[name].append((f"{begin:g}", bit))
                elif key == "strobe":
                    changes[name].append((f"{begin:g} + {strobe}", bit))
                else:
                    changes[name].append((f"{begin + cycle[key]:g}", bit))
    return changes


def pwl(first: str, changes: list[tuple[str, str]], edge: float) -> str:
    """PWL points in seconds; each change ramps over one edge from its time in ns."""
    points = [f"0 {first}"]
    level = first
    for time, value in changes:
        points.append(f"{{({time}) * 1e-9}} {level}")
        points.append(f"{{({time} + {edge:g}) * 1e-9}} {value}")
        level = value
    return " ".join(points)


def level(bit: int, inverted: bool = False, high: str = HIGH) -> str:
    return high if bit != inverted else "0"


def clocks(kinds: list[str], cycle: dict, strobe: str, latch_high: str,
           plan: dict) -> dict[str, str]:
    """PWL points of every clock and of its complement, LATCH having none."""
    out = {}
    for name, changes in transitions(kinds, cycle, strobe, plan).items():
        high = latch_high if name == "latch" else HIGH
        for suffix, inverted in (("", False), ("_b", True)):
            if name == "latch" and inverted:
                continue
            points = [(time, level(bit, inverted, high)) for time, bit in changes]
            out[name + suffix] = pwl(level(plan[name]["first"], inverted, high), points, cycle["edge"])
    return out


def per_cycle(base: str, values: list[str | None], kinds: list[str], cycle: dict, at: str,
              until: str | None = None) -> str:
    """A level that takes each row cycle's value at time at within the cycle (None keeps it).

    With until, the level returns to base at that time within the cycle, as a step does.
    """
    times = starts(kinds, cycle)
    changes = []
    first = base
    rows = [index for index, kind in enumerate(kinds) if kind == "row"]
    if len(values) != len(rows):
        raise ValueError(f"{len(values)} values for {len(rows)} row cycles")
    for index, value in zip(rows, values):
        if value is None:
            continue
        begin = times[index]
        if until is None and index == 0:
            first = value
            continue
        changes.append((f"{begin:g} + {at}", value))
        if until is not None:
            changes.append((f"{begin:g} + {until}", base))
    return pwl(first, changes, cycle["edge"])
