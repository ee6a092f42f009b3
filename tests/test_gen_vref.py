# =============================================================================
# test_gen_vref.py - the committed reference netlists are the generator's
# =============================================================================
import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("gen_vref", ROOT / "cells" / "gen_vref.py")
gen = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(gen)


def test_committed_netlists_match_generator():
    assert gen.cell() == (ROOT / "cells" / "vref.sp").read_text(), \
        "cells/vref.sp differs: rerun python3 cells/gen_vref.py"
    assert gen.loop_copy() == (ROOT / "benches" / "blocks" / "vref_loop.sp").read_text(), \
        "benches/blocks/vref_loop.sp differs: rerun python3 cells/gen_vref.py"


def test_ports_and_one_instance_a_unit():
    lines = gen.cell().splitlines()
    (subckt,) = [line.split() for line in lines if line.startswith(".subckt")]
    assert subckt[1:] == ["vref", "vdd", "vss", "na", "nb"]
    devices = [line.split() for line in lines if line[:1] == "X"]
    assert not any(w.lower().startswith("m=") for d in devices for w in d)
    hbts = [d for d in devices if d[5] == "npn13G2"]
    assert len([d for d in hbts if d[3] == "e1"]) == gen.NQ1
    assert len([d for d in hbts if d[3] == "e"]) == gen.NQ2


def test_bars_are_one_size():
    bars = [d.split() for d in gen.cell().splitlines() if d[:1] == "X" and " rppd " in d]
    sizes = {tuple(b[b.index("rppd") + 1:b.index("rppd") + 3]) for b in bars}
    assert len(bars) > 100 and sizes == {("w=1u", "l=28.7u")}, sizes


def test_changed_generator_is_caught(monkeypatch):
    monkeypatch.setattr(gen, "N_DIV", gen.N_DIV + 1)
    assert gen.cell() != (ROOT / "cells" / "vref.sp").read_text()
