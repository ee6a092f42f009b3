# =============================================================================
# test_trim_bench.py - the ngspice pipe driver of the command benches
# =============================================================================
"""Tests of the trim bench's ngspice driver (model/spice.py): a deck with a
known answer, a changed parameter kept across reset, and ngspice output that
is missing or garbled, which must fail."""

import pytest

from model.spice import Spice, SpiceError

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
