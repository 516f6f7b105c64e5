import numpy as np
import pytest

from arcif.records import RecordError, read_columns, read_rows
from arcif.sampling import bits_to_codes, edges, sample


def test_columns_by_name(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(a) b\n 0 1 2\n 1 3 4\n 2 5 6\n")
    found = read_columns(path, ("time", "b"))
    assert list(found["b"]) == [2, 4, 6]


@pytest.mark.parametrize("text", ["", "time a\n0 1\n", "time a\n0 1\n1 x\n2 3\n",
                                  "time a\n0 1\n1 nan\n2 3\n", "time a\n0 1\n1\n2 3\n"])
def test_garbled_columns_fail(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(RecordError):
        read_columns(path, ("time", "a"))


def test_missing_file_or_column_fails(tmp_path):
    with pytest.raises(RecordError):
        read_columns(tmp_path / "none.dat", ("time",))
    path = tmp_path / "run.dat"
    path.write_text("time a\n0 1\n1 2\n2 3\n")
    with pytest.raises(RecordError):
        read_columns(path, ("time", "b"))


def test_rows_of_fixed_width(tmp_path):
    path = tmp_path / "rows.txt"
    path.write_text("1 0 2.5 1\n2 1 -3 0\n")
    assert read_rows(path, 4).shape == (2, 4)
    path.write_text("1 0 2.5\n")
    with pytest.raises(RecordError):
        read_rows(path, 4)


def test_edges_in_their_own_direction():
    time = np.arange(0, 10.0, 0.5)
    wave = np.where((time % 4) < 2, 0.0, 1.8)
    rising = edges(time, wave, 0.9, rising=True)
    falling = edges(time, wave, 0.9, rising=False)
    assert np.allclose(rising, [1.75, 5.75])
    assert np.allclose(falling, [3.75, 7.75])


def test_sample_outside_the_record_fails():
    with pytest.raises(ValueError):
        sample([0, 1, 2], [0, 1, 2], [2.5])
    assert sample([0, 1, 2], [0, 1, 2], [1.5])[0] == 1.5


def test_bits_least_significant_first():
    high, low = [1.8], [0.0]
    assert bits_to_codes([high, low, low, low], 0.9)[0] == 1
    assert bits_to_codes([low, low, low, high], 0.9)[0] == 8
