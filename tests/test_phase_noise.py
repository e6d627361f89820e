# ----------------------------------------------------------------------------
# test_phase_noise.py
# Tests of the core phase-noise terms
# ----------------------------------------------------------------------------

import math
import os
import shutil
import sys

import numpy as np
import pytest

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "phase_noise")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))

import make_phase_noise_cases as known  # noqa: E402
from modquad import phase_noise as pn   # noqa: E402

KT_290    = pn.BOLTZMANN * 290
F0        = known.F0_HZ
C_DIFF    = 0.75e-12
C_NODE    = 1.5e-12
AMPLITUDE = 1.35
G_TANK    = 2.1e-3
THETA     = math.radians(40)
KELVIN    = 300.0


# ---------------------------------------------------------------- helpers
def by_hand(gamma, density, offset=1e6):
    charge = C_DIFF * AMPLITUDE
    return 10 * math.log10(gamma * density / (2 * charge ** 2 * (2 * math.pi * offset) ** 2))


def rectified_record(frequency, conduction_deg, cycles=8, seed=1, peak=6e-3):
    """Port voltage and a half-wave rectified current plus the capacitive current.

    The time step is uneven, as a simulator's is. The conduction peaks at
    conduction_deg after the voltage crest.
    """
    rng = np.random.default_rng(seed)
    period = 1 / frequency
    steps = rng.uniform(0.3, 1.7, int(cycles * 200)) * period / 200
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= cycles * period]
    angle = 2 * np.pi * frequency * time + 0.7
    voltage = 1.2 + AMPLITUDE / 2 * np.cos(angle)
    slope = -AMPLITUDE / 2 * 2 * np.pi * frequency * np.sin(angle)
    current = peak * np.clip(np.cos(angle - math.radians(conduction_deg)), 0, None)
    return time, voltage, current + C_NODE * slope


def write_forced(path, frequency, conduction_deg, cycles=8):
    time, v_ip, i_ip = rectified_record(frequency, conduction_deg, cycles)
    v_in = 2.4 - v_ip
    _, _, shifted = rectified_record(frequency, conduction_deg + 180, cycles)
    i_in = shifted - 2 * C_NODE * np.gradient(v_ip, time)
    columns = [time, v_ip, v_in, v_ip, v_in, i_ip, i_in, i_ip, i_in]
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" time v(ip) v(in) v(qp) v(qn) i(vsip) i(vsin) i(vsqp) i(vsqn)\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def good_case(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(os.path.join(CASES, "good"), folder)
    record = tmp_path / "forced.txt"
    write_forced(str(record), F0, 180)
    return str(folder), str(record)


def terms(folder, record, **changes):
    arguments = dict(theta_rad=THETA, g_tank_s=G_TANK, c_diff_f=C_DIFF, amplitude_v=AMPLITUDE,
                     f0_hz=F0, forced_record_path=record, c_node_f=C_NODE, temperature_k=KELVIN)
    arguments.update(changes)
    return pn.core_terms(folder, **arguments)


# ---------------------------------------------------------------- Leeson and the tank
def test_leeson_textbook_case():
    expected = 10 * math.log10(2 * KT_290 / 1e-3 * (1e9 / (2 * 10 * 1e6)) ** 2)
    value = pn.leeson_dbc(1e9, 10, 1e-3, 1e6, noise_factor=1.0, temperature_k=290)
    assert value == pytest.approx(expected, abs=1e-9)
    assert value == pytest.approx(-137.0, abs=0.1)


def test_tank_term_equals_leeson():
    q_loaded = 2 * math.pi * F0 * C_DIFF / G_TANK
    p_signal = G_TANK * AMPLITUDE ** 2 / 2
    leeson = pn.leeson_dbc(F0, q_loaded, p_signal, 1e6, temperature_k=KELVIN)
    assert pn.tank_term_dbc(G_TANK, C_DIFF, AMPLITUDE, 1e6, KELVIN) == pytest.approx(leeson, abs=1e-9)


def test_tank_term_at_the_design_point():
    assert pn.tank_term_dbc(G_TANK, C_DIFF, AMPLITUDE, 1e6, KELVIN) == pytest.approx(-126.7, abs=0.1)


def test_factor_two_in_density_is_three_db():
    phase = 2 * np.pi * np.arange(360) / 360
    weight = (phase, np.ones(360))
    one = pn.device_term_dbc(1e-22, weight, C_DIFF, AMPLITUDE, 1e6)
    two = pn.device_term_dbc(2e-22, weight, C_DIFF, AMPLITUDE, 1e6)
    assert two - one == pytest.approx(3.0103, abs=1e-4)


def test_flat_weight_is_stationary_noise():
    phase = 2 * np.pi * np.arange(360) / 360
    assert pn.effective_gamma(phase, np.ones(360)) == pytest.approx(0.5, abs=1e-12)
    stationary = pn.device_term_dbc(4 * pn.BOLTZMANN * KELVIN * G_TANK, (phase, np.ones(360)),
                                    C_DIFF, AMPLITUDE, 1e6)
    assert stationary == pytest.approx(pn.tank_term_dbc(G_TANK, C_DIFF, AMPLITUDE, 1e6, KELVIN))


def test_equations_refuse_bad_input():
    with pytest.raises(pn.PhaseNoiseError):
        pn.tank_term_dbc(0, C_DIFF, AMPLITUDE, 1e6, KELVIN)
    with pytest.raises(pn.PhaseNoiseError):
        pn.hajimiri_dbc(0.5, float("nan"), C_DIFF, AMPLITUDE, 1e6)
    with pytest.raises(pn.PhaseNoiseError):
        pn.leeson_dbc(1e9, -10, 1e-3, 1e6)


# ---------------------------------------------------------------- tail and quadrature
def test_commutation_coefficient():
    phase = 2 * np.pi * (np.arange(200000) + 0.5) / 200000
    product = np.sin(phase) * np.sign(np.cos(phase))
    coefficient = 2 * np.mean(product * np.sin(2 * phase))
    assert coefficient == pytest.approx(8 / (3 * math.pi), abs=1e-6)
    assert pn.COMMUTATION_C2 == pytest.approx(coefficient, abs=1e-6)


def test_tail_term_by_hand():
    c2 = 0.5 * 8 / (3 * math.pi)
    assert pn.tail_gamma() == pytest.approx(c2 ** 2 / 2)
    assert pn.tail_term_dbc(1e-22, C_DIFF, AMPLITUDE, 1e6) == pytest.approx(by_hand(c2 ** 2 / 2, 1e-22))


def test_quadrature_factor():
    assert 10 * math.log10(pn.quadrature_factor(math.radians(45))) == pytest.approx(3.0103, abs=1e-4)
    assert pn.quadrature_factor(0) == 1
    with pytest.raises(pn.PhaseNoiseError):
        pn.quadrature_factor(math.pi / 2)
    with pytest.raises(pn.PhaseNoiseError):
        pn.quadrature_factor(float("nan"))


# ---------------------------------------------------------------- noise modulation
@pytest.mark.parametrize("conduction_deg, gamma", [(180, 1 / 3), (0, 1 / 3), (90, 2 / 3), (270, 2 / 3)])
def test_cycle_weight_of_rectified_current(conduction_deg, gamma):
    time, voltage, current = rectified_record(F0, conduction_deg)
    phase, weight = pn.cycle_weight(time, voltage, current, F0, C_NODE)
    assert np.mean(weight) == pytest.approx(1.0, abs=1e-12)
    expected = math.pi * np.clip(np.cos(phase - math.radians(conduction_deg)), 0, None)
    assert np.max(np.abs(weight - expected)) < 0.05
    assert pn.effective_gamma(phase, weight) == pytest.approx(gamma, abs=2e-3)


def test_cycle_weight_too_short_fails():
    time, voltage, current = rectified_record(F0, 180, cycles=3)
    with pytest.raises(pn.PhaseNoiseError):
        pn.cycle_weight(time, voltage, current, F0, C_NODE)


def test_cycle_weight_garbled_fails():
    time, voltage, current = rectified_record(F0, 180)
    current[40] = np.nan
    with pytest.raises(pn.PhaseNoiseError):
        pn.cycle_weight(time, voltage, current, F0, C_NODE)
    with pytest.raises(pn.PhaseNoiseError):
        pn.cycle_weight(time[::-1], voltage, current, F0, C_NODE)
    with pytest.raises(pn.PhaseNoiseError):
        pn.cycle_weight(time, voltage[:-1], current, F0, C_NODE)
    with pytest.raises(pn.PhaseNoiseError):
        pn.cycle_weight(time, voltage, np.zeros_like(current), F0, 0.0)


# ---------------------------------------------------------------- core terms from run files
def test_core_terms_known_answer(tmp_path):
    folder, record = good_case(tmp_path)
    figures = terms(folder, record)
    coupled = 10 * math.log10(0.5 * (1 + math.tan(THETA) ** 2))
    s_ms = 2 * known.MS_CARRIER_A ** 2
    s_mc = 2 * known.MC_CARRIER_A ** 2
    s_tail = (known.TAIL_DRAIN_A ** 2 + known.TAIL_GATE_A ** 2 + known.TAIL_FLICKER_A ** 2
              + known.FOOT_DRAIN_A ** 2)

    assert figures["gamma_ms"] == pytest.approx(1 / 3, abs=2e-3)
    assert figures["gamma_mc"] == figures["gamma_ms"]
    assert figures["quadrature_factor_db"] == pytest.approx(10 * math.log10(1 + math.tan(THETA) ** 2))
    assert figures["pn_tank_dbc"] == pytest.approx(
        pn.tank_term_dbc(G_TANK, C_DIFF, AMPLITUDE, 1e6, KELVIN) + coupled)
    assert figures["pn_ms_dbc"] == pytest.approx(by_hand(figures["gamma_ms"], s_ms) + coupled)
    assert figures["pn_mc_dbc"] == pytest.approx(by_hand(figures["gamma_mc"], s_mc) + coupled)
    assert figures["pn_tail2f_dbc"] == pytest.approx(by_hand(pn.tail_gamma(), s_tail) + coupled)
    total = 10 * math.log10(sum(10 ** (figures[name] / 10) for name in pn.TERMS))
    assert figures["pn_core_dbc"] == pytest.approx(total)
    assert figures["noise_ms_pa"] == pytest.approx(math.sqrt(s_ms) * 1e12)
    assert figures["noise_ms_offset_pa"] == pytest.approx(math.sqrt(2) * known.MS_OFFSET_A * 1e12)
    assert figures["noise_ms_flicker_pa"] == pytest.approx(math.sqrt(2) * known.MS_FLICKER_A * 1e12)
    assert figures["tail_flicker_share"] == pytest.approx(known.TAIL_FLICKER_A ** 2 / s_tail)


def test_core_terms_take_the_larger_off_resonance_factor(tmp_path):
    folder, record = good_case(tmp_path)
    plain = terms(folder, record)
    ratio = 2 * math.tan(THETA)
    raised = pn.core_terms(folder, THETA, G_TANK, C_DIFF, AMPLITUDE, F0, record, C_NODE, KELVIN,
                           am_pm_ratio=ratio)
    step = 10 * math.log10((1 + ratio ** 2) / (1 + math.tan(THETA) ** 2))
    for name in pn.TERMS:
        assert raised[name] - plain[name] == pytest.approx(step)
    small = pn.core_terms(folder, THETA, G_TANK, C_DIFF, AMPLITUDE, F0, record, C_NODE, KELVIN,
                          am_pm_ratio=-0.5 * math.tan(THETA))
    assert small["pn_ms_dbc"] == pytest.approx(plain["pn_ms_dbc"])
    with pytest.raises(pn.PhaseNoiseError):
        pn.core_terms(folder, THETA, G_TANK, C_DIFF, AMPLITUDE, F0, record, C_NODE, KELVIN,
                      am_pm_ratio=float("nan"))


def test_core_terms_groups_by_nets():
    text = open(os.path.join(CASES, "good", "devices.txt"), encoding="ascii").read()
    groups = pn.core_devices(text)
    assert groups == {"mc": ["n.xdut.xcore.xm4.nsg13_lv_nmos", "n.xdut.xcore.xm0.nsg13_lv_nmos"],
                      "ms": ["n.xdut.xcore.xm28.nsg13_lv_nmos", "n.xdut.xcore.xm32.nsg13_lv_nmos"],
                      "tail": ["n.xdut.xcore.xm16.nsg13_lv_nmos", "n.xdut.xcore.xm17.nsg13_hv_nmos"]}


def test_core_terms_schematic_names():
    text = "\n".join([
        "  1 : n.xdut.xcore.xcore_i.xmc1a.nsg13_lv_nmos ip qn xdut.xcore.xcore_i.x1 0 m",
        "  2 : n.xdut.xcore.xcore_i.xms1a.nsg13_lv_nmos xdut.xcore.xcore_i.x1 g xdut.xcore.xcore_i.tail 0 m",
        "  3 : n.xdut.xcore.xcore_i.xmt.nsg13_lv_nmos xdut.xcore.xcore_i.tail xdut.vtail xdut.xcore.xcore_i.foot 0 m",
        "  4 : n.xdut.xcore.xcore_i.xmf.nsg13_hv_nmos xdut.xcore.xcore_i.foot xdut.awake 0 0 m",
    ])
    groups = pn.core_devices(text)
    assert [len(groups[name]) for name in ("mc", "ms", "tail")] == [1, 1, 2]


@pytest.mark.parametrize("broken", ["fail_truncated.raw", "fail_garbled.raw", "fail_nan.raw",
                                    "fail_header.raw", "fail_empty.raw"])
@pytest.mark.parametrize("target", ["noise_diff_i.raw", "noise_carrier_i.raw"])
def test_core_terms_bad_noise_file_fails(tmp_path, broken, target):
    folder, record = good_case(tmp_path)
    shutil.copy(os.path.join(CASES, broken), os.path.join(folder, target))
    with pytest.raises(pn.PhaseNoiseError):
        terms(folder, record)


@pytest.mark.parametrize("name", ["noise_diff_i.raw", "noise_carrier_i.raw", "noise_cm_i.raw",
                                  "devices.txt", "operating_point.txt"])
def test_core_terms_missing_file_fails(tmp_path, name):
    folder, record = good_case(tmp_path)
    os.remove(os.path.join(folder, name))
    with pytest.raises(pn.PhaseNoiseError):
        terms(folder, record)


@pytest.mark.parametrize("listing", ["fail_devices.txt", "fail_devices_footer.txt"])
def test_core_terms_without_tail_or_footer_fails(tmp_path, listing):
    folder, record = good_case(tmp_path)
    shutil.copy(os.path.join(CASES, listing), os.path.join(folder, "devices.txt"))
    with pytest.raises(pn.PhaseNoiseError):
        terms(folder, record)


def test_core_terms_core_off_fails(tmp_path):
    folder, record = good_case(tmp_path)
    with open(os.path.join(folder, "operating_point.txt"), "w", encoding="ascii") as handle:
        handle.write("port_ip = 1e-9\nport_in = 1e-9\n")
    with pytest.raises(pn.PhaseNoiseError):
        terms(folder, record)


def test_core_terms_other_f0_fails(tmp_path):
    folder, record = good_case(tmp_path)
    with pytest.raises(pn.PhaseNoiseError):
        terms(folder, record, f0_hz=5.0e9)


def test_core_terms_short_record_fails(tmp_path):
    folder, _ = good_case(tmp_path)
    record = tmp_path / "short.txt"
    write_forced(str(record), F0, 180, cycles=2)
    with pytest.raises(pn.PhaseNoiseError):
        terms(folder, str(record))


def test_core_terms_garbled_record_fails(tmp_path):
    folder, record = good_case(tmp_path)
    lines = open(record, encoding="ascii").read().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    with open(record, "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")
    with pytest.raises(pn.PhaseNoiseError):
        terms(folder, record)


# ---------------------------------------------------------------- against offset
def test_spectrum_slope(tmp_path):
    folder, record = good_case(tmp_path)
    figures = terms(folder, record)
    spectra = pn.noise_spectrum_db([1e4, 1e6, 1e7], figures)
    assert spectra["pn_core_dbc"][1] == pytest.approx(figures["pn_core_dbc"])
    assert spectra["pn_tank_dbc"][0] - spectra["pn_tank_dbc"][1] == pytest.approx(40.0)
    assert spectra["pn_ms_dbc"][2] - spectra["pn_ms_dbc"][1] == pytest.approx(-20.0)
    with pytest.raises(pn.PhaseNoiseError):
        pn.noise_spectrum_db([0.0], figures)
