# ------------------------------------------------------------------------------
# test_runner.py
# Tests of the cocotb runner helpers
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches" / "logic"))

import runner  # noqa: E402


def test_sources_are_the_rtl():
    names = [path.name for path in runner.sources()]
    assert "seltrim_logic.sv" in names
    assert all(name.endswith(".sv") for name in names)


def test_no_rtl_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "ROOT", tmp_path)
    with pytest.raises(runner.RunnerError, match="no SystemVerilog"):
        runner.sources()


def test_missing_module_fails(tmp_path):
    with pytest.raises(runner.RunnerError):
        runner.run_module("no_such_module", tmp_path / "run", "run.log")
    assert not (tmp_path / "run" / "results.xml").exists()
