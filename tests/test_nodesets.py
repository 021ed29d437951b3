# ============================================================================
# test_nodesets.py   reset nodesets of the phase logic and their check
# ============================================================================

import shutil
import subprocess

import pytest

import liberty_logic
import op_check
import synth_phase
from test_liberty_logic import LIBERTY, ring_module


def named_module():
    """The ring of test_liberty_logic with RTL names on some of its nets."""
    module = ring_module()
    module["ports"]["PH1"] = {"bits": [6]}
    module["netnames"] = {
        "CLK": {"bits": [2]}, "RST_N": {"bits": [3]}, "PH1": {"bits": [6]},
        "count": {"bits": [4]}, "phase_n": {"bits": [5]},
        "ph2_chain": {"bits": [7, 8]},
        "$auto$tie": {"bits": [9], "hide_name": 1},
        "clk_n": {"bits": [10]},
        "$abc$loop": {"bits": [11, 12], "hide_name": 1},
        "$abc$qn": {"bits": [20], "hide_name": 1},
        "unused": {"bits": [30]},
    }
    return module


def test_reset_values_of_named_inner_nets():
    cells = liberty_logic.read_cells(LIBERTY, {"inv", "nor2", "dffr", "dffs", "tiehi"})
    nodesets = synth_phase.reset_nodesets(named_module(), cells)
    assert nodesets == {"count": 0, "phase_n": 1, "ph2_chain_0": 0, "ph2_chain_1": 1}


def test_nodeset_file(tmp_path):
    path = tmp_path / "cabvor_phase_nodesets.spice"
    synth_phase.write_nodesets({"count_0": 0, "phase_n": 1, "ph1_chain_10": 1}, path)
    lines = path.read_text().splitlines()
    assert lines[4] == ".nodeset v(xdut.xphase.count_0)=0"
    assert lines[5] == "+ v(xdut.xphase.phase_n)={vdd}"
    assert lines[6] == "+ v(xdut.xphase.ph1_chain_10)={vdd}"


def test_natural_order():
    names = ["ph1_chain_10", "ph1_chain_2", "ph1_chain_1"]
    assert sorted(names, key=synth_phase.natural_key) == ["ph1_chain_1", "ph1_chain_2", "ph1_chain_10"]


# ----------------------------------------------------------------------------
# A nodeset on a missing node
# ----------------------------------------------------------------------------
DECK = """nodeset on a node that is not there
.subckt half a b
R1 a m 1k
R2 m b 1k
.ends
V1 in 0 1
X1 in 0 half
.nodeset v(x1.m)=0.5 {extra}
.control
op
print v(x1.m)
.endc
.end
"""


def ngspice_log(folder, extra):
    assert shutil.which("ngspice"), "ngspice is not on the path"
    deck = folder / "deck.sp"
    deck.write_text(DECK.format(extra=extra))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = folder / "run.log"
    log.write_text(done.stdout + done.stderr)
    return log


def test_ngspice_nodeset_on_missing_node_fails(tmp_path):
    log = ngspice_log(tmp_path, "v(x1.gone)=0.3")
    with pytest.raises(ValueError, match=r"Nodeset on a node that is not in the netlist \(x1.gone\)"):
        op_check.check_log(log)


def test_ngspice_nodesets_on_real_nodes_pass(tmp_path):
    log = ngspice_log(tmp_path, "")
    assert "v(x1.m) = 5.000000e-01" in log.read_text()
    op_check.check_log(log)


def test_initial_condition_on_missing_node_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Warning : IC on non-existent node - xdut.xphase.gone, ignored\nvref_mean = 0.505\n")
    with pytest.raises(ValueError, match="IC on a node"):
        op_check.check_log(log)
