# =============================================================================
# test_selftrim_samples.py - the self-trim record's choice of runs
# =============================================================================
"""Tests of benches/selftrim_samples.py's reading of two selftrim runs of a
corner (the first with the step capped at 1 us, the second at 0.2 us): a
stopped sample takes the second run's figures, a sample that ran through
keeps the first run's, the agreement of the two runs is the largest
difference in either order, and a garbled or missing log is a failed
sample, never a figure."""

import pytest

from benches.selftrim_samples import agreement, pick, table


# ---- pick -------------------------------------------------------------------
def test_pick_keeps_a_first_run_that_ran_through():
    first = {"code": 58.0, "offset_uv": 16.5, "done": 1.0}
    second = {"code": 59.0, "offset_uv": 80.0, "done": 1.0}
    assert pick(first, second) == (first, 1)


def test_pick_takes_the_second_run_for_a_stopped_sample():
    second = {"code": 68.0, "offset_uv": 19.3, "done": 1.0}
    assert pick({"error": "no post.log"}, second) == (second, 2)


def test_pick_without_a_second_run_keeps_the_failure():
    first = {"error": "no post.log"}
    assert pick(first, None) == (first, 1)


def test_pick_both_stopped_is_a_failure():
    got, which = pick({"error": "a"}, {"error": "b"})
    assert "error" in got and which == 2


# ---- agreement --------------------------------------------------------------
def test_agreement_largest_difference_in_both_orders():
    a = [({"code": 58, "offset_uv": 16.5}, {"code": 58, "offset_uv": 16.9}),
         ({"code": 75, "offset_uv": 23.9}, {"code": 76, "offset_uv": 22.9})]
    assert agreement(a) == (1, pytest.approx(1.0), 2)
    assert agreement(a[::-1]) == (1, pytest.approx(1.0), 2)
    # the larger offset difference on the other sample, sign swapped
    b = [({"code": 60, "offset_uv": 10.0}, {"code": 60, "offset_uv": 13.0}),
         ({"code": 61, "offset_uv": 20.0}, {"code": 63, "offset_uv": 19.5})]
    assert agreement(b) == (2, pytest.approx(3.0), 2)
    assert agreement(b[::-1]) == (2, pytest.approx(3.0), 2)


def test_agreement_leaves_out_samples_without_both_runs():
    pairs = [({"error": "x"}, {"code": 68, "offset_uv": 19.3}),
             ({"code": 62, "offset_uv": 25.0}, {})]
    assert agreement(pairs) is None
    pairs.append(({"code": 70, "offset_uv": 5.0}, {"code": 70, "offset_uv": 4.0}))
    assert agreement(pairs) == (0, pytest.approx(1.0), 1)


# ---- table ------------------------------------------------------------------
def _selftrim(folder, corner, k, text):
    d = folder / f"{corner}_order_0.0_tramp_5e-05_sample_{k}"
    d.mkdir(parents=True)
    if text is not None:
        (d / "post.log").write_text(text)


def _trim(folder, corner, k, code, offset):
    d = folder / f"{corner}_sample_{k}"
    d.mkdir(parents=True)
    (d / "command.log").write_text(f"search: 64 -1\ncode = {code}\noffset_uv = {offset}\n")


def test_table_marks_the_second_run_and_counts_the_limit(tmp_path):
    first, second, trim = tmp_path / "st", tmp_path / "st2", tmp_path / "tr"
    # sample 1 ran through; sample 2 stopped (no post.log) and ran at 0.2 us;
    # sample 3's log is garbled in the first run and missing in the second
    _selftrim(first, "tt_m40", 1, "done = 1\ncode = 58\noffset_uv = 16.5\n")
    _selftrim(first, "tt_m40", 2, None)
    _selftrim(first, "tt_m40", 3, "done = 1\ncode = fifty\noffset_uv = 1\n")
    _selftrim(second, "tt_m40", 1, "done = 1\ncode = 58\noffset_uv = 16.9\n")
    _selftrim(second, "tt_m40", 2, "done = 1\ncode = 68\noffset_uv = 190.0\n")
    _selftrim(second, "tt_m40", 3, None)
    for k, (code, off) in enumerate([(58, 16.4), (67, 40.0), (62, 25.0)], start=1):
        _trim(trim, "tt_m40", k, code, off)
    lines, summary = table("tt_m40", 3, first, trim, once={1: 20.0, 2: -160.0, 3: 30.0}, st_second=second)
    rows = lines[2:]
    assert rows[0].startswith("| 1 | 58 | 58 | 0 | 16.5 | 16.4 |")
    assert rows[1].startswith("| 2 | 68 (0.2 us) | 67 | 1 | 190.0 | 40.0 |")
    assert rows[2].startswith("| 3 | failed (0.2 us) | 62 |  | failed | 25.0 |")
    assert rows[1].endswith(" 160.0 |")
    # within 150 uV: self-trim sample 1 only (190 uV is out, 3 failed)
    assert "Self-trim within 150 uV: 1 of 3" in summary
    assert "the tester's trim searched there: 3 of 3" in summary
    assert "equal codes: 1 of 3" in summary
    assert "trimmed once at 27 C and 3.3 V: 2 of 3" in summary
    assert "samples 2, 3 take that run's figures" in summary
    assert "codes differ by at most 0 and the offsets by at most 0.40 uV" in summary


def test_table_without_a_second_run_reports_the_stop(tmp_path):
    first, trim = tmp_path / "st", tmp_path / "tr"
    _selftrim(first, "tt", 1, None)
    _trim(trim, "tt", 1, 63, 30.0)
    lines, summary = table("tt", 1, first, trim)
    assert lines[2].startswith("| 1 | failed | 63 |  | failed | 30.0 |")
    assert "Self-trim within 150 uV: 0 of 1" in summary
    assert "step capped" not in summary
