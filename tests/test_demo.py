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


def test_progress_lines_are_read_once_each_in_order():
    text = ("Circuit: * run\nullint_ctrl_cosim: 0.0 us: trim code x\nReference value\n"
            "ullint_ctrl_cosim: 15.1 us: trim code 32\nullint_ctrl_cosim: 655.1 us: trim code 48\n")
    new, seen = demo.progress_lines(text, 0)
    assert new == ["0.0 us: trim code x", "15.1 us: trim code 32", "655.1 us: trim code 48"]
    assert seen == 3
    # a later read gives only what came after
    more = text + "ullint_ctrl_cosim: 3915.1 us: trim code 31, done\n"
    new, seen = demo.progress_lines(more, seen)
    assert new == ["3915.1 us: trim code 31, done"] and seen == 4


def test_progress_lines_ignore_other_output():
    new, seen = demo.progress_lines("trim code 31\n x ullint_ctrl_cosim: 1 us\n", 0)
    assert new == [] and seen == 0
