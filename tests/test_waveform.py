# Tests of the wrdata reader
from pathlib import Path

import numpy as np
import pytest

from measure.waveform import WaveformError, read_wrdata

CASES = Path(__file__).parent / "cases"
RAMP = CASES / "ramp_divider.txt"


def garbled(tmp_path, edit):
    # write the ramp case with one change
    lines = RAMP.read_text().splitlines()
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def test_ramp_into_divider():
    wave = read_wrdata(RAMP, ["v(a)", "v(b)"])
    assert wave.time[0] == 0
    assert wave.time[-1] == pytest.approx(1e-9, rel=1e-12)
    assert np.all(np.diff(wave.time) > 0)
    np.testing.assert_allclose(wave["v(a)"], wave.time * 1e9, rtol=1e-7, atol=1e-12)
    np.testing.assert_allclose(wave["v(b)"], wave.time * 0.5e9, rtol=1e-7, atol=1e-12)


def test_names_follow_the_callers_order():
    wave = read_wrdata(RAMP, ["half", "full"])
    assert wave["half"][-1] == pytest.approx(1.0)
    assert wave["full"][-1] == pytest.approx(0.5)


def test_header_from_wr_vecnames():
    wave = read_wrdata(CASES / "ramp_divider_named.txt", ["a", "b"])
    plain = read_wrdata(RAMP, ["a", "b"])
    np.testing.assert_array_equal(wave["a"], plain["a"])
    np.testing.assert_array_equal(wave.time, plain.time)


def test_header_in_another_order_fails():
    with pytest.raises(WaveformError, match="header"):
        read_wrdata(CASES / "ramp_divider_named.txt", ["v(b)", "v(a)"])


def test_unknown_name_fails():
    wave = read_wrdata(RAMP, ["v(a)", "v(b)"])
    with pytest.raises(KeyError, match="v\\(c\\)"):
        wave["v(c)"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n  \n")
    with pytest.raises(WaveformError, match="empty"):
        read_wrdata(path, ["v(a)"])


def test_wrong_column_count_fails():
    with pytest.raises(WaveformError, match="4 columns, expected 6"):
        read_wrdata(RAMP, ["v(a)", "v(b)", "v(c)"])
    with pytest.raises(WaveformError, match="4 columns, expected 2"):
        read_wrdata(RAMP, ["v(a)"])


def test_short_line_fails(tmp_path):
    path = garbled(tmp_path, lambda lines: lines[:5] + [" ".join(lines[5].split()[:3])] + lines[6:])
    with pytest.raises(WaveformError, match="line 6: 3 columns"):
        read_wrdata(path, ["v(a)", "v(b)"])


def test_text_in_data_fails(tmp_path):
    path = garbled(tmp_path, lambda lines: lines[:7] + [lines[7].replace("e-03", "e-0x", 1)] + lines[8:])
    with pytest.raises(WaveformError, match="line 8: non-numeric"):
        read_wrdata(path, ["v(a)", "v(b)"])


def test_nan_fails(tmp_path):
    def edit(lines):
        fields = lines[9].split()
        fields[3] = "nan"
        return lines[:9] + [" ".join(fields)] + lines[10:]

    with pytest.raises(WaveformError, match="line 10: value is not finite"):
        read_wrdata(garbled(tmp_path, edit), ["v(a)", "v(b)"])


def test_repeated_time_fails(tmp_path):
    path = garbled(tmp_path, lambda lines: lines[:20] + [lines[19]] + lines[20:])
    with pytest.raises(WaveformError, match="line 21: time .* does not increase"):
        read_wrdata(path, ["v(a)", "v(b)"])


def test_disagreeing_times_fail(tmp_path):
    def edit(lines):
        fields = lines[30].split()
        fields[2] = "9.99999999e-10"
        return lines[:30] + [" ".join(fields)] + lines[31:]

    with pytest.raises(WaveformError, match="line 31: time of v\\(b\\) differs"):
        read_wrdata(garbled(tmp_path, edit), ["v(a)", "v(b)"])
