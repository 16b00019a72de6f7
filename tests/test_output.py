"""Reading simulator output"""

import numpy as np
import pytest

from daula.output import OutputError, read_wrdata

REAL = """ time            vout            v(src)
 0.00000000e+00  1.00000000e-03  0.00000000e+00
 5.00000000e-12  2.00000000e-03 -1.00000000e-04
"""

COMPLEX = """ frequency       v(outp)         v(outp)         v(outn)         v(outn)
 1.20714000e+09  1.00000000e+00  2.00000000e+00 -1.00000000e+00 -2.00000000e+00
"""


def write(folder, text):
    path = folder / "out.txt"
    path.write_text(text)
    return path


def test_real_columns(tmp_path):
    print("real wrdata columns by name")
    data = read_wrdata(write(tmp_path, REAL))
    assert list(data) == ["time", "vout", "v(src)"]
    assert data["vout"] == pytest.approx([1e-3, 2e-3])
    assert data["v(src)"][1] == pytest.approx(-1e-4)


def test_complex_columns(tmp_path):
    print("complex wrdata columns in pairs")
    data = read_wrdata(write(tmp_path, COMPLEX), complex_values=True)
    assert data["v(outp)"][0] == pytest.approx(1 + 2j)
    assert data["v(outn)"][0] == pytest.approx(-1 - 2j)


def test_missing_file(tmp_path):
    print("a missing file fails")
    with pytest.raises(OutputError, match="missing"):
        read_wrdata(tmp_path / "absent.txt")


def test_missing_column(tmp_path):
    print("a missing column fails")
    data = read_wrdata(write(tmp_path, REAL))
    with pytest.raises(OutputError, match="no column"):
        data["v(outp)"]


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    ("\n\n", "empty"),
    (" time vout\n", "no data"),
    (" 0.0 1.0\n 1.0 2.0\n", "header"),
    (REAL + " 1.00000000e-11  3.0e-03\n", "fields"),
    (REAL.replace("2.00000000e-03", "2.0000x000e-03"), "not a number"),
    (REAL.replace("2.00000000e-03", "nan"), "not finite"),
    (REAL.replace("-1.00000000e-04", "-inf"), "not finite"),
])
def test_garbled_real(tmp_path, text, reason):
    print(f"garbled output fails ({reason})")
    with pytest.raises(OutputError, match=reason):
        read_wrdata(write(tmp_path, text))


@pytest.mark.parametrize("text, reason", [
    (REAL, "do not pair"),
    (" frequency v(outp) v(outp) v(outn)\n 1e9 1 2 3\n", "pairs"),
])
def test_garbled_complex(tmp_path, text, reason):
    print(f"garbled complex output fails ({reason})")
    with pytest.raises(OutputError, match=reason):
        read_wrdata(write(tmp_path, text), complex_values=True)


def test_binary_garbage(tmp_path):
    print("binary garbage fails")
    path = tmp_path / "out.txt"
    path.write_bytes(np.random.default_rng(5).bytes(400))
    with pytest.raises(OutputError):
        read_wrdata(path)
