"""Two of IHP SG13G2's layout rules, measured on a drawn GDS with the klayout module.

The specification asks for two of the kit's rules to be measured by a script of
the project's own as well as by the kit's DRC deck:

LU.b  Every part of an N+ area outside a well lies within 20 um of a substrate
      tie. The layers and derivations are the kit deck's (ihp-sg13g2.drc,
      "COMMON DERIVATIONS": pwell, nactiv, pactiv, ptap, nact_fet; rule LU.b in
      rule_decks/feol/7_2_latchup.drc):
          pwell    = CHIP - pwell_block - nwell_drw - (digisub_drw rim, 1 nm)
          nactiv   = activ_drw - (psd_drw + nsd_block)
          ptap     = (activ_drw & psd_drw) & pwell        the substrate ties
          nact_fet = nactiv & pwell                       the N+ areas
      The kit's deck passes an N+ area that touches its ties grown by 20 um
      (octagon sizing, 40 steps of 0.5 um): a long area can pass with its far end
      beyond 20 um, and the octagon reaches up to 21.6 um off its axes. This
      script holds every part of the area to a Euclidean 20 um: the ties are
      grown by a 256-sided polygon inscribed in the 20 um circle (exact on the
      axes, at most 1.5 nm short between them, so it never passes a part that
      is farther), and what of the N+ is left outside counts. It prints the
      number of N+ areas with any part beyond 20 um and the worst distance of
      any part of any N+ area to its nearest tie (bisection to 1 database unit;
      inf when there is N+ and no tie, 0 when there is no N+ area).

M1.e, M1.f, M2.e to M5.e, M2.f to M5.f, TM2.bR
      The space beside a wide line, over a parallel run (rule names and layers
      from rule_decks/beol/5_16_metal1.drc, 5_17_metaln.drc, 5_25_topmetal2.drc):
          Metal1     wider than 0.3 um,  run above 1 um:   0.22 um   (M1.e)
          Metal1     wider than 10 um,   run above 10 um:  0.6 um    (M1.f)
          Metal2..5  wider than 0.39 um, run above 1 um:   0.24 um   (Mn.e)
          Metal2..5  wider than 10 um,   run above 10 um:  0.6 um    (Mn.f)
          TopMetal2  wider than 5 um,    run above 50 um:  5 um      (TM2.bR)
      The wide part of a layer is what survives an opening by half the width
      (shrink, then grow back), so only parts strictly wider than the limit
      remain. Every edge of the layer is measured against every edge of the
      wide part (projection metrics: facing edges only, the run being the
      length over which they face each other below the limit); the run must
      exceed its limit by at least 1 database unit. Shielding is off: with it
      on, klayout's separation check lets the wide part's own coincident
      edges hide the gap between two wide lines. Each rule prints the number
      of violating gaps (edge-pair markers, merged, one per gap).

Usage:  python3 -m layout.rules FILE.gds [CELL]
        python3 layout/rules.py FILE.gds [CELL]

Without CELL the GDS must hold one top cell. Layer numbers are read from the
kit's deck, $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/
layers_def.drc (PDK_ROOT defaults to /opt/pdk). Output: `rules.NAME = VALUE`
lines. Exit status 0 when every rule's count is zero, 1 when any count is above
zero, 2 when the check can't run (GDS missing or unreadable, cell missing or
not one top cell, a layer not resolved from the deck, a limit off the GDS's
database grid).
"""

import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

# The specification's limits, in um. Each rule: (name, kit layer name, width
# above which a line is wide, run above which the space applies, space). The
# 0.6 um space beside lines wider than 10 um over runs above 10 um is held on
# Metal1 as on Metal2 to 5, as the kit's deck does (M1.f, Mn.f).
LU_B_UM = 20.0
WIDE_SPACE_RULES = [
    ("m1_e", "metal1_drw", 0.3, 1.0, 0.22),
    ("m1_f", "metal1_drw", 10.0, 10.0, 0.6),
    *[rule for n in range(2, 6) for rule in (
        (f"m{n}_e", f"metal{n}_drw", 0.39, 1.0, 0.24),
        (f"m{n}_f", f"metal{n}_drw", 10.0, 10.0, 0.6),
    )],
    ("tm2_br", "topmetal2_drw", 5.0, 50.0, 5.0),
]
LU_B_LAYERS = ["activ_drw", "psd_drw", "nsd_block", "nwell_drw", "pwell_block", "digisub_drw"]
DISC_SIDES = 256  # inscribed polygon: 20 um * (1 - cos(pi / 256)) = 1.5 nm short at most

DECK = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/layers_def.drc")


class RulesError(Exception):
    """The check can't run: a missing or unreadable input, cell or layer."""


def kit_layers(pdk_root=None):
    """Layer name -> (layer, datatype), as the kit's DRC deck defines them."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT") or "/opt/pdk")
    deck = root / DECK
    try:
        text = deck.read_text()
    except OSError as err:
        raise RulesError(f"can't read the kit's layer definitions {deck}: {err}") from err
    found = {}
    for name, layer, datatype in re.findall(
        r"^\s*(\w+)\s*=\s*get_polygons\(\s*(\d+)\s*,\s*(\d+)\s*\)", text, re.M
    ):
        pair = (int(layer), int(datatype))
        if found.get(name, pair) != pair:
            raise RulesError(f"{deck} defines {name} twice, as {found[name]} and {pair}")
        found[name] = pair
    needed = LU_B_LAYERS + sorted({rule[1] for rule in WIDE_SPACE_RULES})
    missing = [name for name in needed if name not in found]
    if missing:
        raise RulesError(f"layers not resolved from {deck}: {', '.join(missing)}")
    return {name: found[name] for name in needed}


def read_top(gds, cell=None):
    """The layout and its top cell (the named cell, or the one top cell)."""
    path = Path(gds)
    if not path.is_file():
        raise RulesError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise RulesError(f"can't read {path}: {err}") from err
    if layout.cells() == 0:
        raise RulesError(f"{path} holds no cell")
    if cell:
        top = layout.cell(cell)
        if top is None:
            raise RulesError(f"{path} has no cell {cell}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(sorted(c.name for c in tops))
            raise RulesError(f"{path} has {len(tops)} top cells ({names}): name one")
        top = tops[0]
    return layout, top


def to_dbu(layout, um, what):
    """A length in um as a whole number of database units, or RulesError."""
    value = um / layout.dbu
    whole = round(value)
    if abs(value - whole) > 1e-6:
        raise RulesError(f"{what} ({um} um) is not a whole number of database units ({layout.dbu} um)")
    return whole


def flat(layout, top, pair):
    """The merged, flattened shapes of one layer (empty when the GDS lacks it)."""
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def disc(radius):
    """A polygon inscribed in the circle of `radius` (dbu) about the origin:
    vertices on the axes are exact, the others rounded towards the centre."""
    points = []
    for k in range(DISC_SIDES):
        angle = 2 * math.pi * k / DISC_SIDES
        x, y = radius * math.cos(angle), radius * math.sin(angle)
        points.append(db.Point(int(x), int(y)))  # int() truncates towards zero
    return db.Polygon(points)


def within(ties, reach):
    """The area within `reach` (dbu) of the ties, never beyond it."""
    grown = ties.minkowski_sum(disc(reach)) + ties
    grown.merge()
    return grown


def lu_b(layout, top, layers):
    """LU.b figures: N+ areas, ties, N+ areas with a part beyond 20 um, worst distance (um)."""
    region = {name: flat(layout, top, layers[name]) for name in LU_B_LAYERS}
    chip = db.Region(top.bbox())
    digisub = region["digisub_drw"]
    digisub_rim = digisub - digisub.sized(-max(1, round(0.001 / layout.dbu)))  # the kit's digisub_gap, 1 nm
    pwell = chip - region["pwell_block"] - region["nwell_drw"] - digisub_rim
    nactiv = region["activ_drw"] - (region["psd_drw"] + region["nsd_block"])
    pactiv = region["activ_drw"] & region["psd_drw"]
    ties = (pactiv & pwell).merged()
    nplus = (nactiv & pwell).merged()

    limit = to_dbu(layout, LU_B_UM, "LU.b distance")
    figures = {"lu_b_nplus_areas": nplus.count(), "lu_b_ties": ties.count()}
    if nplus.is_empty():
        figures.update(lu_b=0, lu_b_worst_um=0.0)
        return figures
    if ties.is_empty():
        figures.update(lu_b=nplus.count(), lu_b_worst_um=math.inf)
        return figures

    beyond = nplus - within(ties, limit)
    figures["lu_b"] = nplus.interacting(beyond).count()

    box = nplus.bbox() + ties.bbox()
    high = limit if beyond.is_empty() else int(math.ceil(math.hypot(box.width(), box.height()))) + 1
    figures["lu_b_worst_um"] = worst_distance(nplus, ties, high) * layout.dbu
    return figures


def worst_distance(nplus, ties, high):
    """The least reach (dbu) from the ties that leaves no N+ outside, by
    bisection between 0 and `high`. Each step tests only what the last short
    reach left outside, against the ties that can reach it."""
    low, rest = 0, nplus
    while high - low > 1:
        middle = (low + high) // 2
        near = ties.interacting(db.Region(rest.bbox().enlarged(middle, middle)))
        left = rest - within(near, middle)
        if left.is_empty():
            high = middle
        else:
            low, rest = middle, left
    return high


def wide_space(layout, metal, width_um, run_um, space_um, what):
    """Gaps narrower than `space` beside a part wider than `width`, over a run above `run`."""
    width = to_dbu(layout, width_um, f"{what} width")
    if width % 2:
        raise RulesError(f"{what} width ({width_um} um) is an odd number of database units")
    run = to_dbu(layout, run_um, f"{what} run")
    space = to_dbu(layout, space_um, f"{what} space")
    half = width // 2
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0
    pairs = metal.separation_check(
        wide, space, False, db.Metrics.Projection, None, run + 1, None, False
    )
    markers = pairs.polygons(1)
    markers.merge()
    return markers.count()


def measure(gds, cell=None, pdk_root=None):
    """Every figure for one GDS, in print order (name -> value)."""
    layers = kit_layers(pdk_root)
    layout, top = read_top(gds, cell)
    figures = {"gds": Path(gds).name}
    figures.update(measure_cell(layout, top, layers))
    return figures


def measure_cell(layout, top, layers):
    """Every figure for one cell of a layout that is already read."""
    figures = {"cell": top.name}
    figures.update(lu_b(layout, top, layers))
    metals = {}
    for name, layer, width, run, space in WIDE_SPACE_RULES:
        if layer not in metals:
            metals[layer] = flat(layout, top, layers[layer])
        figures[name] = wide_space(layout, metals[layer], width, run, space, name)
    return figures


COUNTS = ["lu_b"] + [rule[0] for rule in WIDE_SPACE_RULES]


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) not in (1, 2) or args[0].startswith("-"):
        print("usage: python3 -m layout.rules FILE.gds [CELL]", file=sys.stderr)
        return 2
    try:
        figures = measure(args[0], args[1] if len(args) == 2 else None)
    except RulesError as err:
        print(f"rules: error: {err}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        if isinstance(value, float):
            value = "inf" if math.isinf(value) else f"{value:.3f}"
        print(f"rules.{name} = {value}")
    failed = [name for name in COUNTS if figures[name] > 0]
    if failed:
        print(f"rules: FAIL {figures['gds']} ({figures['cell']}): {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
