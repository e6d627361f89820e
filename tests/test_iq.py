# ----------------------------------------------------------------------------
# test_iq.py
# Tests of the modquad.iq figure extraction
# ----------------------------------------------------------------------------

import filecmp
import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "iq")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))

import make_iq_cases as cases  # noqa: E402
from modquad import iq         # noqa: E402

FIGURE = re.compile(r"^([a-z_]+) = (-?\d+\.\d+)$")


# ---------------------------------------------------------------- helpers
def run(bench, directory, capsys):
    code = iq.main([bench, "--dir", str(directory)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures(output):
    values = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        assert match, f"not a figure line: {line!r}"
        values[match.group(1)] = float(match.group(2))
    return values


def measure(bench, directory, capsys):
    code, out, err = run(bench, directory, capsys)
    assert code == 0, err
    assert err == ""
    return figures(out)


def case(name):
    return os.path.join(CASES, name)


def record(time, columns, names=cases.TANK_NAMES):
    return iq.Record("memory", time, dict(zip(names, columns)))


def clean_pair(frequency=cases.FREQUENCY, amplitude_i=0.9, amplitude_q=0.87, lag=93.0,
               seed=1, noise=0.0):
    rng = np.random.default_rng(seed)
    time = cases.simulator_time(cases.RECORD_S, frequency, rng)
    return record(time, cases.quadrature(time, frequency, amplitude_i, amplitude_q, lag,
                                         rng, noise=noise))


# ---------------------------------------------------------------- quadrature and lag
def test_q_lags_by_93_degrees(capsys):
    values = measure("main", case("main_q_lags"), capsys)
    assert list(values) == ["freq_ghz", "lag_deg"]
    assert values["lag_deg"] == pytest.approx(93.0, abs=0.1)
    assert values["freq_ghz"] == pytest.approx(5.3, abs=2e-4)


def test_q_leads_when_swapped(capsys):
    values = measure("main", case("main_q_leads"), capsys)
    assert values["lag_deg"] == pytest.approx(-93.0, abs=0.1)
    assert values["freq_ghz"] == pytest.approx(5.3, abs=2e-4)


def test_inverted_q_moves_lag_by_180(capsys):
    straight = measure("main", case("main_q_lags"), capsys)
    inverted = measure("main", case("main_q_inverted"), capsys)
    assert inverted["lag_deg"] == pytest.approx(-87.0, abs=0.1)
    assert inverted["lag_deg"] == pytest.approx(straight["lag_deg"] - 180.0, abs=1e-5)


@pytest.mark.parametrize("lag", [93.0, -93.0, 87.0, 0.5, 179.8, -179.8])
def test_lag_without_noise(lag):
    fit = iq.fit_quadrature(clean_pair(lag=lag))
    assert iq.lag_deg(fit) == pytest.approx(lag, abs=0.005)
    assert fit.frequency == pytest.approx(cases.FREQUENCY, rel=1e-6)


def test_window_is_whole_cycles_at_end():
    data = clean_pair()
    fit = iq.fit_quadrature(data)
    assert fit.stop == data.time[-1]
    assert fit.cycles == pytest.approx(10.0, abs=1e-6)


@pytest.mark.parametrize("angle, wrapped", [(180.0, 180.0), (-180.0, 180.0), (270.0, -90.0),
                                            (-93.0, -93.0), (453.0, 93.0)])
def test_wrap_deg(angle, wrapped):
    assert iq.wrap_deg(angle) == pytest.approx(wrapped)


# ---------------------------------------------------------------- factor of two
@pytest.mark.parametrize("frequency", [cases.FREQUENCY, 2 * cases.FREQUENCY])
def test_frequency_read_as_generated(frequency):
    fit = iq.fit_quadrature(clean_pair(frequency=frequency))
    assert fit.frequency == pytest.approx(frequency, rel=1e-6)


@pytest.mark.parametrize("amplitude", [0.9, 0.45])
def test_amplitude_read_as_generated(amplitude):
    fit = iq.fit_quadrature(clean_pair(amplitude_i=amplitude, amplitude_q=amplitude))
    assert fit.tones["I"].amplitude == pytest.approx(amplitude, rel=1e-3)
    assert fit.tones["Q"].amplitude == pytest.approx(amplitude, rel=1e-3)


# ---------------------------------------------------------------- phase and LO benches
@pytest.mark.parametrize("name, lag, ratio", [("phase_i_larger", 92.3, 0.55 / 0.50),
                                              ("phase_q_larger", 87.6, 0.50 / 0.56)])
def test_phase_bench(name, lag, ratio, capsys):
    values = measure("phase", case(name), capsys)
    assert list(values) == ["error_deg", "lag_deg", "imbalance_db"]
    assert values["lag_deg"] == pytest.approx(lag, abs=0.1)
    assert values["error_deg"] == pytest.approx(values["lag_deg"] - 90.0, abs=2e-6)
    assert values["imbalance_db"] == pytest.approx(20 * math.log10(ratio), abs=0.01)


@pytest.mark.parametrize("name, drive_i, drive_q", [("phase_i_larger", 0.55, 0.50),
                                                    ("phase_q_larger", 0.50, 0.56)])
def test_lo_bench(name, drive_i, drive_q, capsys):
    values = measure("lo", case(name), capsys)
    assert list(values) == ["drive_i_vpk", "drive_q_vpk", "lag_deg"]
    assert values["drive_i_vpk"] == pytest.approx(drive_i, abs=1e-3)
    assert values["drive_q_vpk"] == pytest.approx(drive_q, abs=1e-3)


# ---------------------------------------------------------------- tuning
@pytest.mark.parametrize("name", sorted(cases.TUNING_SETS))
def test_tuning_bench(name, tmp_path, capsys):
    cases.write_tuning_set(tmp_path, name)
    truth = cases.tuning_truth(name)
    values = measure("tuning", tmp_path, capsys)
    assert list(values) == list(truth)
    assert values["f_full_ghz"] == pytest.approx(truth["f_full_ghz"], abs=1e-4)
    assert values["f_min_ghz"] == pytest.approx(truth["f_min_ghz"], abs=1e-4)
    assert values["overlap_mhz"] == pytest.approx(truth["overlap_mhz"], abs=0.1)
    assert values["lag_min_deg"] == pytest.approx(truth["lag_min_deg"], abs=0.05)
    assert values["lag_max_deg"] == pytest.approx(truth["lag_max_deg"], abs=0.05)


def test_tuning_gap_is_negative():
    assert cases.tuning_truth("gap")["overlap_mhz"] < 0 < cases.tuning_truth("overlap")["overlap_mhz"]


def test_tuning_missing_file_named(tmp_path, capsys):
    cases.write_tuning_set(tmp_path, "overlap")
    os.remove(tmp_path / "tune_c3_v1.txt")
    code, out, err = run("tuning", tmp_path, capsys)
    assert code != 0 and out == ""
    assert "tune_c3_v1.txt" in err


# ---------------------------------------------------------------- start-up
@pytest.mark.parametrize("name", sorted(cases.STARTUP_CASES))
def test_startup_bench(name, tmp_path, capsys):
    cases.write_startup_case(tmp_path, name)
    values = measure("startup", tmp_path, capsys)
    assert list(values) == ["settle_ns", "lag_deg"]
    assert values["settle_ns"] == pytest.approx(cases.startup_truth_ns(name), abs=0.03)
    assert values["lag_deg"] == pytest.approx(90.5, abs=0.1)


def test_startup_envelope_never_reaching_90_percent_fails(tmp_path):
    cases.write_startup_case(tmp_path, "i_slower")
    data = iq.read_record(tmp_path / "tanks.txt")
    signals = iq.quadrature_signals(data)
    fit = iq.fit_end_window(data.time, signals)
    with pytest.raises(iq.IQError, match="never reaches"):
        iq.settle_time(data.time, signals["I"], fit.frequency,
                       2 * fit.tones["I"].amplitude, cases.STARTUP_EDGE_S)


def test_startup_edge_outside_record(tmp_path, capsys):
    cases.write_startup_case(tmp_path, "q_slower")
    (tmp_path / "enable.txt").write_text("2e-8\n")
    code, out, err = run("startup", tmp_path, capsys)
    assert code != 0 and out == ""
    assert "outside the record" in err


# ---------------------------------------------------------------- bad input
@pytest.mark.parametrize("name, message", [
    ("fail_truncated",      "expected 5"),
    ("fail_too_short",      "too short"),
    ("fail_empty",          "empty file"),
    ("fail_nan",            "NaN"),
    ("fail_garbled",        "not a number"),
    ("fail_missing_column", "missing column v(qn)"),
    ("fail_nonmonotonic",   "not strictly increasing"),
    ("fail_unsettled",      "not settled"),
    ("fail_flat",           "flat signal"),
])
def test_bad_record_refused(name, message, capsys):
    code, out, err = run("main", case(name), capsys)
    assert code != 0
    assert out == ""
    assert message in err
    assert len(err.strip().splitlines()) == 1


def test_missing_file(tmp_path, capsys):
    code, out, err = run("main", tmp_path, capsys)
    assert code != 0 and out == ""
    assert "file not found" in err


def test_missing_lo_file(tmp_path, capsys):
    os.symlink(os.path.join(case("main_q_lags"), "tanks.txt"), tmp_path / "tanks.txt")
    code, out, err = run("phase", tmp_path, capsys)
    assert code != 0 and out == ""
    assert "lo.txt: file not found" in err


def test_drifting_frequency_refused():
    rng = np.random.default_rng(3)
    time = cases.simulator_time(cases.RECORD_S, cases.FREQUENCY, rng)
    chirped = time * (1 + 5e6 * time)
    data = record(time, cases.quadrature(chirped, cases.FREQUENCY, 0.9, 0.9, 90.0, rng))
    with pytest.raises(iq.IQError, match="frequency changes"):
        iq.fit_quadrature(data)


def test_header_without_names(tmp_path):
    path = tmp_path / "tanks.txt"
    path.write_text("".join(f" {k}e-12  1.0  1.1  1.2  1.3\n" for k in range(1, 40)))
    with pytest.raises(iq.IQError, match="no header"):
        iq.read_record(path)


def test_names_match_any_case(tmp_path, capsys):
    text = open(os.path.join(case("main_q_lags"), "tanks.txt")).read()
    lines = [line for line in text.splitlines() if not line.startswith("#")]
    lines[0] = lines[0].upper()
    (tmp_path / "tanks.txt").write_text("\n".join(lines) + "\n")
    assert measure("main", tmp_path, capsys)["lag_deg"] == pytest.approx(93.0, abs=0.1)


# ---------------------------------------------------------------- command line
def test_command_line_reads_signoff_dir():
    environment = dict(os.environ, SIGNOFF_DIR=case("main_q_lags"),
                       PYTHONPATH=ROOT + os.pathsep + os.environ.get("PYTHONPATH", ""))
    result = subprocess.run([sys.executable, "-m", "modquad.iq", "main"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert list(figures(result.stdout)) == ["freq_ghz", "lag_deg"]


def test_command_line_failure():
    environment = dict(os.environ,
                       PYTHONPATH=ROOT + os.pathsep + os.environ.get("PYTHONPATH", ""))
    result = subprocess.run([sys.executable, "-m", "modquad.iq", "main",
                             "--dir", case("fail_nan")], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr


# ---------------------------------------------------------------- committed cases
def test_committed_cases_match_generator(tmp_path):
    cases.write_cases(str(tmp_path))
    committed = sorted(os.path.relpath(os.path.join(folder, name), CASES)
                       for folder, _, names in os.walk(CASES) for name in names)
    written = sorted(os.path.relpath(os.path.join(folder, name), tmp_path)
                     for folder, _, names in os.walk(tmp_path) for name in names)
    assert committed == written
    for name in committed:
        assert filecmp.cmp(os.path.join(CASES, name), tmp_path / name, shallow=False), name
