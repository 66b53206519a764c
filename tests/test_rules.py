import importlib.util
import random
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from choxstack import rules

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "rules"
FINISHED = ROOT / "build" / "gds" / "chox_and4a.gds"

_spec = importlib.util.spec_from_file_location("draw_cases", CASES / "draw_cases.py")
draw = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(draw)


class Violations(Exception):
    pass


# HELPERS
def _case_of(marker, windows):
    x1, y1, x2, y2 = (round(value * 1000) for value in marker.box)
    for case, window in windows.items():
        if window.left <= x1 and x2 <= window.right and window.bottom <= y1 and y2 <= window.top:
            return case
    raise AssertionError(f"marker {marker} lies in no single case window")


def _fake_klayout(tmp_path, monkeypatch, report=None):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "klayout"
    lines = ["#!/bin/sh"]
    if report is not None:
        lines += [
            'for word in "$@"; do',
            f'  case "$word" in report=*) {shutil.which("cp")} "{report}" "${{word#report=}}" ;; esac',
            "done",
        ]
    script.write_text("\n".join(lines) + "\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))
    gds = tmp_path / "slice.gds"
    gds.write_bytes(b"not read by the stand-in")
    return gds


@pytest.fixture(scope="module")
def case_report(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_cases")
    gds = draw.write_cases(folder / f"{draw.TOP}.gds")
    report = rules.check(gds, folder / "work")
    windows = draw.windows()
    found = {case: set() for case in windows}
    for marker in report.markers:
        found[_case_of(marker, windows)].add(marker.rule)
    return report, found


@pytest.fixture(scope="module")
def finished_slice(tmp_path_factory):
    assert FINISHED.is_file(), f"{FINISHED} is missing; make builds it before the tests"
    work = tmp_path_factory.mktemp("finished")
    result = subprocess.run(
        [sys.executable, "-m", "choxstack.rules", str(FINISHED), "--work", str(work)],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode in (0, 1), result.stderr
    return result.stdout.splitlines()


# RULE CASES
@pytest.mark.parametrize("case", list(draw.CASES))
def test_case_flags_exactly_its_rules(case_report, case):
    _, found = case_report
    _, expected = draw.CASES[case]
    assert found[case] == expected


def test_every_rule_has_a_failing_case():
    for rule in rules.RULES:
        assert any(rule in expected for _, expected in draw.CASES.values()), rule


def test_case_counts_add_up(case_report):
    report, _ = case_report
    assert report.total == len(report.markers)
    assert set(report.counts) == set(rules.RULES)


# FINISHED SLICE
def test_finished_slice_reports_every_rule(finished_slice):
    lines = [line.split() for line in finished_slice]
    assert [words[1] for words in lines[:-1]] == list(rules.RULES)
    assert all(words[0] == "chox_and4a" and words[2].isdigit() for words in lines[:-1])
    assert lines[-1][0] == "total"


def test_finished_slice_is_clean(finished_slice):
    flagged = [line for line in finished_slice[:-1] if line.split()[2] != "0"]
    if flagged:
        raise Violations("; ".join(flagged))
    assert finished_slice[-1].split() == ["total", "0"]


# RUNNER FAILURES
def test_missing_gds_fails(tmp_path, capsys):
    missing = tmp_path / "nothere.gds"
    assert rules.main([str(missing), "--work", str(tmp_path / "work")]) == 2
    assert f"{missing}: no such GDS" in capsys.readouterr().err


def test_garbled_gds_fails_with_the_klayout_log(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(130).randbytes(4096))
    assert rules.main([str(garbled), "--work", str(tmp_path / "work")]) == 2
    error = capsys.readouterr().err
    assert f"{garbled}: klayout exited with" in error
    assert str(tmp_path / "work" / "garbled" / "klayout.log") in error


def test_no_gds_found_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(rules, "GDS_FOLDER", tmp_path)
    assert rules.main(["--work", str(tmp_path / "work")]) == 2
    assert "no GDS given" in capsys.readouterr().err


def test_missing_klayout_fails(tmp_path, monkeypatch, capsys):
    gds = tmp_path / "slice.gds"
    gds.write_bytes(b"never read")
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert rules.main([str(gds), "--work", str(tmp_path / "work")]) == 2
    assert f"{gds}: klayout is not on PATH" in capsys.readouterr().err


def test_missing_report_fails(tmp_path, monkeypatch, capsys):
    gds = _fake_klayout(tmp_path, monkeypatch)
    assert rules.main([str(gds), "--work", str(tmp_path / "work")]) == 2
    assert "klayout wrote no report" in capsys.readouterr().err


# REPORT READER
def test_clean_report_counts_zero(tmp_path, monkeypatch, capsys):
    gds = _fake_klayout(tmp_path, monkeypatch, CASES / "clean.lyrdb")
    assert rules.main([str(gds), "--work", str(tmp_path / "work")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == len(rules.RULES) + 1
    assert lines[-1] == "total 0"


def test_one_violation_fails(tmp_path, monkeypatch, capsys):
    gds = _fake_klayout(tmp_path, monkeypatch, CASES / "one_violation.lyrdb")
    assert rules.main([str(gds), "--work", str(tmp_path / "work")]) == 1
    out = capsys.readouterr().out.splitlines()
    assert out[rules.RULES.index("difftap.22")].split() == ["slice", "difftap.22", "1"]
    assert out[-1] == "total 1"


@pytest.mark.parametrize("name, message", [
    ("unparsed_line.lyrdb", "unparsed text"),
    ("unknown_category.lyrdb", "unknown category 'nsd.7'"),
    ("missing_category.lyrdb", "no category for poly.14"),
    ("unknown_item_category.lyrdb", "item of unknown category 'hvi.1'"),
    ("unknown_element.lyrdb", "element <waiver> in <item> not understood"),
    ("unknown_value.lyrdb", "marker value not understood"),
    ("truncated.lyrdb", "unparsed report"),
])
def test_report_that_is_not_understood_fails(tmp_path, monkeypatch, capsys, name, message):
    gds = _fake_klayout(tmp_path, monkeypatch, CASES / name)
    assert rules.main([str(gds), "--work", str(tmp_path / "work")]) == 2
    error = capsys.readouterr().err
    assert f"{gds}: " in error
    assert message in error
