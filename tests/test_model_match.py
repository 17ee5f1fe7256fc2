import numpy as np
import pytest

from model import match
from model.match import MatchError


def record(ones_in_four, head=32):
    counted = [1 if index % 4 < ones_in_four else 0 for index in range(224)]
    return np.array([1] * head + counted)


def test_density_counts_cycles_33_to_256_only():
    assert match.counted_density(record(3)) == pytest.approx(0.75)
    assert match.counted_density(record(1)) == pytest.approx(0.25)
    early = record(1)
    early[:32] = 0
    assert match.counted_density(early) == pytest.approx(0.25)


def test_short_or_unresolved_record_is_refused():
    with pytest.raises(MatchError):
        match.counted_density(record(2)[:200])
    unresolved = record(2)
    unresolved[100] = -1
    with pytest.raises(MatchError):
        match.counted_density(unresolved)


def test_deck_takes_the_input_and_mode_l(tmp_path):
    deck = match.transient_deck(-0.2, "/h/header.spice", "/n/cells.spice")
    assert ".param vin=-0.2 mode=0" in deck
    assert deck.index(".include /h/header.spice") < deck.index(".include /n/cells.spice")
    assert 'sim_args=["sinc3.vvp"]' in deck
    assert "$ROOT" not in deck
