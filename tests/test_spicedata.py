import numpy as np
import pytest

from sendal.spicedata import read_figures, read_table, read_vectors


def test_table_columns(tmp_path):
    path = tmp_path / "op.dat"
    path.write_text(" 0.0  1.5e-3  0.0 -2.0\n 1e-9  1.6e-3 1e-9 -2.5\n")
    t, a, t2, b = read_table(path, 4)
    assert np.array_equal(t, [0.0, 1e-9])
    assert np.array_equal(a, [1.5e-3, 1.6e-3])
    assert np.array_equal(b, [-2.0, -2.5])


def test_vectors_both_layouts(tmp_path):
    repeated = tmp_path / "repeated.dat"
    repeated.write_text("1 2 1 3\n2 4 2 5\n")
    single = tmp_path / "single.dat"
    single.write_text("1 2 3\n2 4 5\n")
    for path, single_scale in ((repeated, False), (single, True)):
        f, (a, b) = read_vectors(path, 2, single_scale=single_scale)
        assert np.array_equal(f, [1, 2]) and np.array_equal(a, [2, 4]) and np.array_equal(b, [3, 5])


def test_complex_vectors(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text("10 1 -2 10 3 4\n100 5 6 100 7 -8\n")
    f, (a, b) = read_vectors(path, 2, complex_values=True)
    assert np.array_equal(a, [1 - 2j, 5 + 6j])
    assert np.array_equal(b, [3 + 4j, 7 - 8j])


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    "1 2\n3 four\n",
    "1 2\n3 nan\n",
    "1 2\n3 inf\n",
    "1 2\n3 4 5\n",
    "1 2 3\n",
])
def test_garbled_tables_fail(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_table(path, 2)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ValueError):
        read_table(tmp_path / "none.dat", 2)
    with pytest.raises(ValueError):
        read_vectors(tmp_path / "none.dat", 1)


def test_vectors_with_mismatched_scales_fail(tmp_path):
    path = tmp_path / "skew.dat"
    path.write_text("1 2 1 3\n2 4 2.5 5\n")
    with pytest.raises(ValueError):
        read_vectors(path, 2)
    with pytest.raises(ValueError):
        read_vectors(path, 2, single_scale=True)


def test_figures():
    text = """
Circuit: transfer
gain_error_pct = 0.41
offset_mv    =  -1.25e+00
vmax                =  9.210000e-01 at=  5.000000e-06
vavg = 6.1e-01 from=  1.000000e-06 to=  2.000000e-06
Note: Simulation executed from .control section
v(out) = 1.2
"""
    assert read_figures(text) == {"gain_error_pct": 0.41, "offset_mv": -1.25, "vmax": 0.921,
                                  "vavg": 0.61}


@pytest.mark.parametrize("text", [
    "gain = 1.2.3",
    "gain = failed",
    "gain = nan",
    "gain = 1e400",
    "gain = 1.0 mV",
    "gain = 1\ngain = 2",
    "pm_deg = ",
])
def test_garbled_figures_fail(text):
    with pytest.raises(ValueError):
        read_figures(text)
