# ----------------------------------------------------------------------------
# model.py
# Frequency, phase-error and phase-noise model of the QVCO
# ----------------------------------------------------------------------------

import argparse
import cmath
import json
import math
import os
import re
import sys
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from modquad import bias_noise, decks, fingers, iq, phase_noise

# ---------------------------------------------------------------- settings
OFFSET_HZ          = 1e6
DECKS              = os.path.join("benches", "model")
COIL_LEVEL         = os.path.join("spice", "inductor_ct.spice")
MISMATCH_LIBRARY   = os.path.join("ihp-sg13g2", "libs.tech", "ngspice", "models",
                                  "sg13g2_moslv_mismatch.lib")
JOBS               = 2
FIRST_AMPLITUDES   = (1.0, 1.25)          # differential peak, times VDD
SECOND_SPAN        = (0.93, 1.07)         # around the first balance amplitude
SWEEP_POINTS       = 11
SWEEP_REACH        = 0.85                 # single-ended DC reach, times VDD
FIT_CYCLES         = 8
SETTLE_FRACTION    = 0.002                # forced-run drift across the fit window
PHASE_STEP_DEG     = 2.0
AMPLITUDE_STEP     = 0.03
CAPACITANCE_STEP   = 0.01
TUNING_LEVELS      = ("0", "0.25", "0.5", "0.75", "1")
TUNING_CODES       = range(8)
NOMINAL_CODE       = 4
FIRST_GUESS_HZ     = 5.3e9                # the band centre, to read the .ac first
TYPICAL_CORNER     = "tt"
SPECTRUM_OFFSETS   = np.logspace(4, 7, 31)


class ModelError(Exception):
    """Missing, garbled or unusable simulation output, or a failed simulation."""


# ---------------------------------------------------------------- coil
@dataclass(frozen=True)
class Coil:
    inductance: float        # differential, H
    resistance: float        # differential series loss, Ohm
    end_capacitance: float   # differential, F

    def admittance(self, omega):
        return 1 / (self.resistance + 1j * omega * self.inductance) \
            + 1j * omega * self.end_capacitance


def fit_coil(frequency, admittance):
    """L, R and end capacitance of the coil from its differential .ac admittance."""
    omega = 2 * np.pi * np.asarray(frequency)
    guess_l = -1 / np.mean(omega * admittance.imag)
    if not 1e-11 < guess_l < 1e-7:
        raise ModelError("the coil admittance is not inductive")

    def residual(x):
        coil = Coil(x[0] * 1e-9, x[1], x[2] * 1e-15)
        error = (coil.admittance(omega) - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, x0=[guess_l * 1e9, 1.0, 10.0],
                           bounds=([0.01, 0.0, 0.0], [100.0, 1e3, 1e4]),
                           xtol=1e-14, ftol=1e-14)
    if not result.success or np.max(np.abs(result.fun)) > 1e-3:
        raise ModelError("the coil admittance does not fit a series R-L with end capacitance")
    return Coil(result.x[0] * 1e-9, result.x[1], result.x[2] * 1e-15)


def coil_loss_conductance(coil, omega):
    """Parallel equivalent of the series loss, G = R / (R^2 + w^2 L^2)."""
    return coil.resistance / (coil.resistance ** 2 + (omega * coil.inductance) ** 2)


def coil_parallel_inductance(coil, omega):
    """Parallel equivalent inductance, L_p = (R^2 + w^2 L^2) / (w^2 L)."""
    return (coil.resistance ** 2 + (omega * coil.inductance) ** 2) / (omega ** 2 * coil.inductance)


# ---------------------------------------------------------------- tank
def first_harmonic_capacitance(voltage, capacitance, amplitude):
    """Describing-function capacitance of C(v) driven by v = a cos(phi).

    C_eff = (1/pi) integral over a cycle of C(a cos phi) sin^2 phi dphi, the
    fundamental charge over the amplitude (charge integrated by parts).
    """
    voltage = np.asarray(voltage, dtype=float)
    if amplitude < 0 or amplitude > np.max(np.abs(voltage)) * (1 + 1e-9):
        raise ModelError(f"swing {amplitude:.3g} V lies outside the C(V) table "
                         f"({voltage.min():.3g} to {voltage.max():.3g} V)")
    phi = np.linspace(0, 2 * np.pi, 721)[:-1]
    values = np.interp(amplitude * np.cos(phi), voltage, capacitance)
    return float(2 * np.mean(values * np.sin(phi) ** 2))


def lc_frequency(coil, capacitance):
    """f_LC = 1 / (2 pi sqrt(L_p C)), with L_p taken at f_LC."""
    omega = 1 / math.sqrt(coil.inductance * capacitance)
    for _ in range(20):
        omega = 1 / math.sqrt(coil_parallel_inductance(coil, omega) * capacitance)
    return omega / (2 * math.pi)


def loaded_q(omega, capacitance, g_coil, g_core):
    """Q_L = w C_eff / (G_coil + G_core)."""
    return omega * capacitance / (g_coil + g_core)


def oscillation_frequency(f_lc, theta, q_loaded):
    """f = f_LC (1 - tan(theta) / 2 Q_L); theta > 0 puts f below f_LC."""
    return f_lc * (1 - math.tan(theta) / (2 * q_loaded))


# ---------------------------------------------------------------- coupling phase
def delivered_admittance(port_admittance, g_core, omega, capacitance):
    """Core current into the tank over the tank voltage.

    The forced run's port current less the .ac loss and capacitance currents
    is the current that the core draws, so the delivered current is minus it.
    """
    return -(port_admittance - g_core - 1j * omega * capacitance)


def coupling_phase(delivered):
    """theta, by which the tank voltage leads the delivered current."""
    return -cmath.phase(delivered)


def balance_amplitude(amplitudes, conductances, g_tank):
    """Amplitude at which the in-phase delivered conductance equals the tank loss."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    conductances = np.asarray(conductances, dtype=float)
    slope, intercept = np.polyfit(amplitudes, conductances, 1)
    if slope >= 0:
        raise ModelError("the delivered conductance does not fall with amplitude, "
                         "so there is no stable amplitude")
    amplitude = (g_tank - intercept) / slope
    span = amplitudes.max() - amplitudes.min()
    if not amplitudes.min() - span <= amplitude <= amplitudes.max() + span:
        raise ModelError(f"balance amplitude {amplitude:.3g} V lies far outside the "
                         f"forced amplitudes")
    return float(amplitude)


# ---------------------------------------------------------------- phase error
def quadrature_response(jacobian, perturbation):
    """Small-signal solution of the coupled-oscillator phasor equations.

    Each tank balances when its total admittance Y_k(w, e, A_I, A_Q) is zero.
    A perturbation dY_k moves w, the quadrature error e and both amplitudes
    by the solution of J [dw, de, dA_I, dA_Q] = -[Re dY_I, Im dY_I, Re dY_Q, Im dY_Q].
    """
    rhs = -np.array([perturbation[0].real, perturbation[0].imag,
                     perturbation[1].real, perturbation[1].imag])
    return np.linalg.solve(jacobian, rhs)


def jacobian_matrix(d_omega, d_error, d_amplitude_i, d_amplitude_q):
    """Columns are the partial derivatives of (Y_I, Y_Q), split into real and imaginary parts."""
    columns = []
    for pair in (d_omega, d_error, d_amplitude_i, d_amplitude_q):
        columns.append([pair[0].real, pair[0].imag, pair[1].real, pair[1].imag])
    return np.array(columns).T


def capacitance_step(omega, delta_c):
    """dY of a differential capacitance step on the I tank alone."""
    return (1j * omega * delta_c, 0j)


def coil_coupling_step(coil, omega, k_coils):
    """dY of the coupling between the two coils in exact quadrature, Q lagging.

    Tank I sees -k Y_L V_Q/V_I and tank Q sees -k Y_L V_I/V_Q (first order in k).
    """
    y_coil = 1 / (coil.resistance + 1j * omega * coil.inductance)
    ratio = cmath.exp(-0.5j * math.pi)
    return (-k_coils * y_coil * ratio, -k_coils * y_coil / ratio)


def device_sigma(group_error, count):
    """Phase-error sigma of 2N instances, each drawn alone, from a step of N on one core."""
    return abs(group_error) * math.sqrt(2 * count) / count


# ---------------------------------------------------------------- reading results
def _read(path):
    try:
        with open(path, "r", encoding="ascii", errors="replace") as handle:
            return handle.read()
    except FileNotFoundError:
        raise ModelError(f"{path}: file not found") from None
    except OSError as exc:
        raise ModelError(f"{path}: cannot read ({exc.strerror})") from None


def read_table(path, columns, min_rows=2):
    """Named columns of an ngspice wrdata file, complex scales read as their real part."""
    rows = [line.split() for line in _read(path).splitlines()
            if line.strip() and not line.lstrip().startswith("#")]
    if not rows:
        raise ModelError(f"{path}: empty file")
    header = [name.lower() for name in rows[0]]
    missing = [name for name in columns if name not in header]
    if missing:
        raise ModelError(f"{path}: header lacks {', '.join(missing)}")
    data = []
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(header):
            raise ModelError(f"{path}: row {number} has {len(fields)} fields, "
                             f"expected {len(header)}")
        try:
            data.append([float(field) for field in fields])
        except ValueError:
            raise ModelError(f"{path}: row {number} is not numeric") from None
    data = np.array(data)
    if len(data) < min_rows:
        raise ModelError(f"{path}: too few rows ({len(data)})")
    if not np.isfinite(data).all():
        raise ModelError(f"{path}: NaN or Inf")
    return {name: data[:, header.index(name)] for name in columns}


def read_ac(path):
    table = read_table(path, ("frequency", "ip_re", "ip_im", "in_re", "in_im",
                              "coil_re", "coil_im", "gate_re", "gate_im"))
    return {
        "frequency": table["frequency"],
        "ip": table["ip_re"] + 1j * table["ip_im"],
        "in": table["in_re"] + 1j * table["in_im"],
        "coil": table["coil_re"] + 1j * table["coil_im"],
        "gate": table["gate_re"] + 1j * table["gate_im"],
    }


def interpolate(frequency, values, target):
    if not frequency[0] <= target <= frequency[-1]:
        raise ModelError(f"{target / 1e9:.3f} GHz lies outside the .ac sweep")
    return np.interp(target, frequency, values.real) + 1j * np.interp(target, frequency,
                                                                        values.imag)


@dataclass(frozen=True)
class Forced:
    """Fundamentals of one forced run, differential and per port."""
    voltage: tuple       # (V_I, V_Q) phasors
    admittance: tuple    # (Y_I, Y_Q) port admittances into the circuit
    record: str

    @property
    def amplitude(self):
        return abs(self.voltage[0])


FORCED_COLUMNS = ("time", "v(ip)", "v(in)", "v(qp)", "v(qn)",
                  "i(vsip)", "i(vsin)", "i(vsqp)", "i(vsqn)")


def read_forced(path, frequency, cycles=FIT_CYCLES):
    """Phasors over the last whole cycles of a forced run, checked for settling."""
    table = read_table(path, FORCED_COLUMNS, min_rows=100)
    time = table["time"]
    if (np.diff(time) <= 0).any():
        raise ModelError(f"{path}: time not increasing")
    period = 1 / frequency
    if time[-1] - time[0] < 2 * cycles * period:
        raise ModelError(f"{path}: record shorter than {2 * cycles} cycles")

    def phasor(values, start, stop):
        grid, samples = iq.resample(time, values, start, stop, 64 * int(round(
            (stop - start) * frequency)))
        return 2 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))

    stop = time[-1]
    windows = [(stop - cycles * period, stop),
               (stop - cycles * period, stop - cycles * period / 2),
               (stop - cycles * period / 2, stop)]
    result = []
    for start, end in windows:
        v = {name: phasor(table[f"v({name})"], start, end) for name in ("ip", "in", "qp", "qn")}
        i = {name: phasor(table[f"i(vs{name})"], start, end) for name in ("ip", "in", "qp", "qn")}
        voltage = (v["ip"] - v["in"], v["qp"] - v["qn"])
        current = ((i["ip"] - i["in"]) / 2, (i["qp"] - i["qn"]) / 2)
        result.append((voltage, tuple(c / u for c, u in zip(current, voltage))))

    first, second = result[1][1], result[2][1]
    for a, b in zip(first, second):
        if abs(a - b) > SETTLE_FRACTION * abs(a):
            raise ModelError(f"{path}: forced run not settled, port admittance moves by "
                             f"{abs(a - b) * 1e3:.3g} mS across the fit window")
    voltage, admittance = result[0]
    return Forced(voltage=voltage, admittance=admittance, record=path)


def kit_sigma(pdk_root, name):
    """One of the kit's sg13_lv NMOS mismatch parameters (agauss sigma)."""
    path = os.path.join(pdk_root, MISMATCH_LIBRARY)
    match = re.search(rf"(?im)^\.param\s+sg13g2_lv_nmos_{name}_mm\s*=\s*(\S+)", _read(path))
    if not match:
        raise ModelError(f"{path}: no sg13g2_lv_nmos_{name}_mm")
    return float(match.group(1))


def threshold_sigma(pdk_root, width, length):
    """Per-instance threshold draw, delvto_mm / sqrt(W L in um^2)."""
    return kit_sigma(pdk_root, "delvto") / math.sqrt(width * length * 1e12)


def coil_coupling(root):
    """The default coupling kc between the two coils of inductor_ct_pair."""
    text = _read(os.path.join(root, COIL_LEVEL))
    match = re.search(r"(?im)^\.subckt\s+inductor_ct_pair\b.*\bkc=(\S+)", text)
    if not match:
        raise ModelError("inductor_ct_pair has no kc")
    return float(match.group(1))


# ---------------------------------------------------------------- core device groups
def spice_number(token):
    try:
        return fingers.number(token)
    except fingers.FingerError as exc:
        raise ModelError(str(exc)) from None


# I core only, by the channel nets of the extracted core. Extraction may swap
# drain and source, so each test takes both orders.
DEVICE_GROUPS = {
    "mc": lambda a, b: {a, b} in ({"ip", "xcore_i_x1"}, {"in", "xcore_i_x2"}),
    "ms": lambda a, b: {a, b} in ({"xcore_i_x1", "xcore_i_tail"},
                                  {"xcore_i_x2", "xcore_i_tail"}),
}


def group_devices(netlist_text, group):
    """Line numbers and fields of one device group of the I core."""
    test = DEVICE_GROUPS[group]
    found = []
    for index, line in enumerate(netlist_text.splitlines()):
        fields = line.split()
        if len(fields) < 6 or fields[0][0] not in "xX" or "sg13_lv_nmos" not in fields:
            continue
        if test(fields[1].lower(), fields[3].lower()):
            found.append((index, fields))
    if not found:
        raise ModelError(f"no {group.upper()} device of the I core in the netlist "
                         f"(the device terms need the extracted core)")
    return found


def device_size(fields):
    """W and L of a device line, in m."""
    values = {}
    for field in fields:
        key, _, value = field.partition("=")
        if key.lower() in ("w", "l") and value:
            values[key.lower()] = spice_number(value)
    if set(values) != {"w", "l"}:
        raise ModelError(f"device {fields[0]} lacks w= or l=")
    return values["w"], values["l"]


def offset_gates(netlist_text, group, volts):
    """The netlist with the threshold of one device group raised by volts.

    A source in series with each gate lowers the gate by volts, which a
    threshold step does too, because the kit's subcircuit does not pass
    delvto through.
    """
    lines = netlist_text.splitlines()
    found = group_devices(netlist_text, group)
    for index, fields in reversed(found):
        gate = fields[2]
        inner = f"{gate}_dvt_{fields[0]}"
        fields[2] = inner
        lines[index] = " ".join(fields)
        lines.insert(index + 1, f"VDVT_{fields[0]} {inner} {gate} dc {-volts:.6g}")
    return "\n".join(lines) + "\n", len(found)


def lengthen(netlist_text, group, step):
    """The netlist with the length of one device group of the I core made longer by step."""
    lines = netlist_text.splitlines()
    found = group_devices(netlist_text, group)
    for index, fields in found:
        for position, field in enumerate(fields):
            if field.lower().startswith("l="):
                fields[position] = f"l={spice_number(field[2:]) + step:.6g}"
                break
        lines[index] = " ".join(fields)
    return "\n".join(lines) + "\n", len(found)


# ---------------------------------------------------------------- simulation
class Bench:
    """Renders and runs the model's decks in one run folder."""

    def __init__(self, root, directory, header, netlist, settings):
        self.root = root
        self.directory = directory
        self.header = header
        self.netlist = netlist
        self.netlist_text = _read(netlist)
        self.settings = dict(settings)
        self.generated, nodes = bias_noise.write_line_netlists(root, directory,
                                                               self.netlist_text)
        self.generated["gate"] = os.path.join(directory, "gate_probe.spice")
        with open(self.generated["gate"], "w", encoding="ascii") as handle:
            handle.write(f"BGATE_IP gate_ip 0 v=v({nodes[0]})\n")
        self.rest = {f"push_{line.name}": 0 for line in bias_noise.LINES}

    def deck(self, name, params, netlist=None, mode="push"):
        files = {bias_noise.GENERATED: self.generated[mode],
                 bias_noise.PROBES: self.generated["probes"],
                 "gate_probe.spice": self.generated["gate"]}
        values = dict(self.rest, **self.settings)
        values.update(params)
        return decks.render(os.path.join(self.root, DECKS, name), self.header,
                            netlist or self.netlist, files, values, self.netlist_text)

    def run(self, jobs):
        """Run (folder, deck text) pairs, two at a time, each in its own folder."""
        runs = [(text, os.path.join(self.directory, folder)) for folder, text in jobs]
        try:
            decks.simulate_all(runs, JOBS)
        except decks.DeckError as exc:
            raise ModelError(str(exc)) from None

    def path(self, folder, name):
        return os.path.join(self.directory, folder, name)


def forced_job(bench, folder, amplitude, frequency, netlist=None, **extra):
    params = {"amp": f"{amplitude:.6g}", "fd": f"{frequency:.9g}"}
    params.update({name: f"{value:.6g}" for name, value in extra.items()})
    return (folder, bench.deck("forced.sp", params, netlist=netlist))


# ---------------------------------------------------------------- the model
def tank_from_ac(bench, vdd):
    """Coil, DC-point capacitance, passive loss and the C(V) table from .ac runs."""
    bench.run([("ac_dc", bench.deck("ac.sp", {"en0": 1})),
               ("ac_off", bench.deck("ac.sp", {"en0": 0}))])
    on = read_ac(bench.path("ac_dc", "ac.txt"))
    off = read_ac(bench.path("ac_off", "ac.txt"))
    coil = fit_coil(on["frequency"], on["coil"])
    differential_on = (on["ip"] - on["in"]) / 2
    differential_off = (off["ip"] - off["in"]) / 2

    # Varactor gate swing against the tank node, for the VVG steps below
    frequency = on["frequency"]
    ratio = float(np.median((on["gate"] / (0.5 + 0j)).real))
    if not 0.3 < ratio < 1.0:
        raise ModelError(f"varactor gate follows the tank by {ratio:.3g}, not a coupling ratio")

    reach = SWEEP_REACH * vdd
    steps = np.linspace(-reach, reach, SWEEP_POINTS)
    jobs = [(f"ac_cm{index}", bench.deck("ac.sp", {"en0": 1, "vx": f"{x:.6g}",
                                                   "acp": 1, "acn": 1,
                                                   "push_vvg": f"{-ratio * x:.6g}"}))
            for index, x in enumerate(steps)]
    bench.run(jobs)
    single = []
    for index in range(len(steps)):
        table = read_ac(bench.path(f"ac_cm{index}", "ac.txt"))
        single.append((table["ip"] + table["in"]) / 2 / (2j * np.pi * table["frequency"]))
    return {"coil": coil, "frequency": frequency, "on": differential_on,
            "off": differential_off, "gate_ratio": ratio, "steps": steps,
            "single": np.array(single)}


class Tank:
    """The I tank at one frequency and swing, from the .ac tables."""

    def __init__(self, ac, frequency):
        self.ac = ac
        self.frequency = frequency
        self.omega = 2 * math.pi * frequency
        self.coil = ac["coil"]
        self.c_dc = (interpolate(ac["frequency"], ac["on"], frequency) / (1j * self.omega)).real
        self.g_core = interpolate(ac["frequency"], ac["off"], frequency).real
        self.g_coil = coil_loss_conductance(self.coil, self.omega)
        index = int(np.argmin(np.abs(ac["frequency"] - frequency)))
        self.c_single = ac["single"][:, index].real
        self.c_single_dc = float(np.interp(0.0, ac["steps"], self.c_single))

    @property
    def g_tank(self):
        return self.g_coil + self.g_core

    def single_capacitance(self, amplitude):
        """First-harmonic capacitance of one tank node at a differential amplitude."""
        return first_harmonic_capacitance(self.ac["steps"], self.c_single, amplitude / 2)

    def capacitance(self, amplitude):
        """Differential C_eff: the DC point plus the swing's change, each node's to ground halved."""
        return self.c_dc + (self.single_capacitance(amplitude) - self.c_single_dc) / 2

    def total_capacitance(self, amplitude):
        return self.capacitance(amplitude) + self.coil.end_capacitance


def solve_point(tank, runs):
    """Balance amplitude, theta and frequency from forced runs at tank.frequency."""
    conductance, angle, amplitude = [], [], []
    for run in runs:
        delivered = delivered_admittance(run.admittance[0], tank.g_core, tank.omega,
                                         tank.capacitance(run.amplitude))
        conductance.append(delivered.real)
        angle.append(coupling_phase(delivered))
        amplitude.append(run.amplitude)
    balance = balance_amplitude(amplitude, conductance, tank.g_tank)
    slope, intercept = np.polyfit(amplitude, angle, 1)
    theta = slope * balance + intercept
    capacitance = tank.total_capacitance(balance)
    f_lc = lc_frequency(tank.coil, capacitance)
    q_loaded = loaded_q(2 * math.pi * f_lc, capacitance, tank.g_coil, tank.g_core)
    return {"amplitude": balance, "theta": theta, "f_lc": f_lc, "q_loaded": q_loaded,
            "capacitance": capacitance,
            "frequency": oscillation_frequency(f_lc, theta, q_loaded)}


def phase_error(runs, steps, tank, point, d_both, root):
    """Quadrature error of the step, the coil coupling and the device draws."""
    centre = runs["forced_centre"]
    omega = tank.omega
    coil_slope = (tank.coil.admittance(omega * 1.001) - tank.coil.admittance(omega * 0.999)) \
        / (0.002 * omega)
    d_omega = tuple(coil_slope + 1j * y.imag / omega for y in centre.admittance)
    d_error = tuple((a - b) / math.radians(PHASE_STEP_DEG)
                    for a, b in zip(runs["forced_phase"].admittance, centre.admittance))
    d_q = tuple((a - b) / (AMPLITUDE_STEP * centre.amplitude)
                for a, b in zip(runs["forced_amplitude"].admittance, centre.admittance))
    d_i = (d_both[0] - d_q[0], d_both[1] - d_q[1])
    jacobian = jacobian_matrix(d_omega, d_error, d_i, d_q)

    figures = {}
    figures["coupling_strength"] = (d_error[0].imag - d_error[1].imag) / (2 * tank.g_tank) \
        * math.cos(point["theta"]) ** 2
    step = quadrature_response(jacobian, capacitance_step(
        omega, CAPACITANCE_STEP * point["capacitance"]))
    figures["phase_step_model_deg"] = math.degrees(step[1])
    coupled = quadrature_response(jacobian, coil_coupling_step(tank.coil, omega,
                                                               coil_coupling(root)))
    figures["phase_coil_coupling_deg"] = math.degrees(coupled[1])

    # Each step is one kit sigma on the N devices of the I core
    squares = 0.0
    for kind, count in steps.items():
        shift = tuple(a - b for a, b in zip(runs[f"forced_{kind}"].admittance,
                                            centre.admittance))
        sigma = math.degrees(device_sigma(quadrature_response(jacobian, shift)[1], count))
        figures[f"phase_{kind}_deg"] = sigma
        squares += sigma ** 2
    figures["phase_sigma_deg"] = math.sqrt(squares)
    return figures


def run_model(root, directory, header, netlist, settings, corner, vdd, temperature, pdk_root):
    bench = Bench(root, directory, header, netlist, settings)
    code = int(float(settings.get("code", NOMINAL_CODE)))

    # The phase-error terms, the step run and the tuning table are needed at
    # the typical corner and code 4 only, which keeps the other runs short.
    detailed = code == NOMINAL_CODE and corner == TYPICAL_CORNER
    figures = {}
    outputs = {}

    # Free-running transients and the tuning table first
    transients = [("nominal", bench.deck("transient.sp", {}))]
    for line in bias_noise.LINES:
        transients.append((os.path.relpath(bias_noise.run_folder(directory, line), directory),
                           bench.deck("transient.sp", {f"push_{line.name}":
                                                       f"{-line.step_v:g}"})))
    if detailed:
        transients.append(("ac_tuning", bench.deck("ac_tuning.sp", {})))
    bench.run(transients)

    # Tank, then the forced runs at the first estimate and once more
    ac = tank_from_ac(bench, vdd)
    tank = Tank(ac, FIRST_GUESS_HZ)
    estimate = lc_frequency(tank.coil, tank.total_capacitance(np.mean(FIRST_AMPLITUDES) * vdd))
    figures["f_dc_ghz"] = lc_frequency(tank.coil, tank.c_dc + tank.coil.end_capacitance) / 1e9
    tank = Tank(ac, estimate)
    jobs = [forced_job(bench, f"forced1_{index}", factor * vdd, estimate)
            for index, factor in enumerate(FIRST_AMPLITUDES)]
    bench.run(jobs)
    first = solve_point(tank, [read_forced(bench.path(folder, "forced.txt"), estimate)
                               for folder, _ in jobs])

    frequency = first["frequency"]
    tank = Tank(ac, frequency)
    centre = first["amplitude"]
    jobs = [forced_job(bench, f"forced2_{index}", factor * centre, frequency)
            for index, factor in enumerate(SECOND_SPAN)]
    steps = {}
    if detailed:
        jobs.append(forced_job(bench, "forced_centre", centre, frequency))
        jobs.append(forced_job(bench, "forced_phase", centre, frequency, dphi=PHASE_STEP_DEG))
        jobs.append(forced_job(bench, "forced_amplitude", centre, frequency,
                               aq=1 + AMPLITUDE_STEP))
        for group in DEVICE_GROUPS:
            width, length = device_size(group_devices(bench.netlist_text, group)[0][1])
            draws = {"length": (lengthen, kit_sigma(pdk_root, "dl")),
                     "threshold": (offset_gates, threshold_sigma(pdk_root, width, length))}
            for draw, (change, size) in draws.items():
                kind = f"{group}_{draw}"
                text, steps[kind] = change(bench.netlist_text, group, size)
                path = os.path.join(directory, f"netlist_{kind}.spice")
                with open(path, "w", encoding="ascii") as handle:
                    handle.write(text)
                jobs.append(forced_job(bench, f"forced_{kind}", centre, frequency, netlist=path))
    bench.run(jobs)
    runs = {folder: read_forced(bench.path(folder, "forced.txt"), frequency)
            for folder, _ in jobs}
    second = solve_point(tank, [runs[f"forced2_{index}"] for index in range(len(SECOND_SPAN))])

    f_model = second["frequency"]
    theta = second["theta"]
    figures.update({
        "c_dc_pf": tank.c_dc * 1e12,
        "c_eff_pf": tank.capacitance(second["amplitude"]) * 1e12,
        "c_coil_pf": tank.coil.end_capacitance * 1e12,
        "l_coil_nh": tank.coil.inductance * 1e9,
        "g_coil_ms": tank.g_coil * 1e3,
        "g_core_ms": tank.g_core * 1e3,
        "gate_ratio": ac["gate_ratio"],
        "amplitude_v": second["amplitude"],
        "f_lc_ghz": second["f_lc"] / 1e9,
        "q_loaded": second["q_loaded"],
        "theta_deg": math.degrees(theta),
        "freq_first_ghz": first["frequency"] / 1e9,
        "freq_model_ghz": f_model / 1e9,
    })

    # Amplitude to phase, from the centre span of forced runs
    low, high = (runs[f"forced2_{index}"] for index in range(len(SECOND_SPAN)))
    nearest = min((low, high), key=lambda run: abs(run.amplitude - second["amplitude"]))
    d_both = tuple((a - b) / (high.amplitude - low.amplitude)
                   for a, b in zip(high.admittance, low.admittance))
    figures["am_pm_ratio"] = d_both[0].imag / d_both[0].real
    if detailed:
        figures.update(phase_error(runs, steps, tank, second, d_both, root))

    # Sensitivity transient and the core noise at the model's point
    c_total = second["capacitance"]
    later = [("noise_core", bench.deck("noise_core.sp", {"f0": f"{f_model:.6g}"}))]
    if detailed:
        later.append(("step", bench.deck("transient.sp",
                                         {"cstep": f"{CAPACITANCE_STEP * c_total:.6g}"})))
    bench.run(later)
    try:
        bias_noise.run_noise(directory, lambda name, mode, params:
                             bench.deck(name, params, mode=mode))
        bias = bias_noise.measure(directory)
        f_nominal = bias_noise.record_frequency(bias_noise.nominal_folder(directory))
        if detailed:
            _, lag_nominal = iq.measure_tanks(bench.path("nominal", "tanks.txt"))
            _, lag_step = iq.measure_tanks(bench.path("step", "tanks.txt"))
    except (bias_noise.BiasNoiseError, decks.DeckError, iq.IQError) as exc:
        raise ModelError(str(exc)) from None

    figures["freq_transistor_ghz"] = f_nominal / 1e9
    figures["freq_error_pct"] = (f_model - f_nominal) / f_nominal * 100

    # Offset below the DC-point resonance, split between C_eff and theta
    f_dc = figures["f_dc_ghz"] * 1e9
    figures["offset_total_pct"] = 100 * math.log(f_dc / f_nominal)
    figures["offset_capacitance_pct"] = 100 * math.log(f_dc / second["f_lc"])
    figures["offset_theta_pct"] = 100 * math.log(second["f_lc"] / f_model)
    if detailed:
        figures["phase_step_transistor_deg"] = lag_step - lag_nominal
        figures["phase_sensitivity_ratio"] = figures["phase_step_transistor_deg"] \
            / figures["phase_step_model_deg"]

    try:
        core = phase_noise.core_terms(
            os.path.join(directory, "noise_core"), theta, tank.g_tank, c_total,
            second["amplitude"], f_model, nearest.record,
            tank.single_capacitance(second["amplitude"]), temperature + 273.15, OFFSET_HZ,
            figures["am_pm_ratio"])
    except phase_noise.PhaseNoiseError as exc:
        raise ModelError(str(exc)) from None
    for name, value in bias.items():
        figures[f"bias_{name}" if not name.startswith("pn_tail_1mhz") else name] = value
    figures.update(core)
    figures["pn_1mhz_dbc"] = bias_noise.sum_dbc([bias["pn_tail_1mhz_dbc"],
                                                 core["pn_core_dbc"]])

    # Tuning curves and the phase-noise spectrum for the datasheet
    if detailed:
        outputs["tuning"] = tuning_curves(bench, second, tank, vdd)
    outputs["phase_noise"] = spectrum(figures, core)
    outputs["figures"] = figures
    with open(os.path.join(directory, "model.json"), "w", encoding="ascii") as handle:
        json.dump(outputs, handle, indent=1)
    return figures


def tuning_curves(bench, point, tank, vdd):
    """f(code, Vtune) from the DC-point capacitance, with the code-4 swing and theta."""
    swing = tank.capacitance(point["amplitude"]) - tank.c_dc
    curves = []
    for code in TUNING_CODES:
        row = []
        for level in TUNING_LEVELS:
            table = read_table(bench.path("ac_tuning", f"ac_c{code}_v{level}.txt"),
                               ("frequency", "y_re", "y_im"))
            admittance = table["y_re"] + 1j * table["y_im"]
            c_dc = (interpolate(table["frequency"], admittance, tank.frequency)
                    / (1j * tank.omega)).real
            capacitance = c_dc + swing + tank.coil.end_capacitance
            f_lc = lc_frequency(tank.coil, capacitance)
            q_loaded = loaded_q(2 * math.pi * f_lc, capacitance, tank.g_coil, tank.g_core)
            row.append(oscillation_frequency(f_lc, point["theta"], q_loaded) / 1e9)
        curves.append(row)
    return {"codes": list(TUNING_CODES),
            "vtune_v": [float(level) * vdd for level in TUNING_LEVELS], "f_ghz": curves}


def spectrum(figures, core):
    """Each term against offset, as 1/f^2 from its value at 1 MHz."""
    try:
        lines = phase_noise.noise_spectrum_db(SPECTRUM_OFFSETS, core, OFFSET_HZ)
    except phase_noise.PhaseNoiseError as exc:
        raise ModelError(str(exc)) from None
    lines.pop("pn_core_dbc")
    lines["pn_tail_1mhz_dbc"] = figures["pn_tail_1mhz_dbc"] + 20 * np.log10(
        OFFSET_HZ / SPECTRUM_OFFSETS)
    total = 10 * np.log10(sum(10 ** (line / 10) for line in lines.values()))
    return {"offset_hz": list(SPECTRUM_OFFSETS),
            "terms": {name: list(line) for name, line in lines.items()}, "total": list(total)}


# ---------------------------------------------------------------- command line
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m modquad.model",
        description="Run the model's decks at the corner and print its figures.")
    parser.add_argument("--dir", dest="directory", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    try:
        environment = os.environ
        directory, header, netlist = decks.command_setup(arguments.directory)
        try:
            vdd = float(environment["SIGNOFF_VDD"])
            temperature = float(environment["SIGNOFF_TEMP"])
        except (KeyError, ValueError):
            raise ModelError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers") from None
        settings = bias_noise.row_settings(environment)
        corner = environment.get("SIGNOFF_CORNER", "")
        figures = run_model(os.getcwd(), directory, header, netlist, settings, corner, vdd,
                            temperature, environment.get("PDK_ROOT", "/opt/pdk"))
    except (ModelError, bias_noise.BiasNoiseError, decks.DeckError) as exc:
        print(f"modquad.model: error: {exc}", file=sys.stderr)
        return 1

    decks.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
