# =============================================================================
# test_ci_record.py - run times and verdicts of the make test record
# =============================================================================
import json
import os

import pytest

from benches import ci_record


def _file(path, mtime):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x")
    os.utime(path, (mtime, mtime))


def test_run_seconds_first_to_last_file(tmp_path):
    _file(tmp_path / "run.sp", 1000.0)
    _file(tmp_path / "sub" / "run.log", 1250.5)
    _file(tmp_path / "post.log", 1100.0)
    os.symlink("/", tmp_path / "cosim")                 # a link's target time is not the run's
    assert ci_record.run_seconds(tmp_path) == pytest.approx(250.5)


def test_bench_times_sum_each_run(tmp_path, monkeypatch):
    monkeypatch.setattr(ci_record, "BUILD", tmp_path)
    for run, (a, b) in {"tt": (0, 30), "ss_cold": (100, 110)}.items():
        _file(tmp_path / "x" / "spec" / "ac" / run / "run.sp", a)
        _file(tmp_path / "x" / "spec" / "ac" / run / "run.log", b)
    assert ci_record.bench_times("x") == [("ac", 2, pytest.approx(40.0))]


def test_missing_or_garbled_report_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ci_record, "BUILD", tmp_path)
    with pytest.raises(SystemExit):
        ci_record.report("none")
    (tmp_path / "bad").mkdir()
    (tmp_path / "bad" / "report.json").write_text(json.dumps({"checks": {}}))
    with pytest.raises(SystemExit):
        ci_record.report("bad")
    (tmp_path / "bad" / "report.json").write_text(json.dumps({"verdict": "PASS", "checks": {}}))
    assert ci_record.report("bad") == ("PASS", {})
