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


def test_na_nb_are_ports_on_the_replica_gates_alone():
    lines = gen.netlist().splitlines()
    (subckt,) = [line.split() for line in lines if line.startswith(".subckt")]
    assert subckt[-2:] == ["na", "nb"]
    devices = [line.split() for line in lines if line[:1] == "X"]
    on = {net: sorted(d[0] for d in devices if net in d[1:5]) for net in ("na", "nb")}
    assert on == {"na": ["XRA1", "XRA2"], "nb": ["XRB1", "XRB2"]}
    assert all(d[2] == net for net, names in on.items() for d in devices if d[0] in names)


def test_changed_generator_is_caught(monkeypatch):
    monkeypatch.setattr(gen, "NREF", gen.NREF * 2)
    assert gen.netlist() != (ROOT / "cells" / "trimdac.sp").read_text()
