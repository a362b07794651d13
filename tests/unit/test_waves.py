# ----------------------------------------------------------------------------
# test_waves.py   wrdata reading and interpolation
# ----------------------------------------------------------------------------

import pytest

from twbench.waves import MeasureError, crossings, level, read_table, value_at, window_mean


def write(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    return path


def test_columns_by_name(tmp_path):
    path = write(tmp_path, "time out clk\n0 0.1 0\n1e-9 1.1 1.2\n2e-9 0.2 0\n")
    table = read_table(path, ["clk", "out"])
    assert table["out"] == [0.1, 1.1, 0.2]
    assert table["clk"] == [0, 1.2, 0]


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.dat", ["out"])


def test_missing_column_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(write(tmp_path, "time clk\n0 0\n1e-9 1\n"), ["out"])


def test_garbled_line_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(write(tmp_path, "time out\n0 0\n1e-9 abc\n"), ["out"])


def test_short_line_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(write(tmp_path, "time out\n0 0\n1e-9\n"), ["out"])


def test_time_running_back_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(write(tmp_path, "time out\n0 0\n2e-9 1\n1e-9 1\n"), ["out"])


def test_interpolation_known_answer():
    assert value_at([0, 2e-9], [0.0, 1.0], 0.5e-9) == pytest.approx(0.25)


def test_interpolation_outside_fails():
    with pytest.raises(MeasureError):
        value_at([0, 2e-9], [0.0, 1.0], 3e-9)


def test_crossings_direction():
    times, values = [0, 1, 2, 3, 4], [0, 1, 0, 1, 0]
    assert crossings(times, values, 0.5, 0, 4, rising=True) == pytest.approx([0.5, 2.5])
    assert crossings(times, values, 0.5, 0, 4, rising=False) == pytest.approx([1.5, 3.5])


def test_levels():
    assert level(1.0, 1.2) == 1
    assert level(0.1, 1.2) == 0
    assert level(0.6, 1.2) is None


def test_window_mean_known_answer():
    times, values = [0.0, 1.0, 2.0, 4.0], [0.0, 2.0, 2.0, 0.0]
    assert window_mean(times, values, 0.0, 4.0) == pytest.approx(5.0 / 4.0)
    assert window_mean(times, values, 0.5, 1.5) == pytest.approx(1.75)


@pytest.mark.parametrize("start, stop", [(-1.0, 1.0), (1.0, 5.0), (2.0, 2.0), (3.0, 1.0)])
def test_window_mean_outside_the_run_fails(start, stop):
    with pytest.raises(MeasureError):
        window_mean([0.0, 1.0, 4.0], [1.0, 1.0, 1.0], start, stop)

