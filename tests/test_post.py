"""Tests of analysis/post.py: the run folder and the file a deck wrote there."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from analysis.post import RunFileError, run_file  # noqa: E402


def test_dir_before_signoff_dir(tmp_path, monkeypatch):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    (tmp_path / "a" / "f.txt").write_text("from a")
    (tmp_path / "b" / "f.txt").write_text("from b")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "b"))
    assert run_file(str(tmp_path / "a"), "f.txt")[1] == "from a"
    assert run_file(None, "f.txt") == (str(tmp_path / "b" / "f.txt"), "from b")


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(RunFileError, match="no --dir and no SIGNOFF_DIR"):
        run_file(None, "f.txt")


def test_missing_file_fails_with_its_path(tmp_path):
    with pytest.raises(RunFileError, match="cannot read") as e:
        run_file(str(tmp_path), "absent.txt")
    assert e.value.path == str(tmp_path / "absent.txt")


def test_bytes_not_utf8(tmp_path):
    (tmp_path / "f.txt").write_bytes(b"ok \xff\n")
    with pytest.raises(RunFileError, match="not UTF-8"):
        run_file(str(tmp_path), "f.txt")
    assert run_file(str(tmp_path), "f.txt", errors="replace")[1] == "ok \ufffd\n"


def test_number_reads_finite_numbers_only():
    from analysis.post import number
    assert number("1.5e-3", "here") == 1.5e-3

    class Own(ValueError):
        pass
    for bad, says in (("x", "not a number"), ("inf", "not finite"), ("nan", "not finite"), ("", "not a number")):
        with pytest.raises(Own, match=f"here: {says}"):
            number(bad, "here", Own)
