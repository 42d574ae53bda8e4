"""layout/rules.py against small GDS cases that each test draws with klayout.db
in its own tmp folder: each rule just inside and just outside its limits, the
wide line on either side of its neighbour, N+ areas on either side of their
tie, and missing, garbled or unresolvable inputs, which must fail."""

import math
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import rules

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
STDCELL_GDS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

# Kit layers (layers_def.drc of the kit's KLayout DRC deck), typed in for the cases.
ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)
NARROW = 0.2  # um, the neighbour line's width


def draw(path, shapes, top="top"):
    """Write a GDS of one top cell holding (layer, (x1, y1, x2, y2) in um) boxes."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, (x1, y1, x2, y2) in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def figures(tmp_path, shapes):
    return rules.measure(draw(tmp_path / "case.gds", shapes))


def run_cli(*args, env=None, script=False):
    command = [sys.executable, "layout/rules.py"] if script else [sys.executable, "-m", "layout.rules"]
    return subprocess.run(command + [str(a) for a in args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def printed(stdout):
    lines = stdout.strip().splitlines()
    out = {}
    for line in lines:
        name, equals, value = line.partition(" = ")
        assert equals and name.startswith("rules."), line
        out[name[len("rules."):]] = value
    return out


# --- wide-line spacing -------------------------------------------------------

def pair(layer, side, width, space, length=5.0, run=None, narrow=NARROW):
    """A wide line of `width` and a narrow neighbour on `side` of it, `space`
    apart; the neighbour faces the wide line over `run` (its whole length by
    default), the wide line being `length` long."""
    run = length if run is None else run
    wide = (0.0, 0.0, width, length)
    if side == "right":
        near = (width + space, 0.0, width + space + narrow, run)
    elif side == "left":
        near = (-space - narrow, 0.0, -space, run)
    else:  # above or below: the same pair turned by 90 degrees
        wide = (0.0, 0.0, length, width)
        y = width + space if side == "above" else -space - narrow
        near = (0.0, y, run, y + narrow)
    return [(layer, wide), (layer, near)]


SIDES = ["left", "right", "above", "below"]


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("space, count", [(0.21, 1), (0.23, 0)])
def test_metal1_space_beside_a_wide_line_on_each_side(tmp_path, side, space, count):
    got = figures(tmp_path, pair(METAL[1], side, 0.5, space))
    assert got["m1_e"] == count
    assert got["m1_f"] == 0


@pytest.mark.parametrize("width, count", [(0.30, 0), (0.31, 1)])
def test_metal1_wide_means_wider_than_0p3(tmp_path, width, count):
    assert figures(tmp_path, pair(METAL[1], "right", width, 0.20))["m1_e"] == count


@pytest.mark.parametrize("run, count", [(0.99, 0), (1.00, 0), (1.01, 1)])
def test_metal1_run_above_1um(tmp_path, run, count):
    assert figures(tmp_path, pair(METAL[1], "above", 0.5, 0.21, run=run))["m1_e"] == count


@pytest.mark.parametrize("overlap, count", [(0.99, 0), (1.01, 1)])
def test_the_run_is_where_the_lines_face_not_the_neighbours_length(tmp_path, overlap, count):
    # The neighbour is 5 um long but passes the wide line's end, facing it over `overlap`.
    shapes = [(METAL[1], (0.0, 0.0, 5.0, 0.5)),
              (METAL[1], (5.0 - overlap, 0.71, 10.0 - overlap, 0.71 + NARROW))]
    assert figures(tmp_path, shapes)["m1_e"] == count


@pytest.mark.parametrize("space, count", [(0.21, 1), (0.23, 0)])
def test_two_wide_lines(tmp_path, space, count):
    shapes = [(METAL[1], (0.0, 0.0, 5.0, 0.5)), (METAL[1], (0.0, 0.5 + space, 5.0, 1.0 + space))]
    assert figures(tmp_path, shapes)["m1_e"] == count


def test_a_notch_inside_one_wide_polygon(tmp_path):
    # A U of 1.4 um arms, 0.21 um apart over 2.5 um.
    shapes = [(METAL[1], (0.0, 0.0, 3.01, 0.5)), (METAL[1], (0.0, 0.5, 1.4, 3.0)),
              (METAL[1], (1.61, 0.5, 3.01, 3.0))]
    assert figures(tmp_path, shapes)["m1_e"] == 1


def test_two_narrow_lines_and_two_layers_are_not_the_rule(tmp_path):
    shapes = [(METAL[1], (0.0, 0.0, 5.0, 0.3)), (METAL[1], (0.0, 0.5, 5.0, 0.8)),  # both 0.3 um
              (METAL[1], (10.0, 0.0, 15.0, 1.0)), (METAL[2], (10.0, 1.05, 15.0, 1.25))]
    got = figures(tmp_path, shapes)
    assert got["m1_e"] == 0 and got["m2_e"] == 0


def test_each_gap_counts_once(tmp_path):
    shapes = pair(METAL[1], "left", 0.5, 0.21) + [(METAL[1], (0.71, 0.0, 0.91, 5.0))]
    assert figures(tmp_path, shapes)["m1_e"] == 2


@pytest.mark.parametrize("side", ["left", "above"])
@pytest.mark.parametrize("space, width, run, count", [
    (0.59, 10.01, 12.0, 1), (0.61, 10.01, 12.0, 0),   # space
    (0.59, 10.00, 12.0, 0),                           # not wider than 10 um
    (0.59, 10.01, 9.99, 0), (0.59, 10.01, 10.01, 1),  # run
])
def test_metal1_very_wide_line(tmp_path, side, space, width, run, count):
    got = figures(tmp_path, pair(METAL[1], side, width, space, length=12.0, run=run))
    assert got["m1_f"] == count
    assert got["m1_e"] == 0


@pytest.mark.parametrize("n", [2, 3, 4, 5])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("space, count", [(0.23, 1), (0.25, 0)])
def test_metal2_to_5_space_beside_a_wide_line(tmp_path, n, side, space, count):
    got = figures(tmp_path, pair(METAL[n], side, 0.45, space))
    assert got[f"m{n}_e"] == count
    assert sum(got[f"m{k}_e"] for k in range(1, 6)) == count  # no other layer's rule


@pytest.mark.parametrize("n", [2, 3, 4, 5])
@pytest.mark.parametrize("width, run, count", [
    (0.39, 5.0, 0), (0.40, 5.0, 1),   # wider than 0.39 um
    (0.45, 0.99, 0), (0.45, 1.01, 1),  # run above 1 um
])
def test_metal2_to_5_width_and_run(tmp_path, n, width, run, count):
    assert figures(tmp_path, pair(METAL[n], "right", width, 0.23, run=run))[f"m{n}_e"] == count


def test_metal2_is_not_held_to_metal1s_width(tmp_path):
    # 0.35 um is wide on Metal1 and not on Metal2: a 0.21 um gap fails only on Metal1.
    got = figures(tmp_path, pair(METAL[1], "right", 0.35, 0.21)
                  + [(layer, (x1 + 20, y1, x2 + 20, y2))
                     for layer, (x1, y1, x2, y2) in pair(METAL[2], "right", 0.35, 0.21)])
    assert (got["m1_e"], got["m2_e"]) == (1, 0)


@pytest.mark.parametrize("n", [2, 3, 4, 5])
@pytest.mark.parametrize("side", ["right", "below"])
@pytest.mark.parametrize("space, width, run, count", [
    (0.59, 10.01, 12.0, 1), (0.61, 10.01, 12.0, 0),
    (0.59, 10.00, 12.0, 0),
    (0.59, 10.01, 9.99, 0), (0.59, 10.01, 10.01, 1),
])
def test_metal2_to_5_very_wide_line(tmp_path, n, side, space, width, run, count):
    got = figures(tmp_path, pair(METAL[n], side, width, space, length=12.0, run=run))
    assert got[f"m{n}_f"] == count
    assert got[f"m{n}_e"] == 0


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("space, width, run, count", [
    (4.99, 5.01, 60.0, 1), (5.01, 5.01, 60.0, 0),     # space
    (4.99, 5.00, 60.0, 0),                            # not wider than 5 um
    (4.99, 5.01, 49.99, 0), (4.99, 5.01, 50.01, 1),   # run above 50 um
])
def test_topmetal2_wide_line(tmp_path, side, space, width, run, count):
    got = figures(tmp_path, pair(TOPMETAL2, side, width, space, length=60.0, run=run, narrow=2.0))
    assert got["tm2_br"] == count


# --- LU.b ----------------------------------------------------------------------

TIE = 1.0    # um, the tie's side
NPLUS = 0.5  # um, the N+ area's side


def tie(x, y):
    """A substrate tie: Activ under pSD, the pSD 0.1 um beyond it."""
    return [(ACTIV, (x, y, x + TIE, y + TIE)), (PSD, (x - 0.1, y - 0.1, x + TIE + 0.1, y + TIE + 0.1))]


def nplus_at(far, side):
    """An N+ square whose farthest part is `far` from the tie at the origin."""
    lo = far - NPLUS
    return {
        "right": (TIE + lo, 0.0, TIE + far, NPLUS),
        "left": (-far, 0.0, -lo, NPLUS),
        "above": (0.0, TIE + lo, NPLUS, TIE + far),
        "below": (0.0, -far, NPLUS, -lo),
    }[side]


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("far, count", [(19.0, 0), (20.0, 0), (20.005, 1), (21.0, 1)])
def test_lu_b_nplus_from_a_tie_on_each_side(tmp_path, side, far, count):
    got = figures(tmp_path, tie(0.0, 0.0) + [(ACTIV, nplus_at(far, side))])
    assert got["lu_b"] == count
    assert got["lu_b_worst_um"] == pytest.approx(far, abs=0.002)
    assert (got["lu_b_nplus_areas"], got["lu_b_ties"]) == (1, 1)


@pytest.mark.parametrize("offset, count", [(14.07, 0), (14.22, 1)])
def test_lu_b_is_euclidean_on_the_diagonal(tmp_path, offset, count):
    # The N+ area's far corner 19.90 and 20.11 um from the tie's corner at 45
    # degrees (a square grow of 20 um would pass both).
    far = TIE + offset
    got = figures(tmp_path, tie(0.0, 0.0) + [(ACTIV, (far - NPLUS, far - NPLUS, far, far))])
    assert got["lu_b"] == count
    assert got["lu_b_worst_um"] == pytest.approx(math.hypot(offset, offset), abs=0.005)


def test_lu_b_is_euclidean_between_the_axes(tmp_path):
    # A point N+ corner 20.5 um away at 22.5 degrees (an octagon of 20 um reaches 21.6 um there).
    dx, dy = 20.5 * math.cos(math.pi / 8), 20.5 * math.sin(math.pi / 8)
    x, y = round(TIE + dx - NPLUS, 3), round(TIE + dy - NPLUS, 3)
    got = figures(tmp_path, tie(0.0, 0.0) + [(ACTIV, (x, y, x + NPLUS, y + NPLUS))])
    assert got["lu_b"] == 1
    assert got["lu_b_worst_um"] == pytest.approx(20.5, abs=0.01)


def test_lu_b_every_part_of_a_long_nplus_area(tmp_path):
    # Its near end 1 um from the tie, its far end 25 um: one area beyond 20 um.
    got = figures(tmp_path, tie(0.0, 0.0) + [(ACTIV, (TIE + 1.0, 0.0, TIE + 25.0, 0.5))])
    assert got["lu_b"] == 1
    assert got["lu_b_worst_um"] == pytest.approx(25.0, abs=0.002)


def test_lu_b_a_strip_between_two_ties_takes_the_nearer(tmp_path):
    # 36 um of N+ between ties 1 um off each end: no part farther than 19 um.
    shapes = tie(0.0, 0.0) + tie(TIE + 38.0, 0.0) + [(ACTIV, (TIE + 1.0, 0.0, TIE + 37.0, 0.5))]
    got = figures(tmp_path, shapes)
    assert got["lu_b"] == 0
    assert got["lu_b_worst_um"] == pytest.approx(19.0, abs=0.002)


@pytest.mark.parametrize("near_side, far_side", [("left", "right"), ("right", "left")])
def test_lu_b_counts_areas_and_takes_the_worst_in_either_order(tmp_path, near_side, far_side):
    shapes = tie(0.0, 0.0) + [(ACTIV, nplus_at(5.0, near_side)), (ACTIV, nplus_at(23.0, far_side)),
                              (ACTIV, nplus_at(22.0, "above"))]
    got = figures(tmp_path, shapes)
    assert got["lu_b"] == 2
    assert got["lu_b_worst_um"] == pytest.approx(23.0, abs=0.002)


def test_lu_b_no_tie(tmp_path):
    got = figures(tmp_path, [(ACTIV, (0.0, 0.0, 1.0, 1.0)), (ACTIV, (3.0, 0.0, 4.0, 1.0))])
    assert got["lu_b"] == 2
    assert math.isinf(got["lu_b_worst_um"])


def test_lu_b_pplus_in_a_well_is_no_tie(tmp_path):
    shapes = tie(0.0, 0.0) + [(NWELL, (-1.0, -1.0, 2.0, 2.0)), (ACTIV, nplus_at(5.0, "right"))]
    got = figures(tmp_path, shapes)
    assert (got["lu_b"], got["lu_b_ties"]) == (1, 0)


def test_lu_b_nplus_in_a_well_is_not_held(tmp_path):
    got = figures(tmp_path, [(ACTIV, (0.0, 0.0, 1.0, 1.0)), (NWELL, (-1.0, -1.0, 2.0, 2.0))])
    assert (got["lu_b"], got["lu_b_nplus_areas"]) == (0, 0)


def test_lu_b_tie_under_pwell_block_is_no_tie(tmp_path):
    shapes = tie(0.0, 0.0) + [(PWELL_BLOCK, (-1.0, -1.0, 2.0, 2.0)), (ACTIV, nplus_at(5.0, "right"))]
    assert figures(tmp_path, shapes)["lu_b"] == 1


def test_lu_b_activ_under_nsd_block_is_not_nplus(tmp_path):
    shapes = [(ACTIV, (0.0, 0.0, 1.0, 1.0)), (NSD_BLOCK, (-0.1, -0.1, 1.1, 1.1))]
    got = figures(tmp_path, shapes)
    assert (got["lu_b"], got["lu_b_nplus_areas"]) == (0, 0)


def test_lu_b_sees_through_the_hierarchy(tmp_path):
    # One N+ cell placed twice: 10 um and 30 um from the top cell's tie.
    layout = db.Layout()
    layout.dbu = 0.001
    top, leaf = layout.create_cell("top"), layout.create_cell("leaf")
    leaf.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, NPLUS, NPLUS))
    for layer, box in tie(0.0, 0.0):
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for x in (TIE + 10.0 - NPLUS, TIE + 30.0 - NPLUS):
        top.insert(db.DCellInstArray(leaf.cell_index(), db.DTrans(x, 0.0)))
    layout.write(str(tmp_path / "hier.gds"))
    got = rules.measure(tmp_path / "hier.gds")
    assert (got["cell"], got["lu_b"], got["lu_b_nplus_areas"]) == ("top", 1, 2)
    assert got["lu_b_worst_um"] == pytest.approx(30.0, abs=0.002)


# --- the command: figures, exit status, inputs that can't be read ---------------

def test_cli_passing_case_prints_every_figure_and_exits_0(tmp_path):
    gds = draw(tmp_path / "good.gds", tie(0.0, 0.0) + [(ACTIV, nplus_at(19.0, "right"))]
               + pair(METAL[1], "right", 0.5, 0.23))
    for script in (False, True):
        result = run_cli(gds, script=script)
        assert result.returncode == 0, result.stderr
        got = printed(result.stdout)
        assert got["gds"] == "good.gds" and got["cell"] == "top"
        assert got["lu_b_worst_um"] == "19.000"
        assert all(got[name] == "0" for name in rules.COUNTS)


@pytest.mark.parametrize("shapes, failed", [
    (tie(0.0, 0.0) + [(ACTIV, nplus_at(21.0, "left"))], "lu_b"),
    (pair(METAL[3], "below", 0.45, 0.23), "m3_e"),
    (pair(TOPMETAL2, "left", 6.0, 4.0, length=60.0, narrow=2.0), "tm2_br"),
])
def test_cli_a_violation_exits_1(tmp_path, shapes, failed):
    result = run_cli(draw(tmp_path / "bad.gds", shapes))
    assert result.returncode == 1
    got = printed(result.stdout)
    assert [name for name in rules.COUNTS if got[name] != "0"] == [failed]


def test_cli_missing_gds_fails(tmp_path):
    result = run_cli(tmp_path / "nothing.gds")
    assert result.returncode == 2
    assert "rules.lu_b" not in result.stdout


@pytest.mark.parametrize("content", [b"", b"this is no GDS\n" * 50, bytes(range(256)) * 8])
def test_cli_garbled_gds_fails(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    result = run_cli(path)
    assert result.returncode == 2
    assert "rules.lu_b" not in result.stdout


def test_cli_truncated_gds_fails(tmp_path):
    good = draw(tmp_path / "good.gds", tie(0.0, 0.0) + pair(METAL[1], "right", 0.5, 0.23))
    data = good.read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(data[: len(data) // 2])
    assert run_cli(cut).returncode != 0


def test_cli_cell_missing_or_not_one_top_cell_fails(tmp_path):
    layout = db.Layout()
    for name in ("one", "two"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*METAL[1])).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert run_cli(path).returncode == 2
    assert run_cli(path, "three").returncode == 2
    result = run_cli(path, "two")
    assert result.returncode == 0 and printed(result.stdout)["cell"] == "two"


def test_cli_a_layer_the_deck_does_not_define_fails(tmp_path):
    gds = draw(tmp_path / "good.gds", tie(0.0, 0.0))
    deck = (PDK_ROOT / rules.DECK).read_text()
    fake = tmp_path / "nokit"
    (fake / rules.DECK).parent.mkdir(parents=True)
    (fake / rules.DECK).write_text(
        "\n".join(line for line in deck.splitlines() if not line.startswith("metal5_drw")))
    env = dict(os.environ, PDK_ROOT=str(fake))
    result = run_cli(gds, env=env)
    assert result.returncode == 2 and "metal5_drw" in result.stderr
    env["PDK_ROOT"] = str(tmp_path / "empty")
    assert run_cli(gds, env=env).returncode == 2


def test_kit_layers_are_the_decks():
    layers = rules.kit_layers()
    assert layers["activ_drw"] == ACTIV and layers["psd_drw"] == PSD
    assert layers["nsd_block"] == NSD_BLOCK and layers["nwell_drw"] == NWELL
    assert layers["pwell_block"] == PWELL_BLOCK and layers["digisub_drw"] == (60, 0)
    assert [layers[f"metal{n}_drw"] for n in range(1, 6)] == [METAL[n] for n in range(1, 6)]
    assert layers["topmetal2_drw"] == TOPMETAL2


def test_the_kits_stock_cells_pass():
    # Every top cell of the kit's standard-cell GDS: no crash, no violation,
    # each N+ area within 20 um of the cell's own tie.
    layout = db.Layout()
    layout.read(str(STDCELL_GDS))
    layers = rules.kit_layers()
    tops = layout.top_cells()
    assert len(tops) > 50
    for top in tops:
        got = rules.measure_cell(layout, top, layers)
        assert all(got[name] == 0 for name in rules.COUNTS), got
        assert 0.0 <= got["lu_b_worst_um"] <= 20.0, got
