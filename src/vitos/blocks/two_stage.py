"""Schematic of the two-stage offset-cancelled comparator, from the primitives' subcircuits."""

import dataclasses
import re

from ..cells import cappair, switch
from ..cells.common import CellError, check_range
from .oos_comparator import NFET, PFET, kit_row, pair
from .oos_layout import cap_side

NAME = "oos_comparator"
PORTS = ("VDD VSS IN VREF1 VREF2 VCML VBP CLAMP CLAMP_B AZ1 AZ1_B AZ2 AZ2_B SELREF SELREF_B "
         "BIAS_EN BIAS_EN_B LATCH OUT OUT_B")
PROBED = ("CN", "PO", "NO", "X", "Y", "P2", "N2", "LP", "LN")

# Each tail is made of units of the column reference's own size, which the column feeds
# with UNIT_CURRENT.
TAIL_UNIT = (2.0, 1.0)        # w, l in um
UNIT_CURRENT = 1.0            # uA

# --ibias is A1's tail current while BIAS_EN is high, in whole units, and A2's tail
# follows at Sizes.ratio2; --cos is each of C1 to C4
IBIAS = (1.0, 16.0)           # uA
COS = (20, 50)                # fF
COUPLING = 50                 # fF, C0
DEFAULT = (8.0, 40)


@dataclasses.dataclass(frozen=True)
class Sizes:
    # first stage
    pair1: tuple = (2.0, 0.4, 8)            # w, l, fingers, PMOS
    diode1: tuple = (0.42, 1.33, 2)         # NMOS, one finger a side
    cross1: tuple | None = (0.42, 2.67, 2)  # NMOS at half the diode's W/L, or None
    # second stage
    pair2: tuple = (2.0, 0.3, 4)
    diode2: tuple = (0.42, 1.33, 2)
    cross2: tuple | None = (0.42, 2.67, 2)
    ratio2: float = 0.75                    # A2's tail units over A1's
    storage2: int | None = None             # fF, C3 and C4; None follows C1 and C2
    switch_n: float = 0.42                  # S0 to S4
    switch_p: float = 0.42                  # S5, S6
    bias_gate: float = 1.0                  # PMOS between each tail and its pair
    equalizer: float | None = 0.42          # NMOS across each stage's outputs while the tails are off
    tail_unit: tuple = TAIL_UNIT            # w, l of every tail unit and of the column reference
    coupling_width: float | None = None     # C0's capm across in um, its height then set by the value; None: square
    tail_dummies: bool = False              # a dummy unit at each end of both tail rows
    # latch
    latch_pair: tuple = (1.0, 1.0, 8)
    latch_cross_n: tuple = (1.0, 0.5, 2)    # fingers a side
    latch_cross_p: tuple = (1.0, 0.5, 4)
    latch_tail: float = 1.0
    latch_reset: float = 0.42
    inverter: tuple = (0.42, 0.84)
    stages: int = 2                         # 1: A1 straight into the latch, for comparison


# wiring budget per node in fF, to VSS, between each pair, and the extra on one side
BUDGET = {"PO": 8, "NO": 8, "P2": 8, "N2": 8, "X": 4, "Y": 4, "LP": 4, "LN": 4}
BUDGET_COUPLING = {("PO", "NO"): 0.5, ("P2", "N2"): 0.5}
BUDGET_SKEW = 0.1
PAIRS = (("PO", "NO"), ("X", "Y"), ("P2", "N2"), ("LP", "LN"))


def coupling_box(sizes: Sizes) -> tuple[float, float]:
    """C0's capm across and high in um, from the kit's area and perimeter terms."""
    if sizes.coupling_width is None:
        side = cap_side(COUPLING)
        return side, side
    grown = sizes.coupling_width + cappair.GROWTH
    return sizes.coupling_width, round(COUPLING / cappair.AREA_CAP / grown - cappair.GROWTH, 2)


def current(ibias: str | float) -> float:
    if isinstance(ibias, str):
        match = re.fullmatch(r"\s*(\d+\.?\d*|\.\d+)\s*(?:u|uA)?\s*", ibias)
        if not match:
            raise CellError(f"tail current {ibias!r} is not a number of uA such as 8u")
        ibias = float(match.group(1))
    check_range("tail current", ibias, IBIAS, " uA")
    units = ibias / UNIT_CURRENT
    if abs(units - round(units)) > 1e-6:
        raise CellError(f"tail current {ibias:g} uA is not a multiple of {UNIT_CURRENT:g} uA")
    return ibias


def split(ibias: float, ratio2: float) -> tuple[int, int]:
    """Tail units of A1 and A2; A2 keeps at least one."""
    units = round(ibias / UNIT_CURRENT)
    return units, max(round(units * ratio2), 1)


def name(ibias: float, cos: int, default: tuple[float, int]) -> str:
    if (ibias, cos) == default:
        return NAME
    return f"{NAME}_i{ibias:.1f}u_c{cos}f".replace(".", "p")


def wiring(skew: str = "A", stages: int = 2) -> list[str]:
    """The wiring budget as lumped capacitors; skew names the side of each pair that gets the extra."""
    if skew not in ("A", "B"):
        raise ValueError(f"skew is A or B, not {skew!r}")
    lines = ["", f"* wiring budget, {BUDGET_SKEW} fF more on side {skew}"]
    for first, second in PAIRS if stages == 2 else (PAIRS[0], PAIRS[3]):
        for index, node in enumerate((first, second)):
            extra = BUDGET_SKEW if "AB"[index] == skew else 0.0
            lines.append(f"Cw{node} {node} VSS {BUDGET[node] + extra:g}f")
    for (first, second), value in list(BUDGET_COUPLING.items())[:stages]:
        lines.append(f"Cw{first}{second} {first} {second} {value:g}f")
    return lines


def stage(prefix: str, tail: str, inputs: tuple[str, str], outputs: tuple[str, str], units: int,
          cells: dict, unit: tuple = TAIL_UNIT, dummies: bool = False) -> list[str]:
    """PMOS pair with its tail units from VBP and NMOS loads; the first input raises the first output."""
    plus, minus = inputs
    high, low = outputs
    lines = kit_row(f"T{prefix}_", units, f"TD{prefix} VBP VDD VDD", PFET, *unit)
    if dummies:
        # the right-hand dummy shares a drain with the last unit when the count is odd
        far = f"TD{prefix}" if units % 2 else "VDD"
        lines += [f"XT{prefix}_DL VDD VDD VDD VDD {PFET} w={unit[0]} l={unit[1]}",
                  f"XT{prefix}_DR {far} VDD VDD VDD {PFET} w={unit[0]} l={unit[1]}"]
    lines += [f"XSB{prefix} TD{prefix} {tail} BIAS_EN_B VDD {cells['bias']}",
              f"X{prefix}pair {low} {high} {plus} {minus} {tail} {tail} {cells['pair' + prefix]}",
              f"X{prefix}diode {high} {low} {high} {low} VSS VSS {cells['diode' + prefix]}"]
    if cells.get("cross" + prefix):
        lines.append(f"X{prefix}cross {high} {low} {low} {high} VSS VSS {cells['cross' + prefix]}")
    return lines


def output_lines(cell: dict, sizes: Sizes, gate: str = "AZ2", gate_b: str = "AZ2_B") -> tuple[list, list, list]:
    """S5 and S6, the StrongARM latch and the output inverters, as three groups of instance lines."""
    resets = [f"XS5 VCML LP {gate_b} {gate} VDD {cell['reset']}",
              f"XS6 VCML LN {gate_b} {gate} VDD {cell['reset']}"]
    w, l, fingers = sizes.latch_cross_n
    core = [f"Xlpair P Q LP LN LT VSS {cell['latch_pair']}",
            f"Xltail1 VSS LT LATCH VSS {cell['latch_tail']}",
            f"Xltail2 VSS LT LATCH VSS {cell['latch_tail']}",
            *kit_row("N3", fingers, "A B P VSS", NFET, w, l),
            *kit_row("N4", fingers, "B A Q VSS", NFET, w, l),
            f"Xlcross A B B A VDD VDD {cell['latch_cross']}",
            *[f"XR{index + 1} VDD {node} LATCH VDD {cell['precharge']}" for index, node in enumerate("ABPQ")]]
    n_w, p_w = sizes.inverter
    inverters = [f"XIN1 OUT A VSS VSS {NFET} w={n_w} l=0.15",
                 f"XIP1 OUT A VDD VDD {PFET} w={p_w} l=0.15",
                 f"XIN2 OUT_B B VSS VSS {NFET} w={n_w} l=0.15",
                 f"XIP2 OUT_B B VDD VDD {PFET} w={p_w} l=0.15"]
    return resets, core, inverters


def build(ibias: str | float = DEFAULT[0], cos: str | int = DEFAULT[1], sizes: Sizes = Sizes(),
          budget: str | None = None, default: tuple[float, int] = DEFAULT, top: str | None = None) -> tuple[str, str]:
    """The two-stage schematic as (subcircuit name, netlist); budget adds the wiring budget with that skew,
    and top names the subcircuit in place of the name that the values give."""
    ibias = current(ibias)
    c1 = cappair.value(cos)
    check_range("storage capacitance", c1, COS, " fF")
    c3 = sizes.storage2 or c1
    first, second = split(ibias, sizes.ratio2) if sizes.stages == 2 else (round(ibias / UNIT_CURRENT), 0)
    top = top or name(ibias, c1, default)

    parts = {
        "pair1": pair(sizes.pair1, "p"),
        "diode1": pair(sizes.diode1, "n"),
        "clamp": switch.build(sizes.switch_n, True, "n"),
        "select": switch.build(sizes.switch_n, False, "n"),
        "reset": switch.build(sizes.switch_p, True, "p"),
        "bias": switch.build(sizes.bias_gate, False, "p"),
        "equalizer": switch.build(sizes.equalizer or 0.42, False, "n"),
        "latch_pair": pair(sizes.latch_pair, "n"),
        "latch_cross": pair(sizes.latch_cross_p, "p"),
        "latch_tail": switch.build(sizes.latch_tail, False, "n"),
        "precharge": switch.build(sizes.latch_reset, False, "p"),
    }
    if sizes.stages == 2:
        parts |= {"pair2": pair(sizes.pair2, "p"), "diode2": pair(sizes.diode2, "n")}
    for key, size in (("cross1", sizes.cross1), ("cross2", sizes.cross2 if sizes.stages == 2 else None)):
        if size:
            parts[key] = pair(size, "n")
    cell = {key: part.name for key, part in parts.items()}

    lines = [f"* {top}: {sizes.stages} stages, written by vitos.blocks.two_stage "
             f"(tails {first} and {second} units of {UNIT_CURRENT:g} uA, C1 C2 {c1} fF, C3 C4 {c3} fF)"]
    for part in dict.fromkeys(part.spice for part in parts.values()):
        lines.append(part.rstrip())
    lines += [f".subckt {top} {PORTS}", "", "* A1 on CN and REF, its tail gated by BIAS_EN"]
    lines += stage("1", "TAIL1", ("CN", "REF"), ("PO", "NO"), first, cell, sizes.tail_unit, sizes.tail_dummies)
    storage, storage2 = cap_side(c1), cap_side(c3)
    across, high = coupling_box(sizes)
    lines += [
        "",
        "* coupling, storage and their switches",
        f"XC0 CN IN {cappair.MODEL} w={across:.2f} l={high:.2f}",
        f"XS0 VREF1 CN CLAMP CLAMP_B VSS {cell['clamp']}",
        f"XS1 VREF1 REF SELREF_B VSS {cell['select']}",
        f"XS2 VREF2 REF SELREF VSS {cell['select']}",
    ]
    if sizes.equalizer:
        # A saturated stage left alone with its tail off keeps its output split through the idle
        # frame, so both stages' outputs are shorted until BIAS_EN rises.
        lines += [f"XE1 PO NO BIAS_EN_B VSS {cell['equalizer']}"]
        if sizes.stages == 2:
            lines += [f"XE2 P2 N2 BIAS_EN_B VSS {cell['equalizer']}"]
    if sizes.stages == 2:
        lines += [
            f"XC1 X PO {cappair.MODEL} w={storage:.2f} l={storage:.2f}",
            f"XC2 Y NO {cappair.MODEL} w={storage:.2f} l={storage:.2f}",
            f"XS3 VREF1 X AZ1 AZ1_B VSS {cell['clamp']}",
            f"XS4 VREF1 Y AZ1 AZ1_B VSS {cell['clamp']}",
            "",
            "* A2 on X and Y",
            *stage("2", "TAIL2", ("X", "Y"), ("P2", "N2"), second, cell, sizes.tail_unit, sizes.tail_dummies),
            f"XC3 LP P2 {cappair.MODEL} w={storage2:.2f} l={storage2:.2f}",
            f"XC4 LN N2 {cappair.MODEL} w={storage2:.2f} l={storage2:.2f}",
        ]
    else:
        # one stage: C1 and C2 reach the latch, and AZ1 releases them
        lines += [
            f"XC1 LP PO {cappair.MODEL} w={storage:.2f} l={storage:.2f}",
            f"XC2 LN NO {cappair.MODEL} w={storage:.2f} l={storage:.2f}",
        ]
    gate, gate_b = ("AZ2", "AZ2_B") if sizes.stages == 2 else ("AZ1", "AZ1_B")
    resets, core, inverters = output_lines(cell, sizes, gate, gate_b)
    lines += [*resets, "", "* StrongARM latch: LP high pulls A low, and OUT is A inverted", *core,
              "", "* equal output inverters", *inverters]
    if budget:
        lines += wiring(budget, sizes.stages)
    lines += [".ends", ""]
    return top, "\n".join(lines)
