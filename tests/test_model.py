# ----------------------------------------------------------------------------
# test_model.py
# Tests of the QVCO model's equations and readers
# ----------------------------------------------------------------------------

import math
import os
import sys
import types

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from modquad import decks, model  # noqa: E402

COIL = model.Coil(inductance=1.2e-9, resistance=3.33, end_capacitance=12.5e-15)


# ---------------------------------------------------------------- frequency equation
def test_positive_theta_lowers_the_frequency():
    assert model.oscillation_frequency(5.5e9, math.radians(45), 10) == pytest.approx(5.225e9)
    assert model.oscillation_frequency(5.5e9, math.radians(-45), 10) == pytest.approx(5.775e9)
    assert model.oscillation_frequency(5.5e9, 0.0, 10) == 5.5e9


@pytest.mark.parametrize("theta_deg", [30.0, -30.0, 10.0])
def test_synthetic_tank_detuned_both_ways(theta_deg):
    # Parallel RLC driven by a current at angle -theta to its voltage. The
    # exact balance is w C - 1/(w L) = -G tan(theta), and the model's first
    # order form must agree to the square of tan(theta)/2Q.
    inductance, capacitance, conductance = 1.2e-9, 0.75e-12, 2.0e-3
    theta = math.radians(theta_deg)
    omega_lc = 1 / math.sqrt(inductance * capacitance)
    q = omega_lc * capacitance / conductance
    x = -math.tan(theta) / q
    exact = omega_lc * (x / 2 + math.sqrt(1 + x * x / 4)) / (2 * math.pi)

    # The delivered current as the forced run would see it, then the model's steps
    omega = 2 * math.pi * exact
    delivered = conductance * (1 - 1j * math.tan(theta))
    port = -delivered + 1j * omega * capacitance
    recovered = model.coupling_phase(model.delivered_admittance(port, 0.0, omega, capacitance))
    assert recovered == pytest.approx(theta, abs=1e-12)
    f = model.oscillation_frequency(omega_lc / (2 * math.pi), recovered, q)
    assert (f - exact) / exact == pytest.approx(0, abs=0.5 * (math.tan(theta) / q) ** 2)
    assert (f < omega_lc / (2 * math.pi)) == (theta_deg > 0)


def test_lc_frequency_of_a_lossless_coil():
    coil = model.Coil(1.2e-9, 0.0, 0.0)
    expected = 1 / (2 * math.pi * math.sqrt(1.2e-9 * 0.75e-12))
    assert model.lc_frequency(coil, 0.75e-12) == pytest.approx(expected, rel=1e-12)


def test_coil_loss_is_its_parallel_equivalent():
    omega = 2 * math.pi * 5.3e9
    admittance = 1 / (COIL.resistance + 1j * omega * COIL.inductance)
    assert model.coil_loss_conductance(COIL, omega) == pytest.approx(admittance.real)
    assert -1 / (omega * model.coil_parallel_inductance(COIL, omega)) == \
        pytest.approx(admittance.imag)


def test_loaded_q():
    assert model.loaded_q(2 * math.pi * 5e9, 1e-12, 2e-3, 1e-3) == pytest.approx(10.472, rel=1e-4)


def test_coil_fit_recovers_its_parameters():
    frequency = np.linspace(4e9, 7e9, 31)
    fitted = model.fit_coil(frequency, COIL.admittance(2 * np.pi * frequency))
    assert fitted.inductance == pytest.approx(COIL.inductance, rel=1e-6)
    assert fitted.resistance == pytest.approx(COIL.resistance, rel=1e-4)
    assert fitted.end_capacitance == pytest.approx(COIL.end_capacitance, rel=1e-4)


def test_coil_fit_refuses_a_capacitor():
    frequency = np.linspace(4e9, 7e9, 31)
    with pytest.raises(model.ModelError):
        model.fit_coil(frequency, 1j * 2 * np.pi * frequency * 1e-12)


# ---------------------------------------------------------------- first-harmonic capacitance
def test_first_harmonic_of_a_quadratic():
    # C(v) = C0 + C1 v + C2 v^2 gives C0 + C2 a^2 / 4
    voltage = np.linspace(-1, 1, 2001)
    capacitance = 1e-12 + 0.3e-12 * voltage + 0.2e-12 * voltage ** 2
    result = model.first_harmonic_capacitance(voltage, capacitance, 0.8)
    assert result == pytest.approx(1e-12 + 0.2e-12 * 0.64 / 4, rel=1e-5)


def test_first_harmonic_of_a_step():
    # C jumps from C1 to C2 at v = 0: the average is (C1 + C2) / 2 at any swing
    voltage = np.array([-1.0, -1e-9, 1e-9, 1.0])
    capacitance = np.array([1.0, 1.0, 3.0, 3.0])
    assert model.first_harmonic_capacitance(voltage, capacitance, 0.5) == \
        pytest.approx(2.0, rel=1e-3)


def test_first_harmonic_refuses_a_swing_beyond_the_table():
    with pytest.raises(model.ModelError):
        model.first_harmonic_capacitance([-0.5, 0.5], [1.0, 1.0], 0.8)


# ---------------------------------------------------------------- balance amplitude
def test_balance_amplitude():
    amplitudes = [1.2, 1.5]
    conductances = [2.6e-3, 2.0e-3]
    assert model.balance_amplitude(amplitudes, conductances, 2.3e-3) == pytest.approx(1.35)


def test_balance_amplitude_needs_a_falling_conductance():
    with pytest.raises(model.ModelError):
        model.balance_amplitude([1.2, 1.5], [2.0e-3, 2.6e-3], 2.3e-3)
    with pytest.raises(model.ModelError):
        model.balance_amplitude([1.2, 1.5], [2.6e-3, 2.5e-3], 0.1e-3)


# ---------------------------------------------------------------- phase error
def synthetic_jacobian(capacitance, conductance, theta, kappa_i, kappa_q):
    """Two tanks whose delivered angle moves with the quadrature error by kappa."""
    secant = 1 / math.cos(theta) ** 2
    d_omega = (2j * capacitance, 2j * capacitance)
    d_error = (1j * conductance * secant * kappa_i, 1j * conductance * secant * kappa_q)
    d_amplitude_i = (-1e-3 + 0j, 0j)
    d_amplitude_q = (0j, -1e-3 + 0j)
    return model.jacobian_matrix(d_omega, d_error, d_amplitude_i, d_amplitude_q)


@pytest.mark.parametrize("sign", [1, -1])
def test_capacitance_mismatch_both_signs(sign):
    capacitance, conductance, theta = 0.75e-12, 2.1e-3, math.radians(20)
    kappa_i, kappa_q = 0.4, -0.4
    omega = 2 * math.pi * 5.3e9
    q = omega * capacitance / conductance
    jacobian = synthetic_jacobian(capacitance, conductance, theta, kappa_i, kappa_q)
    step = model.capacitance_step(omega, sign * 0.01 * capacitance)
    error = model.quadrature_response(jacobian, step)[1]
    expected = -sign * q * 0.01 * math.cos(theta) ** 2 / (kappa_i - kappa_q)
    assert error == pytest.approx(expected, rel=1e-9)
    assert np.sign(error) == -sign


def test_mismatch_on_the_q_tank_has_the_other_sign():
    capacitance, conductance, theta = 0.75e-12, 2.1e-3, math.radians(20)
    omega = 2 * math.pi * 5.3e9
    jacobian = synthetic_jacobian(capacitance, conductance, theta, 0.4, -0.4)
    on_i = model.quadrature_response(jacobian, (1j * omega * 1e-14, 0j))[1]
    on_q = model.quadrature_response(jacobian, (0j, 1j * omega * 1e-14))[1]
    assert on_q == pytest.approx(-on_i, rel=1e-9)


def test_coil_coupling_is_a_loss_on_one_tank_and_a_gain_on_the_other():
    omega = 2 * math.pi * 5.3e9
    on_i, on_q = model.coil_coupling_step(model.Coil(1.2e-9, 0.0, 0.0), omega, 1e-3)
    assert on_i.real == pytest.approx(1e-3 / (omega * 1.2e-9), rel=1e-9)
    assert on_q.real == pytest.approx(-on_i.real, rel=1e-9)
    assert abs(on_i.imag) < 1e-12 and abs(on_q.imag) < 1e-12


def test_device_sigma():
    # Eight instances stepped together give 1 degree, sixteen drawn alone give half of it
    assert model.device_sigma(math.radians(1.0), 8) == pytest.approx(math.radians(0.5))


# ---------------------------------------------------------------- forced-run reader
def write_forced(path, admittance_i, admittance_q, frequency=5.3e9, amplitude=1.3,
                 drift=0.0, stop=4.5e-9, step=2e-12, garble=None):
    time = np.arange(0, stop + step / 2, step)
    omega = 2 * np.pi * frequency
    columns = {"time": time}
    for tank, admittance, lag in (("i", admittance_i, 0.0), ("q", admittance_q, np.pi / 2)):
        scale = 1 + drift * time / stop
        v = amplitude * np.cos(omega * time - lag)
        i = scale * abs(admittance) * amplitude * np.cos(omega * time - lag + np.angle(admittance))
        p, n = ("ip", "in") if tank == "i" else ("qp", "qn")
        columns[f"v({p})"] = 1.2 + v / 2
        columns[f"v({n})"] = 1.2 - v / 2
        columns[f"i(vs{p})"] = 1e-3 + i
        columns[f"i(vs{n})"] = 1e-3 - i
    names = list(model.FORCED_COLUMNS)
    lines = [" ".join(names)]
    for row in range(time.size):
        lines.append(" ".join(f"{columns[name][row]:.12e}" for name in names))
    if garble is not None:
        lines[garble] = lines[garble].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_forced_reader_recovers_the_admittance(tmp_path):
    y_i = -2.0e-3 + 24e-3j
    y_q = -2.1e-3 + 23.5e-3j
    run = model.read_forced(write_forced(tmp_path / "f.txt", y_i, y_q), 5.3e9)
    assert run.admittance[0] == pytest.approx(y_i, rel=1e-4)
    assert run.admittance[1] == pytest.approx(y_q, rel=1e-4)
    assert run.amplitude == pytest.approx(1.3, rel=1e-4)
    assert abs(run.voltage[1] / run.voltage[0] - (-1j)) < 1e-4


def test_forced_reader_refuses_an_unsettled_run(tmp_path):
    path = write_forced(tmp_path / "f.txt", -2e-3 + 24e-3j, -2e-3 + 24e-3j, drift=0.5)
    with pytest.raises(model.ModelError, match="not settled"):
        model.read_forced(path, 5.3e9)


def test_forced_reader_refuses_garbled_and_short_records(tmp_path):
    garbled = write_forced(tmp_path / "g.txt", -2e-3 + 24e-3j, -2e-3 + 24e-3j, garble=500)
    with pytest.raises(model.ModelError):
        model.read_forced(garbled, 5.3e9)
    short = write_forced(tmp_path / "s.txt", -2e-3 + 24e-3j, -2e-3 + 24e-3j, stop=1e-9)
    with pytest.raises(model.ModelError):
        model.read_forced(short, 5.3e9)
    with pytest.raises(model.ModelError):
        model.read_forced(str(tmp_path / "missing.txt"), 5.3e9)


def test_forced_reader_refuses_a_truncated_row(tmp_path):
    path = write_forced(tmp_path / "t.txt", -2e-3 + 24e-3j, -2e-3 + 24e-3j)
    lines = (tmp_path / "t.txt").read_text().splitlines()
    lines[800] = " ".join(lines[800].split()[:4])
    (tmp_path / "t.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(model.ModelError, match="fields"):
        model.read_forced(path, 5.3e9)


# ---------------------------------------------------------------- .ac reader
AC_HEADER = "frequency ip_re ip_im in_re in_im coil_re coil_im gate_re gate_im"


def test_ac_reader(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(AC_HEADER + "\n" + "\n".join(
        f"{f:.6e} 1e-3 2e-2 -1e-3 -2e-2 2e-3 -2e-2 0.47 0" for f in (5e9, 5.5e9, 6e9)) + "\n")
    table = model.read_ac(str(path))
    assert table["ip"][0] == pytest.approx(1e-3 + 2e-2j)
    assert table["frequency"][-1] == 6e9


@pytest.mark.parametrize("body", ["", AC_HEADER + "\n",
                                  AC_HEADER + "\n5e9 1 2 3\n5.5e9 1 2 3\n",
                                  AC_HEADER + "\n5e9 1 2 3 4 5 6 7 nan\n5.5e9 1 2 3 4 5 6 7 8\n",
                                  AC_HEADER.replace("coil_im", "coil") + "\n"])
def test_ac_reader_refuses_bad_files(tmp_path, body):
    path = tmp_path / "ac.txt"
    path.write_text(body)
    with pytest.raises(model.ModelError):
        model.read_ac(str(path))


# ---------------------------------------------------------------- device groups
EXTRACTED = """.subckt qvco_core IP IN QP QN VSS
XM0 IN QP xcore_i_x2 VSS sg13_lv_nmos w=3.6e-05 l=0.2u ng=2
XM4 IP QN xcore_i_x1 VSS sg13_lv_nmos w=3.6e-05 l=0.2u ng=2
XM8 QN IN xcore_q_x2 VSS sg13_lv_nmos w=3.6e-05 l=0.2u ng=2
XM28 xcore_i_tail xcore_i_gp xcore_i_x1 VSS sg13_lv_nmos w=3.6e-05 l=0.2u ng=2
XM32 xcore_i_x2 xcore_i_gn xcore_i_tail VSS sg13_lv_nmos w=3.6e-05 l=0.2u ng=2
XM36 xcore_q_tail xcore_q_gp xcore_q_x1 VSS sg13_lv_nmos w=3.6e-05 l=0.2u ng=2
.ends
"""


def test_lengthen_takes_the_i_core_group_only():
    text, count = model.lengthen(EXTRACTED, "ms", 2e-9)
    assert count == 2
    assert "XM28 xcore_i_tail xcore_i_gp xcore_i_x1 VSS sg13_lv_nmos w=3.6e-05 l=2.02e-07" in text
    assert "XM36 xcore_q_tail xcore_q_gp xcore_q_x1 VSS sg13_lv_nmos w=3.6e-05 l=0.2u" in text
    text, count = model.lengthen(EXTRACTED, "mc", 2e-9)
    assert count == 2
    assert "XM8 QN IN xcore_q_x2 VSS sg13_lv_nmos w=3.6e-05 l=0.2u" in text


def test_lengthen_refuses_a_schematic_netlist():
    schematic = ".subckt core OUTP OUTN CP CN VBSW VTAIL VSS\n" \
                "XMC1A OUTP CP X1 VSS sg13_lv_nmos w=36u l=0.2u ng=2 m=1\n.ends\n"
    with pytest.raises(model.ModelError, match="extracted"):
        model.lengthen(schematic, "mc", 2e-9)


def test_offset_gates_puts_a_source_in_each_gate():
    text, count = model.offset_gates(EXTRACTED, "mc", 1.5e-3)
    assert count == 2
    rows = text.splitlines()
    assert "XM0 IN QP_dvt_XM0 xcore_i_x2 VSS sg13_lv_nmos w=3.6e-05 l=0.2u ng=2" in rows
    assert rows[rows.index("XM0 IN QP_dvt_XM0 xcore_i_x2 VSS sg13_lv_nmos w=3.6e-05 l=0.2u "
                           "ng=2") + 1] == "VDVT_XM0 QP_dvt_XM0 QP dc -0.0015"
    assert "XM8 QN IN xcore_q_x2 VSS sg13_lv_nmos w=3.6e-05 l=0.2u ng=2" in rows


def test_device_size():
    assert model.device_size("XM0 a b c d sg13_lv_nmos w=3.6e-05 l=0.2u".split()) == \
        pytest.approx((36e-6, 0.2e-6))
    with pytest.raises(model.ModelError):
        model.device_size("XM0 a b c d sg13_lv_nmos w=3.6e-05".split())


def test_kit_sigmas(tmp_path):
    library = tmp_path / model.MISMATCH_LIBRARY
    library.parent.mkdir(parents=True)
    library.write_text(".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n"
                       ".param sg13g2_lv_nmos_dl_mm      = 2e-9\n")
    assert model.kit_sigma(str(tmp_path), "dl") == 2e-9
    # 3.9 mV over sqrt(36 x 0.2 um2)
    assert model.threshold_sigma(str(tmp_path), 36e-6, 0.2e-6) == pytest.approx(1.4534e-3,
                                                                                rel=1e-4)
    library.write_text(".param something_else = 1\n")
    with pytest.raises(model.ModelError):
        model.kit_sigma(str(tmp_path), "dl")


# ---------------------------------------------------------------- command line
def test_main_fails_without_a_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main([]) == 1
    assert "run folder" in capsys.readouterr().err


def test_main_fails_without_the_header(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model.main(["--dir", str(tmp_path)]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_failed_simulation_becomes_a_model_error(monkeypatch, tmp_path):
    def simulate(text, folder):
        raise decks.DeckError(f"{folder}/run.sp: ngspice failed (Timestep too small)")
    monkeypatch.setattr(decks, "simulate", simulate)
    bench = types.SimpleNamespace(directory=str(tmp_path))
    with pytest.raises(model.ModelError, match="ngspice failed"):
        model.Bench.run(bench, [("nominal", "title\n.end\n")])


def test_main_fails_when_a_deck_cannot_be_rendered(monkeypatch, tmp_path, capsys):
    def run_model(*arguments):
        raise decks.DeckError("benches/model/none.sp: file not found")
    monkeypatch.setattr(model, "run_model", run_model)
    for name, value in (("SIGNOFF_HEADER", "h.spice"), ("SIGNOFF_NETLIST", "n.spice"),
                        ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, value)
    assert model.main(["--dir", str(tmp_path)]) == 1
    assert "none.sp: file not found" in capsys.readouterr().err
