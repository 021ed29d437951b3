# ============================================================================
# test_datasheet.py   inputs and formatting of the datasheet writer
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet  # noqa: E402


def test_limits_read_as_written():
    assert datasheet.limit_text({"min": 0.46, "max": 0.54, "unit": "V"}) == "0.46 to 0.54 V"
    assert datasheet.limit_text({"max": 2, "unit": "mV"}) == "≤ 2 mV"
    assert datasheet.limit_text({"min": 45, "unit": "dB"}) == "≥ 45 dB"
    assert datasheet.limit_text({}) == "printed only"


def test_values_by_row(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "psr_dc,tt,56.2,dB,schematic\n"
        "psr_dc,slow,51.6,dB,schematic\n"
        "filter_offset_wide,slow centre=0.536 swing=0.09,-0.03,mV,schematic\n"
        "filter_offset_wide,slow_hot centre=0.536 swing=0.09,0.2,mV,schematic\n")
    values = datasheet.read_values(tmp_path)
    assert values["psr_dc"] == [("tt", 56.2, "dB"), ("slow", 51.6, "dB")]
    assert datasheet.corner_value(values, "psr_dc", "slow") == "51.60"
    assert datasheet.corner_value(values, "psr_dc", "fast") == ""
    assert datasheet.corner_value(values, "filter_offset_wide", "slow") == "-0.03"
    assert datasheet.corner_value(values, "filter_offset_wide", "tt") == ""


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="not found"):
        datasheet.read_values(tmp_path)
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("name,figure\npsr,56\n")
    with pytest.raises(datasheet.DatasheetError, match="columns"):
        datasheet.read_values(tmp_path)


def test_printed_value_must_be_there(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("trim_code = 34\n")
    assert datasheet.printed(log, "trim_code") == 34
    with pytest.raises(datasheet.DatasheetError, match="tc_ppm"):
        datasheet.printed(log, "tc_ppm")


def test_block_run_gives_area_wiring_and_its_row(tmp_path):
    folder = tmp_path / "cabvor_filter"
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(
        '{"verdict": "PASS", "figures": {"cabvor_filter.area_um2": 5730.7, "cabvor_filter.wiring_fF": 115.8}}')
    (folder / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nfilter_mean,tt,0.0597,mV,layout\nfilter_mean,fast,0.0751,mV,layout\n")
    block = datasheet.read_block(folder)
    assert block["row"] == "filter_mean"
    assert block["values"] == {"tt": "0.0597 mV", "fast": "0.0751 mV"}
    assert block["verdict"] == "PASS"
    (folder / "report.json").write_text('{"verdict": "PASS", "figures": {}}')
    with pytest.raises(datasheet.DatasheetError, match="area"):
        datasheet.read_block(folder)


def test_mc_leaves_out_a_die_without_a_dc_solution(tmp_path):
    folder = tmp_path / "spec" / "dc"
    for die, text in ((1, "vref_avg_mv = 505.1\n"), (2, "vref_avg_mv = 506.3\n"),
                      (3, "Note: Transient op started\nvref_avg_mv = 480.0\n")):
        (folder / f"slow_sample_{die}").mkdir(parents=True)
        (folder / f"slow_sample_{die}" / "run.log").write_text(text)
    values, lost = datasheet.mc_values(tmp_path)
    assert values == [505.1, 506.3]
    assert lost == [3]
    assert "die 3 is left out" in datasheet.lost_text("slow", lost)
    assert datasheet.lost_text("tt", []) == ""
