# ============================================================================
# test_cpu_watch.py   tests of the ngspice CPU time report
# ============================================================================

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import cpu_watch  # noqa: E402


def test_the_longest_run_is_named(tmp_path, capsys):
    path = tmp_path / "seen.json"
    path.write_text(json.dumps({"11 /x/spec/tran/fast": [1500.0, 40.0], "12 /x/spec/dc/tt": [12.5, 5.0]}))
    assert cpu_watch.report(path, 5) == 0
    assert "longest bench run by CPU time: /x/spec/tran/fast, 1500.0 s" in capsys.readouterr().out


def test_a_missing_or_empty_record_fails(tmp_path):
    assert cpu_watch.report(tmp_path / "none.json", 5) == 1
    empty = tmp_path / "empty.json"
    empty.write_text("{}")
    assert cpu_watch.report(empty, 5) == 1
