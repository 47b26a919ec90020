import subprocess
import sys

from conftest import ROOT

HEADER = "| Row | Limit | Worst |\n|---|---|---|\n"


def run(*paths):
    return subprocess.run([sys.executable, "-m", "measure.table", *map(str, paths)], cwd=ROOT,
                          capture_output=True, text=True)


def test_tables_join_under_one_header(tmp_path):
    first = tmp_path / "a.md"
    second = tmp_path / "b.md"
    first.write_text(HEADER + "| gain | at least 11 | 18.3 |\n")
    second.write_text(HEADER + "| noise | at most 6 | 2.6 |\n| power | at most 26 | 21.6 |\n")
    result = run(first, second)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[:2] == HEADER.splitlines()
    assert lines[2:] == ["| gain | at least 11 | 18.3 |", "| noise | at most 6 | 2.6 |", "| power | at most 26 | 21.6 |"]


def test_missing_or_empty_table_fails(tmp_path):
    empty = tmp_path / "empty.md"
    empty.write_text("no table here\n")
    assert run(tmp_path / "missing.md").returncode != 0
    assert run(empty).returncode != 0


def test_other_columns_fail(tmp_path):
    first = tmp_path / "a.md"
    second = tmp_path / "b.md"
    first.write_text(HEADER + "| gain | at least 11 | 18.3 |\n")
    second.write_text("| Row | Worst |\n|---|---|\n| noise | 2.6 |\n")
    assert run(first, second).returncode != 0
