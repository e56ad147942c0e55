import re
from pathlib import Path

import pytest

from moori import decode

DECK = Path(__file__).resolve().parents[1] / "benches" / "slicer.sp"


def line_sets(text):
    """(code, [levels]) for every 'if $code = N' block that sets the DAC lines."""
    found = re.findall(r"if \$code = (-?\d+)\n(?:(?!\s*end\n).*\n)*?\s*set lines = \( ([01 ]+) \)",
                       text)
    if not found:
        raise ValueError("the deck sets no DAC lines")
    return [(int(code), [int(v) for v in levels.split()]) for code, levels in found]


def test_each_code_sets_the_lines_of_the_decode():
    sets = line_sets(DECK.read_text())
    assert sorted({code for code, _ in sets}) == [-64, -32, 0, 31, 63]
    for code, levels in sets:
        assert levels == [decode.dac_lines(code)[name] for name in decode.DAC_LINES]


def test_lines_are_applied_in_port_order():
    text = DECK.read_text()
    applied = re.findall(r"alterparam dac_(\w+) = \$lines\[(\d+)\]", text)
    assert applied[:13] == [(name, str(k + 1)) for k, name in enumerate(decode.DAC_LINES)]
    assert "Xdac " + " ".join(decode.DAC_LINES) + " vbdac dacp dacn" in text


def test_a_swapped_side_is_caught():
    text = DECK.read_text().replace("set lines = ( 0 0 0 0 0 1 0 0 0 0 0 0 0 )",
                                    "set lines = ( 0 0 0 0 0 0 0 0 0 0 0 0 1 )")
    sets = dict(line_sets(text))
    assert sets[-32] != [decode.dac_lines(-32)[name] for name in decode.DAC_LINES]


def test_a_deck_without_lines_fails():
    with pytest.raises(ValueError, match="no DAC lines"):
        line_sets("* nokit\n")
