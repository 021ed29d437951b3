# ============================================================================
# test_layout_match.py   tests of the traced centroid script
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import layout_match  # noqa: E402

CASE = ROOT / "tests" / "cases" / "match" / "mirror_small.cir"


@pytest.fixture
def devices():
    return layout_match.parse_netlist(CASE)


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def test_every_device_is_read_with_its_place(devices):
    assert len(devices) == 18
    first = devices[0]
    assert (first.kind, first.x, first.y) == ("pmos", 0.0, 10.0)
    assert devices[-1].nets == ["$34", "VDD", "VDD"]


def test_a_device_without_position_fails(tmp_path):
    path = tmp_path / "bare.cir"
    path.write_text(".SUBCKT x\nM$1 A B C D sg13_lv_pmos L=1u W=1u\n.ENDS x\n")
    with pytest.raises(layout_match.MatchError):
        layout_match.parse_netlist(path)


# ----------------------------------------------------------------------------
# Tracing
# ----------------------------------------------------------------------------
def test_units_are_found_through_the_stack(devices):
    transistors, resistors = layout_match.mirror_units(devices, "IRAW")
    assert sorted(d.name for d in transistors) == ["M$10", "M$2", "M$5", "M$7"]
    assert sorted(d.name for d in resistors) == ["R$11", "R$12", "R$17", "R$18"]


def test_balanced_groups_give_zero(devices):
    transistors_b, resistors_b = layout_match.mirror_units(devices, "IB")
    transistors_r, resistors_r = layout_match.mirror_units(devices, "IRAW")
    assert layout_match.offset(transistors_b, transistors_r, "transistors")[0] == pytest.approx(0.0)
    assert layout_match.offset(resistors_b, resistors_r, "resistors")[0] == pytest.approx(0.0)


def test_a_swapped_drain_moves_the_centroid(devices):
    for device in devices:
        if device.name == "M$5":
            device.nets[0] = "IB"
        if device.name == "M$4":
            device.nets[2] = "IRAW"
    transistors_b, _ = layout_match.mirror_units(devices, "IB")
    transistors_r, _ = layout_match.mirror_units(devices, "IRAW")
    figure, detail = layout_match.offset(transistors_b, transistors_r, "B against R3")
    assert figure == pytest.approx(1.0)


def test_a_missing_chain_fails(devices):
    with pytest.raises(layout_match.MatchError):
        layout_match.chain(devices, "$21", "VSS")


def test_a_port_label_names_a_net_shared_with_kit_cell_pins():
    assert layout_match.canonical("A|S1", ["IN", "S1"]) == "S1"
    assert layout_match.canonical("\\$14", ["IN", "S1"]) == "$14"
    assert layout_match.canonical("A|Y", ["IN"]) == "A|Y"
