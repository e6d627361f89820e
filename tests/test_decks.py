# ----------------------------------------------------------------------------
# test_decks.py
# Tests of the deck renderer and the ngspice runner
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from modquad import decks  # noqa: E402

CORE = """.subckt qvco_core IP IN QP QN VTUNE VVG VSS
XVAR_I   IP IN VTUNE VVG VSS    varactor
.ends qvco_core
"""
EXTRACTED = """.subckt qvco_core IP IN QP QN VTUNE VVG VSS
X0 IP xvar_i_gate_p VSS cap_cmim w=22u l=22u
.ends
"""
CELLS = """.subckt bias VDD VSS EN IREF VTAIL VBSW VFOL
.ends
"""


# ---------------------------------------------------------------- rendering
def test_render_places_settings_after_defaults_and_drops_drawn_cells(tmp_path):
    (tmp_path / "core.spice").write_text(CORE)
    (tmp_path / "other.spice").write_text(".subckt other A\n.ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.param code=4\n.include core.spice\n.include other.spice\n"
                    ".include qvco_lines.spice\n.control\nop\n.endc\n.end\n")
    text = decks.render(str(deck), "h.spice", "n.spice", {"qvco_lines.spice": "/run/push.spice"},
                        {"code": "0"}, CELLS + EXTRACTED)
    rows = text.splitlines()
    assert rows[:3] == ["title line", ".include h.spice", ".include n.spice"]
    assert rows.index(".param code=0") > rows.index(".param code=4")
    assert rows.index(".param code=0") < rows.index(".control")
    assert f".include {tmp_path / 'core.spice'}" not in rows
    assert f".include {tmp_path / 'other.spice'}" in rows
    assert ".include /run/push.spice" in rows
    kept = decks.render(str(deck), "h.spice", "n.spice", {"qvco_lines.spice": "/run/push.spice"},
                        {}, CELLS)
    assert f".include {tmp_path / 'core.spice'}" in kept.splitlines()


def test_render_inlines_a_fixture_with_its_own_includes(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "other.spice").write_text(".subckt other A\n.ends\n")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "fixture.spice").write_text(
        "* fixture\n.include ../cells/other.spice\nX1 a other\n")
    deck = tmp_path / "benches" / "deck.sp"
    deck.write_text("title line\n.include fixture.spice\n.end\n")
    rows = decks.render(str(deck), "h.spice", "n.spice", {}, {}).splitlines()
    assert "X1 a other" in rows
    assert f".include {tmp_path / 'cells' / 'other.spice'}" in rows


def test_render_refuses_a_missing_file(tmp_path):
    with pytest.raises(decks.DeckError, match="file not found"):
        decks.render(str(tmp_path / "none.sp"), "h.spice", "n.spice", {}, {})
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.include fixture.spice\n.end\n")
    with pytest.raises(decks.DeckError, match="fixture.spice: file not found"):
        decks.render(str(deck), "h.spice", "n.spice", {}, {})


# ---------------------------------------------------------------- running
@pytest.mark.parametrize("line", [
    "Error: no such vector v(x)",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "ngspice.c: simulation(s) aborted",
    "fatal error in subcircuit expansion",
])
def test_errors_found_in_a_log(line):
    assert decks.ERRORS.search(f"Circuit: deck\n{line}\nDone\n")


def test_errors_leave_a_clean_log_alone():
    assert not decks.ERRORS.search("Circuit: deck\nNo. of Data Rows : 6001\n"
                                   "Warning: vdd: no DC value, transient time 0 value used\n")


def fake_ngspice(monkeypatch, stdout, returncode=0):
    def run(command, **options):
        return subprocess.CompletedProcess(command, returncode, stdout, "")
    monkeypatch.setattr(decks.subprocess, "run", run)


def test_simulate_keeps_deck_and_log(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "Circuit: deck\nDone\n")
    decks.simulate("title\n.end\n", str(tmp_path / "run"))
    assert (tmp_path / "run" / "run.sp").read_text() == "title\n.end\n"
    assert (tmp_path / "run" / "run.log").read_text() == "Circuit: deck\nDone\n"


def test_simulate_fails_on_an_error_line(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "Circuit: deck\ndoAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(decks.DeckError, match="Timestep too small"):
        decks.simulate("title\n.end\n", str(tmp_path))
    assert "Timestep too small" in (tmp_path / "run.log").read_text()


def test_simulate_fails_on_an_exit_status(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "Circuit: deck\n", returncode=1)
    with pytest.raises(decks.DeckError, match="exit status 1"):
        decks.simulate("title\n.end\n", str(tmp_path))


def test_simulate_fails_on_a_time_out(tmp_path, monkeypatch):
    def run(command, **options):
        raise subprocess.TimeoutExpired(command, options["timeout"])
    monkeypatch.setattr(decks.subprocess, "run", run)
    with pytest.raises(decks.DeckError, match=f"longer than {decks.RUN_MINUTES} minutes"):
        decks.simulate("title\n.end\n", str(tmp_path))


# ---------------------------------------------------------------- command benches
def test_command_setup_makes_the_run_folder(tmp_path):
    environment = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice"}
    folder = tmp_path / "run" / "tt"
    directory, header, netlist = decks.command_setup(str(folder), environment)
    assert folder.is_dir() and directory == str(folder)
    assert (header, netlist) == ("h.spice", "n.spice")


def test_command_setup_needs_a_folder_and_both_files(tmp_path):
    with pytest.raises(decks.DeckError, match="run folder"):
        decks.command_setup("", {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"})
    with pytest.raises(decks.DeckError, match="SIGNOFF_HEADER"):
        decks.command_setup(str(tmp_path), {"SIGNOFF_NETLIST": "n"})


def test_simulate_all_runs_every_deck_in_its_folder(tmp_path, monkeypatch):
    done = []
    monkeypatch.setattr(decks, "simulate", lambda text, folder: done.append((text, folder)))
    jobs = [(f"deck {index}\n", str(tmp_path / f"run{index}")) for index in range(5)]
    decks.simulate_all(jobs, 2)
    assert sorted(done) == jobs


def test_simulate_all_raises_the_first_failure(tmp_path, monkeypatch):
    def simulate(text, folder):
        if text == "bad":
            raise decks.DeckError(f"{folder}/run.sp: ngspice failed (exit status 1)")
    monkeypatch.setattr(decks, "simulate", simulate)
    with pytest.raises(decks.DeckError, match="ngspice failed"):
        decks.simulate_all([("good", str(tmp_path / "a")), ("bad", str(tmp_path / "b"))], 1)
