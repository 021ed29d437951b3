# ============================================================================
# test_liberty_logic.py   Liberty functions and reset values of a netlist
# ============================================================================

import os
from pathlib import Path

import pytest

import liberty_logic as logic

# ----------------------------------------------------------------------------
# Written cases
# ----------------------------------------------------------------------------
LIBERTY = """
library (small) {
  /* cell (ignored) { */
  cell (inv) {
    area : 1.0;
    pin (Y) { direction : "output"; function : "!(A)"; }
    pin (A) { direction : "input"; }
  }
  cell (nor2) {
    pin (Y) {
      direction : "output";
      function : "!(A+B)";
      timing () { values ("0.1, 0.2", \\
                          "0.3, 0.4"); }
    }
    pin (A) { direction : "input"; }
    pin (B) { direction : "input"; }
  }
  cell (dffr) {
    ff (IQ,IQN) { clear : "!RESET_B"; clocked_on : "CLK"; next_state : "D"; }
    pin (Q) { direction : "output"; function : "IQ"; }
    pin (QN) { direction : "output"; function : "IQN"; }
    pin (D) { direction : "input"; }
    pin (CLK) { direction : "input"; }
    pin (RESET_B) { direction : "input"; }
  }
  cell (dffs) {
    ff (IQ,IQN) { preset : "!SET_B"; clocked_on : "CLK"; next_state : "D"; }
    pin (Q) { direction : "output"; function : "IQ"; }
    pin (D) { direction : "input"; }
    pin (CLK) { direction : "input"; }
    pin (SET_B) { direction : "input"; }
  }
  cell (tiehi) {
    pin (L_HI) { direction : "output"; function : "1"; }
  }
}
"""


def cell(kind, **pins):
    directions = {"inv": {"A": "input", "Y": "output"},
                  "nor2": {"A": "input", "B": "input", "Y": "output"},
                  "dffr": {"D": "input", "CLK": "input", "RESET_B": "input", "Q": "output", "QN": "output"},
                  "dffs": {"D": "input", "CLK": "input", "SET_B": "input", "Q": "output"},
                  "tiehi": {"L_HI": "output"}}[kind]
    return {"type": kind, "port_directions": directions,
            "connections": {pin: [bit] for pin, bit in pins.items()}}


def ring_module():
    """Reset flop, set flop and the cross-coupled NOR pair of the phase logic.

    Nets: 2 CLK, 3 RST_N, 4 count (reset), 5 count_n, 6 ph1, 7 ph2,
    8 held (set), 9 tie, 10 clk_n, 11 and 12 an inverter loop.
    """
    return {
        "ports": {"CLK": {"bits": [2]}, "RST_N": {"bits": [3]}},
        "cells": {
            "reg": cell("dffr", D=5, CLK=2, RESET_B=3, Q=4, QN=20),
            "set": cell("dffs", D=4, CLK=2, SET_B=3, Q=8),
            "tie": cell("tiehi", L_HI=9),
            "phase": cell("inv", A=4, Y=5),
            "nor1": cell("nor2", A=4, B=7, Y=6),
            "nor2": cell("nor2", A=5, B=6, Y=7),
            "clock": cell("inv", A=2, Y=10),
            "loop1": cell("inv", A=12, Y=11),
            "loop2": cell("inv", A=11, Y=12),
        },
    }


# ----------------------------------------------------------------------------
# Functions
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("text, values, expected", [
    ("((A1*A2)+B1)", {"A1": 1, "A2": 0, "B1": 0}, 0),
    ("((A1*A2)+B1)", {"A1": 1, "A2": 1, "B1": 0}, 1),
    ("!((A1+A2)*B1)", {"A1": 0, "A2": 1, "B1": 1}, 0),
    ("!((A1+A2)*B1)", {"A1": 0, "A2": 0, "B1": 1}, 1),
    ("(A^B)", {"A": 1, "B": 0}, 1),
    ("!(A^B)", {"A": 1, "B": 1}, 1),
    ("A B + C", {"A": 1, "B": 0, "C": 0}, 0),
    ("A'", {"A": 0}, 1),
    ("(!S*A0)+(S*A1)", {"S": 1, "A0": 0, "A1": 1}, 1),
    ("(!S*A0)+(S*A1)", {"S": 0, "A0": 0, "A1": 1}, 0),
    ("A+B*C", {"A": 0, "B": 1, "C": 0}, 0),
])
def test_function_values(text, values, expected):
    assert logic.evaluate(logic.parse_function(text), values) == expected


def test_unknown_is_kept_only_where_it_matters():
    nor = logic.parse_function("!(A+B)")
    assert logic.evaluate(nor, {"A": 1, "B": None}) == 0
    assert logic.evaluate(nor, {"A": 0, "B": None}) is None
    assert logic.evaluate(logic.parse_function("A*B"), {"A": 0}) == 0
    assert logic.evaluate(logic.parse_function("A^B"), {"A": 0}) is None


@pytest.mark.parametrize("text", ["", "(A+B", "A+", "A)"])
def test_garbled_function_fails(text):
    with pytest.raises(logic.LogicError):
        logic.parse_function(text)


# ----------------------------------------------------------------------------
# Liberty reading
# ----------------------------------------------------------------------------
def test_cells_read_with_registers():
    cells = logic.read_cells(LIBERTY, {"inv", "nor2", "dffr", "dffs", "tiehi"})
    assert set(cells["nor2"].outputs) == {"Y"}
    assert cells["dffr"].states[0].names == ("IQ", "IQN")
    assert cells["dffr"].states[0].clear is not None
    assert cells["dffs"].states[0].preset is not None
    assert "ignored" not in cells


def test_missing_cell_fails():
    with pytest.raises(logic.LogicError, match="nokit_inv"):
        logic.read_cells(LIBERTY, {"inv", "nokit_inv"})


def test_kit_liberty_functions():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    cells = logic.read_cells(path.read_text(), {"sg13g2_dfrbpq_1", "sg13g2_o21ai_1", "sg13g2_a21o_1"})
    flop = cells["sg13g2_dfrbpq_1"]
    state = logic.state_in_reset(flop.states[0], {"RESET_B": 0})
    assert logic.evaluate(flop.outputs["Q"], state) == 0
    o21ai = cells["sg13g2_o21ai_1"].outputs["Y"]
    assert logic.evaluate(o21ai, {"A1": 0, "A2": 1, "B1": 1}) == 0
    assert logic.evaluate(o21ai, {"A1": 0, "A2": 0, "B1": 1}) == 1


# ----------------------------------------------------------------------------
# Reset values
# ----------------------------------------------------------------------------
def test_reset_values_of_the_ring():
    cells = logic.read_cells(LIBERTY, {"inv", "nor2", "dffr", "dffs", "tiehi"})
    values = logic.reset_values(ring_module(), cells, {"RST_N": 0, "CLK": None})
    assert values[4] == 0 and values[20] == 1
    assert values[5] == 1
    assert values[7] == 0 and values[6] == 1
    assert values[8] == 1
    assert values[9] == 1
    assert values[10] is None
    assert values[11] is None and values[12] is None


def test_no_reset_leaves_registers_unknown():
    cells = logic.read_cells(LIBERTY, {"inv", "nor2", "dffr", "dffs", "tiehi"})
    values = logic.reset_values(ring_module(), cells, {"RST_N": 1, "CLK": None})
    assert values[4] is None and values[8] is None
    assert values[6] is None and values[7] is None


def test_cell_without_function_fails():
    cells = logic.read_cells(LIBERTY, {"inv", "nor2", "dffr", "dffs"})
    with pytest.raises(logic.LogicError, match="tiehi"):
        logic.reset_values(ring_module(), cells, {"RST_N": 0, "CLK": None})
