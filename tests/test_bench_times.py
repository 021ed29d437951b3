# ============================================================================
# test_bench_times.py   tests of the bench analysis time report
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bench_times  # noqa: E402


def write_log(folder, bench, run, text):
    log = folder / "spec" / bench / run / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_times_summed_and_longest(tmp_path, capsys):
    write_log(tmp_path, "dc", "tt", "Total analysis time (seconds) = 1.5\nTotal analysis time (seconds) = 2.0\n")
    write_log(tmp_path, "tran", "fast", "Total analysis time (seconds) = 840.0\n")
    times = bench_times.run_times(tmp_path)
    assert times["dc"] == [(3.5, "tt")]
    assert bench_times.main(["bench_times.py", str(tmp_path)]) == 0
    assert "longest bench run: tran fast, 840.0 s of analysis" in capsys.readouterr().out


def test_log_without_time_fails(tmp_path):
    write_log(tmp_path, "tran", "slow", "doAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(ValueError):
        bench_times.run_times(tmp_path)
    assert bench_times.main(["bench_times.py", str(tmp_path)]) == 1


def test_missing_folder_fails(tmp_path):
    assert bench_times.main(["bench_times.py", str(tmp_path / "none")]) == 1
