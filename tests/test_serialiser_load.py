import importlib.util
from pathlib import Path

import pytest

path = Path(__file__).resolve().parent.parent / "benches" / "serialiser_load.py"
spec = importlib.util.spec_from_file_location("serialiser_load", path)
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)


def test_common_load_sends_every_bit_last_stage_first():
    out = model.sent((3,) * 8, words=3)
    start = out.index((1, 7))
    assert out[start:start + 8] == [(1, i) for i in range(7, -1, -1)]


def test_stage_order_sends_only_the_last_bit():
    assert model.bits_of_one_word(tuple(range(8))) == {7}


def test_reverse_order_loses_half():
    assert len(model.bits_of_one_word(tuple(range(7, -1, -1)))) == 4


@pytest.mark.parametrize("phases", [(0,) * 7, (0,) * 9, (0,) * 7 + (8,), "01234567"])
def test_bad_phases_fail(phases):
    with pytest.raises(ValueError):
        model.sent(phases)
