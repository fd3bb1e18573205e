"""wrdata reader tests"""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dobgain.measure import bandwidth_3db, tone_power
from dobgain.wrdata import WrdataError, read_ac, read_table, read_transient

CASES = Path(__file__).parent / "cases"

TRANSIENT = """\
 time                v(rfout)
 0.000000000000e+00  1.000000000000e-03
 1.000000000000e-11  2.000000000000e-03
 2.000000000000e-11  3.000000000000e-03
"""

AC = """\
 frequency           idiff               idiff
 1.000000000000e+06  1.000000000000e-03 -2.000000000000e-05
 2.000000000000e+06  9.000000000000e-04 -4.000000000000e-05
"""


def write(folder, text):
    path = folder / "data.txt"
    path.write_text(text)
    return path


def test_ngspice_output(tmp_path):
    # run the RC divider case through ngspice itself
    deck = tmp_path / "wrdata_rc.sp"
    shutil.copy(CASES / "wrdata_rc.sp", deck)
    print("running ngspice on", deck.name)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr

    # check the header of each file
    assert (tmp_path / "tran.txt").read_text().split()[:2] == ["time", "v(out)"]
    assert (tmp_path / "ac.txt").read_text().split()[:3] == ["frequency", "v(out)", "v(out)"]

    # divider of 0.5 behind 500 ohm into 1 pF
    corner = 1 / (2 * np.pi * 500 * 1e-12)
    time, value = read_transient(tmp_path / "tran.txt")
    assert time[0] == 0 and np.all(np.diff(time) > 0)
    (tone,) = tone_power(time, value, 100e-9, 100e-9, [10e6])
    assert tone.amplitude == pytest.approx(0.5 / np.hypot(1, 10e6 / corner), rel=1e-3)

    frequency, response = read_ac(tmp_path / "ac.txt")
    assert response[0].real == pytest.approx(0.5, rel=1e-4)
    assert response[0].imag == pytest.approx(-0.5 * 1e6 / corner, rel=1e-3)
    expected = corner * np.sqrt(1 + 2 * (10e6 / corner) ** 2)
    assert bandwidth_3db(frequency, response) == pytest.approx(expected, rel=2e-3)


def test_transient(tmp_path):
    time, value = read_transient(write(tmp_path, TRANSIENT))
    assert list(time) == [0, 1e-11, 2e-11]
    assert list(value) == [1e-3, 2e-3, 3e-3]


def test_ac_is_complex(tmp_path):
    frequency, response = read_ac(write(tmp_path, AC))
    assert list(frequency) == [1e6, 2e6]
    assert response[1] == pytest.approx(9e-4 - 4e-5j)


def test_table_keeps_every_vector(tmp_path):
    header, data = read_table(write(tmp_path, " time a b\n 0 1 2\n 1 3 4\n"))
    assert header == ["time", "a", "b"]
    assert data.tolist() == [[0, 1, 2], [1, 3, 4]]


def test_missing_file(tmp_path):
    with pytest.raises(WrdataError, match="no such file"):
        read_transient(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    (" time v(rfout)\n", "header only"),
    (" 0.0 1.0\n 1e-11 2.0\n", "no header line"),
    (" time v(rfout)\n 0 1\n 1e-11\n", ":3: 1 columns, the header has 2"),
    (" time v(rfout)\n 0 1\n 1e-11 2 3\n", ":3: 3 columns"),
    (" time v(rfout)\n 0 1\n\n 2e-11 2\n", ":3: 0 columns"),
    (" time v(rfout)\n 0 1\n 1e-11 1.2.3\n", "non-numeric value '1.2.3'"),
    (" time v(rfout)\n 0 1\n 1e-11 nan\n", ":3: v\\(rfout\\) is nan"),
    (" time v(rfout)\n 0 -nan\n 1e-11 1\n", ":2: v\\(rfout\\) is nan"),
    (" time v(rfout)\n 0 1\n 1e-11 inf\n", "is inf"),
    (" time v(rfout)\n 0 1\n 2e-11 2\n 1e-11 3\n", ":4: time 1e-11 does not increase"),
    (" time v(rfout)\n 0 1\n 1e-11 2\n 1e-11 3\n", ":4: time 1e-11 does not increase"),
])
def test_garbled_transient(tmp_path, text, message):
    with pytest.raises(WrdataError, match=message):
        read_transient(write(tmp_path, text))


@pytest.mark.parametrize("text, reader, message", [
    (AC, read_transient, "scale is frequency"),
    (TRANSIENT, read_ac, "scale is time"),
    (" time a b\n 0 1 2\n", read_transient, "expected one vector"),
    (" frequency mag(idiff)\n 1e6 1\n", read_ac, "expected one complex vector"),
    (" frequency a b\n 1e6 1 2\n", read_ac, "expected one complex vector"),
])
def test_wrong_kind(tmp_path, text, reader, message):
    with pytest.raises(WrdataError, match=message):
        reader(write(tmp_path, text))
