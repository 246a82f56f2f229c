"""Closed tap ring around a cell that was already generated."""

from pathlib import Path

from .common import CellError, CellOutput
from . import tcl

SPACING = 0.6
CONTACT = 0.17
DIFF_SURROUND = 0.12
LI_SURROUND = 0.08
NWELL_SURROUND = 0.18
LAYERS = {
    "p": {"diff": "psd", "contact": "psc", "rail": "VSS"},
    "n": {"diff": "nsd", "contact": "nsc", "rail": "VDD"},
}

RING = """\
load {child} -silent
select top cell
set inner [box values]
load {top}_tree -silent
box 0 0 0 0
getcell {child}
identify core
select top cell
set bounds [box values]
set dx [expr {{([lindex $bounds 0] - [lindex $inner 0]) * 0.005}}]
set dy [expr {{([lindex $bounds 1] - [lindex $inner 1]) * 0.005}}]
proc ring {{x1 y1 x2 y2 width layer}} {{
    foreach side [list \\
        [list $x1 $y1 $x2 [expr {{$y1 + $width}}]] \\
        [list $x1 [expr {{$y2 - $width}}] $x2 $y2] \\
        [list $x1 $y1 [expr {{$x1 + $width}}] $y2] \\
        [list [expr {{$x2 - $width}}] $y1 $x2 $y2]] {{
        lassign $side a b c d
        box ${{a}}um ${{b}}um ${{c}}um ${{d}}um
        paint $layer
    }}
}}
lassign $bounds llx lly urx ury
set llx [expr {{$llx * 0.005 - {spacing} - {width}}}]
set lly [expr {{$lly * 0.005 - {spacing} - {width}}}]
set urx [expr {{$urx * 0.005 + {spacing} + {width}}}]
set ury [expr {{$ury * 0.005 + {spacing} + {width}}}]
{well}ring $llx $lly $urx $ury {width} {diff}
ring [expr {{$llx + {surround}}}] [expr {{$lly + {surround}}}] [expr {{$urx - {surround}}}] [expr {{$ury - {surround}}}] {contact} {contact_layer}
ring [expr {{$llx + {surround} - {li}}}] [expr {{$lly + {surround} - {li}}}] [expr {{$urx - {surround} + {li}}}] [expr {{$ury - {surround} + {li}}}] {li_width} li
set mark [expr {{$llx + {surround} + {contact} / 2.0}}]
box ${{mark}}um [expr {{($lly + $ury) / 2.0}}]um ${{mark}}um [expr {{($lly + $ury) / 2.0}}]um
label {rail} FreeSans 0.1um 0 0 0 c li
port make
"""


LABEL_LAYERS = {"via1": "metal2", "via2": "metal3", "mcon": "metal1", "licon": "li"}


def copy_labels(mag: Path) -> str:
    """Port labels of the inner cell, repeated in the flat top cell, since flatten -dotoplabels drops them."""
    out = []
    for line in mag.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("flabel", "rlabel"):
            continue
        layer = LABEL_LAYERS.get(fields[1], fields[1])
        x, y, text = int(fields[2]) * 0.005, int(fields[3]) * 0.005, fields[-1]
        out.append(f"set x [expr {{{x:.3f} + $dx}}]\nset y [expr {{{y:.3f} + $dy}}]\n"
                   f"box ${{x}}um ${{y}}um ${{x}}um ${{y}}um\n"
                   f"label {text} FreeSans 0.1um 0 0 0 c {layer}\nport make\n")
    return "".join(out)


def build(around: str, kind: str, cells: Path) -> CellOutput:
    if kind not in LAYERS:
        raise CellError(f"unknown ring type '{kind}' (use p or n)")
    child = cells / around / f"{around}.mag"
    if not child.is_file():
        raise CellError(f"no generated cell '{around}' under {cells} to put a ring around")
    layers = LAYERS[kind]
    inner = cells / around / f"{around}.spice"
    spice = inner.read_text() if inner.is_file() else ""
    ports = ""
    for line in spice.splitlines():
        if line.lower().startswith(".subckt"):
            ports = " ".join(line.split()[2:])

    # A p ring around NMOS devices sits on their own bulk, the substrate.
    rail = layers["rail"]
    if kind == "p" and "nfet" in spice and ports.split()[-1:] == ["B"]:
        rail = "B"
    width = CONTACT + 2 * DIFF_SURROUND
    name = f"guardring_{kind}_{around}"
    well = ""
    if kind == "n":
        well = (f"ring [expr {{$llx - {NWELL_SURROUND}}}] [expr {{$lly - {NWELL_SURROUND}}}] "
                f"[expr {{$urx + {NWELL_SURROUND}}}] [expr {{$ury + {NWELL_SURROUND}}}] "
                f"{width + 2 * NWELL_SURROUND:.3f} nwell\n")
    body = RING.format(
        top=name, child=around, spacing=SPACING, width=f"{width:.3f}", diff=layers["diff"],
        well=well, surround=DIFF_SURROUND, contact=CONTACT, contact_layer=layers["contact"],
        li=LI_SURROUND, li_width=f"{CONTACT + 2 * LI_SURROUND:.3f}", rail=rail,
    )
    script = (f"path search [concat [path search] {child.parent.resolve()}]\n"
              + tcl.HEADER + body + tcl.FOOTER.format(top=name, wiring=copy_labels(child)))

    netlist = "\n".join([
        spice.rstrip(),
        f"* {name}: written by vitos.cells.guardring",
        f".subckt {name} {ports}" + ("" if rail in ports.split() else f" {rail}"),
        f"Xcore {ports} {around}",
        ".ends",
        "",
    ])
    return CellOutput(name, script, netlist)
