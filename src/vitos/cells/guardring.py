"""Closed tap ring around a cell that was already generated."""

from pathlib import Path

from .common import CellError, CellOutput
from . import rules, tcl

SPACING = 0.6
LAYERS = {
    "p": {"diff": "psd", "contact": "psc", "rail": "VSS"},
    "n": {"diff": "nsd", "contact": "nsc", "rail": "VDD"},
}

CHILD = """\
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
"""

# a ring around $bounds, the box in internal units of what it guards
RING = """\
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
ring [expr {{$llx + {li_inset}}}] [expr {{$lly + {li_inset}}}] [expr {{$urx - {li_inset}}}] [expr {{$ury - {li_inset}}}] {li_width} li
set x [expr {{$llx + {width} / 2.0}}]
set y [expr {{($lly + $ury) / 2.0}}]
box [expr {{$x - {cut}}}]um [expr {{$y - {cut}}}]um [expr {{$x + {cut}}}]um [expr {{$y + {cut}}}]um
paint mcon
box [expr {{$x - {pad}}}]um [expr {{$y - {pad}}}]um [expr {{$x + {pad}}}]um [expr {{$y + {pad}}}]um
paint metal1
box ${{x}}um ${{y}}um ${{x}}um ${{y}}um
label {rail} FreeSans 0.1um 0 0 0 c metal1
port make
"""

# An n ring around p devices shares their well, so the well is filled across it.
FILLED_WELL = """\
box [expr {{$llx - {margin}}}]um [expr {{$lly - {margin}}}]um [expr {{$urx + {margin}}}]um [expr {{$ury + {margin}}}]um
paint nwell
"""

WELL_RING = """\
ring [expr {{$llx - {margin}}}] [expr {{$lly - {margin}}}] [expr {{$urx + {margin}}}] [expr {{$ury + {margin}}}] {width} nwell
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
    if around.startswith("guardring_"):
        raise CellError(f"'{around}' already has a ring (put the ring around the cell inside it)")
    child = cells / around / f"{around}.mag"
    inner = cells / around / f"{around}.spice"
    if not child.is_file() or not inner.is_file():
        raise CellError(f"no generated cell '{around}' under {cells} to put a ring around")
    spice = inner.read_text()
    ports = ""
    for line in spice.splitlines():
        if line.lower().startswith(".subckt"):
            ports = " ".join(line.split()[2:])
    found = {device for device in ("n", "p") if f"{device}fet" in spice}
    mixed = found == {"n", "p"} and {"VDD", "VSS"} <= set(ports.split())
    if mixed and kind == "n":
        raise CellError(f"'{around}' holds both device types, so only a p ring (on VSS) can go around it")
    if not mixed and (len(found) != 1 or "B" not in ports.split()):
        raise CellError(f"'{around}' is neither a one-type primitive with a bulk port B "
                        "nor a cell of both types with ports VDD and VSS")

    # A ring of the bulk's own type sits on that bulk (substrate or well) and
    # takes the cell's port B; otherwise it is a rail of its own. Around a cell of
    # both types a p ring sits on the substrate, which is the cell's VSS.
    on_bulk = mixed or found != {kind}
    if mixed:
        rail = "VSS"
    else:
        rail = "B" if on_bulk else LAYERS[kind]["rail"]
    name = f"guardring_{kind}_{around}"
    script = (f"path search [concat [path search] {child.parent.resolve()}]\n"
              + tcl.HEADER + CHILD.format(top=name, child=around) + ring(kind, on_bulk, rail)
              + tcl.FLATTEN.format(top=name) + copy_labels(child) + tcl.SAVE.format(top=name))

    netlist = "\n".join([
        spice.rstrip(),
        f"* {name}: written by vitos.cells.guardring",
        f".subckt {name} {ports}" + ("" if rail in ports.split() else f" {rail}"),
        f"Xcore {ports} {around}",
        ".ends",
        "",
    ])
    return CellOutput(name, script, netlist)


def ring(kind: str, on_bulk: bool, bulk: str = "B") -> str:
    """Tcl for a closed ring around $bounds, labelled with the bulk's port when it sits on the guarded
    devices' bulk."""
    layers = LAYERS[kind]
    width = rules.TAP_WIDTH
    well = ""
    if kind == "n" and on_bulk:
        well = FILLED_WELL.format(margin=rules.NWELL_OVER_NTAP)
    elif kind == "n":
        margin = max(rules.NWELL_OVER_NTAP, (rules.NWELL_WIDTH - width) / 2)
        well = WELL_RING.format(margin=f"{margin:.3f}", width=f"{width + 2 * margin:.3f}")
    return RING.format(
        spacing=SPACING, width=f"{width:.3f}", well=well,
        diff=layers["diff"], surround=rules.TAP_ENCLOSURE, contact=rules.LICON,
        contact_layer=layers["contact"], li_inset=rules.TAP_ENCLOSURE - rules.LI_END_ENCLOSURE,
        li_width=f"{rules.LI_PAD_LONG:.3f}", cut=rules.MCON / 2, pad=rules.MCON_PAD_LONG / 2,
        rail=bulk if on_bulk else layers["rail"],
    )
