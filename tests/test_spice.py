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


def test_either_solver_runs_sparse_after_a_klu_failure(monkeypatch):
    decks = []

    def run(deck, folder, name="deck"):
        decks.append(deck)
        if ".options klu" in deck:
            raise spice.SimulationError("deck failed (timestep too small)")
        return {"x": 1.0}, "log"

    monkeypatch.setattr(spice, "run", run)
    deck = "* deck\n.options klu\n.tran 1p 1n\n"
    assert spice.run_either_solver(deck, "folder", "arrivals") == ({"x": 1.0}, "log")
    assert decks == [deck, "* deck\n.options\n.tran 1p 1n\n"]


def test_either_solver_keeps_a_klu_run_that_completes(monkeypatch):
    decks = []
    monkeypatch.setattr(spice, "run", lambda deck, folder, name="deck":
                        decks.append(deck) or ({}, "log"))
    spice.run_either_solver(".options klu\n", "folder")
    assert decks == [".options klu\n"]


def test_either_solver_fails_when_both_fail_or_no_klu_line(monkeypatch):
    def run(deck, folder, name="deck"):
        raise spice.SimulationError(f"failed {deck.splitlines()[0]}")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError, match="with Sparse"):
        spice.run_either_solver(".options klu\n", "folder")
    with pytest.raises(spice.SimulationError, match="failed .tran"):
        spice.run_either_solver(".tran 1p 1n\n", "folder")
