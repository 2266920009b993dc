"""meas.demo: its reading of the calibrate bench's wave file."""

from pathlib import Path

import pytest

from meas import demo

CASES = Path(__file__).parent / "cases"


def test_reads_time_vout_done_and_code():
    time, vout, done, codes = demo.read_wave(CASES / "wave_ok.txt")
    assert time == [0.0, 1e-3, 2e-3, 3e-3]
    assert vout == pytest.approx([0.80, 0.81, 0.79, 0.82])
    assert done == [False, False, False, True]
    # t5 is the most significant bit: 100000 = 32, 010000 = 16, 101110 = 46 (reversed it would be 29)
    assert codes == [32, 16, 46, 46]


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        demo.read_wave(tmp_path / "none.txt")


@pytest.mark.parametrize("text", ["", "1 2 3\n", "0 0.8 0 0 0 1 0 1 0 1 0 1 0 1 0 1 x\n",
                                  "0 0.8 1e-9 0 0 1 0 1 0 1 0 1 0 1 0 1\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        demo.read_wave(path)
