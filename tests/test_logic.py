# =============================================================================
# test_logic.py - reading the trim engine's Icarus bench output
# =============================================================================
import shutil

import pytest

from benches import logic
from benches.logic import BenchError, final_count

GOOD = "failures = 0\n"

FAILING = """FAIL random_3: code 40, code_out 40, expected 41
FAIL random_9: search took 150 clocks, expected 146
FAIL mode 0: t 85 gives code 64, code_out 64
failures = 3
"""


# ---- final line -------------------------------------------------------------
def test_known_good_output_reads_zero():
    assert final_count(GOOD, "failures") == 0


def test_failure_count_is_read():
    assert final_count(FAILING, "failures") == 3


def test_reset_count_is_read():
    assert final_count("reset_unknown = 12\n\n", "reset_unknown") == 12


@pytest.mark.parametrize("text", [
    "",
    "FAIL random_3: no done within 1000 clocks\n",
    "failures = 0\nFAIL random_3: code 40, code_out 40, expected 41\n",
])
def test_missing_final_line_fails(text):
    with pytest.raises(BenchError):
        final_count(text, "failures")


@pytest.mark.parametrize("line", ["failures = 3x", "failures = ", "failures = -1",
                                  "failures = 0.0", "failures=0", "reset_unknown = 0"])
def test_garbled_final_line_fails(line):
    with pytest.raises(BenchError):
        final_count(line + "\n", "failures")


def test_zero_beside_failures_fails():
    with pytest.raises(BenchError):
        final_count("FAIL random_3: done rose 2 times\nfailures = 0\n", "failures")


# ---- the command ------------------------------------------------------------
def test_missing_simulator_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None)
    assert logic.main() != 0
    assert " = " not in capsys.readouterr().out


def test_missing_vectors_fail(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "VECTORS", tmp_path / "none.txt")
    assert logic.main() != 0
    assert " = " not in capsys.readouterr().out


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_compile_error_fails(monkeypatch, tmp_path, capsys):
    broken = tmp_path / "broken.sv"
    broken.write_text("module selftrim_tb; initial begin x = ; end endmodule\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "BENCHES", [("selftrim_tb", broken, "failures")])
    assert logic.main() != 0
    assert " = " not in capsys.readouterr().out


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_clean_design_passes(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() == 0
    assert capsys.readouterr().out.splitlines() == ["failures = 0", "reset_unknown = 0"]
