from pathlib import Path

import pytest

from moori import spice

CASES = Path(__file__).parent / "cases" / "spice"


# Continuation lines

def test_continuations_join_the_statement_above_comments_and_blank_lines():
    lines = spice.logical_lines((CASES / "continued.sp").read_text())
    assert lines == [
        "* continued statements",
        ".subckt pair a b vdd vss gain=2",
        "R1 a mid 1k tc1=0.001",
        "* the value follows this comment",
        "",
        "Cw mid vss {wire_ff*1f}",
        ".ends pair",
        "Rafter b vss 2k",
    ]


def test_subckt_body_keeps_only_the_statements_inside():
    body = spice.subckt_body((CASES / "continued.sp").read_text())
    assert body == ["R1 a mid 1k tc1=0.001", "Cw mid vss {wire_ff*1f}"]


def test_empty_text_has_no_lines():
    assert spice.logical_lines("") == []
    assert spice.subckt_body("") == []
    assert spice.subckt_body("* no subcircuit\nR1 a b 1k\n") == []


def test_a_continuation_with_nothing_to_continue_fails():
    with pytest.raises(spice.SimulationError, match="line 2"):
        spice.logical_lines("* comment\n+ 1k\nR1 a b 1k\n")
    with pytest.raises(spice.SimulationError):
        spice.subckt_body("+ a b\n.subckt x a b\n.ends\n")
