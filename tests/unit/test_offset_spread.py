# ----------------------------------------------------------------------------
# test_offset_spread.py   offset sigma from a large mismatch sample
# ----------------------------------------------------------------------------

import math
import statistics

import pytest

from twbench import offset_spread
from twbench.waves import MeasureError

CORNER = "tt"
CM     = "vdd-0.0075"


def log_text(trip):
    return f"offset_mv = {trip}\noffset_trials = 10\n"


def make_run(tmp_path, trips, sigma=None, where=None, time="38.561 1.053 21.330\n"):
    """A signoff sim folder and its time file; a trip of None leaves the search without a figure."""
    folder = tmp_path / CORNER
    runs = folder / "spec" / "offset"
    runs.mkdir(parents=True)
    found = [trip for trip in trips if trip is not None]
    if sigma is None:
        sigma = statistics.stdev(found)
    if where is None:
        where = f"{CORNER} cm={CM}, sigma of {len(trips)} samples"
    (folder / "spec" / "values.csv").write_text(
        f'row,where,value,unit,netlist\noffset_sigma,"{where}",{sigma!r},mV,configured\n')
    for number, trip in enumerate(trips, start=1):
        run = runs / f"{CORNER}_cm_{CM}_sample_{number}"
        run.mkdir()
        text = "offset: trip point outside the search window\n" if trip is None else log_text(trip)
        (run / "command.log").write_text(text)
    if time is not None:
        (tmp_path / f"{CORNER}.time").write_text(time)
    return folder


# ------------------------------------------------------------ known answers
def test_known_spread(tmp_path):
    trips = [0.2344, -1.3281, 0.8594, 3.0469, -0.5469, 3.5156, 1.4844, -3.9844]
    result = offset_spread.read_corner(str(make_run(tmp_path, trips)), 8)
    assert (result.corner, result.cm, result.samples, result.without_figure) == (CORNER, CM, 8, 0)
    assert result.mean == pytest.approx(statistics.fmean(trips))
    assert result.sigma == pytest.approx(2.427007, abs=1e-6)
    assert math.isnan(result.sigma_ci)
    assert result.cpu == pytest.approx(39.614)
    assert result.wall == pytest.approx(21.33)


def test_first_twenty_apart(tmp_path):
    trips = [float(number % 5) for number in range(20)] + [40.0, -40.0]
    result = offset_spread.read_corner(str(make_run(tmp_path, trips)), 22)
    assert result.sigma_ci == pytest.approx(statistics.stdev(trips[:20]))
    assert result.sigma > result.sigma_ci


def test_sample_without_figure_is_counted(tmp_path, capsys):
    folder = make_run(tmp_path, [1.0, None, -1.0, 3.0], sigma=9.9)
    result = offset_spread.read_corner(str(folder), 4)
    assert (result.samples, result.without_figure) == (3, 1)
    assert result.sigma == pytest.approx(2.0)
    assert offset_spread.main([str(folder), "--samples", "4"]) == 1
    assert capsys.readouterr().out.splitlines()[-1].split()[2:4] == ["3", "1"]


def test_main_prints_and_writes_the_table(tmp_path, capsys):
    folder = make_run(tmp_path, [1.0, -1.0, 3.0])
    summary = tmp_path / "summary.txt"
    assert offset_spread.main([str(folder), "--samples", "3", "--summary", str(summary)]) == 0
    printed = capsys.readouterr().out
    assert summary.read_text() == printed
    assert printed.splitlines()[-1].split() == [CORNER, CM, "3", "0", "+1.000", "2.000", "-", "40", "13.2", "21"]


# ------------------------------------------------------------ bad input
def test_sigma_unlike_the_row_fails(tmp_path):
    folder = make_run(tmp_path, [1.0, -1.0, 3.0], sigma=2.5)
    with pytest.raises(MeasureError):
        offset_spread.read_corner(str(folder), 3)


@pytest.mark.parametrize("where", [
    f"{CORNER} cm={CM}, sigma of 5 samples",
    f"{CORNER} cm=0.0025 cm=0.1025, sigma of 3 samples",
    f"{CORNER} and ss_cold, sigma of 3 samples",
])
def test_other_row_fails(tmp_path, where):
    folder = make_run(tmp_path, [1.0, -1.0, 3.0], where=where)
    with pytest.raises(MeasureError):
        offset_spread.read_corner(str(folder), 3)


def test_missing_sample_fails(tmp_path):
    folder = make_run(tmp_path, [1.0, -1.0, 3.0])
    with pytest.raises(MeasureError):
        offset_spread.read_corner(str(folder), 4)


def test_one_figure_fails(tmp_path):
    folder = make_run(tmp_path, [1.0, None, None], sigma=0.0)
    with pytest.raises(MeasureError):
        offset_spread.read_corner(str(folder), 3)


@pytest.mark.parametrize("text", [None, "", "38.5 1.0\n", "38.5 x 21.3\n", "38.5 -1.0 21.3\n", "nan 1 2\n"])
def test_bad_time_fails(tmp_path, text):
    folder = make_run(tmp_path, [1.0, -1.0, 3.0], time=text)
    with pytest.raises(MeasureError):
        offset_spread.read_corner(str(folder), 3)


@pytest.mark.parametrize("text", [
    "offset_mv = nan\n",
    "offset_mv = \n",
    "offset_trials = 10\n",
    "Error: no such vector out\noffset_mv = 1.2\n",
])
def test_garbled_log_gives_no_figure(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text)
    assert offset_spread.read_trip(str(path)) is None


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        offset_spread.read_trip(str(tmp_path / "command.log"))


def test_missing_folder_fails(tmp_path, capsys):
    assert offset_spread.main([str(tmp_path / "absent"), "--samples", "200"]) == 1
    assert "offset_spread:" in capsys.readouterr().err
