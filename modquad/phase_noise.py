# ----------------------------------------------------------------------------
# phase_noise.py
# Phase noise from the core's own noise sources
# ----------------------------------------------------------------------------

import math
import os
import re

import numpy as np

from modquad import bias_noise

# ---------------------------------------------------------------- settings
BOLTZMANN       = 1.380649e-23
OFFSET_HZ       = 1e6
DIFF_RAW        = "noise_diff_i.raw"
CARRIER_RAW     = "noise_carrier_i.raw"
COMMON_RAW      = "noise_cm_i.raw"
DEVICES         = "devices.txt"
OPERATING_POINT = "operating_point.txt"
CYCLES          = 4
PHASE_POINTS    = 360
MIN_PER_CYCLE   = 20
MIN_PORT_A      = 0.5e-3
LOCKED_PAIR     = 0.5

# I core only. The Q core is its mirror image and is not run.
TANK_NODES      = ("ip", "in")
CORE_NET        = re.compile(r"(?:^|\.)xcore_i[._](x1|x2|tail|foot)$")
TAIL_GATE       = re.compile(r"(?:^|\.)vtail$")
FOOT_GATE       = re.compile(r"(?:^|\.)awake$")
FORCED_COLUMNS  = {"ip": ("v(ip)", "i(vsip)"), "in": ("v(in)", "i(vsin)")}

# The 2nd Fourier coefficient of sin(phi)*sign(cos(phi))
COMMUTATION_C2  = 8 / (3 * math.pi)


class PhaseNoiseError(Exception):
    """Missing, garbled or unusable input, or a figure that cannot be formed."""


def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise PhaseNoiseError(f"{name} is not a number ({value!r})") from None
    if not math.isfinite(number) or number <= 0:
        raise PhaseNoiseError(f"{name} must be positive and finite, got {value!r}")
    return number


# ---------------------------------------------------------------- equations
def leeson_dbc(f0_hz, q_loaded, p_signal_w, offset_hz, noise_factor=1.0, temperature_k=300.0):
    """Leeson's formula, L = 2FkT/P_sig (f0/(2 Q df))^2, inside the resonator bandwidth.

    D. B. Leeson, "A simple model of feedback oscillator noise spectrum",
    Proc. IEEE, 1966, the 1/df^2 region of the model.
    """
    f0_hz = _positive("f0", f0_hz)
    q_loaded = _positive("Q", q_loaded)
    p_signal_w = _positive("signal power", p_signal_w)
    offset_hz = _positive("offset", offset_hz)
    noise_factor = _positive("noise factor", noise_factor)
    temperature_k = _positive("temperature", temperature_k)
    ratio = 2 * noise_factor * BOLTZMANN * temperature_k / p_signal_w
    return 10 * math.log10(ratio * (f0_hz / (2 * q_loaded * offset_hz)) ** 2)


def hajimiri_dbc(gamma_rms2, s_i, c_diff_f, amplitude_v, offset_hz):
    """One white noise current into one tank, L = Gamma_rms^2 S_i / (2 q_max^2 dw^2).

    A. Hajimiri and T. H. Lee, "A general theory of phase noise in
    electrical oscillators", IEEE JSSC, 1998, the 1/df^2 region of the
    time-variant model, with q_max = C_diff A and S_i one-sided.
    """
    gamma_rms2 = _positive("Gamma_rms^2", gamma_rms2)
    s_i = _positive("noise density", s_i)
    charge = _positive("C_diff", c_diff_f) * _positive("amplitude", amplitude_v)
    omega = 2 * math.pi * _positive("offset", offset_hz)
    return 10 * math.log10(gamma_rms2 * s_i / (2 * charge ** 2 * omega ** 2))


def tank_term_dbc(g_tank_s, c_diff_f, amplitude_v, offset_hz, temperature_k):
    """Tank loss, 4kT G_T across the tank with the stationary Gamma_rms^2 = 1/2.

    Same source as hajimiri_dbc. It equals Leeson's form with P_sig = G A^2/2 and
    Q = 2 pi f0 C/G.
    """
    density = 4 * BOLTZMANN * _positive("temperature", temperature_k) * _positive("G_T", g_tank_s)
    return hajimiri_dbc(0.5, density, c_diff_f, amplitude_v, offset_hz)


def effective_gamma(phase, weight):
    """Gamma_eff,rms^2 = mean of sin^2(phi - phi_v) w(phi) over one cycle.

    Hajimiri and Lee (1998), the treatment of cyclostationary noise sources,
    in which the ISF is multiplied by the noise modulation. The phase is the
    uniform grid from cycle_weight, measured from the voltage crest.
    """
    phase = np.asarray(phase, dtype=float)
    weight = np.asarray(weight, dtype=float)
    if phase.ndim != 1 or phase.shape != weight.shape or len(phase) < 8:
        raise PhaseNoiseError("weight and phase must be equal 1-D grids")
    if not (np.isfinite(phase).all() and np.isfinite(weight).all()):
        raise PhaseNoiseError("weight or phase holds NaN or Inf")
    return float(np.mean(np.sin(phase) ** 2 * weight))


def device_term_dbc(s_i_dc, weight, c_diff_f, amplitude_v, offset_hz):
    """A cyclostationary device noise with the weighted ISF.

    weight is the (phase, w) pair from cycle_weight, or a list of such
    pairs for the half-circuits that share s_i_dc equally.
    """
    pairs = [weight] if len(weight) == 2 and np.ndim(weight[0]) == 1 else list(weight)
    if not pairs:
        raise PhaseNoiseError("no weight given")
    gamma = float(np.mean([effective_gamma(phase, w) for phase, w in pairs]))
    return hajimiri_dbc(gamma, s_i_dc, c_diff_f, amplitude_v, offset_hz)


def tail_gamma():
    """Gamma_rms^2 that tail noise near 2 f0 sees, (c_2)^2/2 with c_2 = (1/2) 8/(3 pi).

    The pair steers the tail current to one side at a time, so the tail
    noise enters the tank as (1/2) i_tail sign(cos phi) in the differential
    current (i_ip - i_in)/2. Hajimiri and Lee (1998), the Fourier expansion
    of the ISF: the coefficient c_n carries white noise near n f0 into the
    1/df^2 region with the weight c_n^2/2 of Gamma_rms^2, and the effective
    ISF of the tail is sin(phi) (1/2) sign(cos phi).
    """
    return (COMMUTATION_C2 / 2) ** 2 / 2


def tail_term_dbc(s_tail_2f0, c_diff_f, amplitude_v, offset_hz):
    """Tail noise near 2 f0, commutated into the tank by the pair."""
    return hajimiri_dbc(tail_gamma(), s_tail_2f0, c_diff_f, amplitude_v, offset_hz)


def quadrature_factor(theta_rad):
    """1 + tan^2(theta), the cost of running the tanks off resonance by theta."""
    try:
        theta = float(theta_rad)
    except (TypeError, ValueError):
        raise PhaseNoiseError(f"theta is not a number ({theta_rad!r})") from None
    if not math.isfinite(theta) or abs(theta) >= math.pi / 2:
        raise PhaseNoiseError(f"theta must be finite and within +-90 degrees, got {theta_rad!r}")
    return 1 + math.tan(theta) ** 2


def am_pm_factor(ratio):
    """1 + r^2, with r the change of tank susceptance over that of conductance with amplitude.

    Noise in phase with the tank voltage moves the amplitude, and r of it
    reaches the phase. r equals tan(theta) while theta and C_eff stay put.
    """
    if not math.isfinite(ratio):
        raise PhaseNoiseError(f"AM-PM ratio is not finite ({ratio!r})")
    return 1 + ratio ** 2


def coupled_dbc(single_dbc, factor):
    """A single-tank term in the locked pair, halved and raised by the off-resonance factor."""
    return single_dbc + 10 * math.log10(LOCKED_PAIR * factor)


# ---------------------------------------------------------------- noise modulation
def cycle_weight(time_s, v_node, i_node, frequency_hz, c_node_f,
                 cycles=CYCLES, points=PHASE_POINTS):
    """Noise modulation w(phi) of one half-circuit from a forced-run record.

    The conduction current is the port current less c_node dv/dt, clipped at
    zero, over the last whole cycles of the record. It is sampled on a
    uniform phase grid that starts at the crest of the node voltage's
    fundamental and averaged over the cycles. Returns (phase, w), mean(w) = 1.
    """
    frequency_hz = _positive("frequency", frequency_hz)
    capacitance = 0.0 if c_node_f == 0 else _positive("node capacitance", c_node_f)
    try:
        time = np.asarray(time_s, dtype=float)
        voltage = np.asarray(v_node, dtype=float)
        current = np.asarray(i_node, dtype=float)
    except (TypeError, ValueError):
        raise PhaseNoiseError("forced record is not numeric") from None
    if time.ndim != 1 or not time.shape == voltage.shape == current.shape:
        raise PhaseNoiseError("time, voltage and current must be 1-D and of equal length")
    if not (np.isfinite(time).all() and np.isfinite(voltage).all() and np.isfinite(current).all()):
        raise PhaseNoiseError("forced record holds NaN or Inf")
    if len(time) < 2 or (np.diff(time) <= 0).any():
        raise PhaseNoiseError("forced record time is not increasing")

    period = 1 / frequency_hz
    start = time[-1] - cycles * period
    window = time >= start
    if start < time[0] or window.sum() < cycles * MIN_PER_CYCLE:
        raise PhaseNoiseError(f"forced record too short: needs {cycles} whole cycles with "
                              f"{MIN_PER_CYCLE} samples each, has {time[-1] - time[0]:.4g} s "
                              f"and {window.sum()} samples in the window")

    # Voltage crest from the fundamental over the window
    fine = np.linspace(start, time[-1], cycles * points, endpoint=False)
    v_fine = np.interp(fine, time, voltage)
    angle = 2 * np.pi * frequency_hz * fine
    cosine = np.mean(v_fine * np.cos(angle))
    sine = np.mean(v_fine * np.sin(angle))
    if math.hypot(cosine, sine) <= 0:
        raise PhaseNoiseError("node voltage has no fundamental at the given frequency")
    crest = math.atan2(sine, cosine)

    # Conduction current on the phase grid of each cycle
    slope = np.gradient(voltage, time)
    conduction = np.clip(current - capacitance * slope, 0, None)
    phase = 2 * np.pi * np.arange(points) / points
    first = math.ceil((2 * np.pi * frequency_hz * start - crest) / (2 * np.pi))
    samples = []
    for cycle in range(first, first + cycles):
        at = (phase + crest + 2 * np.pi * cycle) / (2 * np.pi * frequency_hz)
        if at[0] < start - 1e-6 * period or at[-1] > time[-1]:
            continue
        samples.append(np.interp(at, time, conduction))
    if len(samples) < cycles - 1:
        raise PhaseNoiseError("forced record too short for the phase grid")
    profile = np.mean(samples, axis=0)
    mean = float(np.mean(profile))
    if mean <= 0:
        raise PhaseNoiseError("the half-circuit never conducts in the forced record")
    return phase, profile / mean


def read_forced(path):
    """Columns of a wrdata forced-run record, by their lower-case names."""
    rows = [line.split() for line in _read_text(path).splitlines()
            if line.strip() and not line.lstrip().startswith("#")]
    if len(rows) < 2:
        raise PhaseNoiseError(f"{path}: empty forced record")
    header = [name.lower() for name in rows[0]]
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise PhaseNoiseError(f"{path}: row {number} has {len(row)} fields, "
                                  f"expected {len(header)}")
    try:
        data = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError:
        raise PhaseNoiseError(f"{path}: forced record is not numeric") from None
    if not np.isfinite(data).all():
        raise PhaseNoiseError(f"{path}: NaN or Inf in the forced record")
    return {name: data[:, index] for index, name in enumerate(header)}


def _read_text(path):
    try:
        return bias_noise._read(path)
    except bias_noise.BiasNoiseError as exc:
        raise PhaseNoiseError(str(exc)) from None


# ---------------------------------------------------------------- reading the noise runs
def read_raw(path):
    """Names and values (points by variables) of an ngspice ASCII rawfile."""
    lines = _read_text(path).splitlines()
    fields = {}
    for line in lines:
        if line.startswith("Variables:"):
            break
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
        names_at = lines.index("Variables:")
        values_at = lines.index("Values:")
    except (KeyError, ValueError):
        raise PhaseNoiseError(f"{path}: not an ASCII rawfile") from None
    if count < 2 or points < 1 or values_at != names_at + count + 1:
        raise PhaseNoiseError(f"{path}: header counts do not match the variable list")
    names = []
    for line in lines[names_at + 1:values_at]:
        parts = line.split()
        if len(parts) < 2:
            raise PhaseNoiseError(f"{path}: garbled variable line {line!r}")
        names.append(parts[1].lower())

    values = []
    for line in lines[values_at + 1:]:
        parts = line.split()
        if not parts:
            continue
        if len(parts) > 2:
            raise PhaseNoiseError(f"{path}: garbled value line {line!r}")
        try:
            values.append(float(parts[-1]))
        except ValueError:
            raise PhaseNoiseError(f"{path}: value {parts[-1]!r} is not a number") from None
    if len(values) != count * points:
        raise PhaseNoiseError(f"{path}: truncated, {len(values)} values for "
                              f"{count} variables and {points} points")
    data = np.array(values).reshape(points, count)
    if not np.isfinite(data).all():
        raise PhaseNoiseError(f"{path}: NaN or Inf in the noise densities")
    if (data < 0).any():
        raise PhaseNoiseError(f"{path}: negative noise density")
    if names[0] != "frequency" or (np.diff(data[:, 0]) <= 0).any():
        raise PhaseNoiseError(f"{path}: no increasing frequency scale")
    return names, data


def core_devices(listing_text):
    """MC, MS and tail devices of the I core, by their nets in the expanded listing.

    MC has one channel terminal on a tank node and the other on x1 or x2, MS
    runs from x1 or x2 to the tail node, the tail device from the tail node
    to the footer with its gate on VTAIL, and the footer from there to ground
    with its gate on AWAKE. The footer's noise reaches the tanks only through
    the tail current, so it joins the tail group. Drain and source are not
    told apart, because extraction may swap them.
    """
    groups = {"mc": [], "ms": [], "tail": []}
    footers = []
    for line in listing_text.splitlines():
        match = re.match(r"\s*\d+\s*:\s*(n\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", line, re.I)
        if not match:
            continue
        name, drain, gate, source, _ = (field.lower() for field in match.groups())
        channel = {drain, source}
        kinds = {CORE_NET.search(net).group(1) if CORE_NET.search(net) else net
                 for net in channel}
        if len(channel) != 2:
            continue
        if kinds & set(TANK_NODES) and kinds & {"x1", "x2"}:
            groups["mc"].append(name)
        elif "tail" in kinds and kinds & {"x1", "x2"}:
            groups["ms"].append(name)
        elif "tail" in kinds and "foot" in kinds and TAIL_GATE.search(gate):
            groups["tail"].append(name)
        elif "foot" in kinds and "0" in kinds and FOOT_GATE.search(gate):
            footers.append(name)
    if (not groups["mc"] or len(groups["mc"]) != len(groups["ms"]) or len(groups["tail"]) != 1
            or len(footers) != 1):
        raise PhaseNoiseError(f"I core devices not found by their nets: {len(groups['mc'])} MC, "
                              f"{len(groups['ms'])} MS, {len(groups['tail'])} tail, "
                              f"{len(footers)} footer")
    groups["tail"] += footers
    return groups


def group_density(names, data, devices, frequency_hz, white=False, path=""):
    """Power density (A^2/Hz) of a group of devices at frequency_hz.

    white leaves out every generator named flicker. Densities are
    interpolated on log-log axes, and the frequency must lie in the sweep.
    """
    frequency = data[:, 0]
    if not frequency[0] * (1 - 1e-9) <= frequency_hz <= frequency[-1] * (1 + 1e-9):
        raise PhaseNoiseError(f"{path}: {frequency_hz:g} Hz outside the sweep "
                              f"({frequency[0]:g} to {frequency[-1]:g} Hz)")
    power = np.zeros(len(frequency))
    for device in devices:
        total = f"onoise_{device}"
        if total not in names:
            raise PhaseNoiseError(f"{path}: no noise vector for {device}")
        if white:
            parts = [index for index, name in enumerate(names)
                     if name.startswith(total + "_") and not name.endswith(("_flicker", "_1overf"))]
            if not parts:
                raise PhaseNoiseError(f"{path}: no generators listed for {device}")
            power += (data[:, parts] ** 2).sum(axis=1)
        else:
            power += data[:, names.index(total)] ** 2
    if (power <= 0).any():
        raise PhaseNoiseError(f"{path}: the group {devices[0]}... has no noise")
    if len(frequency) == 1:
        return float(power[0])
    return float(np.exp(np.interp(math.log(frequency_hz), np.log(frequency), np.log(power))))


def _operating_point(folder):
    path = os.path.join(folder, OPERATING_POINT)
    try:
        point = bias_noise.read_operating_point(path)
    except bias_noise.BiasNoiseError as exc:
        raise PhaseNoiseError(str(exc)) from None
    for port in ("port_ip", "port_in"):
        if port not in point:
            raise PhaseNoiseError(f"{path}: lacks {port}")
        if abs(point[port]) < MIN_PORT_A:
            raise PhaseNoiseError(f"{path}: {port} is {point[port]:.3g} A, the core is off")
    return point


# ---------------------------------------------------------------- figures
def core_terms(folder, theta_rad, g_tank_s, c_diff_f, amplitude_v, f0_hz,
               forced_record_path, c_node_f, temperature_k, offset_hz=OFFSET_HZ,
               am_pm_ratio=0.0):
    """The core's own phase-noise terms from a noise_core.sp run and a forced record.

    Each term is formed for one tank, then halved for the locked pair and
    raised by 1 + tan^2(theta). Densities are from the I core at the DC
    operating point, so the result is an estimate.
    """
    f0_hz = _positive("f0", f0_hz)

    # The larger of 1 + tan^2(theta) and the measured 1 + r^2, because theta
    # and C_eff both move with amplitude in the forced runs
    factor = max(quadrature_factor(theta_rad), am_pm_factor(am_pm_ratio))
    _operating_point(folder)
    devices = core_devices(_read_text(os.path.join(folder, DEVICES)))

    diff_path = os.path.join(folder, DIFF_RAW)
    diff_names, diff_data = read_raw(diff_path)
    carrier_path = os.path.join(folder, CARRIER_RAW)
    carrier_names, carrier_data = read_raw(carrier_path)
    common_path = os.path.join(folder, COMMON_RAW)
    common_names, common_data = read_raw(common_path)

    # White noise near f0 is what the fundamental of the ISF converts, so the
    # MS and MC terms use the densities there. The sweep about the offset
    # gives the flicker and the low-frequency figures for comparison.
    def density(group, white):
        return group_density(diff_names, diff_data, devices[group], offset_hz, white, diff_path)

    s_ms = group_density(carrier_names, carrier_data, devices["ms"], f0_hz, True, carrier_path)
    s_mc = group_density(carrier_names, carrier_data, devices["mc"], f0_hz, True, carrier_path)
    offset_ms = density("ms", True)
    offset_mc = density("mc", True)
    flicker_ms = density("ms", False) - offset_ms
    flicker_mc = density("mc", False) - offset_mc
    s_tail = group_density(common_names, common_data, devices["tail"], 2 * f0_hz, False, common_path)
    s_tail_white = group_density(common_names, common_data, devices["tail"], 2 * f0_hz, True,
                                 common_path)

    # Noise modulation of both I half-circuits
    record = read_forced(forced_record_path)
    weights = []
    for node, (voltage, current) in FORCED_COLUMNS.items():
        if "time" not in record or voltage not in record or current not in record:
            raise PhaseNoiseError(f"{forced_record_path}: lacks time, {voltage} or {current}")
        weights.append(cycle_weight(record["time"], record[voltage], record[current],
                                    f0_hz, c_node_f))
    gamma = float(np.mean([effective_gamma(phase, w) for phase, w in weights]))

    tank_single = tank_term_dbc(g_tank_s, c_diff_f, amplitude_v, offset_hz, temperature_k)
    ms_single = device_term_dbc(s_ms, weights, c_diff_f, amplitude_v, offset_hz)
    mc_single = device_term_dbc(s_mc, weights, c_diff_f, amplitude_v, offset_hz)
    tail_single = tail_term_dbc(s_tail, c_diff_f, amplitude_v, offset_hz)

    figures = {}
    figures["theta_deg"] = math.degrees(theta_rad)
    figures["am_pm_ratio"] = am_pm_ratio
    figures["tan_theta_factor_db"] = 10 * math.log10(quadrature_factor(theta_rad))
    figures["am_pm_factor_db"] = 10 * math.log10(am_pm_factor(am_pm_ratio))
    figures["quadrature_factor"] = factor
    figures["quadrature_factor_db"] = 10 * math.log10(factor)
    figures["pn_tank_dbc"] = coupled_dbc(tank_single, factor)
    figures["pn_ms_dbc"] = coupled_dbc(ms_single, factor)
    figures["pn_mc_dbc"] = coupled_dbc(mc_single, factor)
    figures["pn_tail2f_dbc"] = coupled_dbc(tail_single, factor)
    figures["pn_core_dbc"] = bias_noise.sum_dbc(
        [figures[name] for name in ("pn_tank_dbc", "pn_ms_dbc", "pn_mc_dbc", "pn_tail2f_dbc")])
    figures["single_tank_loss_dbc"] = tank_single
    figures["gamma_ms"] = gamma
    figures["gamma_mc"] = gamma
    figures["gamma_tail"] = tail_gamma()
    figures["noise_tank_pa"] = math.sqrt(4 * BOLTZMANN * temperature_k * g_tank_s) * 1e12
    figures["noise_ms_pa"] = math.sqrt(s_ms) * 1e12
    figures["noise_mc_pa"] = math.sqrt(s_mc) * 1e12
    figures["noise_ms_offset_pa"] = math.sqrt(offset_ms) * 1e12
    figures["noise_mc_offset_pa"] = math.sqrt(offset_mc) * 1e12
    figures["noise_ms_flicker_pa"] = math.sqrt(max(flicker_ms, 0)) * 1e12
    figures["noise_mc_flicker_pa"] = math.sqrt(max(flicker_mc, 0)) * 1e12
    figures["noise_tail_2f0_pa"] = math.sqrt(s_tail) * 1e12
    figures["tail_flicker_share"] = max(s_tail - s_tail_white, 0) / s_tail
    return figures


TERMS = ("pn_tank_dbc", "pn_ms_dbc", "pn_mc_dbc", "pn_tail2f_dbc")


def noise_spectrum_db(offsets_hz, figures, offset_hz=OFFSET_HZ):
    """Each term and their sum against offset, on the 1/df^2 slope of the 1 MHz value."""
    offsets = np.asarray(offsets_hz, dtype=float)
    if offsets.size == 0 or not np.isfinite(offsets).all() or (offsets <= 0).any():
        raise PhaseNoiseError("offsets must be positive and finite")
    slope = 20 * np.log10(offset_hz / offsets)
    spectra = {}
    for name in TERMS:
        if name not in figures or not math.isfinite(figures[name]):
            raise PhaseNoiseError(f"figure {name} missing or not finite")
        spectra[name] = figures[name] + slope
    spectra["pn_core_dbc"] = 10 * np.log10(sum(10 ** (spectra[name] / 10) for name in TERMS))
    return spectra
