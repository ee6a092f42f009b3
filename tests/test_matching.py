# =============================================================================
# test_matching.py - matching, capacitance and abstract counts on small cases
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
ACTIV, GATPOLY, CONT, M1 = (1, 0), (5, 0), (6, 0), (8, 0)
NWELL, POLYRES = (31, 0), (128, 0)
M1_TEXT = (8, 25)
L, W = 0.5, 2.0                  # gate length and width of a test finger


# ---- drawing ----------------------------------------------------------------
def contact(items, x, y, net):
    """A contact with its Metal1 and a label naming the net (none for None)."""
    items += [(CONT, x - 0.1, y - 0.1, x + 0.1, y + 0.1), (M1, x - 0.2, y - 0.2, x + 0.2, y + 0.2)]
    if net is not None:
        items.append(("text", M1_TEXT, net, x, y))


def finger(items, x, y, gate, left, right, pmos=False):
    """One gate L x W at (x, y), its diffusion either side and a poly pad above."""
    items += [(ACTIV, x - 1.0, y, x + L + 1.0, y + W), (GATPOLY, x, y - 0.3, x + L, y + W + 1.2)]
    contact(items, x - 0.6, y + W / 2, left)
    contact(items, x + L + 0.6, y + W / 2, right)
    contact(items, x + L / 2, y + W + 0.9, gate)
    if pmos:
        items.append((NWELL, x - 2.0, y - 1.0, x + L + 2.0, y + W + 2.0))


def bar(items, x, y, top, bottom, length=10.0):
    """A vertical resistor bar: body under PolyRes, a poly head at each end."""
    items += [(POLYRES, x, y, x + 1.0, y + length),
              (GATPOLY, x, y - 0.6, x + 1.0, y), (GATPOLY, x, y + length, x + 1.0, y + length + 0.6)]
    contact(items, x + 0.5, y - 0.3, bottom)
    contact(items, x + 0.5, y + length + 0.3, top)


def layout_of(items):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for item in items:
        if item[0] == "text":
            _, layer, text, x, y = item
            top.shapes(layout.layer(*layer)).insert(db.Text(text, db.Trans(round(x * 1000), round(y * 1000))))
        else:
            layer, *xy = item
            top.shapes(layout.layer(*layer)).insert(db.DBox(*xy))
    return layout, top


def row(pattern, x0=0.0, y=0.0, pitch=4.0, moved=None, shift=0.5):
    """A row of fingers from a string: A (gate a, drain da), B (gate b,
    drain db), D (dummy, all on vss); unit number `moved` shifted in x."""
    items = []
    kinds = {"A": ("a", "da", "s"), "B": ("b", "db", "s"), "D": ("vss", "vss", "vss")}
    for k, kind in enumerate(pattern):
        if kind == ".":
            continue
        gate, drain, source = kinds[kind]
        x = x0 + k * pitch + (shift if k == moved else 0.0)
        finger(items, x, y, gate, drain, source)
    return items


A = [("nmos", "a", rules.ends("da", "s"))]
B = [("nmos", "b", rules.ends("db", "s"))]
DUMMY = ("nmos", "vss", rules.ends("vss"))
CENTROID = [("pair", "centroid", [A, B])]
DUMMIES = [("pair", "dummies", [A + B, DUMMY, "left right"])]


def count(items, declared, name):
    layout, cell = layout_of(items)
    return rules.matching(layout, cell, declared)[name]


# ---- common centroid --------------------------------------------------------
def test_abba_has_one_centroid():
    assert count(row("ABBA"), CENTROID, "centroid_sets_off") == 0


@pytest.mark.parametrize("moved", [0, 2])
def test_a_moved_unit_counts_one(moved):
    assert count(row("ABBA", moved=moved), CENTROID, "centroid_sets_off") == 1


def test_a_shift_under_the_limit_passes():
    assert count(row("ABBA", moved=0, shift=0.005), CENTROID, "centroid_sets_off") == 0
    assert count(row("ABBA", moved=0, shift=0.03), CENTROID, "centroid_sets_off") == 1


def test_abab_is_not_common_centroid():
    assert count(row("ABAB"), CENTROID, "centroid_sets_off") == 1


# ---- end dummies ------------------------------------------------------------
def test_dabbad_has_its_dummies():
    assert count(row("DABBAD"), DUMMIES, "end_dummies_missing") == 0


@pytest.mark.parametrize("pattern", [".ABBAD", "DABBA."])
def test_a_missing_dummy_counts_one(pattern):
    assert count(row(pattern), DUMMIES, "end_dummies_missing") == 1


def test_both_dummies_missing_count_two():
    assert count(row(".ABBA."), DUMMIES, "end_dummies_missing") == 2


def test_a_dummy_beyond_reach_is_missing():
    items = row(".ABBAD") + row("D", x0=-2.0)
    assert count(items, DUMMIES, "end_dummies_missing") == 1
    items = row(".ABBAD") + row("D", x0=-1.0)
    assert count(items, DUMMIES, "end_dummies_missing") == 0


def test_dummies_above_and_below():
    declared = [("pair", "dummies", [A + B, DUMMY, "below above"])]
    full = row("DDDD", y=-4.0) + row("ABBA") + row("DDDD", y=4.0)
    assert count(full, declared, "end_dummies_missing") == 0
    gap = row("DDDD", y=-4.0) + row("ABBA") + row("DD.D", y=4.0)
    assert count(gap, declared, "end_dummies_missing") == 1


# ---- mirrored sets ----------------------------------------------------------
MIRROR = [("sides", "mirror", [A, B])]


def mirrored(shift=0.0):
    """Two fingers a side about x = 0; the inner one of side b shifted."""
    items = []
    finger(items, -9.0, 0.0, "a", "da", "s")
    finger(items, -5.0, 0.0, "a", "da", "s")
    finger(items, 5.0 - L + shift, 0.0, "b", "db", "s")
    finger(items, 9.0 - L, 0.0, "b", "db", "s")
    return items


def test_mirrored_pair_passes():
    assert count(mirrored(), MIRROR, "mirror_sets_off") == 0


def test_one_side_moved_counts_one():
    assert count(mirrored(0.3), MIRROR, "mirror_sets_off") == 1


def test_one_side_with_an_extra_unit_counts_one():
    items = mirrored()
    finger(items, 13.0, 0.0, "b", "db", "s")
    assert count(items, MIRROR, "mirror_sets_off") == 1


# ---- DAC groups -------------------------------------------------------------
def bit(k):
    return [("pmos", "vg", rules.ends(f"s{k}", "vdd"))]


DAC = [("bits", "dac", [bit(0), bit(1), bit(2)])]


def dac(order):
    items = []
    for k, net in enumerate(order):
        if net != ".":
            finger(items, k * 3.0, 0.0, "vg", f"s{net}", "vdd", pmos=True)
    return items


def test_balanced_groups_sit_at_the_centre():
    assert count(dac("122.0.221"), DAC, "dac_groups_off") == 0


def test_a_group_off_centre_counts_one():
    assert count(dac("122.0122."), DAC, "dac_groups_off") == 1


# ---- resistor chains --------------------------------------------------------
def test_chains_find_series_bars():
    items = []
    bar(items, 0.0, 0.0, "p", None)                        # p to vss through an unlabelled net
    bar(items, 3.0, 0.0, None, "vss")
    items.append((M1, 0.3, -0.5, 3.7, -0.1))
    bar(items, 6.0, 0.0, "vss", None)                      # n to vss, mirrored
    bar(items, 9.0, 0.0, None, "n")
    items.append((M1, 6.3, 10.1, 9.7, 10.5))
    declared = [("R", "centroid", [[("chain", "p", None)], [("chain", "n", None)]])]
    assert count(items, declared, "centroid_sets_off") == 1
    declared = [("R", "mirror", [[("chain", "p", None)], [("chain", "n", None)]])]
    assert count(items, declared, "mirror_sets_off") == 0


# ---- what cannot be counted -------------------------------------------------
def test_a_declared_set_not_found_fails():
    with pytest.raises(rules.RulesError):
        count(row("AAAA"), CENTROID, "centroid_sets_off")


def test_two_labels_on_one_net_fail():
    items = row("AB")
    items.append(("text", M1_TEXT, "other", -0.6, W / 2))
    with pytest.raises(rules.RulesError):
        count(items, CENTROID, "centroid_sets_off")


# ---- pair capacitances ------------------------------------------------------
def netlist(tmp_path, lines):
    path = tmp_path / "x.spice"
    path.write_text("* extracted\n.subckt TOP inp inn\n" + "\n".join(lines) + "\n.ends TOP\n")
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_caps_within_2_percent_pass_above_fail(tmp_path, order):
    close = ["C0 inp 0 10f", "C1 inn 0 10.15f", "C2 inp inn 2f"][::order]
    assert rules.pair_caps(netlist(tmp_path, close), [("inp", "inn")])[0] == 0
    far = ["C0 inp 0 10f", "C1 inn 0 10.3e-15", "C2 inp inn 2f"][::order]
    off, worst = rules.pair_caps(netlist(tmp_path, far), [("inp", "inn")])
    assert off == 1 and worst == pytest.approx(100 * 0.3 / 12.3, abs=1e-3)
    assert rules.pair_caps(netlist(tmp_path, far), [("inn", "inp")])[0] == 1


def test_caps_of_a_missing_net_fail(tmp_path):
    with pytest.raises(rules.RulesError):
        rules.pair_caps(netlist(tmp_path, ["C0 inp 0 10f"]), [("inp", "inn")])


def test_garbled_capacitor_fails(tmp_path):
    with pytest.raises(rules.RulesError):
        rules.pair_caps(netlist(tmp_path, ["C0 inp 0 tenf", "C1 inn 0 10f"]), [("inp", "inn")])
    with pytest.raises(rules.RulesError):
        rules.pair_caps(netlist(tmp_path, ["C0 inp"]), [("inp", "inn")])


# ---- the abstract -----------------------------------------------------------
LEF = """VERSION 5.7 ;
MACRO TOP
  CLASS BLOCK ;
  ORIGIN 1.000 1.000 ;
  SIZE 20.000 BY 10.000 ;
  PIN a
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT -1.000 4.000 0.500 5.000 ;
    END
  END a
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 8.000 7.500 10.000 9.000 ;
    END
  END vdd
  OBS
    LAYER Metal3 ;
      RECT -1.000 -1.000 19.000 4.000 ;
      RECT 0.500 4.000 19.000 5.000 ;
      RECT -1.000 5.000 19.000 9.000 ;
    LAYER Metal4 ;
      RECT -1.000 -1.000 19.000 7.500 ;
      RECT -1.000 7.500 8.000 9.000 ;
      RECT 10.000 7.500 19.000 9.000 ;
  END
END TOP
END LIBRARY
"""


def lef(tmp_path, text):
    path = tmp_path / "x.lef"
    path.write_text(text)
    return rules.lef_counts(path)


def test_clean_abstract_counts_zero(tmp_path):
    assert lef(tmp_path, LEF) == {"lef_pins_no_direction": 0, "lef_pins_no_use": 0,
                                  "lef_pins_no_access": 0}


def test_a_pin_without_use_counts_one(tmp_path):
    assert lef(tmp_path, LEF.replace("    USE POWER ;\n", ""))["lef_pins_no_use"] == 1


def test_a_pin_without_direction_counts_one(tmp_path):
    assert lef(tmp_path, LEF.replace("    DIRECTION INPUT ;\n", ""))["lef_pins_no_direction"] == 1


def test_a_fenced_pin_counts_one(tmp_path):
    # vdd's pin pulled 0.5 um inside the top edge, the cover closed over it
    fenced = LEF.replace("RECT 8.000 7.500 10.000 9.000", "RECT 8.000 7.500 10.000 8.500")
    fenced = fenced.replace("      RECT 10.000 7.500 19.000 9.000 ;",
                            "      RECT 10.000 7.500 19.000 9.000 ;\n      RECT 8.000 8.500 10.000 9.000 ;")
    assert lef(tmp_path, fenced)["lef_pins_no_access"] == 1


def test_an_inner_pin_with_a_clear_way_passes(tmp_path):
    # the cover cut back along the way to the edge
    inner = LEF.replace("RECT 8.000 7.500 10.000 9.000", "RECT 8.000 7.500 10.000 8.500")
    assert lef(tmp_path, inner)["lef_pins_no_access"] == 0


def test_garbled_or_missing_abstract_fails(tmp_path):
    with pytest.raises(rules.RulesError):
        lef(tmp_path, LEF.replace("  SIZE 20.000 BY 10.000 ;\n", ""))
    with pytest.raises(rules.RulesError):
        lef(tmp_path, LEF.replace("RECT -1.000 4.000 0.500 5.000", "RECT -1.000 four 0.500 5.000"))
    with pytest.raises(rules.RulesError):
        rules.lef_counts(tmp_path / "absent.lef")


# ---- the command ------------------------------------------------------------
def test_command_needs_the_netlist_with_the_lef(tmp_path):
    layout, _ = layout_of(row("ABBA"))
    gds = tmp_path / "x.gds"
    layout.write(str(gds))
    (tmp_path / "x.lef").write_text(LEF)
    done = subprocess.run([sys.executable, str(SCRIPT), str(gds), "--lef", str(tmp_path / "x.lef")],
                          capture_output=True, text=True, timeout=120)
    assert (done.returncode != 0, done.stdout) == (True, "")


def test_command_fails_on_a_cell_with_no_declarations(tmp_path):
    layout, _ = layout_of(row("ABBA"))
    gds = tmp_path / "x.gds"
    layout.write(str(gds))
    (tmp_path / "x.lef").write_text(LEF)
    spice = netlist(tmp_path, ["C0 inp 0 10f", "C1 inn 0 10f"])
    done = subprocess.run([sys.executable, str(SCRIPT), str(gds), "--lef", str(tmp_path / "x.lef"),
                           "--netlist", str(spice)], capture_output=True, text=True, timeout=120)
    assert (done.returncode != 0, done.stdout) == (True, "")
    assert "no matching sets" in done.stderr
