# ----------------------------------------------------------------------------
# iq.py
# I/Q phase, amplitude and frequency from tank waveforms
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import least_squares

# ---------------------------------------------------------------- limits
WINDOW_S                 = 2e-9     # end window before rounding to whole cycles
MIN_CYCLES               = 8
HARMONICS                = 3        # fundamental, 2nd and 3rd
GRID_POINTS_PER_CYCLE    = 64
MIN_RAW_POINTS_PER_CYCLE = 10       # 8 a cycle already biases the lag by 0.06 deg
MIN_POINTS               = 16
SETTLE_AMPLITUDE_TOL     = 0.03     # first against second half of the window
SETTLE_FREQUENCY_TOL     = 0.003
MIN_AMPLITUDE_V          = 1e-3     # below this a signal counts as flat
MAX_RESIDUAL_FRACTION    = 0.25     # fit residual rms against fundamental rms
SETTLE_FRACTION          = 0.9      # start-up envelope threshold
HYSTERESIS_FRACTION      = 0.2      # zero-crossing hysteresis against peak
FREQUENCY_SEARCH         = 0.02     # relative span of the frequency refinement

TANK_COLUMNS             = ("v(ip)", "v(in)", "v(qp)", "v(qn)")
LO_COLUMNS               = ("v(loip)", "v(loin)", "v(loqp)", "v(loqn)")
TUNING_CODES             = range(8)
TUNING_LEVELS            = (0, 1)   # vtune_frac at the varactor ends


class IQError(Exception):
    """Bad or unusable waveform data."""


# ---------------------------------------------------------------- reading waveforms
@dataclass(frozen=True)
class Record:
    source: str
    time: np.ndarray
    columns: dict

    def column(self, name):
        key = name.lower()
        if key not in self.columns:
            raise IQError(f"{self.source}: missing column {name}")
        return self.columns[key]

    def differential(self, plus, minus):
        return self.column(plus) - self.column(minus)


def _read_text(path):
    try:
        with open(path, "r", encoding="ascii", errors="replace") as handle:
            return handle.read()
    except FileNotFoundError:
        raise IQError(f"{path}: file not found") from None
    except OSError as exc:
        raise IQError(f"{path}: cannot read ({exc.strerror})") from None


def _content_lines(text):
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped and not stripped.startswith("#"):
            yield number, stripped


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_record(path, required=TANK_COLUMNS):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    text = _read_text(path)
    if not text.strip():
        raise IQError(f"{path}: empty file")

    lines = _content_lines(text)
    header = next(lines, None)
    if header is None:
        raise IQError(f"{path}: no data, only comments")
    header_number, header_text = header
    names = [name.lower() for name in header_text.split()]
    if all(_is_number(name) for name in names):
        raise IQError(f"{path}: no header line (line {header_number} holds numbers)")
    if names[0] != "time":
        raise IQError(f"{path}: first column is '{names[0]}', expected 'time'")
    for name in required:
        if name.lower() not in names:
            raise IQError(f"{path}: missing column {name}")

    # Field counts first, then one bulk conversion
    width = len(names)
    tokens = []
    numbers = []
    for number, line in lines:
        fields = line.split()
        if len(fields) != width:
            raise IQError(f"{path}: line {number} has {len(fields)} fields, "
                          f"expected {width} (truncated or garbled row)")
        tokens.extend(fields)
        numbers.append(number)
    if len(numbers) < MIN_POINTS:
        raise IQError(f"{path}: too few points ({len(numbers)}, need {MIN_POINTS})")

    try:
        data = np.array(tokens, dtype=float).reshape(-1, width)
    except ValueError:
        for index, token in enumerate(tokens):
            if not _is_number(token):
                raise IQError(f"{path}: line {numbers[index // width]} field "
                              f"'{token}' is not a number") from None
        raise

    bad = ~np.isfinite(data)
    if bad.any():
        row, col = np.argwhere(bad)[0]
        raise IQError(f"{path}: line {numbers[row]} has NaN or Inf in {names[col]}")

    time = data[:, 0]
    steps = np.diff(time)
    if (steps <= 0).any():
        row = int(np.argmax(steps <= 0)) + 1
        raise IQError(f"{path}: time not strictly increasing at line {numbers[row]}")

    columns = {name: data[:, index] for index, name in enumerate(names) if index}
    return Record(source=str(path), time=time, columns=columns)


def read_enable_time(path):
    """Enable edge time in seconds from a file holding one number."""
    text = _read_text(path)
    tokens = [token for _, line in _content_lines(text) for token in line.split()]
    if not tokens:
        raise IQError(f"{path}: empty file")
    if len(tokens) != 1:
        raise IQError(f"{path}: expected one number, found {len(tokens)} fields")
    if not _is_number(tokens[0]) or not math.isfinite(float(tokens[0])):
        raise IQError(f"{path}: '{tokens[0]}' is not a finite number")
    return float(tokens[0])


# ---------------------------------------------------------------- harmonic fit
@dataclass(frozen=True)
class Tone:
    amplitude: float       # fundamental, V peak
    phase: float           # rad, cosine phase at the fit reference time
    offset: float
    harmonics: tuple       # 2nd and 3rd amplitudes, V peak
    residual_rms: float


@dataclass(frozen=True)
class Fit:
    frequency: float
    start: float
    stop: float
    reference_time: float
    tones: dict

    @property
    def cycles(self):
        return (self.stop - self.start) * self.frequency


def estimate_frequency(time, values, start, stop, source="signal"):
    """Frequency from the median period between upward zero crossings."""
    inside = (time >= start) & (time <= stop)
    t = time[inside]
    x = values[inside] - np.mean(values[inside])
    peak = np.max(np.abs(x)) if x.size else 0.0
    if peak < MIN_AMPLITUDE_V:
        raise IQError(f"{source}: flat signal, no oscillation "
                      f"(peak {peak * 1e3:.3g} mV)")

    # Crossings count only after the signal has passed the low threshold,
    # so noise near zero cannot add spurious ones.
    level = HYSTERESIS_FRACTION * peak
    state = np.where(x < -level, -1, np.where(x > level, 1, 0))
    marked = np.flatnonzero(state)
    change = np.flatnonzero((state[marked[:-1]] < 0) & (state[marked[1:]] > 0))
    candidates = np.flatnonzero((x[:-1] < 0) & (x[1:] >= 0))

    crossings = []
    for low, high in zip(marked[change], marked[change + 1]):
        position = np.searchsorted(candidates, high) - 1
        if position < 0 or candidates[position] < low:
            continue
        i = candidates[position]
        crossings.append(t[i] - x[i] * (t[i + 1] - t[i]) / (x[i + 1] - x[i]))

    if len(crossings) < 3:
        raise IQError(f"{source}: flat signal, no oscillation "
                      f"({len(crossings)} zero crossings)")
    return 1.0 / float(np.median(np.diff(crossings)))


def resample(time, values, start, stop, points):
    """Cubic-spline values on a uniform grid of points over [start, stop)."""
    first = max(int(np.searchsorted(time, start)) - 3, 0)
    last = min(int(np.searchsorted(time, stop)) + 3, time.size)
    spline = CubicSpline(time[first:last], values[first:last])
    grid = start + (stop - start) * np.arange(points) / points
    return grid, spline(grid)


def _design(t, omega):
    columns = [np.ones_like(t)]
    for k in range(1, HARMONICS + 1):
        columns += [np.cos(k * omega * t), np.sin(k * omega * t)]
    return np.column_stack(columns)


def _project(t, samples, omega):
    design = _design(t, omega)
    coefficients, *_ = np.linalg.lstsq(design, samples, rcond=None)
    return coefficients, samples - design @ coefficients


def fit_tones(time, signals, start, stop, frequency_guess, source="signal"):
    """Joint fit of fundamental, 2nd, 3rd and offset at one refined frequency.

    signals maps a label to values on the raw time points. Phases refer to
    the window centre.
    """
    cycles = (stop - start) * frequency_guess
    points = max(int(round(cycles * GRID_POINTS_PER_CYCLE)), 4 * GRID_POINTS_PER_CYCLE)
    raw_points = np.count_nonzero((time >= start) & (time <= stop))
    if raw_points < MIN_RAW_POINTS_PER_CYCLE * cycles:
        raise IQError(f"{source}: too few points in the fit window "
                      f"({raw_points} for {cycles:.1f} cycles)")

    labels = list(signals)
    samples = np.column_stack([resample(time, signals[label], start, stop, points)[1]
                               for label in labels])
    centre = 0.5 * (start + stop)
    t = start + (stop - start) * np.arange(points) / points - centre

    # Variable projection, so only the frequency is nonlinear. x is the
    # relative frequency offset in units of 1e-3 to keep the step well scaled.
    def residual(x):
        omega = 2 * np.pi * frequency_guess * (1 + 1e-3 * x[0])
        return _project(t, samples, omega)[1].ravel()

    bound = FREQUENCY_SEARCH * 1e3
    result = least_squares(residual, x0=[0.0], bounds=([-bound], [bound]),
                           xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=100)
    frequency = frequency_guess * (1 + 1e-3 * result.x[0])
    coefficients, error = _project(t, samples, 2 * np.pi * frequency)

    tones = {}
    for index, label in enumerate(labels):
        c = coefficients[:, index]
        tones[label] = Tone(
            amplitude=float(math.hypot(c[1], c[2])),
            phase=float(math.atan2(-c[2], c[1])),
            offset=float(c[0]),
            harmonics=tuple(float(math.hypot(c[2 * k - 1], c[2 * k]))
                            for k in range(2, HARMONICS + 1)),
            residual_rms=float(np.sqrt(np.mean(error[:, index] ** 2))),
        )
    return Fit(frequency=float(frequency), start=float(start), stop=float(stop),
               reference_time=float(centre), tones=tones)


def check_settled(time, signals, fit, source="signal"):
    """Refuse a record whose two half windows disagree in amplitude or frequency."""
    middle = 0.5 * (fit.start + fit.stop)
    first = fit_tones(time, signals, fit.start, middle, fit.frequency, source)
    second = fit_tones(time, signals, middle, fit.stop, fit.frequency, source)

    change = abs(second.frequency - first.frequency) / fit.frequency
    if change > SETTLE_FREQUENCY_TOL:
        raise IQError(f"{source}: record not settled, frequency changes by "
                      f"{change * 100:.2f}% across the fit window "
                      f"(limit {SETTLE_FREQUENCY_TOL * 100:g}%)")
    for label in signals:
        a1 = first.tones[label].amplitude
        a2 = second.tones[label].amplitude
        change = abs(a2 - a1) / max(a1, a2)
        if change > SETTLE_AMPLITUDE_TOL:
            raise IQError(f"{source}: record not settled, {label} amplitude changes by "
                          f"{change * 100:.1f}% across the fit window "
                          f"(limit {SETTLE_AMPLITUDE_TOL * 100:g}%)")


def fit_end_window(time, signals, source="signal", window=WINDOW_S):
    """Settled fit over whole cycles at the end of the record."""
    stop = time[-1]
    span = min(window, stop - time[0])
    labels = list(signals)
    guesses = [estimate_frequency(time, signals[label], stop - span, stop,
                                  f"{source} ({label})") for label in labels]
    frequency = guesses[0]

    # Align to whole cycles, then again at the refined frequency
    fit = None
    for _ in range(2):
        cycles = math.floor(span * frequency * (1 + 1e-9))
        if cycles * (1 - 1e-9) > (stop - time[0]) * frequency:
            cycles -= 1
        if cycles < MIN_CYCLES:
            raise IQError(f"{source}: record too short, {cycles} whole cycles in the "
                          f"fit window (need {MIN_CYCLES})")
        fit = fit_tones(time, signals, stop - cycles / frequency, stop, frequency, source)
        frequency = fit.frequency

    for label, tone in fit.tones.items():
        if tone.amplitude < MIN_AMPLITUDE_V:
            raise IQError(f"{source}: flat signal, {label} amplitude "
                          f"{tone.amplitude * 1e3:.3g} mV")

    check_settled(time, signals, fit, source)

    for label, tone in fit.tones.items():
        if tone.residual_rms > MAX_RESIDUAL_FRACTION * tone.amplitude / math.sqrt(2):
            raise IQError(f"{source}: {label} is not a periodic tone at "
                          f"{fit.frequency / 1e9:.4f} GHz (fit residual "
                          f"{tone.residual_rms * 1e3:.3g} mV rms)")
    return fit


def wrap_deg(angle):
    """Angle in degrees wrapped to (-180, 180]."""
    return 180.0 - (180.0 - angle) % 360.0


def lag_deg(fit, lead="I", lag="Q"):
    """Phase in degrees by which the second tone lags the first."""
    return wrap_deg(math.degrees(fit.tones[lead].phase - fit.tones[lag].phase))


def imbalance_db(amplitude_i, amplitude_q):
    return 20.0 * math.log10(amplitude_i / amplitude_q)


# ---------------------------------------------------------------- quadrature records
def quadrature_signals(record, columns=TANK_COLUMNS):
    ip, im, qp, qm = columns
    return {"I": record.differential(ip, im), "Q": record.differential(qp, qm)}


def fit_quadrature(record, columns=TANK_COLUMNS, window=WINDOW_S):
    return fit_end_window(record.time, quadrature_signals(record, columns),
                          record.source, window)


def measure_tanks(path, window=WINDOW_S):
    """Frequency in Hz and lag in degrees of a tank record."""
    fit = fit_quadrature(read_record(path, TANK_COLUMNS), TANK_COLUMNS, window)
    return fit.frequency, lag_deg(fit)


# ---------------------------------------------------------------- start-up
def amplitude_envelope(time, values, frequency, start, stop):
    """Fundamental amplitude of each whole cycle in [start, stop], aligned to stop.

    Returns the cycle centre times and amplitudes in time order.
    """
    period = 1.0 / frequency
    count = int(math.floor((stop - start) / period))
    if count < 1:
        return np.empty(0), np.empty(0)
    starts = stop - period * np.arange(count, 0, -1)
    phase = np.arange(GRID_POINTS_PER_CYCLE) / GRID_POINTS_PER_CYCLE
    grid = starts[:, None] + period * phase[None, :]
    spline = CubicSpline(time, values)
    samples = spline(grid)

    # Single-cycle DFT, so offset and harmonics drop out of the envelope
    angle = 2 * np.pi * phase
    real = 2 * np.mean(samples * np.cos(angle), axis=1)
    imag = 2 * np.mean(samples * np.sin(angle), axis=1)
    return starts + 0.5 * period, np.hypot(real, imag)


def settle_time(time, values, frequency, final_amplitude, edge, source="signal"):
    """Time after edge at which the cycle envelope reaches and stays at 90%."""
    centres, envelope = amplitude_envelope(time, values, frequency, edge, time[-1])
    if centres.size == 0:
        raise IQError(f"{source}: no whole cycle after the enable edge")
    threshold = SETTLE_FRACTION * final_amplitude
    below = np.flatnonzero(envelope < threshold)
    if below.size == 0:
        return float(centres[0] - edge)
    last = below[-1]
    if last == centres.size - 1:
        raise IQError(f"{source}: envelope never reaches "
                      f"{SETTLE_FRACTION * 100:g}% of the final amplitude")
    e0, e1 = envelope[last], envelope[last + 1]
    crossing = centres[last] + (threshold - e0) / (e1 - e0) * (centres[last + 1] - centres[last])
    return float(crossing - edge)


# ---------------------------------------------------------------- benches
def bench_main(directory):
    frequency, lag = measure_tanks(os.path.join(directory, "tanks.txt"))
    return {"freq_ghz": frequency / 1e9, "lag_deg": lag}


def bench_startup(directory):
    path = os.path.join(directory, "tanks.txt")
    edge_path = os.path.join(directory, "enable.txt")
    record = read_record(path, TANK_COLUMNS)
    edge = read_enable_time(edge_path)
    if not record.time[0] <= edge < record.time[-1]:
        raise IQError(f"{edge_path}: enable edge {edge:.4g} s lies outside the record "
                      f"({record.time[0]:.4g} to {record.time[-1]:.4g} s)")

    signals = quadrature_signals(record)
    fit = fit_end_window(record.time, signals, record.source)
    settle = max(settle_time(record.time, signals[label], fit.frequency,
                             fit.tones[label].amplitude, edge, f"{path} ({label})")
                 for label in signals)
    return {"settle_ns": settle * 1e9, "lag_deg": lag_deg(fit)}


def _tank_and_lo_fits(directory):
    tanks = read_record(os.path.join(directory, "tanks.txt"), TANK_COLUMNS)
    lo = read_record(os.path.join(directory, "lo.txt"), LO_COLUMNS)
    return fit_quadrature(tanks), fit_quadrature(lo, LO_COLUMNS)


def bench_phase(directory):
    # Error at the LO outputs, where the mixer sees it, so follower mismatch counts
    tanks, lo = _tank_and_lo_fits(directory)
    lag = lag_deg(lo)
    return {"error_deg": lag - 90.0,
            "lag_deg": lag,
            "imbalance_db": imbalance_db(lo.tones["I"].amplitude, lo.tones["Q"].amplitude)}


def tuning_record(directory, code, level):
    return os.path.join(directory, f"tune_c{code}_v{level}.txt")


def bench_tuning(directory):
    frequency = {}
    lags = []
    for code in TUNING_CODES:
        for level in TUNING_LEVELS:
            frequency[code, level], lag = measure_tanks(tuning_record(directory, code, level))
            lags.append(lag)

    # Higher code is more capacitance, so code k+1 must reach up to code k
    overlaps = [frequency[code + 1, 1] - frequency[code, 0] for code in TUNING_CODES[:-1]]
    return {"f_full_ghz": frequency[7, 0] / 1e9,
            "f_min_ghz": frequency[0, 1] / 1e9,
            "overlap_mhz": min(overlaps) / 1e6,
            "lag_min_deg": min(lags),
            "lag_max_deg": max(lags)}


def bench_lo(directory):
    tanks, lo = _tank_and_lo_fits(directory)
    return {"drive_i_vpk": lo.tones["I"].amplitude,
            "drive_q_vpk": lo.tones["Q"].amplitude,
            "lag_deg": lag_deg(tanks)}


BENCHES = {
    "main":    bench_main,
    "startup": bench_startup,
    "phase":   bench_phase,
    "tuning":  bench_tuning,
    "lo":      bench_lo,
}


# ---------------------------------------------------------------- command line
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m modquad.iq",
        description="Print modquad figures from the waveforms a testbench wrote.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", dest="directory",
                        default=os.environ.get("SIGNOFF_DIR", "."),
                        help="folder holding the waveform files (default $SIGNOFF_DIR or .)")
    arguments = parser.parse_args(argv)

    # Every figure is computed before any is printed, so a failure prints none
    try:
        figures = BENCHES[arguments.bench](arguments.directory)
    except IQError as exc:
        print(f"modquad.iq {arguments.bench}: error: {exc}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
