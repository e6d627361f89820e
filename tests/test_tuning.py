# ----------------------------------------------------------------------------
# test_tuning.py
# Tests of the tuning command without ngspice
# ----------------------------------------------------------------------------

import os
import re
import shutil
import sys

import pytest

ROOT      = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
IQ_CASES  = os.path.join(ROOT, "tests", "cases", "iq")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))

import make_iq_cases as cases           # noqa: E402
from modquad import decks, iq, tuning   # noqa: E402

NETLIST   = ".subckt qvco_core IP IN QP QN\n.ends\n"
TOLERANCE = {"f_full_ghz": 1e-4, "f_min_ghz": 1e-4, "overlap_mhz": 0.1,
             "lag_min_deg": 0.05, "lag_max_deg": 0.05}


# ---------------------------------------------------------------- helpers
@pytest.fixture(scope="module")
def records(tmp_path_factory):
    """The overlap set as the one-run deck named its records."""
    folder = tmp_path_factory.mktemp("overlap")
    cases.write_tuning_set(str(folder), "overlap")
    return folder


def place_records(records, directory, code, levels=iq.TUNING_LEVELS):
    """What the deck of one code leaves in its folder."""
    folder = tuning.code_folder(str(directory), code)
    os.makedirs(folder, exist_ok=True)
    for level in levels:
        shutil.copy(iq.tuning_record(str(records), code, level),
                    os.path.join(folder, tuning.RECORD.format(level=level)))


def place_all(records, directory):
    for code in iq.TUNING_CODES:
        place_records(records, directory, code)


def signoff_environment(monkeypatch, tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))


def fake_runs(monkeypatch, records, ran, lost=None):
    """Stand-in for ngspice that writes the records of the code its deck sets, less lost."""
    def simulate(text, folder):
        code = int(re.findall(r"(?m)^\.param code=(\d+)$", text)[-1])
        ran.append((code, folder))
        levels = [level for level in iq.TUNING_LEVELS if (code, level) != lost]
        place_records(records, os.path.dirname(folder), code, levels)
    monkeypatch.setattr(decks, "simulate", simulate)


# ---------------------------------------------------------------- decks
@pytest.mark.parametrize("code", [0, 5])
def test_deck_sets_its_code_for_both_starts(code):
    text = tuning.code_deck(ROOT, "/run/header.spice", "/run/cells.spice", NETLIST, code)
    rows = [row.strip() for row in text.splitlines()]
    assert rows[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert rows.index(f".param code={code}") > rows.index(
        ".param code=0 vtune_frac=0 dvi=0.1 dvq=0.1 ten=0.1n en0=1 qlead=0 cseed=0.55p")
    assert rows.index(f".param code={code}") < rows.index(".control")
    assert any(row.startswith("XDUT ") for row in rows)
    control = rows[rows.index(".control"):rows.index(".endc")]
    assert control[3:] == ["foreach end 0 1", "alterparam vtune_frac = $end", "reset",
                           "tran 2p 8n 5n",
                           "wrdata tune_v{$end}.txt v(ip) v(in) v(qp) v(qn)",
                           "destroy all", "end"]


# ---------------------------------------------------------------- records
def test_collected_records_give_the_figures(records, tmp_path):
    place_all(records, tmp_path)
    tuning.collect(str(tmp_path))
    assert not os.path.exists(os.path.join(tuning.code_folder(str(tmp_path), 3), "tune_v1.txt"))
    values = iq.bench_tuning(str(tmp_path))
    truth = cases.tuning_truth("overlap")
    assert list(values) == list(truth)
    for name, value in truth.items():
        assert values[name] == pytest.approx(value, abs=TOLERANCE[name])


def test_missing_record_named(records, tmp_path):
    place_all(records, tmp_path)
    os.remove(os.path.join(tuning.code_folder(str(tmp_path), 3), "tune_v1.txt"))
    with pytest.raises(tuning.TuningError, match=r"code3/tune_v1.txt: file not found"):
        tuning.collect(str(tmp_path))


def test_garbled_record_refused(records, tmp_path):
    place_all(records, tmp_path)
    shutil.copy(os.path.join(IQ_CASES, "fail_garbled", "tanks.txt"),
                os.path.join(tuning.code_folder(str(tmp_path), 6), "tune_v0.txt"))
    tuning.collect(str(tmp_path))
    with pytest.raises(iq.IQError, match=r"tune_c6_v0.txt: line \d+ field .* is not a number"):
        iq.bench_tuning(str(tmp_path))


# ---------------------------------------------------------------- command line
def test_main_runs_every_code_in_its_own_folder(records, tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path)
    ran = []
    fake_runs(monkeypatch, records, ran)
    run = tmp_path / "run"
    assert tuning.main(["--dir", str(run)]) == 0
    assert sorted(ran) == [(code, tuning.code_folder(str(run), code))
                           for code in iq.TUNING_CODES]
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    truth = cases.tuning_truth("overlap")
    assert list(printed) == list(truth)
    for name, value in truth.items():
        assert float(printed[name]) == pytest.approx(value, abs=TOLERANCE[name])


def test_main_fails_on_a_missing_record(records, tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path)
    fake_runs(monkeypatch, records, [], lost=(7, 0))
    assert tuning.main(["--dir", str(tmp_path / "run")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "code7/tune_v0.txt: file not found" in captured.err


def test_main_fails_when_a_simulation_fails(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path)

    def simulate(text, folder):
        raise decks.DeckError(f"{folder}/run.sp: ngspice failed (Timestep too small)")
    monkeypatch.setattr(decks, "simulate", simulate)
    assert tuning.main(["--dir", str(tmp_path / "run")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "ngspice failed" in captured.err


def test_main_fails_without_the_run_setting(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert tuning.main([]) == 1
    assert "run folder" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert tuning.main(["--dir", str(tmp_path)]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
