"""A conversion deck that collapses is repeated with the next, tighter solver."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import column_run  # noqa: E402
from column_run import COUNT_SOLVER, FALLBACK_SOLVER, SOLVER, TimestepError  # noqa: E402


def stubbed_runs(monkeypatch, collapses):
    """run_once that collapses on the first `collapses` runs; returns the decks it was given."""
    decks = []

    def run_once(text, name):
        decks.append((name, text))
        if len(decks) <= collapses:
            raise TimestepError(f"ngspice on {name}.sp: timestep too small")
        return "log", 1.0
    monkeypatch.setattr(column_run, "run_once", run_once)
    return decks


def deck(solver):
    return f"title\n.include header\n{solver}\n.tran 5n 1u uic\n"


@pytest.mark.parametrize("first, chain", [
    (COUNT_SOLVER, [COUNT_SOLVER, SOLVER, FALLBACK_SOLVER]),
    (SOLVER, [SOLVER, FALLBACK_SOLVER]),
])
def test_each_collapse_takes_the_next_solver(monkeypatch, first, chain):
    decks = stubbed_runs(monkeypatch, len(chain) - 1)
    assert column_run.run_deck(deck(first), "testmode") == ("log", 1.0)
    assert [text.split("\n")[2] for _, text in decks] == chain
    assert [name for name, _ in decks][-1] == "testmode" + "_retry" * (len(chain) - 1)


def test_a_run_that_completes_is_not_repeated(monkeypatch):
    decks = stubbed_runs(monkeypatch, 0)
    column_run.run_deck(deck(COUNT_SOLVER), "testmode")
    assert len(decks) == 1


@pytest.mark.parametrize("solver", [FALLBACK_SOLVER, ".option method=gear reltol=1e-5"])
def test_collapse_past_the_chain_fails(monkeypatch, solver):
    stubbed_runs(monkeypatch, 5)
    with pytest.raises(TimestepError):
        column_run.run_deck(deck(solver), "testmode")


def test_the_chain_tightens():
    tolerances = [float(solver.split("reltol=")[1].split()[0]) for solver in column_run.SOLVERS]
    assert tolerances == sorted(tolerances, reverse=True) and len(set(tolerances)) == len(tolerances)


def test_testmode_conversion_uses_the_count_solver(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_HEADER", "h.spice"), ("SIGNOFF_NETLIST", "n.spice"),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDDD", "1.2")):
        monkeypatch.setenv(name, value)
    assert COUNT_SOLVER in column_run.conversion_deck(0.0, 256, test=True, solver=COUNT_SOLVER).split("\n")
    assert SOLVER in column_run.conversion_deck(0.5, 128).split("\n")
    import testmode
    seen = {}

    def convert(*args, **kwargs):
        seen.update(kwargs)
        raise RuntimeError("stop after the call")
    monkeypatch.setattr(testmode, "convert", convert)
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    (tmp_path / "h.spice").write_text("")
    (tmp_path / "n.spice").write_text("")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "n.spice"))
    monkeypatch.setattr(sys, "argv", ["testmode.py"])
    with pytest.raises(RuntimeError):
        testmode.main()
    assert seen["solver"] == COUNT_SOLVER
