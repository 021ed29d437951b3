# ============================================================================
# test_merge_series.py   tests of the series resistor merge
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import merge_series  # noqa: E402

CASE = ROOT / "tests" / "cases" / "merge" / "chain.spice"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_a_chain_becomes_one_device_and_ports_stay():
    text, (units, merged, *_) = merge_series.merge(CASE.read_text())
    resistors = [d for d in devices(text) if "rppd" in d]
    assert (units, merged) == (5, 3)
    assert ["A", "B", "VSS", "rppd", "l=63u", "w=1u"] in [d[1:] for d in resistors] or \
           ["B", "A", "VSS", "rppd", "l=63u", "w=1u"] in [d[1:] for d in resistors]
    assert any(d[1:3] == ["B", "C"] for d in resistors)


def test_capacitance_is_split_between_the_ends():
    text, (*_, before, after) = merge_series.merge(CASE.read_text())
    caps = {tuple(line.split()[1:3]): merge_series.value(line.split()[3])
            for line in text.splitlines() if line.startswith("Cm")}
    assert caps[("A", "VSS")] + caps[("B", "VSS")] == pytest.approx(6e-15)
    assert caps[("A", "VSS")] == pytest.approx(3e-15)
    assert caps[("A", "C")] == pytest.approx(2e-15)
    assert before == pytest.approx(9e-15)
    assert after < before


def test_an_unknown_line_fails():
    with pytest.raises(merge_series.MergeError):
        merge_series.merge(".subckt x A\nL1 A 0 1n\n.ends x\n")
