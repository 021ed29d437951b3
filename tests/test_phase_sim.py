# ============================================================================
# test_phase_sim.py   netlist, SDF and log handling of the Icarus benches
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

import logic_bench
import phase_sim

ROOT = Path(__file__).resolve().parents[1]

NETLIST = """module cabvor_phase(CLK, PH1);
  input CLK;
  output PH1;
  wire [1:0] ph1_chain;
  sg13g2_dlygate4sd3_1 \\g_gap[0].u_ph1_delay  (
    .A(CLK),
    .X(ph1_chain[1])
  );
  sg13g2_buf_8 u_ph1_driver (
    .A(ph1_chain[1]),
    .X(PH1)
  );
endmodule
"""

SDF = """(DELAYFILE
 (SDFVERSION "3.0")
 (DIVIDER .)
 (VOLTAGE 1.200::1.200)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 25.000::25.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "cabvor_phase")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT CLK g_gap_0__u_ph1_delay.A (0.000:0.000:0.000))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dlygate4sd3_1")
  (INSTANCE g_gap_0__u_ph1_delay)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.355:0.356:0.357) (0.365:0.366:0.367))
   )
  )
 )
)
"""


# ----------------------------------------------------------------------------
# Netlist and SDF
# ----------------------------------------------------------------------------
def test_escaped_names_become_plain():
    text = phase_sim.legal_netlist(NETLIST)
    assert "\\" not in text
    assert "sg13g2_dlygate4sd3_1 g_gap_0__u_ph1_delay  (" in text
    assert "u_ph1_driver" in text


def test_escaped_name_collision_fails():
    with pytest.raises(phase_sim.SimError, match="collides"):
        phase_sim.legal_netlist(NETLIST.replace("u_ph1_driver", "g_gap_0__u_ph1_delay"))


def test_sdf_keeps_cell_delays_only():
    text = phase_sim.clean_sdf(SDF)
    assert "INTERCONNECT" not in text and "VOLTAGE" not in text
    assert '(CELLTYPE "cabvor_phase")' not in text
    assert "(IOPATH A X (0.355:0.356:0.357) (0.365:0.366:0.367))" in text
    assert text.count("(") == text.count(")")


def test_sdf_with_wire_delay_fails():
    with pytest.raises(phase_sim.SimError, match="wire delay"):
        phase_sim.clean_sdf(SDF.replace("(0.000:0.000:0.000)", "(0.000:0.012:0.020)"))


def test_sdf_without_cell_delay_fails():
    with pytest.raises(phase_sim.SimError, match="no cell delay"):
        phase_sim.clean_sdf(SDF.replace("IOPATH", "PATHPULSE"))


# ----------------------------------------------------------------------------
# Bench logs
# ----------------------------------------------------------------------------
LOG = """SDF WARNING: cabvor_phase_typ.sdf:165: TIMINGCHECK not supported.
FAIL slot 3: S2 = 1, expected 0 at 18437.500 ns
gap_min_ns = 3.630
gap_max_ns = 3.660
checks = 1482 failures = 3
"""


def test_summary_count():
    assert phase_sim.summary(LOG, "failures") == 3
    assert phase_sim.summary(LOG.replace("failures = 3", "failures = 0"), "failures") == 0


def test_last_summary_counts():
    text = LOG + "checks = 1500 failures = 7\n"
    assert phase_sim.summary(text, "failures") == 7


@pytest.mark.parametrize("text, message", [
    ("checks = 10\n", "no 'failures' summary"),
    (LOG.replace("checks = 1482 failures = 3", "checks = 1482 failures = three"), "no 'failures' summary"),
    (LOG.replace("checks = 1482", "checks = 0"), "no check"),
    ("SDF ERROR: x.sdf:9: Chosen value not defined.\n" + LOG, "SDF ERROR"),
    ("VVP ERROR: %cmp/u operand width mismatch\n" + LOG, "VVP ERROR"),
    ("FATAL: cabvor_model.sv:25: cannot open params\n" + LOG, "FATAL"),
    ("", "no 'failures' summary"),
])
def test_broken_log_fails(text, message):
    with pytest.raises(phase_sim.SimError, match=message):
        phase_sim.summary(text, "failures")


def test_reset_summary_name():
    text = "checks = 865 unknown_outputs = 12\n"
    assert phase_sim.summary(text, "unknown_outputs") == 12
    with pytest.raises(phase_sim.SimError):
        phase_sim.summary(text, "failures")


def test_figures():
    assert phase_sim.figures(LOG, "gap_min_ns") == [3.63]
    assert phase_sim.figures(LOG, "vavg") == []


# ----------------------------------------------------------------------------
# Corners of the logic bench
# ----------------------------------------------------------------------------
SLOW = {"corner": "slow", "failures": 1, "gap_min": 5.79, "gap_max": 5.86}
FAST = {"corner": "fast", "failures": 2, "gap_min": 2.48, "gap_max": 2.51}


def test_corner_result():
    result = logic_bench.corner_result("typ", LOG)
    assert result == {"corner": "typ", "failures": 3, "gap_min": 3.63, "gap_max": 3.66}


def test_corner_without_gap_fails():
    with pytest.raises(phase_sim.SimError, match="gap"):
        logic_bench.corner_result("typ", LOG.replace("gap_max_ns = 3.660\n", ""))


@pytest.mark.parametrize("results", [[SLOW, FAST], [FAST, SLOW]])
def test_combined_corners_in_both_orders(results):
    assert logic_bench.combine(results) == (3, 2.48, 5.86)


def test_no_corner_fails():
    with pytest.raises(phase_sim.SimError):
        logic_bench.combine([])


@pytest.mark.parametrize("script, arguments", [
    ("logic_bench.py", ["--model", "model/nokit_model.sv"]),
    ("logic_bench.py", ["--params", "tests/cases/nokit_params.txt"]),
])
def test_bench_that_cannot_run_prints_no_count(tmp_path, script, arguments):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / script), *arguments], cwd=ROOT,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "failures =" not in done.stdout
