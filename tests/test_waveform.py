import numpy as np
import pytest

from meas.waveform import WaveformError, read_raw, vector

def test_binary_and_ascii_agree(case):
    binary = read_raw(case("ramp_up.raw"))
    ascii_ = read_raw(case("ramp_up_ascii.raw"))
    assert set(binary) == {"time", "v(clk)", "v(q)", "v(qb)", "v(inp)", "v(inn)"}
    for name in binary:
        np.testing.assert_allclose(binary[name], ascii_[name], rtol=1e-12, atol=1e-18)
    assert np.all(np.diff(binary["time"]) > 0)


def test_vector_by_node_name(case):
    vectors = read_raw(case("ramp_up.raw"))
    assert vector(vectors, "q") is vectors["v(q)"]
    assert vector(vectors, "V(CLK)") is vectors["v(clk)"]


def test_missing_vector_is_refused(case):
    vectors = read_raw(case("ramp_up.raw"))
    with pytest.raises(WaveformError, match="no vector 'v\\(done\\)'"):
        vector(vectors, "v(done)")


def test_missing_file_is_refused(case):
    with pytest.raises(WaveformError, match="no such file"):
        read_raw(case("no_such_run.raw"))


def test_truncated_file_is_refused(case):
    with pytest.raises(WaveformError, match="truncated"):
        read_raw(case("truncated.raw"))


def test_garbled_header_is_refused(case):
    with pytest.raises(WaveformError, match="bad no. variables"):
        read_raw(case("garbled.raw"))


def test_empty_file_is_refused(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(WaveformError, match="empty"):
        read_raw(str(path))
