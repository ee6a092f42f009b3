# =============================================================================
# test_model.py - the model's equations on cases with known answers
# =============================================================================
"""Each equation of model/ on a small made-up operating point whose answer
is worked by hand here; a factor of 2, a swapped sign or a term referred
the wrong way fails. Missing or garbled simulation output fails."""

import math

import numpy as np
import pytest

from model import dac, kit, netlist, noise, offset, report, trim
from model.point import Dev, Point, Res
from model.spice import Spice, SpiceError

K_B = 1.380649e-23


# ---- a made-up operating point -----------------------------------------------
def dev(name, kind="p", w=100e-6, l=1e-6, gm=1e-3, ids=100e-6, gmb=0.0, gds=1e-6, sid=0.0):
    return Dev(name, kind, w, l, 1.0, gm, gmb, gds, ids, sid)


def point(temp=27.0, **over):
    """One device a role; the pair 1 mS a side; loads 0.2 mS; M3b over
    Rs = 5 kOhm with gs = 0.2 mS (gs Rs = 1); ideal 7-bit DAC, LSB 64 uV,
    mid-scale offset 30 uV."""
    lsb, a = 64e-6, 30e-6
    pt = Point(temp=temp, vdd=3.3)
    pt.devs = {
        "pair_p": [dev("pp")], "pair_n": [dev("pn")],
        "load_a_p": [dev("ap", "n", gm=0.2e-3)], "load_a_n": [dev("an", "n", gm=0.2e-3)],
        "load_b_p": [dev("bp", "n", gm=0.2e-3, ids=60e-6)],
        "load_b_n": [dev("bn", "n", gm=0.2e-3, ids=60e-6)],
        "cs_p": [dev("m5", "n", gm=2e-3)], "cs_n": [dev("m6", "n", gm=2e-3)],
        "pload_p": [dev("m7", gm=1e-3)], "pload_n": [dev("m8", gm=1e-3)],
        "unit": {k: [dev(f"u{k}_{j}", w=1e-6, l=10e-6, gm=0.5e-6, ids=20e-9)
                     for j in range(1 << k)] for k in range(7)},
        "rep_a": [dev("ra", gm=40e-6, ids=4e-6)], "rep_b": [dev("rb", gm=40e-6, ids=6e-6)],
        "rtail": [dev(f"t{j}", ids=10e-6 / 3) for j in range(9)],
        "na": [dev("na", "n")], "nb": [dev("nb", "n")], "nd": [dev("nd", "n")],
        "ns": [dev("ns", "n")], "ref": [dev("ref")], "tail": [dev("m0")],
        "kpair": [dev("k", "n", ids=10e-6)],
    }
    pt.res = {"rs_p": [Res("rsp", "rppd", 2e-6, 35e-6)], "rs_n": [Res("rsn", "rppd", 2e-6, 35e-6)]}
    pt.volts = {"rs_p": 0.3, "rs_n": 0.3, "nr": 0.1, "na": 1.68, "nb": 1.62,
                "vbl": 1.0, "e": 0.35, "e1": 0.45}
    pt.hbt = {"q1": [f"q1_{j}" for j in range(4)], "q2": ["q2_0", "q2_1"]}
    pt.offsets = {c: a - (c - 63.5) * lsb for c in [0] + [1 << k for k in range(7)]}
    for k, v in over.items():
        setattr(pt, k, v)
    return pt


# ---- kit: one instance's spread ------------------------------------------------
def test_pelgrom_vt_per_instance():
    # 4.5 mV um / sqrt(160 um^2) = 0.3558 mV; NMOS 7 mV um
    assert kit.sigma_vt("p", 80e-6, 2e-6) == pytest.approx(0.35576e-3, rel=1e-4)
    assert kit.sigma_vt("n", 80e-6, 2e-6) == pytest.approx(7e-3 / math.sqrt(160), rel=1e-9)
    # m copies draw once for the whole area
    assert kit.sigma_vt("p", 20e-6, 2e-6, m=4) == pytest.approx(kit.sigma_vt("p", 80e-6, 2e-6))


def test_beta_spread_adds_width_and_length():
    # 0.4 % um / sqrt(160) = 0.0316 %, L: 3 nm / 2 um = 0.15 %, W: 3 nm / 80 um
    want = math.sqrt((0.004 / math.sqrt(160)) ** 2 + (3e-9 / 2e-6) ** 2 + (3e-9 / 80e-6) ** 2)
    assert kit.sigma_beta("p", 80e-6, 2e-6) == pytest.approx(want, rel=1e-9)
    assert kit.sigma_beta("p", 80e-6, 2e-6) == pytest.approx(1.535e-3, rel=2e-3)


def test_resistor_spread():
    # rppd w=2u l=35u: rsh 1.5 %/sqrt(35 * 2.006), W 0.01/sqrt(35)/2.006, L 0.01/sqrt(2.006)/35
    want = math.sqrt((0.015 / math.sqrt(35 * 2.006)) ** 2 + (0.01 / math.sqrt(35) / 2.006) ** 2
                     + (0.01 / math.sqrt(2.006) / 35) ** 2)
    assert kit.sigma_res("rppd", 2e-6, 35e-6) == pytest.approx(want, rel=1e-9)
    assert kit.sigma_res("rhigh", 1e-6, 200e-6) > kit.sigma_res("rppd", 1e-6, 200e-6)


# ---- offset: the Pelgrom terms ----------------------------------------------------
def test_pair_term_is_root_two_sigma_vt():
    t = offset.terms(point())
    s = kit.sigma_vt("p", 100e-6, 1e-6)
    assert t["pair_vt"].sigma == pytest.approx(math.sqrt(2) * s, rel=1e-9)
    # beta: I/gm1 = 0.1 V times sigma(beta), both sides
    assert t["pair_beta"].sigma == pytest.approx(math.sqrt(2) * 0.1 * kit.sigma_beta("p", 100e-6, 1e-6))


def test_load_referred_by_its_gm_over_gm1():
    t = offset.terms(point())
    s = kit.sigma_vt("n", 100e-6, 1e-6)
    sb = kit.sigma_beta("n", 100e-6, 1e-6)
    want = math.sqrt(2) * math.hypot(0.2 * s, 0.1 * sb)       # gm3/gm1 = 0.2, I3/gm1 = 0.1 V
    assert t["load_nbias"].sigma == pytest.approx(want, rel=1e-9)


def test_degeneration_divides_by_one_plus_gs_rs():
    pt = point()
    gs, rs, i_s = offset.degeneration(pt, "p")
    assert (gs, rs, i_s) == pytest.approx((0.2e-3, 5e3, 60e-6))   # 0.3 V / 60 uA
    t = offset.terms(pt)
    s = kit.sigma_vt("n", 100e-6, 1e-6)
    sb = kit.sigma_beta("n", 100e-6, 1e-6)
    assert t["load_vcmfb"].sigma == pytest.approx(math.sqrt(2) * math.hypot(0.2 * s, 0.06 * sb) / 2)
    # Rs: I (gs Rs / (1 + gs Rs)) sigma(R) / gm1 = 60 uA * 0.5 * sigma / 1 mS, both sides
    assert t["degeneration"].sigma == pytest.approx(
        math.sqrt(2) * 0.03 * kit.sigma_res("rppd", 2e-6, 35e-6), rel=1e-9)


def test_gmb_counts_in_the_degeneration():
    pt = point()
    pt.devs["load_b_p"][0].gmb = pt.devs["load_b_n"][0].gmb = 0.2e-3   # gs Rs = 2
    assert offset.degeneration(pt, "p")[0] == pytest.approx(0.4e-3)


def test_stage2_referred_through_first_stage_gain():
    pt = point()
    gx = offset.x1_conductance(pt, "p")
    # gds: pair 1 uS + load_a 1 uS + load_b 1 uS / 2
    assert gx == pytest.approx(2.5e-6)
    t = offset.terms(pt)
    s5 = kit.sigma_vt("n", 100e-6, 1e-6)
    # M5 at x1: sigma(VT5); to the input by gx/gm1 = 2.5e-3; M7 over gm5 (1 mS / 2 mS)
    m5 = math.hypot(s5, 100e-6 / 2e-3 * kit.sigma_beta("n", 100e-6, 1e-6))
    m7 = math.hypot(0.5 * kit.sigma_vt("p", 100e-6, 1e-6), 0.05 * kit.sigma_beta("p", 100e-6, 1e-6))
    assert t["stage2"].sigma == pytest.approx(math.sqrt(2) * 2.5e-3 * math.hypot(m5, m7), rel=1e-9)


def test_sides_enter_with_opposite_signs():
    t = offset.terms(point())["pair_vt"]
    assert t.coef[0] == pytest.approx(-t.coef[1])
    assert offset.sigma(list(offset.terms(point()).values())) == pytest.approx(
        math.sqrt(sum(x.sigma ** 2 for x in offset.terms(point()).values())))


# ---- noise ------------------------------------------------------------------------
def test_bridge_noise_at_27c():
    # 2 * 4 k T 2.5 kOhm at 300.15 K: 9.10 nV/rtHz
    t = noise.terms(point())
    assert math.sqrt(t["bridge"]) == pytest.approx(9.1040e-9, rel=1e-4)


def test_noise_terms_referred_by_gm1():
    pt = point()
    for role in ("pair_p", "pair_n", "load_a_p", "load_a_n", "load_b_p", "load_b_n"):
        pt.devs[role][0].sid = 4e-24
    t = noise.terms(pt)
    assert t["pair"] == pytest.approx(2 * 4e-24 / 1e-6)          # both sides over gm1^2
    assert t["load_nbias"] == pytest.approx(2 * 4e-24 / 1e-6)
    assert t["load_vcmfb"] == pytest.approx(2 * 4e-24 / 4 / 1e-6)  # (1 + gs Rs)^2 = 4
    kt4 = 4 * K_B * 300.15
    assert t["degeneration"] == pytest.approx(2 * kt4 / 5e3 * 0.25 / 1e-6)
    assert noise.amplifier(t) == pytest.approx(math.sqrt(sum(v for k, v in t.items() if k != "bridge")))
    assert noise.with_bridge(t) > noise.amplifier(t)


def test_gamma_read_back():
    d = dev("x", gm=1e-3, sid=4 * K_B * 300.15 * 1e-3 * 2 / 3)
    assert noise.gamma(d, 27.0) == pytest.approx(2 / 3)


# ---- DAC --------------------------------------------------------------------------
def test_weights_lsb_and_mid_scale_of_an_ideal_dac():
    pt = point()
    assert dac.weights(pt) == pytest.approx([64e-6 * 2 ** k for k in range(7)])
    assert dac.lsb(pt) == pytest.approx(64e-6)
    assert dac.mid_scale(pt) == pytest.approx(30e-6)
    w = dac.weights(pt)
    for c in (0, 1, 63, 64, 100, 127):
        assert dac.offset_at(c, 30e-6, w) == pytest.approx(30e-6 - (c - 63.5) * 64e-6)


def test_swapped_dac_gives_negative_step():
    pt = point()
    pt.offsets = {c: -v for c, v in pt.offsets.items()}
    assert dac.lsb(pt) == pytest.approx(-64e-6)


def test_missing_code_fails():
    pt = point()
    del pt.offsets[16]
    with pytest.raises(ValueError):
        dac.weights(pt)


def test_group_error_falls_as_root_of_its_units():
    g = dac.group_errors(point())
    s0 = g[0].sigma
    for k in range(7):
        assert g[k].sigma == pytest.approx(s0 / math.sqrt(2 ** k), rel=1e-9)
    u = math.hypot(0.5e-6 / 20e-9 * kit.sigma_vt("p", 1e-6, 10e-6), kit.sigma_beta("p", 1e-6, 10e-6))
    assert s0 == pytest.approx(u, rel=1e-9)
    assert dac.unit_sigma(point()) == pytest.approx(u, rel=1e-9)


def test_lsb_error_of_the_replica_pair_and_the_mirrors():
    pt = point()
    t = dac.lsb_error(pt)
    c = dict(zip(t.keys, t.coef))
    di, ga, gb = 2e-6, 40e-6, 40e-6
    # side a's VT error x = gm sigma: moves dI by -2 x gb/(ga+gb), side b by +x
    assert c["ra/vt"] == pytest.approx(-40e-6 * kit.sigma_vt("p", 100e-6, 1e-6) / di)
    assert c["rb/vt"] == pytest.approx(+40e-6 * kit.sigma_vt("p", 100e-6, 1e-6) / di)
    # NA/NB: dI -= I_a (e_NB - e_NA), I_a/dI = 2
    e = 1e-3 * kit.sigma_vt("n", 100e-6, 1e-6) / 100e-6
    assert c["nb/vt"] == pytest.approx(-2 * e)
    assert c["na/vt"] == pytest.approx(+2 * e)
    assert c["ns/vt"] == pytest.approx(e) and c["nd/vt"] == pytest.approx(-e)
    # M0 enters by half (gm1 ~ sqrt(I0)); a replica tail with ga = gb moves nothing
    assert c["m0/vt"] == pytest.approx(-0.5 * 1e-3 * kit.sigma_vt("p", 100e-6, 1e-6) / 100e-6)
    assert c["t0/vt"] == pytest.approx(0.0)


def test_reference_draws_of_the_brokaw():
    pt = point()
    keys, coef = dac.reference_draws(pt)
    c = dict(zip(keys, coef))
    # G = v(e)/(v(e1) - v(e)) = 3.5; UT 25.9 mV at 27 C; 10 % area a unit
    ut = 1.380649e-23 * 300.15 / 1.602176634e-19
    assert ut == pytest.approx(25.865e-3, rel=1e-4)
    assert c["q1_0/area"] == pytest.approx(ut * 3.5 * 0.1 / 4 / 1.0)
    assert c["q2_1/area"] == pytest.approx(-ut * 4.5 * 0.1 / 2 / 1.0)
    assert dac.reference_sigma(pt) == pytest.approx(
        ut * 0.1 * math.sqrt(3.5 ** 2 / 4 + 4.5 ** 2 / 2), rel=1e-9)
    # they enter the step's error
    t = dac.lsb_error(pt)
    assert dict(zip(t.keys, t.coef))["q2_0/area"] == c["q2_0/area"]


def test_reference_unread_or_garbled_fails():
    with pytest.raises(ValueError):
        dac.reference_draws(point(hbt={"q1": ["a"]}))
    pt = point()
    pt.volts = dict(pt.volts, e=0.5)                        # e above e1: no Brokaw
    with pytest.raises(ValueError):
        dac.reference_draws(pt)


def test_compression_and_gm_ratio():
    x, r = dac.compression(point())
    # Vov = 2 I / gm = 2 * 5 uA / 40 uS = 0.25 V; x = 60 mV / 0.5 V
    assert x == pytest.approx(0.12)
    assert r == pytest.approx(0.04)


# ---- trim: the model's search and its Monte Carlo --------------------------------
def test_model_search_lands_one_sided():
    w = np.array([64e-6 * 2 ** k for k in range(7)])
    for a in (1.23e-3, -2.5e-3, 10e-6, -10e-6):
        code, res = trim.search(a, w, np.zeros(7), 0.0)
        assert 0 <= res < 64e-6
        assert code == max(c for c in range(128) if a - (c - 63.5) * 64e-6 > 0)


def test_model_search_sees_a_group_error():
    w = np.array([64e-6 * 2 ** k for k in range(7)])
    d = np.zeros(7)
    d[6] = 0.05                                  # bit 6 5 % heavy: a 1.6 LSB carry
    code, res = trim.search(0.0, w, d, 0.0)      # offset at mid-scale: the carry
    assert code == 63 and res == pytest.approx(0.5 * 64e-6 * (1 + 0.05 * 64) - 0.0, rel=0.5)


def test_monte_carlo_is_fixed_and_yields():
    pt = point()
    v1, c1, r1 = report.monte_carlo(pt, n=400, seed=3)
    v2, c2, r2 = report.monte_carlo(pt, n=400, seed=3)
    assert np.array_equal(r1, r2)
    assert np.std(v1) == pytest.approx(offset.sigma(offset.terms(pt).values()), rel=0.15)
    assert np.all(r1 >= 0) and np.all(r1 < 2 * 64e-6)


def test_figures_name_every_line():
    names = [n for n, _ in report.figures(point(), n=200)]
    for want in ("sigma_uv", "en_100k_nv", "en_100k_amp_nv", "gm1_rb", "gm6_rb", "compression_x",
                 "gmr_gm1", "lsb_uv", "dv_sigma_pct", "yield_pct", "ib_ua"):
        assert want in names
    assert len(names) == len(set(names))


def test_a_wrong_step_moves_the_yield():
    pt = point()
    pt.offsets = {c: 30e-6 - (c - 63.5) * 300e-6 for c in pt.offsets}   # 300 uV steps
    y = dict(report.figures(pt, n=300))["yield_pct"]
    assert 30 < y < 70          # residual uniform in [0, 300 uV): about half within 150


# ---- netlist reading ----------------------------------------------------------------
CELLS = """* made-up cells
.subckt core vdd vss inp inn x1p x1n pbias nbias vcmfb outp outn vcms
X1 tail inp x1p tail sg13_hv_pmos w=20u l=2u
X2 x1n inn tail tail sg13_hv_pmos
+ w=20u l=2u
X3 x1p nbias vss vss sg13_hv_nmos w=17u l=8u
X4 vss nbias x1n vss sg13_hv_nmos w=17u l=8u
X5 s3 vcmfb x1p vss sg13_hv_nmos w=12u l=2u ; swapped drain and source
X6 x1n vcmfb s4 vss sg13_hv_nmos w=12u l=2u
X7 vss s3 vss rppd l=35u w=2u b=0
X8 s4 r4 vss rppd l=17.5u w=2u b=0
X9 r4 vss vss rppd l=17.5u w=2u b=0
X10 tail pbias vdd vdd sg13_hv_pmos w=16u l=2u
X11 vcms r1 vss rhigh l=0.2m w=1u b=0
.ends core
"""


def test_roles_of_an_extracted_core(tmp_path):
    f = tmp_path / "c.spice"
    f.write_text(CELLS)
    cells = netlist.read_cells(f)
    r = netlist.core_roles(cells["core"][1])
    assert [i.name for i in r["pair_p"]] == ["x1"] and [i.name for i in r["pair_n"]] == ["x2"]
    assert r["pair_n"][0].p("w") == pytest.approx(20e-6)
    assert [i.name for i in r["load_b_p"]] == ["x5"]
    assert r["rs_p"][0] == "s3" and [i.name for i in r["rs_p"][1]] == ["x7"]
    assert [i.name for i in r["rs_n"][1]] == ["x8", "x9"]
    assert cells["core"][1][-1].p("l") == pytest.approx(200e-6)     # 0.2m is milli


def test_missing_role_fails(tmp_path):
    f = tmp_path / "c.spice"
    f.write_text(CELLS.replace("X3 x1p nbias", "X3 x1p vss"))
    with pytest.raises(netlist.NetlistError):
        netlist.core_roles(netlist.read_cells(f)["core"][1])


def test_garbled_or_missing_netlist_fails(tmp_path):
    with pytest.raises(netlist.NetlistError):
        netlist.read_cells(tmp_path / "none.spice")
    f = tmp_path / "g.spice"
    f.write_text(CELLS.replace("w=17u", "w=17q7"))
    cells = netlist.read_cells(f)
    with pytest.raises(netlist.NetlistError):
        netlist.core_roles(cells["core"][1])["load_a_p"][0].p("w")
    f.write_text("* nothing\nr1 a b 1k\n")
    with pytest.raises(netlist.NetlistError):
        netlist.read_cells(f)


DAC = """* made-up DAC, some devices with drain and source swapped as extraction leaves them
.subckt trimdac vdd vss t0 t1 t2 t3 t4 t5 t6 x1p x1n pbias nbias
X1 rt na da rt sg13_hv_pmos w=23u l=16u
X2 db nb rt rt sg13_hv_pmos w=23u l=16u
X3 rt pbias vdd vdd sg13_hv_pmos w=16u l=2u
X4 vss da da vss sg13_hv_nmos w=9.6u l=80u
X5 db da vss vss sg13_hv_nmos w=9.6u l=80u
X6 vss db db vss sg13_hv_nmos w=7.5u l=80u
X7 vr db vss vss sg13_hv_nmos w=7.5u l=80u
X8 vdd vr vr vdd sg13_hv_pmos w=0.4u l=45u
X9 vr vr vdd vdd sg13_hv_pmos w=0.4u l=45u
X10 vdd vdd vdd vdd sg13_hv_pmos w=0.4u l=45u
{units}
X99 x1p t0 s0 vdd sg13_hv_pmos w=1u l=0.5u
.ends trimdac
"""


def _dac_units(swap_bits=()):
    lines = []
    for k in range(7):
        for j in range(2 ** k):
            ends = ("vdd", f"s{k}") if k in swap_bits and j % 2 else (f"s{k}", "vdd")
            lines.append(f"XU{k}_{j} {ends[0]} vg {ends[1]} vdd sg13_hv_pmos w=0.4u l=45u")
    return "\n".join(lines)


def test_dac_roles_by_either_end(tmp_path):
    f = tmp_path / "d.spice"
    f.write_text(DAC.format(units=_dac_units(swap_bits=(1, 6))))
    r = netlist.dac_roles(netlist.read_cells(f)["trimdac"][1])
    assert {k: len(v) for k, v in r["unit"].items()} == {k: 2 ** k for k in range(7)}
    assert [i.name for i in r["rep_a"]] == ["x1"] and [i.name for i in r["rep_b"]] == ["x2"]
    assert [i.name for i in r["na"]] == ["x4"] and [i.name for i in r["nb"]] == ["x5"]
    assert [i.name for i in r["nd"]] == ["x6"] and [i.name for i in r["ns"]] == ["x7"]
    assert [i.name for i in r["ref"]] == ["x8", "x9"]      # the dummy x10 and switch x99 in no role


def test_dac_role_missing_fails(tmp_path):
    f = tmp_path / "d.spice"
    f.write_text(DAC.format(units=_dac_units()).replace("X7 vr db vss", "X7 vr vss vss"))
    with pytest.raises(netlist.NetlistError):
        netlist.dac_roles(netlist.read_cells(f)["trimdac"][1])
    f.write_text(DAC.format(units=_dac_units().replace("XU3_0 s3", "XU3_0 vdd")))
    r = netlist.dac_roles(netlist.read_cells(f)["trimdac"][1])
    assert len(r["unit"][3]) == 7                           # a unit off its group is not counted


VREF = """.subckt vref vdd vss na nb
XQ2_1 k2 vbl e vss npn13G2 Nx=1 selft=0
XQ2_2 k2 vbl e vss npn13G2 Nx=1 selft=0
XQ1_1 k1 vbl e1 vss npn13G2 Nx=8 selft=0
XR1_1 e1 e vss rppd w=1u l=28.7u b=0
XP1 k1 c2 vdd vdd sg13_hv_pmos w=8u l=20u
.ends vref
"""


def test_vref_roles_by_emitter(tmp_path):
    f = tmp_path / "v.spice"
    f.write_text(VREF)
    r = netlist.vref_roles(netlist.read_cells(f)["vref"][1])
    assert [i.name for i in r["q1"]] == ["xq1_1"]
    assert [i.name for i in r["q2"]] == ["xq2_1", "xq2_2"]
    f.write_text(VREF.replace("XQ1_1 k1 vbl e1", "XQ1_1 k1 vbl e"))
    with pytest.raises(netlist.NetlistError):
        netlist.vref_roles(netlist.read_cells(f)["vref"][1])


def test_numbers_with_suffixes():
    assert netlist.number("0.2m") == pytest.approx(2e-4)
    assert netlist.number("20u") == pytest.approx(2e-5)
    assert netlist.number("1.5meg") == pytest.approx(1.5e6)
    with pytest.raises(netlist.NetlistError):
        netlist.number("u20")


# ---- simulation output ----------------------------------------------------------------
def test_many_reads_values_and_fails_on_a_missing_one(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("divider\nv1 a 0 3\nr1 a b 1k\nr2 b 0 2k\n.end\n")
    s = Spice(deck, tmp_path, log="m.log")
    try:
        s.cmd("op")
        v = s.many({"vb": "v(b)", "i": "v(a)/3k"})
        assert v["vb"] == pytest.approx(2.0) and v["i"] == pytest.approx(1e-3)
        with pytest.raises(SpiceError):
            s.many({"vb": "v(b)", "vx": "v(nosuchnode)"})
    finally:
        s.close()


def test_many_reads_thousands_of_values(tmp_path):
    """3000 expressions: more than a pipe holds in one batch, where both
    ends once blocked on full pipes. A watchdog kills ngspice after 60 s."""
    import threading
    deck = tmp_path / "d.sp"
    deck.write_text("divider\nv1 a 0 3\nr1 a b 1k\nr2 b 0 2k\n.end\n")
    s = Spice(deck, tmp_path, log="m.log")
    got = {}
    try:
        s.cmd("op")
        worker = threading.Thread(target=lambda: got.update(
            s.many({f"v{k}": f"v(b)*{k}" for k in range(3000)})))
        worker.start()
        worker.join(60)
        if worker.is_alive():
            s.p.kill()
            pytest.fail("many() did not return within 60 s")
        assert len(got) == 3000 and got["v2999"] == pytest.approx(2.0 * 2999)
    finally:
        if s.p.poll() is None:
            s.close()


# ---- the sweep over supply and temperature ---------------------------------------------
def _grid(scale=lambda v, t: 1.0, same=False):
    """Points at every supply and temperature; same: the 27 C point at each,
    whose reference draws (UT) then do not move with the grid's temperature."""
    from model import sweep
    pts = {}
    for v in sweep.VDDS:
        for t in sweep.TEMPS:
            p = point(temp=27.0 if same else float(t))
            p.vdd = v
            p.offsets = {c: 30e-6 - (c - 63.5) * 64e-6 * scale(v, t) for c in p.offsets}
            pts[(v, t)] = p
    return pts


def test_sweep_one_point_everywhere_has_no_drift():
    from model import sweep
    res, untrimmed = sweep.run_corner(_grid(same=True), n=300, seed=5)
    assert np.allclose(res[(3.0, -40)], res[(3.3, 27)])
    assert np.all(sweep.drift(res) < 1e-12)
    assert np.all((res[(3.3, 27)] >= 0) & (res[(3.3, 27)] < 2 * 64e-6))
    assert np.std(untrimmed) == pytest.approx(offset.sigma(offset.terms(point()).values()), rel=0.2)


def test_sweep_step_following_the_supply_moves_the_correction():
    from model import sweep
    res, untrimmed = sweep.run_corner(_grid(lambda v, t: v / 3.3), n=300, seed=5)
    # the correction C = untrimmed - residual at 3.3 V; at 3.0 V it is 3.0/3.3 of it
    corr = untrimmed - res[(3.3, 27)]
    moved = res[(3.0, 27)] - res[(3.3, 27)]
    assert moved == pytest.approx(corr * (1 - 3.0 / 3.3), rel=0.05, abs=2e-6)
    assert np.max(np.abs(moved)) > 50e-6           # large corrections move by tens of uV


def test_point_round_trip(tmp_path):
    import dataclasses
    import json
    from model import sweep
    p = point()
    f = tmp_path / "point.json"
    f.write_text(json.dumps(dataclasses.asdict(p)))
    q = sweep.load_point(f)
    assert q.offsets == p.offsets and q.devs["unit"][3][0] == p.devs["unit"][3][0]
    assert offset.sigma(offset.terms(q).values()) == offset.sigma(offset.terms(p).values())


def test_sweep_grid_incomplete_fails(tmp_path):
    from model import sweep
    with pytest.raises(RuntimeError):
        sweep.points(tmp_path)
