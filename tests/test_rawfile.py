# ============================================================================
# test_rawfile.py   raw-file reader against written cases
# ============================================================================

from pathlib import Path

import pytest

import measure
import rawfile

CASES = Path(__file__).resolve().parent / "cases"
NAMES = ("square_binary.raw", "square_ascii.raw", "truncated_binary.raw", "truncated_ascii.raw")


# The raw-file cases are written by their generator on every run and are not
# kept in the repository.
@pytest.fixture(scope="module", autouse=True)
def written_cases():
    import importlib.util
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for name in NAMES:
        (CASES / name).unlink(missing_ok=True)
    module.main()
    for name in NAMES:
        assert (CASES / name).is_file(), f"make_cases.py did not write {name}"


@pytest.mark.parametrize("name", ["square_binary.raw", "square_ascii.raw"])
def test_square_wave_reads_back(name):
    plot = rawfile.last_plot(CASES / name)
    times, values = plot["time"], plot["v(vref)"]
    assert len(times) == 401
    assert times[-1] == pytest.approx(10e-6)
    assert measure.peak_to_peak(times, values, 0.0, 10e-6) == pytest.approx(300e-6, rel=1e-6)
    assert values[0] == pytest.approx(0.50015)


@pytest.mark.parametrize("name", ["truncated_binary.raw", "truncated_ascii.raw"])
def test_truncated_file_fails_clearly(name):
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.read(CASES / name)


def test_missing_or_foreign_file_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "absent.raw")
    other = tmp_path / "other.raw"
    other.write_text("not a raw file\n")
    with pytest.raises(rawfile.RawFileError, match="not an ngspice raw file"):
        rawfile.read(other)


def test_missing_vector_is_named():
    plot = rawfile.last_plot(CASES / "square_ascii.raw")
    with pytest.raises(rawfile.RawFileError, match="v\\(vraw\\)"):
        plot["v(vraw)"]
