# ============================================================================
# test_op_check.py   operating-point fallback check on written logs
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import op_check  # noqa: E402

NEWTON = """Using KLU as Direct Linear Solver
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
vref_avg_mv = 505.1
"""

FALLBACK = """Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
vref_avg_mv = 514.8
"""


def test_converged_log_passes(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(NEWTON)
    op_check.check_log(log)


def test_transient_start_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(FALLBACK)
    with pytest.raises(ValueError, match="end of a transient"):
        op_check.check_log(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(ValueError, match="no simulator log"):
        op_check.check_log(tmp_path / "run.log")


def test_post_exit_code(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text(FALLBACK)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert op_check.main() == 1
    (tmp_path / "run.log").write_text(NEWTON)
    assert op_check.main() == 0
