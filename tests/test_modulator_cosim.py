import numpy as np
import pytest

from measure import cosim, sinc3
from measure.cosim import CosimError

PERIOD = 1e-6
RESET_EDGES = 5


def stimulus(mode, cycles=256, seed=3):
    bits = np.concatenate(([1] * RESET_EDGES, np.random.default_rng(seed).integers(0, 2, cycles)))
    rst = np.array([1] * RESET_EDGES + [0] * cycles)
    edges = (0.5 + np.arange(len(bits))) * PERIOD
    return edges, bits, rst


def dump(path, edges, dout, valid, delay=3e-9, unknown_at=None):
    """An eprvcd-like dump of the outputs that change delay after each edge."""
    codes = {name: chr(65 + index) for index, name in enumerate(cosim.OUTPUTS)}
    lines = ["$timescale 1 ps $end"]
    lines += [f"$var wire 1 {code} {name} $end" for name, code in codes.items()]
    lines += ["$enddefinitions $end", "$dumpvars"]
    lines += [f"x{code}" for code in codes.values()]
    lines.append("$end")
    for index, edge in enumerate(edges):
        word = int(dout[index]) & ((1 << cosim.WIDTH) - 1)
        lines.append(f"#{int(round((edge + delay) * 1e12))}")
        for bit in range(cosim.WIDTH):
            level = "x" if unknown_at == (index, bit) else str((word >> bit) & 1)
            lines.append(f"{level}{codes[f'dout{bit}']}")
        lines.append(f"{int(valid[index])}{codes['valid']}")
    path.write_text("\n".join(lines) + "\n")
    return cosim.read_vcd(path)


def reference(bits, rst, mode):
    words = sinc3.simulate(bits, mode, rst)
    return words, words.dout_after.copy(), words.valid_after.copy()


@pytest.mark.parametrize("mode, count", [(0, 1), (1, 2)])
def test_matching_dump_has_no_errors(tmp_path, mode, count):
    edges, bits, rst = stimulus(mode)
    _, dout, valid = reference(bits, rst, mode)
    changes = dump(tmp_path / "d.vcd", edges, dout, valid)
    assert cosim.compare(changes, edges, bits, rst, mode, PERIOD) == (0, count)


def test_first_word_value_is_read_with_its_sign(tmp_path):
    edges, bits, rst = stimulus(1)
    words, dout, valid = reference(bits, rst, 1)
    changes = dump(tmp_path / "d.vcd", edges, dout, valid)
    edge = int(words.edge[0])
    assert cosim.word_at(changes, edges[edge] + 0.5 * PERIOD) == (int(words.dout[0]), 0)
    negative = np.full(len(edges), -12345)
    changes = dump(tmp_path / "n.vcd", edges, negative, valid)
    assert cosim.word_at(changes, edges[edge] + 0.5 * PERIOD)[0] == -12345


def test_one_wrong_bit_is_one_word_error(tmp_path):
    edges, bits, rst = stimulus(1)
    words, dout, valid = reference(bits, rst, 1)
    first, second = int(words.edge[0]), int(words.edge[1])
    dout[first:second] ^= 1 << 4
    changes = dump(tmp_path / "d.vcd", edges, dout, valid)
    assert cosim.compare(changes, edges, bits, rst, 1, PERIOD) == (1, 2)


def test_word_one_edge_late_is_caught(tmp_path):
    edges, bits, rst = stimulus(0)
    words, dout, valid = reference(bits, rst, 0)
    late = np.concatenate(([0], dout[:-1]))
    changes = dump(tmp_path / "d.vcd", edges, late, valid)
    errors, _ = cosim.compare(changes, edges, bits, rst, 0, PERIOD)
    assert errors == 1


def test_word_where_none_is_due_is_caught(tmp_path):
    edges, bits, rst = stimulus(0)
    words, dout, valid = reference(bits, rst, 0)
    dout[RESET_EDGES + 100:] = 777
    changes = dump(tmp_path / "d.vcd", edges, dout, valid)
    errors, _ = cosim.compare(changes, edges, bits, rst, 0, PERIOD)
    assert errors == 2


def test_valid_pulse_where_blanked_is_caught(tmp_path):
    edges, bits, rst = stimulus(1)
    words, dout, valid = reference(bits, rst, 1)
    valid[int(words.edge[0])] = 1
    changes = dump(tmp_path / "d.vcd", edges, dout, valid)
    assert cosim.compare(changes, edges, bits, rst, 1, PERIOD)[0] == 1


def test_wrong_mode_shift_is_caught(tmp_path):
    edges, bits, rst = stimulus(1)
    _, dout, valid = reference(bits, rst, 1)
    changes = dump(tmp_path / "d.vcd", edges, dout >> 3, valid)
    assert cosim.compare(changes, edges, bits, rst, 1, PERIOD)[0] == 2


def test_unknown_output_bit_is_an_error(tmp_path):
    edges, bits, rst = stimulus(0)
    words, dout, valid = reference(bits, rst, 0)
    changes = dump(tmp_path / "d.vcd", edges, dout, valid, unknown_at=(int(words.edge[0]), 7))
    assert cosim.compare(changes, edges, bits, rst, 0, PERIOD)[0] == 1


def test_run_without_a_word_fails(tmp_path):
    edges, bits, rst = stimulus(0, cycles=200)
    _, dout, valid = reference(bits, rst, 0)
    changes = dump(tmp_path / "d.vcd", edges, dout, valid)
    with pytest.raises(CosimError):
        cosim.compare(changes, edges, bits, rst, 0, PERIOD)


def test_missing_and_garbled_dumps_fail(tmp_path):
    with pytest.raises(CosimError):
        cosim.read_vcd(tmp_path / "absent.vcd")
    edges, bits, rst = stimulus(0)
    _, dout, valid = reference(bits, rst, 0)
    dump(tmp_path / "d.vcd", edges, dout, valid)
    text = (tmp_path / "d.vcd").read_text()
    (tmp_path / "garbled.vcd").write_text(text.replace("\n#", "\n#12x", 1))
    with pytest.raises(CosimError):
        cosim.read_vcd(tmp_path / "garbled.vcd")
    (tmp_path / "stray.vcd").write_text(text + "1~\n")
    with pytest.raises(CosimError):
        cosim.read_vcd(tmp_path / "stray.vcd")
    (tmp_path / "short.vcd").write_text(text.replace(" dout3 ", " other "))
    with pytest.raises(CosimError):
        cosim.compare(cosim.read_vcd(tmp_path / "short.vcd"), edges, bits, rst, 0, PERIOD)
