# ----------------------------------------------------------------------------
# test_bias_noise.py
# Tests of the bias-noise slow-FM estimate
# ----------------------------------------------------------------------------

import math
import os
import shutil
import sys

import numpy as np
import pytest

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "bias_noise")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))

import make_bias_noise_cases as known  # noqa: E402
import make_iq_cases as waves           # noqa: E402
from modquad import bias_noise as bn    # noqa: E402

CARRIER = 5.2e9


# ---------------------------------------------------------------- helpers
def write_tank_record(folder, frequency, seed):
    rng = np.random.default_rng(seed)
    time = waves.simulator_time(waves.RECORD_S, frequency, rng)
    columns = waves.quadrature(time, frequency, 0.9, 0.88, 90.0, rng, noise=0.0)
    waves.write_tanks(os.path.join(folder, "tanks.txt"), time, columns)


def write_push_runs(directory, pushing_hz_per_v, lines=bn.LINES):
    """A nominal record and one per line, off it by the given pushing times the step."""
    write_tank_record(bn.nominal_folder(directory), CARRIER, 99)
    for seed, line in enumerate(lines):
        frequency = CARRIER + pushing_hz_per_v[line.name] * line.step_v
        write_tank_record(bn.run_folder(directory, line), frequency, seed)


def good_case(tmp_path, pushing):
    directory = tmp_path / "run"
    shutil.copytree(os.path.join(CASES, "good"), directory)
    write_push_runs(str(directory), pushing)
    return str(directory)


def expected_term(pushing, noise):
    return 10 * math.log10((pushing * noise) ** 2 / (2 * 1e6 ** 2))


# ---------------------------------------------------------------- slow FM
def test_fm_known_answer():
    # 1 GHz/V on 1 nV/rtHz is 1 Hz/rtHz of frequency noise: -123.01 dBc/Hz at 1 MHz
    assert bn.fm_phase_noise_dbc(1e9, 1e-9) == pytest.approx(-123.0103, abs=1e-4)


def test_fm_factor_two_in_noise_is_six_db():
    difference = bn.fm_phase_noise_dbc(1e9, 2e-9) - bn.fm_phase_noise_dbc(1e9, 1e-9)
    assert difference == pytest.approx(6.0206, abs=1e-4)


def test_fm_sign_of_pushing_does_not_matter():
    assert bn.fm_phase_noise_dbc(-3e8, 4e-9) == bn.fm_phase_noise_dbc(3e8, 4e-9)


def test_fm_refuses_zero():
    with pytest.raises(bn.BiasNoiseError):
        bn.fm_phase_noise_dbc(0.0, 1e-9)


def test_sum_of_equal_terms_is_three_db_up():
    assert bn.sum_dbc([-120.0, -120.0]) == pytest.approx(-116.9897, abs=1e-4)


def test_pushing_one_sided():
    assert bn.pushing_hz_per_v(5.21e9, 5.2e9, 5e-3) == pytest.approx(2e9)
    assert bn.pushing_hz_per_v(5.19e9, 5.2e9, 5e-3) == pytest.approx(-2e9)
    with pytest.raises(bn.BiasNoiseError):
        bn.pushing_hz_per_v(5.21e9, 5.19e9, 0.0)


# ---------------------------------------------------------------- spectra
def test_spectrum_at_grid_point_and_between():
    path = os.path.join(CASES, "good", "noise_vtail.txt")
    assert bn.spectrum_at(path, "onoise_spectrum") == pytest.approx(known.VTAIL_V, rel=1e-9)
    between = bn.spectrum_at(path, "onoise_spectrum", 1.5e6)
    assert between == pytest.approx(known.VTAIL_V / math.sqrt(1.5), rel=1e-6)


@pytest.mark.parametrize("name", ["fail_garbled.txt", "fail_truncated.txt", "fail_nan.txt",
                                  "fail_header.txt", "fail_range.txt", "fail_empty.txt",
                                  "no_such_file.txt"])
def test_bad_spectrum_fails(name):
    with pytest.raises(bn.BiasNoiseError):
        bn.spectrum_at(os.path.join(CASES, name), "onoise_spectrum")


def test_bad_operating_point_fails():
    with pytest.raises(bn.BiasNoiseError):
        bn.read_operating_point(os.path.join(CASES, "fail_operating_point.txt"))


# ---------------------------------------------------------------- whole measurement
PUSHING = {"vtail": 2.2e9, "vbsw": 3.5e8, "vvg": 2.0e8}


def expected_terms(pushing):
    gate_push = pushing["vvg"] / 4
    switch_push = pushing["vbsw"] / 4
    switches = [expected_term(switch_push, known.SWITCH_I_V / math.sqrt(2))] * 2 \
        + [expected_term(switch_push, known.SWITCH_Q_V / math.sqrt(2))] * 2
    gates = [expected_term(gate_push, known.GATES_I_V / math.sqrt(2))] * 2 \
        + [expected_term(gate_push, known.GATES_Q_V / math.sqrt(2))] * 2
    return {
        "vtail": expected_term(pushing["vtail"], known.VTAIL_V),
        "vbsw":  expected_term(pushing["vbsw"], known.VBSW_V),
        "vvg":   expected_term(pushing["vvg"] * known.TRANSFER, known.VVG_V),
        "own":   expected_term(pushing["vtail"], known.OWN_V),
        "gates": 10 * math.log10(sum(10 ** (term / 10) for term in gates)),
        "switches": 10 * math.log10(sum(10 ** (term / 10) for term in switches)),
    }


def test_measure_known_answer(tmp_path):
    figures = bn.measure(good_case(tmp_path, PUSHING))
    terms = expected_terms(PUSHING)
    total = 10 * math.log10(sum(10 ** (term / 10) for term in terms.values()))

    assert figures["push_vtail_mhz_per_mv"] == pytest.approx(2.2, rel=2e-3)
    assert figures["push_vbsw_mhz_per_mv"] == pytest.approx(0.35, rel=2e-3)
    assert figures["push_vvg_mhz_per_mv"] == pytest.approx(0.2, rel=2e-3)
    assert figures["push_gate_mhz_per_mv"] == pytest.approx(0.05, rel=2e-3)
    assert figures["gate_transfer"] == pytest.approx(known.TRANSFER, rel=1e-9)
    assert figures["noise_vvg_nv"] == pytest.approx(8.0, rel=1e-6)
    assert figures["noise_gate_i_nv"] == pytest.approx(30 / math.sqrt(2), rel=1e-6)
    assert figures["noise_gate_q_nv"] == pytest.approx(20 / math.sqrt(2), rel=1e-6)
    assert figures["pn_vtail_dbc"] == pytest.approx(terms["vtail"], abs=0.02)
    assert figures["pn_vbsw_dbc"] == pytest.approx(terms["vbsw"], abs=0.02)
    assert figures["pn_vvg_dbc"] == pytest.approx(terms["vvg"], abs=0.02)
    assert figures["pn_gates_dbc"] == pytest.approx(terms["gates"], abs=0.02)
    assert figures["pn_switch_gates_dbc"] == pytest.approx(terms["switches"], abs=0.02)
    assert figures["noise_switch_i_nv"] == pytest.approx(12 / math.sqrt(2), rel=1e-6)
    assert figures["pn_tail_own_dbc"] == pytest.approx(terms["own"], abs=0.02)
    assert figures["pn_tail_1mhz_dbc"] == pytest.approx(total, abs=0.02)
    assert figures["core_noise_ppb"] == pytest.approx(known.CORE_A / known.CURRENT_A * 1e9)


def test_gate_terms_by_hand():
    # 200 MHz/V and 21 nV/rtHz: each gate 50 MHz/V, four of them -116.6 dBc/Hz
    one = bn.fm_phase_noise_dbc(50e6, 21e-9)
    assert bn.sum_dbc([one] * 4) == pytest.approx(-116.57, abs=0.01)


def test_measure_catches_double_pushing(tmp_path):
    single = bn.measure(good_case(tmp_path / "single", PUSHING))
    double = bn.measure(good_case(tmp_path / "double", {name: 2 * value
                                                        for name, value in PUSHING.items()}))
    assert double["pn_tail_1mhz_dbc"] - single["pn_tail_1mhz_dbc"] == pytest.approx(6.02, abs=0.1)


def test_measure_catches_double_vvg_pushing(tmp_path):
    single = bn.measure(good_case(tmp_path / "single", PUSHING))
    double = bn.measure(good_case(tmp_path / "double", dict(PUSHING, vvg=2 * PUSHING["vvg"])))
    assert double["pn_vvg_dbc"] - single["pn_vvg_dbc"] == pytest.approx(6.02, abs=0.05)
    assert double["pn_gates_dbc"] - single["pn_gates_dbc"] == pytest.approx(6.02, abs=0.05)
    assert double["pn_tail_1mhz_dbc"] > single["pn_tail_1mhz_dbc"] + 1.0


@pytest.mark.parametrize("name, column", [("noise_gates_i.txt", "onoise_spectrum"),
                                          ("noise_vvg.txt", "onoise_spectrum"),
                                          ("gate_transfer.txt", "gate_transfer")])
def test_measure_catches_double_gate_spectrum(tmp_path, name, column):
    single = bn.measure(good_case(tmp_path / "single", PUSHING))
    directory = good_case(tmp_path / "double", PUSHING)
    path = os.path.join(directory, name)
    frequency, values = bn.read_spectrum(path, column)
    with open(path, "w", encoding="ascii") as handle:
        handle.write(f"frequency {column}\n")
        handle.writelines(f"{f:.10e} {2 * v:.10e}\n" for f, v in zip(frequency, values))
    double = bn.measure(directory)
    assert double["pn_tail_1mhz_dbc"] - single["pn_tail_1mhz_dbc"] > 0.5


@pytest.mark.parametrize("name", ["noise_vvg.txt", "noise_gates_q.txt", "gate_transfer.txt",
                                  "noise_switch_i.txt"])
def test_measure_fails_without_a_gate_file(tmp_path, name):
    directory = good_case(tmp_path, PUSHING)
    os.remove(os.path.join(directory, name))
    with pytest.raises(bn.BiasNoiseError):
        bn.measure(directory)


def test_measure_fails_on_garbled_transfer(tmp_path):
    directory = good_case(tmp_path, PUSHING)
    shutil.copy(os.path.join(CASES, "fail_transfer.txt"),
                os.path.join(directory, "gate_transfer.txt"))
    with pytest.raises(bn.BiasNoiseError):
        bn.measure(directory)


def test_measure_fails_without_a_push_run(tmp_path):
    directory = good_case(tmp_path, PUSHING)
    os.remove(os.path.join(bn.run_folder(directory, bn.LINES[1]), "tanks.txt"))
    with pytest.raises(bn.BiasNoiseError):
        bn.measure(directory)


def test_measure_fails_without_the_nominal_run(tmp_path):
    directory = good_case(tmp_path, PUSHING)
    os.remove(os.path.join(bn.nominal_folder(directory), "tanks.txt"))
    with pytest.raises(bn.BiasNoiseError):
        bn.measure(directory)


# ---------------------------------------------------------------- netlist with line sources
TOP = """.subckt qvco VDD VSS EN IREF VTAIL_OUT
XCORE    IP IN VBSW VTAIL VVG VDD VSS    qvco_core
XBIAS    VDD VSS EN IREF VTAIL VBSW VFOL    bias
XMID     VDD VVG VPLATE VSS    midrail
.ends qvco
"""
CELLS = """.subckt bias VDD VSS EN IREF VTAIL VBSW VFOL
.ends
.subckt midrail VDD VVG VPLATE VSS
.ends
.subckt varactor OUTP OUTN VTUNE VVG VSS
XCCP0 OUTP GATE_P cap_cmim w=22u l=22u
XCCN0 OUTN GATE_N cap_cmim w=22u l=22u
XRGP GATE_P VVG VSS rppd w=0.5e-6 l=100e-6
XRGN GATE_N VVG VSS rppd w=0.5e-6 l=100e-6
.ends
.subckt core OUTP OUTN CP CN VBSW VTAIL VSS
XCC1 OUTN GP cap_cmim w=23u l=23u
XRB1 GP VBSW VSS rppd w=0.5u l=5u
XCC2 OUTP GN cap_cmim w=23u l=23u
XRB2 GN VBSW VSS rppd w=0.5u l=5u
.ends
"""
CORE = """.subckt qvco_core IP IN QP QN VTUNE VVG VSS
XCORE_I  IP IN QN QP VBSW VTAIL VSS            core
XCORE_Q  QP QN IP IN VBSW VTAIL VSS            core
XVAR_I   IP IN VTUNE VVG VSS                    varactor
XVAR_Q   QP QN VTUNE VVG VSS                    varactor
.ends qvco_core
"""
EXTRACTED = """.subckt qvco_core IP IN QP QN VTUNE VVG VSS
X0 IP xvar_i_gate_p VSS cap_cmim w=22u l=22u
X1 IN xvar_i_gate_n VSS cap_cmim w=22u l=22u
X2 QP xvar_q_gate_p VSS cap_cmim w=22u l=22u
X3 QN xvar_q_gate_n VSS cap_cmim w=22u l=22u
C0 xvar_q_gate_n VSS 3.1f
X4 IN xcore_i_gp cap_cmim w=23u l=23u
X5 IP xcore_i_gn cap_cmim w=23u l=23u
X6 QN xcore_q_gp cap_cmim w=23u l=23u
X7 QP xcore_q_gn cap_cmim w=23u l=23u
.ends
"""


def test_line_netlist_push_and_hold():
    push = bn.line_netlist(TOP, CELLS, bn.LINES, "push")
    assert "XBIAS VDD VSS EN IREF VTAIL_drive VBSW_drive VFOL bias" in push
    assert "XMID VDD VVG_drive VPLATE midrail" not in push
    assert "XMID VDD VVG_drive VPLATE VSS midrail" in push
    assert "VLINE_VTAIL VTAIL_drive VTAIL dc {push_vtail}\n" in push
    assert "VLINE_VBSW VBSW_drive VBSW dc {push_vbsw}\n" in push
    assert "VLINE_VVG VVG_drive VVG dc {push_vvg} ac 1\n" in push
    assert push.index("VLINE_VVG") < push.index(".ends")
    hold = bn.line_netlist(TOP, CELLS, bn.LINES, "hold")
    assert "VLINE_VTAIL VTAIL 0 dc {hold_vtail} ac 1\n" in hold
    assert "VLINE_VBSW VBSW 0 dc {hold_vbsw}\n" in hold
    assert "VLINE_VVG VVG 0 dc {hold_vvg}\n" in hold


def test_line_netlist_refuses_unknown_port():
    lines = (bn.Line("vvg", "bias", "VVG", 5e-3),)
    with pytest.raises(bn.BiasNoiseError):
        bn.line_netlist(TOP, CELLS, lines, "push")


# ---------------------------------------------------------------- gate probes
def test_gate_nodes_schematic():
    assert bn.gate_nodes(TOP, CORE, CELLS) == [
        "xdut.xcore.xvar_i.gate_p", "xdut.xcore.xvar_i.gate_n",
        "xdut.xcore.xvar_q.gate_p", "xdut.xcore.xvar_q.gate_n"]


def test_gate_nodes_extracted_core():
    assert bn.gate_nodes(TOP, CORE, CELLS + EXTRACTED) == [
        "xdut.xcore.xvar_i_gate_p", "xdut.xcore.xvar_i_gate_n",
        "xdut.xcore.xvar_q_gate_p", "xdut.xcore.xvar_q_gate_n"]


def test_gate_nodes_fail_when_a_net_is_renumbered():
    renumbered = EXTRACTED.replace("xvar_i_gate_n", "a_1520_n312#")
    with pytest.raises(bn.BiasNoiseError, match="xvar_i_gate_n"):
        bn.gate_nodes(TOP, CORE, CELLS + renumbered)
    with pytest.raises(bn.BiasNoiseError):
        bn.gate_nodes(TOP, CORE, CELLS.replace("GATE_N", "G2"))
    with pytest.raises(bn.BiasNoiseError):
        bn.gate_nodes(TOP, CORE.replace("XVAR_Q", "*XVAR_Q"), CELLS)


def test_switch_nodes_schematic_and_extracted():
    assert bn.switch_nodes(TOP, CORE, CELLS) == [
        "xdut.xcore.xcore_i.gp", "xdut.xcore.xcore_i.gn",
        "xdut.xcore.xcore_q.gp", "xdut.xcore.xcore_q.gn"]
    assert bn.switch_nodes(TOP, CORE, CELLS + EXTRACTED) == [
        "xdut.xcore.xcore_i_gp", "xdut.xcore.xcore_i_gn",
        "xdut.xcore.xcore_q_gp", "xdut.xcore.xcore_q_gn"]
    with pytest.raises(bn.BiasNoiseError, match="xcore_q_gn"):
        bn.switch_nodes(TOP, CORE, CELLS + EXTRACTED.replace("xcore_q_gn", "a_9_n3#"))


def test_probe_netlist():
    text = bn.probe_netlist(["a", "b", "c", "d"], ["e", "f", "g", "h"])
    assert "BGATE_MEAN gate_mean 0 v=(v(a) + v(b) + v(c) + v(d))/4" in text
    assert "BGATE_I gate_diff_i 0 v=v(a)-v(b)" in text
    assert "BGATE_Q gate_diff_q 0 v=v(c)-v(d)" in text
    assert "BSWITCH_I switch_diff_i 0 v=v(e)-v(f)" in text
    assert "BSWITCH_Q switch_diff_q 0 v=v(g)-v(h)" in text
    with pytest.raises(bn.BiasNoiseError):
        bn.probe_netlist(["a", "b"], ["e", "f", "g", "h"])


# ---------------------------------------------------------------- row settings
def test_row_settings():
    assert bn.row_settings({"SIGNOFF_CODE": "0", "SIGNOFF_CORNER": "tt"}) == {"code": "0"}
    assert bn.row_settings({}) == {}
    with pytest.raises(bn.BiasNoiseError):
        bn.row_settings({"SIGNOFF_CODE": "four"})
