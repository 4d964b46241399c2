import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECKS = [ROOT / "benches" / "linearity.sp", ROOT / "benches" / "model" / "dac.sp"]


def seconds(text):
    scale = {"n": 1e-9, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.name)
def test_reads_fall_at_the_end_of_each_hold(deck):
    text = deck.read_text()
    hold, edge, lead = (seconds(value) for value in re.search(r"^\.param hold=(\S+) edge=(\S+) lead=(\S+)$", text, re.M).groups())
    step, stop = (seconds(value) for value in re.search(r"^tran (\S+) (\S+)", text, re.M).groups())
    stride = int(re.search(r"iout_time\[(\d+)\*\(k\+1\)\]", text).group(1))
    assert stride * step == pytest.approx(hold)
    assert stop == pytest.approx(64 * hold)
    assert 0 < lead < hold - edge


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.name)
def test_each_bit_toggles_after_its_hold(deck):
    text = deck.read_text()
    for bit in range(6):
        line = re.search(rf"^Vd{bit} d{bit} 0 pulse\((.*)\)$", text, re.M).group(1)
        _, delay, _, _, width, period = re.findall(r"\{([^}]*)\}", line)
        weight = 2**bit
        hold = f"{weight}*hold" if bit else "hold"
        assert delay == f"{hold}+lead"
        assert width == f"{hold}-edge"
        assert period == f"{2 * weight}*hold"
