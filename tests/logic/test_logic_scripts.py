# ------------------------------------------------------------------------------
# test_logic_scripts.py
# Input checks of the logic bench scripts
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[2]
MODEL = ROOT / "benches" / "commands" / "logic_relock.py"


def run_model(tmp_path, params, opposite):
    out = tmp_path / "result.json"
    result = subprocess.run([sys.executable, str(MODEL), "--params", str(params), "--opposite", str(opposite),
                             "--out", str(out)], capture_output=True, text=True, timeout=60)
    return result, out


def test_missing_parameters_fail_before_any_run(tmp_path):
    result, out = run_model(tmp_path, tmp_path / "none.json", tmp_path / "none.json")
    assert result.returncode == 1
    assert "none.json" in result.stderr
    assert not out.exists()


def test_garbled_parameters_fail_with_the_key(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt"}')
    result, out = run_model(tmp_path, garbled, garbled)
    assert result.returncode == 1
    assert "is missing" in result.stderr
    assert not out.exists()


def test_arguments_are_required(tmp_path):
    result = subprocess.run([sys.executable, str(MODEL)], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "--params" in result.stderr
