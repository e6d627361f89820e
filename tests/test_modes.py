# ----------------------------------------------------------------------------
# test_modes.py
# Tests of the mode benches without ngspice
# ----------------------------------------------------------------------------

import filecmp
import math
import os
import re
import sys

import numpy as np
import pytest

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "modes")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
sys.path.insert(0, CASES)

import make_cases as cases              # noqa: E402
import make_iq_cases as iq_cases        # noqa: E402
from modquad import decks, iq, modes    # noqa: E402

NETLIST   = ".subckt qvco_core IP IN QP QN\n.ends\n"
TEMPLATES = ("run_stop.sp", "sleep.sp", "wake.sp", "restart.sp", "sleep_ready.sp", "enable.sp")


# ---------------------------------------------------------------- helpers
def write(path, text):
    os.makedirs(os.path.dirname(str(path)), exist_ok=True)
    with open(path, "w", encoding="ascii") as handle:
        handle.write(text)


def record(path, text, required):
    write(path, text)
    return iq.read_record(str(path), required)


def stop_record(tmp_path, length=20e-9, tau=cases.DECAY_TAU):
    _, text = cases.stop_record(length, tau)
    return record(tmp_path / "run.txt", text, iq.TANK_COLUMNS + modes.PD_COLUMNS)


def deck_params(text):
    """Values of the deck's .param lines, the last one of each name."""
    values = {}
    for names in re.findall(r"(?m)^\.param\s+(.*)$", text):
        for name, value in re.findall(r"(\w+)=(\S+)", names):
            values[name] = value
    return values


def seconds(token):
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12}
    return float(token[:-1]) * scale[token[-1]] if token[-1] in scale else float(token)


class FakeSpice:
    """Stand-in for ngspice that leaves in each folder what its deck would write."""

    def __init__(self, tau=cases.DECAY_TAU, skip=(), cut=(), log="", vtail_tau=cases.VTAIL_TAU):
        self.tau = tau
        self.vtail_tau = vtail_tau
        self.skip = skip
        self.cut = cut
        self.log = log
        self.ran = []

    def __call__(self, text, folder):
        title = text.splitlines()[0]
        params = deck_params(text)
        name = os.path.basename(folder)
        self.ran.append((name, params))
        os.makedirs(folder, exist_ok=True)
        write(os.path.join(folder, "run.log"), self.log)
        files = {}
        if "RUN from enable" in title:
            assert seconds(params["tpd"]) == pytest.approx(cases.PD_START)
            stop = seconds(params["tstop"])
            _, files["run.txt"] = cases.stop_record(stop - cases.PD_START, self.tau)
            files["state.ic"] = cases.state_text(stop)
        elif "SLEEP with EN high" in title:
            _, files["sleep.txt"] = cases.sleep_record()
        elif "rest of a PD pulse" in title:
            stop = min(seconds(params["tmax"]), seconds(params["tup"]))
            time, files["wake.txt"] = cases.wake_record(seconds(params["tfall"]), stop,
                                                        self.vtail_tau)
            files["state.ic"] = cases.state_text(time[-1])
        elif "restart with EN high" in title:
            _, files["tanks.txt"] = cases.restart_record()
        elif "from SLEEP with EN low" in title:
            time, files["wake.txt"] = cases.ready_record(seconds(params["tpd"]),
                                                         seconds(params["tstop"]))
            files["state.ic"] = cases.state_text(time[-1])
        elif "start-up from READY" in title:
            iq_cases.write_startup_case(folder, "q_slower")
        else:
            raise AssertionError(f"unknown deck {title!r}")
        for file, content in files.items():
            if file in self.cut:
                content = content[:len(content) // 2]
            if file not in self.skip:
                write(os.path.join(folder, file), content)


def signoff_environment(monkeypatch, tmp_path, **row):
    (tmp_path / "cells.spice").write_text(NETLIST)
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", str(cases.VDD))
    for name in modes.ROW_PARAMETERS:
        monkeypatch.delenv(f"SIGNOFF_{name.upper()}", raising=False)
    for name, value in row.items():
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", value)


def run_main(bench, tmp_path, monkeypatch, capsys, fake):
    monkeypatch.setattr(decks, "simulate", fake)
    code = modes.main([bench, "--dir", str(tmp_path / "run")])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures(output):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines())}


# ---------------------------------------------------------------- state hand-over
def test_state_carries_every_node_but_tanks_and_coils():
    state = modes.carried_state(open(os.path.join(CASES, "state_good.ic")).read())
    assert state.time == pytest.approx(4e-8)
    assert state.held_back == ("in", "ip", "qn", "qp", "xcoil.nai", "xcoil.naq",
                               "xcoil.nbi", "xcoil.nbq")
    carried = [re.match(r"\.ic v\((\S+)\)", line).group(1) for line in state.text.splitlines()]
    assert carried == ["vdd", "pd", "en", "xdut.vtail", "xdut.vbsw", "xdut.xbias.drive"]


@pytest.mark.parametrize("name, message", [
    ("state_truncated", r"line 17 is not an \.ic line"),
    ("state_garbled",   r"line 15: '0\.5x3' is not a number"),
    ("state_no_time",   r"no 'Recorded at simulation time' line"),
    ("state_no_tanks",  r"no state for qn, qp"),
    ("state_nan",       r"'nan' is not finite"),
])
def test_bad_state_refused(name, message):
    path = os.path.join(CASES, f"{name}.ic")
    with pytest.raises(modes.ModesError, match=message):
        modes.carried_state(open(path).read(), path)


def test_missing_state_named(tmp_path):
    with pytest.raises(decks.DeckError, match=r"state\.ic: file not found"):
        modes.read_state(str(tmp_path))


def test_state_from_another_time_refused(tmp_path):
    run = stop_record(tmp_path)
    state = modes.carried_state(cases.state_text(run.time[-1] - 1e-9))
    with pytest.raises(modes.ModesError, match="ends at 4e-08 s but its state was written"):
        modes.check_hand_over(state, run)


# ---------------------------------------------------------------- stop
def test_stop_time_and_run_amplitude(tmp_path):
    stop, fit = modes.stop_time(stop_record(tmp_path), cases.VDD)
    assert stop * 1e9 == pytest.approx(cases.stop_truth_ns(), abs=0.05)
    for label, amplitude in cases.AMPLITUDE.items():
        assert fit.tones[label].amplitude == pytest.approx(amplitude, rel=3e-3)


def test_pd_edge_at_half_vdd(tmp_path):
    run = stop_record(tmp_path)
    assert modes.pd_edge(run, cases.VDD, rising=True) == pytest.approx(cases.PD_EDGE, abs=1e-13)
    with pytest.raises(modes.ModesError, match=r"v\(pd\)\): never falls through 0\.6 V"):
        modes.pd_edge(run, cases.VDD, rising=False)


def test_stop_too_near_the_end_refused(tmp_path):
    with pytest.raises(modes.RingingError, match=r"\(I\): record ends 2\.3\d ns after"):
        modes.stop_time(stop_record(tmp_path, length=10e-9), cases.VDD)


def test_ringing_at_the_end_refused(tmp_path):
    slow = {"I": 8e-9, "Q": 8e-9}
    with pytest.raises(modes.RingingError, match="still above 1% of RUN"):
        modes.stop_time(stop_record(tmp_path, tau=slow), cases.VDD)


def test_sleep_current(tmp_path):
    _, text = cases.sleep_record()
    sleep = record(tmp_path / "sleep.txt", text, (modes.CURRENT,))
    current = modes.mean_current(sleep, modes.CURRENT_WINDOW_S)
    assert current * 1e6 == pytest.approx(cases.sleep_truth_ua(), abs=1e-3)


def test_sleep_current_window_longer_than_record(tmp_path):
    _, text = cases.sleep_record()
    sleep = record(tmp_path / "sleep.txt", text, (modes.CURRENT,))
    with pytest.raises(modes.ModesError, match="shorter than the 50 us current window"):
        modes.mean_current(sleep, 50e-6)


def test_swing_in_a_quiet_record_refused(tmp_path):
    run = stop_record(tmp_path)
    with pytest.raises(modes.ModesError, match=r"I tank swings 9\d\d mV in SLEEP"):
        modes.check_quiet(run, {"I": 9e-3, "Q": 9e-3}, "in SLEEP")


# ---------------------------------------------------------------- restart
def restart_record(tmp_path, **options):
    _, text = cases.restart_record(**options)
    return record(tmp_path / "tanks.txt", text, iq.TANK_COLUMNS)


def test_restart_lag_and_time(tmp_path):
    values = modes.restart_figures(restart_record(tmp_path), cases.AMPLITUDE, cases.BIAS_UP)
    assert list(values) == ["lag_deg", "restart_ns"]
    assert values["lag_deg"] == pytest.approx(cases.LAG_DEG, abs=0.1)
    assert values["restart_ns"] == pytest.approx(cases.restart_truth_ns(), abs=0.05)


def test_restart_with_q_leading_gives_negative_lag(tmp_path):
    _, text = cases.restart_record()
    swapped = text.replace("v(ip)", "v(tmp_p)").replace("v(in)", "v(tmp_n)")
    swapped = swapped.replace("v(qp)", "v(ip)").replace("v(qn)", "v(in)")
    swapped = swapped.replace("v(tmp_p)", "v(qp)").replace("v(tmp_n)", "v(qn)")
    run = record(tmp_path / "tanks.txt", swapped, iq.TANK_COLUMNS)
    amplitude = {"I": cases.AMPLITUDE["Q"], "Q": cases.AMPLITUDE["I"]}
    values = modes.restart_figures(run, amplitude, cases.BIAS_UP)
    assert values["lag_deg"] == pytest.approx(-cases.LAG_DEG, abs=0.1)


def test_restart_record_of_wrong_length_refused(tmp_path):
    with pytest.raises(modes.ModesError, match=r"ends 39\.\d ns after the envelope first reaches"):
        modes.restart_figures(restart_record(tmp_path, tail=40e-9), cases.AMPLITUDE,
                              cases.BIAS_UP)


def test_restart_below_90_percent_of_run_refused(tmp_path):
    louder = {label: 1.2 * amplitude for label, amplitude in cases.AMPLITUDE.items()}
    with pytest.raises(iq.IQError, match="never reaches 90%"):
        modes.restart_figures(restart_record(tmp_path), louder, cases.BIAS_UP)


# ---------------------------------------------------------------- wake
def wake_record(tmp_path, stop=None, vtail_tau=cases.VTAIL_TAU, fall=0.98e-6):
    stop = fall + modes.WAKE_LIMIT_S if stop is None else stop
    _, text = cases.wake_record(fall, stop, vtail_tau)
    return record(tmp_path / "wake.txt", text, modes.WAKE_COLUMNS), fall + modes.WAKE_LIMIT_S


def test_bias_up_when_vtail_and_vbsw_are_in_band(tmp_path):
    wake, latest = wake_record(tmp_path)
    pd_low = modes.pd_edge(wake, cases.VDD, rising=False)
    up = modes.bias_up_time(wake, pd_low, latest)
    assert up - pd_low == pytest.approx(cases.bias_up_truth(), abs=cases.WAKE_STEP)


def test_bias_up_needs_the_whole_wake(tmp_path):
    wake, latest = wake_record(tmp_path, stop=5e-6)
    with pytest.raises(modes.ModesError, match=r"ends at 5 us, before 10\.98 us"):
        modes.bias_up_time(wake, 1e-6, latest)


def test_bias_up_refused_while_a_line_still_moves(tmp_path):
    wake, latest = wake_record(tmp_path, vtail_tau=3e-6)
    with pytest.raises(modes.ModesError, match=r"v\(xdut\.vtail\) has not settled"):
        modes.bias_up_time(wake, 1e-6, latest)


# ---------------------------------------------------------------- decks
@pytest.mark.parametrize("template", TEMPLATES)
def test_template_renders_with_its_state(template):
    generated = {modes.CARRIED: "/run/stage/carried.ic"}
    text = decks.render(os.path.join(ROOT, modes.TEMPLATES, template), "/run/header.spice",
                        "/run/cells.spice", generated, {"code": "5"}, NETLIST)
    rows = [row.strip() for row in text.splitlines()]
    assert rows[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert any(row.startswith("XDUT ") and " PD " in row for row in rows)
    continued = ".include /run/stage/carried.ic" in rows
    assert continued == (template not in ("run_stop.sp", "sleep_ready.sp"))
    assert rows.index(".param code=5") < rows.index(".control")


def test_run_deck_sets_pd_pulse_and_record():
    text = decks.render(os.path.join(ROOT, modes.TEMPLATES, "run_stop.sp"), "h.spice",
                        "n.spice", {}, {"tpd": "2e-08", "tstop": "4e-08"}, NETLIST)
    control = text[text.index(".control"):]
    assert "alter @vpd[pulse] = [ 0 $&supply $&tpd 100p 100p $&pdtop 2 ]" in control
    assert "alter @iref[pulse] = [ 100u 0 $&tpd 100p 100p $&pdtop 2 ]" in control
    assert control.index("tran 2p $&tstop") < control.index("wrnodev state.ic")
    assert deck_params(text)["tstop"] == "4e-08"


# ---------------------------------------------------------------- benches end to end
def test_pd_stop_bench(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path)
    fake = FakeSpice()
    code, out, err = run_main("pd_stop", tmp_path, monkeypatch, capsys, fake)
    assert code == 0, err
    values = figures(out)
    assert list(values) == ["stop_ns", "sleep_ua"]
    assert values["stop_ns"] == pytest.approx(cases.stop_truth_ns(), abs=0.05)
    assert values["sleep_ua"] == pytest.approx(cases.sleep_truth_ua(), abs=1e-3)
    assert [name for name, _ in fake.ran] == ["run", "sleep"]
    assert fake.ran[0][1]["dvi"] == "0.001" and fake.ran[0][1]["dvq"] == "0.001"
    carried = open(tmp_path / "run" / "sleep" / modes.CARRIED).read()
    assert ".ic v(xdut.vtail)" in carried and "v(ip)" not in carried


def test_pd_stop_reruns_longer_while_the_tanks_ring(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path, dvi="-0.001", dvq="-0.001")
    fake = FakeSpice(tau=cases.SLOW_TAU)
    code, out, err = run_main("pd_stop", tmp_path, monkeypatch, capsys, fake)
    assert code == 0, err
    assert [seconds(params["tstop"]) for name, params in fake.ran if name == "run"] == \
        pytest.approx([modes.RUN_PD_S + modes.STOP_RECORD_S, modes.RUN_PD_S + modes.STOP_RETRY_S])
    assert fake.ran[0][1]["dvi"] == "-0.001"
    assert figures(out)["stop_ns"] == pytest.approx(cases.stop_truth_ns(cases.SLOW_TAU), abs=0.05)


def test_pd_restart_bench(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path, code="4")
    fake = FakeSpice()
    code, out, err = run_main("pd_restart", tmp_path, monkeypatch, capsys, fake)
    assert code == 0, err
    values = figures(out)
    assert values["lag_deg"] == pytest.approx(cases.LAG_DEG, abs=0.1)
    truth = (cases.bias_up_truth() + cases.restart_reach(0.9)) * 1e9
    assert values["restart_ns"] == pytest.approx(truth, abs=cases.WAKE_STEP * 1e9)
    assert [name for name, _ in fake.ran] == ["run", "wake", "bias_up", "restart"]
    run, wake, paused, restart = (params for _, params in fake.ran)
    assert all(params["code"] == "4" for params in (run, wake, paused, restart))
    assert seconds(run["pdtop"]) + 100e-12 == pytest.approx(modes.PD_WIDTH_S)
    fall = seconds(wake["tfall"])
    assert fall == pytest.approx(modes.RUN_PD_S + modes.PD_WIDTH_S - seconds(run["tstop"]))
    assert seconds(wake["tmax"]) == pytest.approx(fall + modes.WAKE_LIMIT_S)
    assert seconds(wake["tup"]) > seconds(wake["tmax"])
    assert seconds(paused["tup"]) - fall == pytest.approx(cases.bias_up_truth(),
                                                         abs=2 * cases.WAKE_STEP)
    assert float(restart["ai"]) == pytest.approx(cases.AMPLITUDE["I"], rel=3e-3)
    assert float(restart["aq"]) == pytest.approx(cases.AMPLITUDE["Q"], rel=3e-3)
    assert (restart["dvi"], wake["dvi"]) == ("0.001", "0")


def test_pd_restart_refuses_an_unsettled_wake(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path)
    fake = FakeSpice(vtail_tau=3e-6)
    code, out, err = run_main("pd_restart", tmp_path, monkeypatch, capsys, fake)
    assert code == 1 and out == ""
    assert "v(xdut.vtail) has not settled 10 us after PD low" in err


def test_wake_start_bench(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path)
    fake = FakeSpice()
    code, out, err = run_main("wake_start", tmp_path, monkeypatch, capsys, fake)
    assert code == 0, err
    values = figures(out)
    assert list(values) == ["settle_ns", "lag_deg"]
    assert values["settle_ns"] == pytest.approx(iq_cases.startup_truth_ns("q_slower"), abs=0.03)
    assert values["lag_deg"] == pytest.approx(90.5, abs=0.1)
    ready, enable = (params for _, params in fake.ran)
    assert seconds(ready["tstop"]) + seconds(enable["ten"]) == \
        pytest.approx(modes.WAKE_PD_S + modes.ENABLE_DELAY_S)


@pytest.mark.parametrize("bench, skip, message", [
    ("pd_stop",    "sleep.txt", r"sleep/sleep\.txt: file not found"),
    ("pd_restart", "state.ic",  r"run/state\.ic: file not found"),
    ("wake_start", "wake.txt",  r"ready/wake\.txt: file not found"),
])
def test_missing_output_fails_the_bench(bench, skip, message, tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path)
    code, out, err = run_main(bench, tmp_path, monkeypatch, capsys, FakeSpice(skip=(skip,)))
    assert code == 1 and out == ""
    assert re.search(message, err), err


@pytest.mark.parametrize("bench, cut, message", [
    ("pd_stop",    "sleep.txt", r"sleep/sleep\.txt: line \d+ has \d fields, expected 6"),
    ("pd_restart", "wake.txt",  r"wake/wake\.txt: line \d+ has \d fields, expected 8"),
    ("wake_start", "state.ic",  r"ready/state\.ic: no node to carry over"),
])
def test_truncated_output_fails_the_bench(bench, cut, message, tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path)
    code, out, err = run_main(bench, tmp_path, monkeypatch, capsys, FakeSpice(cut=(cut,)))
    assert code == 1 and out == ""
    assert re.search(message, err), err


def test_transient_operating_point_fails_the_bench(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path)
    fake = FakeSpice(log="Note: Transient op started\nNote: Transient op finished successfully\n")
    code, out, err = run_main("wake_start", tmp_path, monkeypatch, capsys, fake)
    assert code == 1 and out == ""
    assert "took a transient one" in err


def test_environment_required(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.delenv("SIGNOFF_VDD")
    code, out, err = run_main("pd_stop", tmp_path, monkeypatch, capsys, FakeSpice())
    assert code == 1 and "SIGNOFF_VDD must be set" in err


# ---------------------------------------------------------------- row settings
def test_row_settings_default_to_positive_seeds():
    assert modes.row_settings({}) == {"dvi": 1e-3, "dvq": 1e-3}
    assert modes.row_settings({"SIGNOFF_DVQ": "-1e-3", "SIGNOFF_CODE": "7"}) == \
        {"dvi": 1e-3, "dvq": -1e-3, "code": 7.0}


@pytest.mark.parametrize("environment, message", [
    ({"SIGNOFF_DVI": "2e-3"},  "larger than the 1 mV seed"),
    ({"SIGNOFF_DVQ": "one"},   "'one' is not a number"),
    ({"SIGNOFF_CODE": "inf"},  "'inf' is not finite"),
])
def test_bad_row_settings_refused(environment, message):
    with pytest.raises(modes.ModesError, match=message):
        modes.row_settings(environment)


# ---------------------------------------------------------------- committed cases
def test_committed_cases_match_generator(tmp_path):
    cases.write_cases(str(tmp_path))
    committed = sorted(name for name in os.listdir(CASES) if name.endswith(".ic"))
    assert committed == sorted(os.listdir(tmp_path))
    for name in committed:
        assert filecmp.cmp(os.path.join(CASES, name), tmp_path / name, shallow=False), name


def test_truths_are_what_the_generator_states():
    assert cases.stop_truth_ns() == pytest.approx(3.0 + 1.2 * math.log(100), abs=1e-9)
    reach = cases.restart_reach(0.9)
    level = cases.RESTART_FINAL / (1 + math.exp(-(reach - cases.RESTART_MID) / cases.RESTART_TAU))
    assert level == pytest.approx(0.9)
    assert np.isclose(cases.sleep_truth_ua(), 0.35)
