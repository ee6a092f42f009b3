# =============================================================================
# test_rules.py - LU.b and wide-line counts on small layouts
# =============================================================================
import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
_spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rules)


# ---- layers -----------------------------------------------------------------
ACTIV       = (1, 0)
GATPOLY     = (5, 0)
NSD         = (7, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL       = (46, 0)
PWELL_BLOCK = (46, 21)
M1, M2, M3, M4, M5 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)
TM1, TM2    = (126, 0), (134, 0)
METALS_N    = [("m2", M2), ("m3", M3), ("m4", M4), ("m5", M5)]


# ---- drawing ----------------------------------------------------------------
def write(tmp_path, boxes, name="case.gds", children=()):
    """A GDS with one top cell TOP holding `boxes` [(layer, x1, y1, x2, y2)]
    in um, and for each (cell name, boxes, dx, dy) in `children` a cell
    placed in TOP at (dx, dy) um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, *xy in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*xy))
    for cname, cboxes, dx, dy in children:
        child = layout.create_cell(cname)
        for layer, *xy in cboxes:
            child.shapes(layout.layer(*layer)).insert(db.DBox(*xy))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(dx, dy)))
    path = tmp_path / name
    layout.write(str(path))
    return path


def counts(tmp_path, boxes, **kw):
    return rules.measure(str(write(tmp_path, boxes, **kw)))


def only(result, **nonzero):
    """Every violation count is zero except those named."""
    want = {name: 0 for name in rules.NAMES if not name.startswith("lub_")
            or name == "lub_violations"}
    want.update(nonzero)
    return {name: result[name] for name in want} == want


def wide_pair(layer, width, space, run, other=0.2, x0=0.0):
    """A wide line `width` um across, 2 um longer than `run` at each end,
    and a neighbour `other` um across above it at `space`, `run` um long."""
    return [(layer, x0 - 2, 0, x0 + run + 2, width),
            (layer, x0, width + space, x0 + run, width + space + other)]


# ---- Metal1: M1.e (0.22 um beside a line wider than 0.30 um, run > 1 um) ----
def test_m1_wide_at_space_passes(tmp_path):
    assert only(counts(tmp_path, wide_pair(M1, 0.31, 0.22, 2.0)))


def test_m1_wide_inside_space_fails(tmp_path):
    assert only(counts(tmp_path, wide_pair(M1, 0.31, 0.21, 2.0)),
                m1_wide_space=1)


def test_m1_exactly_030_wide_is_not_wide(tmp_path):
    assert only(counts(tmp_path, wide_pair(M1, 0.30, 0.21, 2.0)))
    assert only(counts(tmp_path, wide_pair(M1, 0.30, 0.185, 2.0)))


def test_m1_width_limit_is_metal1s_not_metaln(tmp_path):
    # 0.35 um is wide on Metal1 (above 0.30), not on Metal2 (0.39)
    assert only(counts(tmp_path, wide_pair(M1, 0.35, 0.21, 2.0)),
                m1_wide_space=1)


def test_m1_run_of_exactly_1um_passes_1p1_fails(tmp_path):
    assert only(counts(tmp_path, wide_pair(M1, 0.31, 0.21, 1.0)))
    assert only(counts(tmp_path, wide_pair(M1, 0.31, 0.21, 1.1)),
                m1_wide_space=1)


def test_m1_two_wide_lines_count_their_gap_once(tmp_path):
    assert only(counts(tmp_path, wide_pair(M1, 0.5, 0.21, 2.0, other=0.5)),
                m1_wide_space=1)


@pytest.mark.parametrize("order", [1, -1])
def test_m1_two_violations_count_2_in_either_order(tmp_path, order):
    # a wide line with neighbours at 0.21 um over 2 um and at 0.215 um over
    # 3 um, and a passing one at 0.22 um, written in both orders
    boxes = [(M1, -2, 0, 8, 1.0),
             (M1, 0, 1.21, 2, 1.41),
             (M1, 0, -0.415, 3, -0.215),
             (M1, 4, -0.42, 7, -0.22)]
    assert only(counts(tmp_path, boxes[::order]), m1_wide_space=2)


def test_m1_touching_shapes_are_one_line(tmp_path):
    # a narrow stub overlapping the wide line and one abutting it: one net,
    # merged, no space between them
    boxes = [(M1, 0, 0, 4, 0.5), (M1, 1, 0.4, 3, 0.6), (M1, 0, 0.5, 0.8, 0.7)]
    assert only(counts(tmp_path, boxes))


def test_m1_notch_of_a_wide_line_counts(tmp_path):
    # a wide line whose own narrow arm turns back along it 0.21 um away
    # over 2 um
    boxes = [(M1, 0, 0, 3, 0.5), (M1, 2.8, 0.5, 3, 0.91),
             (M1, 0.8, 0.71, 3, 0.91)]
    assert only(counts(tmp_path, boxes), m1_wide_space=1)


def test_m1_run_is_counted_beside_the_wide_part_only(tmp_path):
    # 0.5 um wide for `wide` um, then 0.2 um wide; neighbour 0.21 um above
    # the whole 3 um
    def line(wide):
        return [(M1, 0, 0, wide, 0.5), (M1, wide, 0.3, 3, 0.5),
                (M1, 0, 0.71, 3, 0.91)]
    assert only(counts(tmp_path, line(0.8)))
    assert only(counts(tmp_path, line(1.0)))
    assert only(counts(tmp_path, line(1.5)), m1_wide_space=1)


# ---- Metal1: M1.f (0.6 um beside a line wider than 10 um, run > 10 um) ------
def test_m1_wide10_inside_space_fails(tmp_path):
    assert only(counts(tmp_path, wide_pair(M1, 10.01, 0.59, 10.5)),
                m1_wide10_space=1)


def test_m1_wide10_at_space_passes(tmp_path):
    assert only(counts(tmp_path, wide_pair(M1, 10.01, 0.60, 10.5)))


def test_m1_wide10_exact_width_and_run_pass(tmp_path):
    assert only(counts(tmp_path, wide_pair(M1, 10.0, 0.59, 10.5)))
    assert only(counts(tmp_path, wide_pair(M1, 10.01, 0.59, 10.0)))


def test_m1_wide10_run_is_not_split_by_a_short_shape_between(tmp_path):
    # a line 0.54 um from a 10.01 um wide one over 10.5 um, with a 1 um long
    # line between them 0.18 um from the wide line
    boxes = wide_pair(M1, 10.01, 0.54, 10.5) + [(M1, 4, 10.19, 5, 10.35)]
    assert only(counts(tmp_path, boxes), m1_wide10_space=1)


def test_m1_wide10_line_hidden_behind_a_nearer_one_is_not_counted(tmp_path):
    # the same with the line between running the whole 10.5 um: it breaks
    # both rules, and the line behind it is not measured
    boxes = wide_pair(M1, 10.01, 0.54, 10.5) + [(M1, 0, 10.19, 10.5, 10.35)]
    assert only(counts(tmp_path, boxes), m1_wide_space=1, m1_wide10_space=1)


def test_m1_wide10_gives_both_rules_below_022(tmp_path):
    assert only(counts(tmp_path, wide_pair(M1, 10.01, 0.21, 10.5)),
                m1_wide_space=1, m1_wide10_space=1)


# ---- Metal2..5: Mn.e (0.24 um, wider than 0.39 um), Mn.f --------------------
@pytest.mark.parametrize("key,layer", METALS_N)
def test_mn_wide_at_space_passes(tmp_path, key, layer):
    assert only(counts(tmp_path, wide_pair(layer, 0.40, 0.24, 2.0)))


@pytest.mark.parametrize("key,layer", METALS_N)
def test_mn_wide_inside_space_fails(tmp_path, key, layer):
    assert only(counts(tmp_path, wide_pair(layer, 0.40, 0.23, 2.0)),
                **{f"{key}_wide_space": 1})


@pytest.mark.parametrize("key,layer", METALS_N)
def test_mn_exactly_039_wide_is_not_wide(tmp_path, key, layer):
    assert only(counts(tmp_path, wide_pair(layer, 0.39, 0.23, 2.0)))


@pytest.mark.parametrize("key,layer", METALS_N)
def test_mn_width_limit_is_metalns_not_metal1s(tmp_path, key, layer):
    # 0.35 um at 0.215 um breaks M1.e's numbers, not Mn.e's
    assert only(counts(tmp_path, wide_pair(layer, 0.35, 0.215, 2.0)))


@pytest.mark.parametrize("key,layer", METALS_N)
def test_mn_run_of_exactly_1um_passes_1p1_fails(tmp_path, key, layer):
    assert only(counts(tmp_path, wide_pair(layer, 0.40, 0.23, 1.0)))
    assert only(counts(tmp_path, wide_pair(layer, 0.40, 0.23, 1.1)),
                **{f"{key}_wide_space": 1})


@pytest.mark.parametrize("key,layer", METALS_N)
def test_mn_wide10(tmp_path, key, layer):
    assert only(counts(tmp_path, wide_pair(layer, 10.01, 0.59, 10.5)),
                **{f"{key}_wide10_space": 1})
    assert only(counts(tmp_path, wide_pair(layer, 10.01, 0.60, 10.5)))
    assert only(counts(tmp_path, wide_pair(layer, 10.0, 0.59, 10.5)))


# ---- TopMetal2: TM2.bR (5 um, wider than 5 um, run > 50 um) -----------------
def test_tm2_inside_space_fails(tmp_path):
    assert only(counts(tmp_path, wide_pair(TM2, 5.01, 4.9, 51, other=2.0)),
                tm2_wide_space=1)


def test_tm2_at_limits_passes(tmp_path):
    assert only(counts(tmp_path, wide_pair(TM2, 5.01, 5.0, 51, other=2.0)))
    assert only(counts(tmp_path, wide_pair(TM2, 5.0, 4.9, 51, other=2.0)))
    assert only(counts(tmp_path, wide_pair(TM2, 5.01, 4.9, 50, other=2.0)))


def test_tm2_rule_is_not_read_on_topmetal1(tmp_path):
    boxes = wide_pair(TM1, 5.01, 4.9, 51, other=2.0) + [(M1, 0, -10, 1, -9)]
    assert only(counts(tmp_path, boxes))


# ---- LU.b (every part of N+ Activ in PWell within 20 um of a tie) -----------
TIE = [(ACTIV, 0, 0, 2, 2), (PSD, -0.2, -0.2, 2.2, 2.2)]


def nplus(x, y, w=2.0, h=2.0):
    return (ACTIV, x, y, x + w, y + h)


def lub(result):
    return result["lub_violations"]


# distances below are from the tie to the farthest part of the N+ area
def test_lub_19um_passes_21um_fails(tmp_path):
    assert lub(counts(tmp_path, TIE + [nplus(19, 0)])) == 0
    assert lub(counts(tmp_path, TIE + [nplus(21, 0)])) == 1


def test_lub_exactly_20um_passes(tmp_path):
    assert lub(counts(tmp_path, TIE + [nplus(20, 0)])) == 0
    assert lub(counts(tmp_path, TIE + [nplus(20.01, 0)])) == 1


def test_lub_distance_is_euclidean(tmp_path):
    # far corner 13.5 um each way from the tie's corner is 19.1 um away;
    # 14.5 um each way is 20.5 um
    assert lub(counts(tmp_path, TIE + [nplus(13.5, 13.5)])) == 0
    assert lub(counts(tmp_path, TIE + [nplus(14.5, 14.5)])) == 1


def test_lub_nplus_in_nwell_is_not_counted(tmp_path):
    result = counts(tmp_path, TIE + [nplus(30, 0), (NWELL, 29, -1, 33, 3)])
    assert (lub(result), result["lub_nplus_regions"]) == (0, 0)


def test_lub_pplus_in_nwell_is_no_tie(tmp_path):
    pplus_nwell = [(ACTIV, 0, 0, 2, 2), (PSD, -0.2, -0.2, 2.2, 2.2),
                   (NWELL, -1, -1, 3, 3)]
    result = counts(tmp_path, pplus_nwell + [nplus(8, 0)])
    assert (lub(result), result["lub_tie_regions"]) == (1, 0)


def test_lub_activ_without_psd_is_nplus_not_tie(tmp_path):
    result = counts(tmp_path, [nplus(0, 0), nplus(8, 0)])
    assert (lub(result), result["lub_nplus_regions"],
            result["lub_tie_regions"]) == (2, 2, 0)


def test_lub_counts_the_far_part_of_a_near_area(tmp_path):
    # one strip from 5 um to 40 um beyond the tie: its far end is out of reach
    assert lub(counts(tmp_path, TIE + [nplus(7, 0, w=35)])) == 1
    assert lub(counts(tmp_path, TIE + [nplus(7, 0, w=15)])) == 0


def test_lub_pwell_block_is_outside_pwell(tmp_path):
    # N+ in PWell:block is not counted; a p+ area in it is no tie
    assert lub(counts(tmp_path, TIE + [nplus(40, 0),
                                       (PWELL_BLOCK, 39, -1, 43, 3)])) == 0
    blocked_tie = TIE + [(PWELL_BLOCK, -1, -1, 3, 3)]
    assert lub(counts(tmp_path, blocked_tie + [nplus(8, 0)])) == 1


def test_lub_nsd_block_is_not_nplus(tmp_path):
    assert lub(counts(tmp_path, TIE + [nplus(40, 0),
                                       (NSD_BLOCK, 39, -1, 43, 3)])) == 0


def test_lub_drawn_nsd_and_pwell_join_their_derived_layers(tmp_path):
    # nSD:drawing makes N+ under nSD:block; PWell:drawing makes PWell in
    # NWell (the section 4.2 definitions)
    assert lub(counts(tmp_path, TIE + [nplus(40, 0), (NSD, 39, -1, 43, 3),
                                       (NSD_BLOCK, 39, -1, 43, 3)])) == 1
    assert lub(counts(tmp_path, TIE + [nplus(40, 0), (PWELL, 39, -1, 43, 3),
                                       (NWELL, 39, -1, 43, 3)])) == 1


@pytest.mark.parametrize("order", [1, -1])
def test_lub_two_violations_count_2_in_either_order(tmp_path, order):
    # unequal areas reaching 28 um and 45 um, and a passing one at 12 um
    boxes = TIE + [nplus(27, 0, w=3), nplus(0, 42, w=1, h=5), nplus(12, 0)]
    assert lub(counts(tmp_path, boxes[::order])) == 2


def test_lub_reads_the_hierarchy(tmp_path):
    # the tie sits in a child cell placed by an instance
    for dx, want in ((0.0, 0), (-2.0, 1)):
        result = counts(tmp_path, [nplus(19, 0)],
                        children=[("TAP", TIE, dx, 0.0)])
        assert lub(result) == want


# ---- inputs that must fail --------------------------------------------------
def test_missing_file_fails(tmp_path):
    with pytest.raises(rules.RulesError):
        rules.measure(str(tmp_path / "absent.gds"))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(rules.RulesError):
        rules.measure(str(path))


def test_truncated_file_fails(tmp_path):
    whole = write(tmp_path, TIE + [nplus(21, 0)]).read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(rules.RulesError):
        rules.measure(str(path))


def test_two_top_cells_need_cell(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, x in (("A", 0.0), ("B", 19.0)):
        cell = layout.create_cell(name)
        for layer, *xy in (TIE if name == "A" else [nplus(x, 0)]):
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*xy))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(rules.RulesError):
        rules.measure(str(path))
    assert lub(rules.measure(str(path), "B")) == 1
    assert lub(rules.measure(str(path), "A")) == 0
    with pytest.raises(rules.RulesError):
        rules.measure(str(path), "C")


def test_no_relevant_layer_fails(tmp_path):
    path = write(tmp_path, [(GATPOLY, 0, 0, 1, 1), (TM1, 0, 0, 5, 5)])
    with pytest.raises(rules.RulesError):
        rules.measure(str(path))


def test_empty_layout_fails(tmp_path):
    layout = db.Layout()
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    with pytest.raises(rules.RulesError):
        rules.measure(str(path))


# ---- the command ------------------------------------------------------------
def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, timeout=120)


def test_command_prints_every_count(tmp_path):
    path = write(tmp_path, TIE + [nplus(21, 0)] + wide_pair(M1, 0.31, 0.21, 2))
    done = run(path)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == rules.NAMES
    values = dict(line.split(" = ") for line in lines)
    assert values["lub_violations"] == "1"
    assert values["m1_wide_space"] == "1"
    assert values["m2_wide_space"] == "0"


def test_command_fails_on_missing_file(tmp_path):
    done = run(tmp_path / "absent.gds")
    assert done.returncode != 0
    assert done.stdout == ""
    assert "no such file" in done.stderr


def test_command_fails_on_two_top_cells(tmp_path):
    layout = db.Layout()
    for name in ("A", "B"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*M1)).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    done = run(path)
    assert (done.returncode != 0, done.stdout) == (True, "")
    assert run(path, "--cell", "A").returncode == 0


def test_command_checks_the_netlist_names_the_cell(tmp_path):
    path = write(tmp_path, TIE + [nplus(5, 0)])
    good = tmp_path / "good.spice"
    good.write_text("* extracted\n.subckt TOP a b\nR1 a b 1k\n.ends TOP\n")
    other = tmp_path / "other.spice"
    other.write_text("* extracted\n.subckt core a b\nR1 a b 1k\n.ends core\n")
    assert run(path, "--netlist", str(good)).returncode == 0
    done = run(path, "--netlist", str(other))
    assert (done.returncode != 0, done.stdout) == (True, "")
    assert "no subcircuit TOP" in done.stderr
    done = run(path, "--netlist", str(tmp_path / "absent.spice"))
    assert (done.returncode != 0, done.stdout) == (True, "")
