# ============================================================================
# test_trim_search.py   known-answer tests of the trim search's sweep reader
# ============================================================================

import pytest

import trim_search
from measure import MeasureError

CODES = len(trim_search.CODES)
SPAN = 2 * CODES


def printed(values, steps=None):
    """A printed nested sweep as ngspice writes it, with a page header between pages."""
    lines = ["Index   v-sweep         v(vraw)", "-" * 40]
    for index, value in enumerate(values):
        step = index % SPAN if steps is None else steps[index]
        lines.append(f"{index}\t{step:.6e}\t{value:.6e}\t")
        if index % 55 == 54:
            lines += ["", "Index   v-sweep         v(vraw)", "-" * 40]
    return "\n".join(lines) + "\n"


def level(step, temperature_index):
    """VRAW of a made-up die: 1 mV a code and 2 mV a temperature step."""
    code = step if step < CODES else SPAN - 1 - step
    return 0.5 + 1e-3 * code + 2e-3 * temperature_index


def test_codes_up_and_down_land_on_one_code(tmp_path):
    values = [level(i % SPAN, i // SPAN) for i in range(SPAN * len(trim_search.TEMPERATURES))]
    path = tmp_path / "sweep_1.txt"
    path.write_text(printed(values))
    curves = trim_search.read_sweep(path)
    temperatures, rising, falling = curves[40]
    assert temperatures == list(trim_search.TEMPERATURES)
    assert rising == pytest.approx([0.54 + 2e-3 * k for k in range(5)])
    assert falling == pytest.approx(rising)
    assert curves[63][1] == pytest.approx(curves[63][2])


def test_short_sweep_is_refused(tmp_path):
    path = tmp_path / "sweep_0.txt"
    path.write_text(printed([0.5] * (SPAN * 4)))
    with pytest.raises(MeasureError, match="points"):
        trim_search.read_sweep(path)


def test_point_off_its_step_is_refused(tmp_path):
    count = SPAN * len(trim_search.TEMPERATURES)
    steps = [i % SPAN for i in range(count)]
    steps[130] = 3
    path = tmp_path / "sweep_0.txt"
    path.write_text(printed([0.5] * count, steps))
    with pytest.raises(MeasureError, match="point 130"):
        trim_search.read_sweep(path)


def test_missing_sweep_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="not written"):
        trim_search.read_sweep(tmp_path / "sweep_1.txt")
