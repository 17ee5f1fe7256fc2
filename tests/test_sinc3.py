import shutil
from math import comb
from pathlib import Path

import numpy as np
import pytest

from measure import decimator_bench, sinc3
from measure.sinc3 import Sinc3Error

FULL_SCALE = 1 << 24
ROOT = Path(__file__).resolve().parent.parent


def kernel(ratio):
    box = np.ones(ratio, dtype=np.int64)
    return np.convolve(np.convolve(box, box), box)


# constant input

@pytest.mark.parametrize("mode, ratio", [(0, 256), (1, 128)])
@pytest.mark.parametrize("level, target", [(1, FULL_SCALE), (0, -FULL_SCALE)])
def test_constant_input_is_full_scale(mode, ratio, level, target):
    words = sinc3.simulate(np.full(6 * ratio, level), mode, 0)
    assert list(words.edge) == [ratio * index - 1 for index in range(1, 7)]
    assert list(words.valid) == [False] * 3 + [True] * 3
    assert list(words.dout[3:]) == [target] * 3


@pytest.mark.parametrize("mode, ratio, shift", [(0, 256, 1), (1, 128, 8)])
def test_first_words_of_all_ones(mode, ratio, shift):
    # after k edges of ones the third integrator holds C(k, 3)
    words = sinc3.simulate(np.ones(3 * ratio, dtype=int), mode, 0)
    first = comb(ratio - 1, 3)
    second = comb(2 * ratio - 1, 3) - 3 * first
    assert words.dout[0] == shift * first
    assert words.dout[1] == shift * second
    assert sinc3.simulate(np.ones(ratio, dtype=int), mode, 0).dout[0] == (2731135 if mode == 0 else 2667000)


def test_single_one_among_zeros_in_mode_h():
    # the impulse lands 10, 138 and 266 samples into the kernel of the words at edges 511, 639 and 767
    bits = np.zeros(1024, dtype=int)
    bits[498] = 1
    words = sinc3.simulate(bits, 1, 0)
    assert list(words.edge[3:7]) == [511, 639, 767, 895]
    assert list(words.dout[3:7]) == [-16776160, -16624704, -16668640, -16777216]
    assert list(words.valid[3:7]) == [True] * 4


@pytest.mark.parametrize("mode, ratio, shift", [(0, 256, 1), (1, 128, 8)])
def test_matches_direct_convolution(mode, ratio, shift):
    rng = np.random.default_rng(7)
    bits = rng.integers(0, 2, 20 * ratio)
    words = sinc3.simulate(bits, mode, 0)
    filtered = np.convolve(2 * bits - 1, kernel(ratio))
    valid_edges = words.edge[words.valid]
    assert np.array_equal(words.dout[words.valid], shift * filtered[valid_edges - 3])


# reset and mode

def test_reset_pulse_restarts_everything():
    rng = np.random.default_rng(11)
    bits = rng.integers(0, 2, 3000)
    rst = np.zeros(3000, dtype=int)
    rst[:2] = 1
    rst[1000:1003] = 1
    words = sinc3.simulate(bits, 1, rst)
    fresh = sinc3.simulate(bits[1003:], 1, 0)
    after = words.edge > 1002
    assert np.array_equal(words.edge[after] - 1003, fresh.edge)
    assert np.array_equal(words.dout[after], fresh.dout)
    assert np.array_equal(words.valid[after], fresh.valid)
    assert words.dout_after[1000] == 0 and not words.valid_after[1000]
    assert words.edge[~after][-1] == 1 + 7 * 128


def test_mode_change_restarts_count_and_blanks_three_words():
    bits = np.ones(2000, dtype=int)
    mode = np.zeros(2000, dtype=int)
    mode[700:] = 1
    words = sinc3.simulate(bits, mode, 0)
    assert list(words.edge[:3]) == [255, 511, 828]
    after = words.edge >= 700
    assert list(words.edge[after][:5]) == [828, 956, 1084, 1212, 1340]
    assert list(words.valid[after][:5]) == [False, False, False, True, True]
    assert words.dout[after][3] == FULL_SCALE


def test_registers_after_every_edge():
    words = sinc3.simulate(np.ones(600, dtype=int), 1, 0)
    assert words.dout_after[126] == 0
    assert words.dout_after[127] == 2667000
    assert words.dout_after[254] == 2667000
    assert words.dout_after[255] == words.dout[1]
    assert np.flatnonzero(words.valid_after).tolist() == [511]
    assert words.dout_after[599] == FULL_SCALE


def test_scalar_and_array_controls_agree():
    bits = np.random.default_rng(3).integers(0, 2, 1000)
    scalar = sinc3.simulate(bits, 1, 0)
    arrays = sinc3.simulate(bits, np.ones(1000, dtype=int), np.zeros(1000, dtype=int))
    assert np.array_equal(scalar.dout, arrays.dout)
    assert np.array_equal(scalar.edge, arrays.edge)


# refused input

@pytest.mark.parametrize("bits", [
    [0, 1, 2, 1],
    [0, 1, -1, 1],
    [0.5, 1, 0, 1],
    [0, np.nan, 1, 1],
    ["0", "1", "1", "0"],
    [[0, 1], [1, 0]],
    [],
])
def test_garbled_bits_refused(bits):
    with pytest.raises(Sinc3Error):
        sinc3.simulate(np.array(bits), 0, 0)


def test_garbled_controls_refused():
    with pytest.raises(Sinc3Error):
        sinc3.simulate(np.ones(8, dtype=int), 2, 0)
    with pytest.raises(Sinc3Error):
        sinc3.simulate(np.ones(8, dtype=int), 0, np.zeros(7, dtype=int))


# bitstream files

def write(path, text):
    path.write_text(text)
    return path


def test_read_bits(tmp_path):
    body = "01" * 32 + "\n" + "1" * 64 + "\n"
    bits = sinc3.read_bits(write(tmp_path / "bits.txt", "# two lines\n" + body), count=128)
    assert bits[:4].tolist() == [0, 1, 0, 1]
    assert bits.sum() == 96


@pytest.mark.parametrize("text", [
    "",
    "0101\n",
    "# header only\n",
    "# bad symbol\n" + "0" * 63 + "2\n",
    "# short line\n" + "0" * 32 + "\n" + "1" * 64 + "\n",
    "# spaces\n" + "0 1" * 16 + "\n",
])
def test_garbled_bit_files_refused(tmp_path, text):
    with pytest.raises(Sinc3Error):
        sinc3.read_bits(write(tmp_path / "bits.txt", text), per_line=64)


def test_bit_count_and_missing_file_refused(tmp_path):
    path = write(tmp_path / "bits.txt", "# one line\n" + "1" * 64 + "\n")
    with pytest.raises(Sinc3Error):
        sinc3.read_bits(path, count=65536)
    with pytest.raises(Sinc3Error):
        sinc3.read_bits(tmp_path / "missing.txt")


# bench output

GOOD_RUN = (
    "ones_l: edge 515: dout 1 valid 0, expected 2 valid 0\n"
    "stream ones_l edges 2052 words 8 compared 8 differ 1 unexpected 0 missing 0\n"
    "result ones_l failures 1 unknown 3\n"
)


def test_parse_run():
    assert decimator_bench.parse_run("ones_l", GOOD_RUN) == (8, 8, 1, 3)


@pytest.mark.parametrize("text", [
    "",
    GOOD_RUN.replace("result ones_l failures 1", "result ones_l failures x"),
    GOOD_RUN.replace("stream ones_l", "stream ones_h"),
    GOOD_RUN + "result ones_l failures 0 unknown 0\n",
    GOOD_RUN.splitlines()[1] + "\n",
])
def test_garbled_run_refused(text):
    with pytest.raises(decimator_bench.BenchError):
        decimator_bench.parse_run("ones_l", text)


# bench against planted mistakes in the RTL

MUTANTS = {
    "exact": ("", "", False, False),
    "early_word": ("(count == 8'd255)", "(count == 8'd254)", True, False),
    "swapped_shift": ("mode_seen ? comb3 <<< 3 : comb3", "mode_seen ? comb3 : comb3 <<< 3", True, False),
    "dout_not_reset": ("dout <= '0;", "", True, True),
}


@pytest.mark.parametrize("name", list(MUTANTS))
def test_bench_catches_mistakes(tmp_path, name):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog or vvp is missing")
    old, new, fails, unknown_expected = MUTANTS[name]
    source = (ROOT / "rtl/gwasd2_sinc3.sv").read_text()
    assert old in source
    mutant = tmp_path / "gwasd2_sinc3.sv"
    mutant.write_text(source.replace(old, new))
    image = decimator_bench.compile_bench(str(tmp_path), (str(mutant), str(ROOT / "rtl/tb/gwasd2_sinc3_tb.sv")))

    rng = np.random.default_rng(5)
    bits, mode, rst = decimator_bench.with_reset(rng.integers(0, 2, 3000), 0)
    mode[1500:] = 1
    failures, unknown = decimator_bench.run_stream(image, str(tmp_path), "mixed", bits, mode, rst)
    assert (failures > 0) == fails
    assert (unknown > 0) == unknown_expected


def test_stream_without_words_fails(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog or vvp is missing")
    image = decimator_bench.compile_bench(
        str(tmp_path), (str(ROOT / "rtl/gwasd2_sinc3.sv"), str(ROOT / "rtl/tb/gwasd2_sinc3_tb.sv"))
    )
    bits, mode, rst = decimator_bench.with_reset(np.ones(100, dtype=int), 0)
    failures, unknown = decimator_bench.run_stream(image, str(tmp_path), "short", bits, mode, rst)
    assert failures == 1
    assert unknown == 0
