# =============================================================================
# test_waveform.py -- wrdata reader and logic sampling tests
# =============================================================================

import numpy as np
import pytest

from lenmodo.prbs import INVALID
from lenmodo.waveform import read_wrdata, sample_logic

# Layout of ngspice 45 wrdata with wr_singlescale and wr_vecnames set
WRDATA = """\
 time            v(a)            v(b)            i(V1)          
 0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00 
 1.00000000e-13  3.60000000e-03  3.59640360e-06 -3.59640360e-06 
 2.00000000e-13  7.20000000e-03  1.07856180e-05 -7.18921438e-06 
 4.00000000e-13  1.44000000e-02  3.23424899e-05 -1.43676575e-05 
"""


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


# =============================================================================
# Reader
# =============================================================================

def test_columns_read(tmp_path):
    columns = read_wrdata(write(tmp_path, WRDATA), ["v(b)", "i(v1)"])
    assert set(columns) == {"time", "v(b)", "i(v1)"}
    assert np.allclose(columns["time"], [0, 1e-13, 2e-13, 4e-13], rtol=0, atol=1e-25)
    assert columns["v(b)"][3] == pytest.approx(3.23424899e-05, rel=1e-9)
    assert columns["i(v1)"][1] == pytest.approx(-3.59640360e-06, rel=1e-9)


def test_trailing_blank_lines_accepted(tmp_path):
    columns = read_wrdata(write(tmp_path, WRDATA + "\n\n"), ["v(a)"])
    assert columns["v(a)"].size == 4


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="not found"):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])


def test_empty_file(tmp_path):
    with pytest.raises(ValueError, match="empty"):
        read_wrdata(write(tmp_path, "\n"), ["v(a)"])


def test_header_without_rows(tmp_path):
    with pytest.raises(ValueError, match="no data rows"):
        read_wrdata(write(tmp_path, WRDATA.splitlines()[0] + "\n"), ["v(a)"])


def test_missing_column(tmp_path):
    with pytest.raises(ValueError, match=r"no column v\(c\)"):
        read_wrdata(write(tmp_path, WRDATA), ["v(a)", "v(c)"])


def test_short_row(tmp_path):
    lines = WRDATA.splitlines()
    lines[3] = " 2.00000000e-13  7.20000000e-03  1.07856180e-05"
    with pytest.raises(ValueError, match="line 4: 3 values, 4 expected"):
        read_wrdata(write(tmp_path, "\n".join(lines)), ["v(a)"])


@pytest.mark.parametrize("garbage", ["7.2000x000e-03", "nan", "-inf"])
def test_garbled_value(tmp_path, garbage):
    text = WRDATA.replace("7.20000000e-03", garbage)
    with pytest.raises(ValueError, match=f"line 4: value '{garbage}'"):
        read_wrdata(write(tmp_path, text), ["v(a)"])


def test_missing_header(tmp_path):
    text = "\n".join(WRDATA.splitlines()[1:])
    with pytest.raises(ValueError, match="wr_vecnames"):
        read_wrdata(write(tmp_path, text), ["v(a)"])


def test_separate_scales_refused(tmp_path):
    text = " time  v(a)  time  v(b)\n 0 0 0 0\n 1e-13 1 1e-13 2\n"
    with pytest.raises(ValueError, match="wr_singlescale"):
        read_wrdata(write(tmp_path, text), ["v(a)"])


# =============================================================================
# Logic sampling
# =============================================================================

def test_logic_levels():
    # ramp 0 to 1.8 V over 1.8 ns, so the value in volts equals the time in ns
    t = np.array([0.0, 1.8e-9])
    v = np.array([0.0, 1.8])
    times = np.array([0.10, 0.53, 0.55, 1.20, 1.27, 1.70]) * 1e-9
    bits = sample_logic(t, v, times, vdd=1.8)
    assert bits.tolist() == [0, 0, INVALID, INVALID, 1, 1]


def test_logic_sample_outside_data():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="outside the data"):
        sample_logic(t, np.zeros(11), [0.5e-9, 1.5e-9], vdd=1.8)


def test_logic_too_few_samples():
    with pytest.raises(ValueError, match="at least 2 needed"):
        sample_logic([0.0], [0.0], [0.0], vdd=1.8)


def test_logic_time_not_increasing():
    t = np.array([0.0, 1e-9, 1e-9, 2e-9])
    with pytest.raises(ValueError, match="time does not increase at sample 2"):
        sample_logic(t, np.zeros(4), [0.5e-9], vdd=1.8)


def test_logic_instants_not_increasing():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="instants do not increase"):
        sample_logic(t, np.zeros(11), [0.5e-9, 0.4e-9], vdd=1.8)
