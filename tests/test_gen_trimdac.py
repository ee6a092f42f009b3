# =============================================================================
# test_gen_trimdac.py - the committed DAC netlist is its generator's output
# =============================================================================
import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("gen_trimdac", ROOT / "cells" / "gen_trimdac.py")
gen = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(gen)


def test_committed_netlist_matches_generator():
    committed = (ROOT / "cells" / "trimdac.sp").read_text()
    assert gen.netlist() == committed, "cells/trimdac.sp differs: rerun python3 cells/gen_trimdac.py"


def test_divider_bars_are_one_size():
    bars = [line.split() for line in gen.netlist().splitlines() if line.startswith("XRD")]
    assert len(bars) == 2 * gen.NTOP + gen.NMID
    assert {(b[5], b[6]) for b in bars} == {("w=1u", "l=28.7u")}


def test_changed_generator_is_caught(monkeypatch):
    monkeypatch.setattr(gen, "NTOP", gen.NTOP + 1)
    assert gen.netlist() != (ROOT / "cells" / "trimdac.sp").read_text()
