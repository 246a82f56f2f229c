"""Schematic of the offset-cancelled pixel comparator, built from the primitives' subcircuits."""

import dataclasses
import re

from ..cells import cappair, diffpair, switch
from ..cells.common import CellError, CellOutput, check_range
from . import oos_layout

NAME = "oos_comparator"
PORTS = ("VDD VSS IN VREF1 VREF2 VCML VBP CLAMP CLAMP_B AZ AZ_B SELREF SELREF_B "
         "LATCH OUT OUT_B")
PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"

# The tail is made of units of the column reference's own size. The column feeds
# UNIT_CURRENT into one reference unit, so the tail carries ibias with
# ibias / UNIT_CURRENT units.
TAIL_UNIT = (1.0, 1.0)        # w, l in um, as in mirror_p_r1to4_w1p00_l1p00_cc
UNIT_CURRENT = 0.5            # uA
IBIAS = (1.0, 4.0)            # uA, in steps of UNIT_CURRENT
COS = (20, 30)                # fF, each storage capacitor; larger ones reach the channel over the latch
COUPLING = 50                 # fF, C0
DEFAULT = {"ibias": 3.0, "cos": 25}


@dataclasses.dataclass(frozen=True)
class Sizes:
    input_pair: tuple = (2.0, 0.4, 4)       # w, l, fingers, PMOS
    diode_load: tuple = (0.48, 1.0, 2)      # NMOS
    cross_load: tuple = (0.42, 1.0, 2)      # NMOS, ratio 0.875 to the diode
    switch_n: float = 0.42                  # S0, S1, S2
    switch_p: float = 0.42                  # S3, S4
    latch_pair: tuple = (1.0, 1.0, 4)       # NMOS input pair, 2 um2 a side
    latch_cross_n: tuple = (1.0, 0.5, 2)    # two fingers a side
    latch_cross_p: tuple = (1.0, 0.5, 4)    # PMOS pair, two fingers a side, 1 um2 a side
    latch_tail: float = 1.0                 # two switches of two fingers each, gate LATCH
    latch_reset: float = 0.42               # four reset switches
    inverter: tuple = (0.42, 0.84)          # NMOS and PMOS width, l 0.15


def tail_units(ibias: str | float) -> int:
    """Units in the tail for a current such as 3.5u, which must be a whole number of units."""
    if isinstance(ibias, str):
        match = re.fullmatch(r"\s*(\d+\.?\d*|\.\d+)\s*(?:u|uA)?\s*", ibias)
        if not match:
            raise CellError(f"tail current {ibias!r} is not a number of uA such as 3.5u")
        ibias = float(match.group(1))
    check_range("tail current", ibias, IBIAS, " uA")
    units = ibias / UNIT_CURRENT
    if abs(units - round(units)) > 1e-6:
        raise CellError(f"tail current {ibias:g} uA is not a multiple of {UNIT_CURRENT:g} uA")
    return round(units)


def name(ibias: float, cos: int) -> str:
    """The signed-off block is plain oos_comparator; other values name a variant."""
    if {"ibias": ibias, "cos": cos} == DEFAULT:
        return NAME
    return f"{NAME}_i{ibias:.1f}u_c{cos}f".replace(".", "p")


def pair(size: tuple, kind: str) -> CellOutput:
    """A matched pair with one dummy at each end, ABAB for one finger a side and ABBA above."""
    w, l, fingers = size
    return diffpair.build(w, l, fingers, "ABAB" if fingers == 2 else "ABBA", 1, kind)


def kit_row(prefix: str, count: int, nets: str, model: str, w: float, l: float) -> list[str]:
    """count one-finger kit devices in parallel, each its own instance."""
    return [f"X{prefix}{index + 1} {nets} {model} w={w} l={l}" for index in range(count)]


def build(ibias: str | float = DEFAULT["ibias"], cos: str | int = DEFAULT["cos"],
          sizes: Sizes = Sizes()) -> CellOutput:
    units = tail_units(ibias)
    current = units * UNIT_CURRENT
    c_ff = cappair.value(cos)
    check_range("storage capacitance", c_ff, COS, " fF")
    top = name(current, c_ff)

    parts = {
        "pair": pair(sizes.input_pair, "p"),
        "diode": pair(sizes.diode_load, "n"),
        "cross": pair(sizes.cross_load, "n"),
        "clamp": switch.build(sizes.switch_n, True, "n"),
        "select": switch.build(sizes.switch_n, False, "n"),
        "reset": switch.build(sizes.switch_p, True, "p"),
        "latch_pair": pair(sizes.latch_pair, "n"),
        "latch_cross": pair(sizes.latch_cross_p, "p"),
        "latch_tail": switch.build(sizes.latch_tail, False, "n"),
        "precharge": switch.build(sizes.latch_reset, False, "p"),
    }
    cell = {key: part.name for key, part in parts.items()}
    side = oos_layout.cap_side(COUPLING)
    storage = oos_layout.cap_side(c_ff)
    n_w, p_w = sizes.inverter

    lines = [f"* {top}: written by vitos.blocks.oos_comparator (tail {current:g} uA, storage {c_ff} fF)"]
    for part in dict.fromkeys(part.spice for part in parts.values()):
        lines.append(part.rstrip())
    lines += [f".subckt {top} {PORTS}", "", "* preamplifier: PMOS pair on CN and REF, NMOS diode and cross-coupled loads"]
    lines += kit_row("T", units, "TAIL VBP VDD VDD", PFET, *TAIL_UNIT)
    lines += [
        f"Xpair NO PO CN REF TAIL TAIL {cell['pair']}",
        f"Xdiode PO NO PO NO VSS VSS {cell['diode']}",
        f"Xcross PO NO NO PO VSS VSS {cell['cross']}",
        "",
        "* coupling, storage and their switches",
        f"XC0 CN IN {cappair.MODEL} w={side:.2f} l={side:.2f}",
        f"XC1 X PO {cappair.MODEL} w={storage:.2f} l={storage:.2f}",
        f"XC2 Y NO {cappair.MODEL} w={storage:.2f} l={storage:.2f}",
        f"XS0 VREF1 CN CLAMP CLAMP_B VSS {cell['clamp']}",
        f"XS1 VREF1 REF SELREF_B VSS {cell['select']}",
        f"XS2 VREF2 REF SELREF VSS {cell['select']}",
        f"XS3 VCML X AZ_B AZ VDD {cell['reset']}",
        f"XS4 VCML Y AZ_B AZ VDD {cell['reset']}",
        "",
        "* StrongARM latch: X high pulls A low, and OUT is A inverted",
        f"Xlpair P Q X Y LT VSS {cell['latch_pair']}",
        f"Xltail1 VSS LT LATCH VSS {cell['latch_tail']}",
        f"Xltail2 VSS LT LATCH VSS {cell['latch_tail']}",
    ]
    w, l, fingers = sizes.latch_cross_n
    lines += kit_row("N3", fingers, "A B P VSS", NFET, w, l)
    lines += kit_row("N4", fingers, "B A Q VSS", NFET, w, l)
    lines += [f"Xlcross A B B A VDD VDD {cell['latch_cross']}"]
    lines += [f"XR{index + 1} VDD {node} LATCH VDD {cell['precharge']}" for index, node in enumerate("ABPQ")]
    lines += [
        "",
        "* equal output inverters",
        f"XIN1 OUT A VSS VSS {NFET} w={n_w} l=0.15",
        f"XIP1 OUT A VDD VDD {PFET} w={p_w} l=0.15",
        f"XIN2 OUT_B B VSS VSS {NFET} w={n_w} l=0.15",
        f"XIP2 OUT_B B VDD VDD {PFET} w={p_w} l=0.15",
        ".ends",
        "",
    ]
    return CellOutput(top, oos_layout.layout(units, c_ff, COUPLING).tcl(top), "\n".join(lines))
