# =============================================================================
# test_trim_bench.py - the ngspice pipe driver of the command benches
# =============================================================================
"""Tests of the trim bench's ngspice driver (model/spice.py): a deck with a
known answer, a changed parameter kept across reset, and ngspice output that
is missing or garbled, which must fail; the checks of each operating point
on good, railed, off-centre, dead, garbled and missing readings."""

import pytest

from model.spice import Sample, Spice, SpiceError, point_faults

DECK = """divider
.param rtop=1k
v1 a 0 3
r1 a b {rtop}
r2 b 0 2k
.end
"""


@pytest.fixture
def spice(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text(DECK)
    s = Spice(deck, tmp_path)
    yield s
    s.close()


def test_nodes_reads_every_voltage_under_a_prefix(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("sub\nv1 a 0 3\nx1 a 0 half\n.subckt half p q\nr1 p m 1k\nr2 m q 2k\n"
                    ".ends\n.end\n")
    s = Spice(deck, tmp_path)
    try:
        s.cmd("op")
        got = s.nodes("x1.")
        assert got == pytest.approx({"x1.m": 2.0})       # 3 V * 2k / 3k, no branch current
        assert set(s.nodes("")) == {"a", "x1.m"}
        with pytest.raises(SpiceError):
            s.nodes("xnone.")
    finally:
        s.close()


def test_known_divider_and_reset(spice):
    spice.cmd("op")
    assert spice.values(vb="v(b)")["vb"] == pytest.approx(2.0, rel=1e-6)
    spice.cmd("alterparam rtop=4k")
    spice.cmd("reset")
    spice.cmd("op")
    v = spice.values(vb="v(b)", va="v(a)")
    assert v["vb"] == pytest.approx(1.0, rel=1e-6)  # 3 V * 2k / 6k
    assert v["va"] == pytest.approx(3.0, rel=1e-6)


def test_unknown_vector_fails(spice):
    spice.cmd("op")
    with pytest.raises(SpiceError):
        spice.values(vx="v(nosuchnode)")


def test_bad_command_fails(spice):
    with pytest.raises(SpiceError):
        spice.cmd("nosuchcommand 1 2 3")


def test_dead_process_fails(spice):
    spice.p.kill()
    spice.p.wait()
    with pytest.raises((SpiceError, BrokenPipeError)):
        spice.cmd("op")


def test_garbled_value_fails(spice, monkeypatch):
    spice.cmd("op")
    real = spice.cmd

    def garble(line):
        out = real(line)
        return [x.replace("@@vb 2", "@@vb zz") for x in out]

    monkeypatch.setattr(spice, "cmd", garble)
    with pytest.raises(SpiceError):
        spice.values(vb="v(b)")


# ---- operating-point checks -------------------------------------------------
GOOD = {"vod": 2e-3, "vin": -300e-6, "ib": 10e-6, "x1p": 0.82, "x1n": 0.83,
        "outp": 1.651, "outn": 1.649, "vdd": 3.3}


def point(**changed):
    return {**GOOD, **changed}


def test_good_point_passes():
    assert point_faults(GOOD, unity=True) == []
    assert point_faults(point(vod=1.2, outp=2.25, outn=1.05), unity=False) == []


def test_railed_point_fails():
    assert any("x1p" in f for f in point_faults(point(x1p=56.0), unity=False))
    assert any("x1n" in f for f in point_faults(point(x1n=-0.2), unity=False))
    assert any("outp" in f for f in point_faults(point(outp=3.4, outn=0.0), unity=False))
    assert any("outn" in f for f in point_faults(point(outn=3.302, outp=0.0), unity=False))


def test_rails_follow_the_supply():
    assert any("outp" in f for f in point_faults(point(vdd=3.0, outp=3.1, outn=0.1), unity=False))
    assert point_faults(point(vdd=3.6, outp=3.1, outn=0.5), unity=False) == []


def test_common_mode_both_signs_and_edge():
    assert point_faults(point(outp=1.70, outn=1.70), unity=False)       # +50 mV over
    assert point_faults(point(outp=1.59, outn=1.59), unity=False)       # -60 mV
    assert point_faults(point(outp=1.699, outn=1.699), unity=False) == []   # +49 mV


def test_unity_servo_must_null_the_output():
    assert point_faults(point(vod=25e-3), unity=True)
    assert point_faults(point(vod=-25e-3), unity=True)
    assert point_faults(point(vod=19e-3), unity=True) == []
    assert point_faults(point(vod=25e-3), unity=False) == []


def test_dead_bias_fails():
    assert point_faults(point(ib=1e-9), unity=True)
    assert point_faults(point(ib=4.9e-6), unity=True)
    assert point_faults(point(ib=5.1e-6), unity=True) == []


def test_inner_node_out_of_the_rails_fails():
    inner = {"xdut.xdac.vg": 2.2, "xdut.xdac.rt": 2.9}
    assert point_faults(GOOD, unity=True, inner=inner) == []
    for node, volts in (("xdut.xdac.rt", 3.32), ("xdut.xdac.vg", -0.05)):
        faults = point_faults(GOOD, unity=True, inner={**inner, node: volts})
        assert len(faults) == 1 and node in faults[0]
    assert point_faults(GOOD, unity=True, inner={"xdut.xdac.rt": 3.3009}) == []   # within 1 mV


def test_garbled_or_missing_reading_fails():
    assert point_faults(point(x1p=float("nan")), unity=True)
    assert point_faults(point(outn="1.65"), unity=True)
    reading = dict(GOOD)
    del reading["outp"]
    assert point_faults(reading, unity=True)


class Pipe:
    """A stand-in for Spice that answers every reading with fixed values."""

    def __init__(self, values):
        self.v = values
        self.sent = []

    def cmd(self, line):
        self.sent.append(line)
        return []

    def values(self, **exprs):
        return {k: self.v[k] for k in exprs}

    def nodes(self, prefix):
        return {k: x for k, x in self.inner.items() if k.startswith(prefix)}

    inner = {"xdut.xdac.vg": 2.2, "xdut.xdac.na": 1.68}


def test_sample_raises_on_a_railed_point():
    with pytest.raises(SpiceError, match="x1p at 56"):
        Sample(Pipe(point(x1p=56.0)), 3.3).op(5, ks=1e-3)
    assert Sample(Pipe(GOOD), 3.3).op(5, ks=1)["vin"] == GOOD["vin"]


def test_sample_raises_on_an_inner_node_out_of_the_rails(monkeypatch):
    monkeypatch.setattr(Pipe, "inner", {"xdut.xdac.vg": 2.2, "xdut.xdac.da": 4.1})
    with pytest.raises(SpiceError, match="xdut.xdac.da at 4.1"):
        Sample(Pipe(GOOD), 3.3).op(5, ks=1)


# ---- the trim bench's altered points ----------------------------------------
def _trim_bench():
    import model.spice
    return model.spice


def test_altered_point_sets_code_servo_and_supply_without_reset():
    bench = _trim_bench()
    pipe = Pipe(GOOD)
    bench.Sample(pipe, 3.3).op(0b1000101, ks=1)
    gains = [line.rsplit("= ", 1)[1] for line in pipe.sent if "xcode.et" in line]
    assert gains == ["1", "0", "1", "0", "0", "0", "1"]          # bit 0 first
    assert "alter @e.xsv.esp[gain] = -0.5" in pipe.sent and "alter @e.xsv.esn[gain] = 0.5" in pipe.sent
    assert "alter vdd dc = 3.3" in pipe.sent and "reset" not in pipe.sent
    pipe = Pipe(GOOD)
    bench.Sample(pipe, 3.3).op(5, ks=1, vdd=3.0, temp=125)   # another corner point
    assert "option temp=125" in pipe.sent and "alter vbr dc = 3.0" in pipe.sent
    assert "reset" not in pipe.sent and pipe.sent[-1] == "op"


def test_altered_point_checks_inner_nodes(monkeypatch):
    bench = _trim_bench()
    monkeypatch.setattr(Pipe, "inner", {"xdut.xdac.vg": 2.2, "xdut.xdac.rt": -0.4})
    with pytest.raises(SpiceError, match="xdut.xdac.rt"):
        bench.Sample(Pipe(GOOD), 3.3).op(64, ks=1)


def test_macro_deck_solves_with_klu():
    deck = _trim_bench().macro_deck("t", "h.spice", "n.spice", "/root")
    options = [line for line in deck.splitlines() if line.startswith(".options")]
    assert any("klu" in line.split() for line in options)
    assert deck.rstrip().endswith(".end")
