# ----------------------------------------------------------------------------
# modes.py
# Power-down stop, restart and wake benches
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass

import numpy as np

from modquad import decks, iq

# ---------------------------------------------------------------- timing
# Times in seconds. Decks that continue a state count time from its end.
RUN_PD_S          = 20e-9      # PD rises in RUN, steady since about 15 ns
STOP_RECORD_S     = 20e-9      # 2 ps record after the PD edge
STOP_RETRY_S      = 60e-9      # the same when the tanks still ring at its end
SLEEP_S           = 40e-6      # SLEEP after the stop
CURRENT_WINDOW_S  = 5e-6       # sleep current, mean over the end of SLEEP
PD_WIDTH_S        = 1e-6       # between 50% points of the PD source
WAKE_LIMIT_S      = 10e-6      # PD low to the bias in band, at most
SETTLED_WINDOW_S  = 1e-6       # end of the wake, where the lines have settled
PAUSE_SLACK_S     = 20e-9      # one coarse step
RESTART_TAIL_S    = 20e-9      # after the envelope first reaches 10%
RESTART_LIMIT_S   = 100e-9
WAKE_PD_S         = 100e-9     # PD falls from SLEEP, wake_start
ENABLE_DELAY_S    = 10e-6      # PD low to EN, wake_start
ENABLE_EDGE_S     = 0.2e-9     # EN and seeds in a continued deck, as in startup.sp

# ---------------------------------------------------------------- levels
STOP_FRACTION     = 0.01       # of the RUN envelope
RESTART_FRACTION  = 0.10
BIAS_BAND         = 0.02       # VTAIL and VBSW against their settled wake values
QUIET_S           = 5e-9       # envelope below STOP_FRACTION before a record ends
QUIET_V           = 1e-4       # tank swing when a quiet deck hands over, a tenth of a seed
SEED_V            = 1e-3

# ---------------------------------------------------------------- files
TEMPLATES         = os.path.join("benches", "modes")
STATE             = "state.ic"
CARRIED           = "carried.ic"
ROW_PARAMETERS    = ("code", "vtune_frac", "dvi", "dvq")
SEEDS             = ("dvi", "dvq")
PD_COLUMNS        = ("v(pd)",)
BIAS_LINES        = ("v(xdut.vtail)", "v(xdut.vbsw)")
WAKE_COLUMNS      = iq.TANK_COLUMNS + PD_COLUMNS + BIAS_LINES
CURRENT           = "i(vdd)"

# Node voltages are the whole state of the circuit but for the coil currents,
# because the device charges are quasi-static. The tank ports and the coils'
# inner nodes are left to the operating point, which sets them and the coil
# currents together. That is exact while the tanks are quiet and the coils
# carry only the cores' DC current. Clamped, a node pair across a coil would
# short it.
HELD_BACK         = re.compile(r"(?i)^(ip|in|qp|qn|xcoil\..+)$")
IC_LINE           = re.compile(r"(?i)^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)$")
IC_TIME           = re.compile(r"(?i)^\*\s*recorded at simulation time:\s*(\S+)$")


class ModesError(Exception):
    """A deck, record or state that a mode bench cannot use."""


class RingingError(ModesError):
    """Tanks that still ring too near the end of a record."""


# ---------------------------------------------------------------- state hand-over
@dataclass(frozen=True)
class State:
    text: str          # .ic lines carried over
    time: float        # simulation time at which the state was written
    held_back: tuple   # node names left to the operating point


def carried_state(text, source="state"):
    """The .ic lines that ngspice's wrnodev wrote, less the tank and coil nodes."""
    time = None
    kept = []
    held = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("*"):
            match = IC_TIME.match(stripped)
            if match:
                time = _finite(match.group(1), f"{source}: line {number}")
            continue
        match = IC_LINE.match(stripped)
        if not match:
            raise ModesError(f"{source}: line {number} is not an .ic line (garbled or cut)")
        node, value = match.groups()
        _finite(value, f"{source}: line {number}")
        if HELD_BACK.match(node):
            held.append(node.lower())
        else:
            kept.append(stripped)

    if time is None:
        raise ModesError(f"{source}: no 'Recorded at simulation time' line")
    missing = sorted({"ip", "in", "qp", "qn"} - set(held))
    if missing:
        raise ModesError(f"{source}: no state for {', '.join(missing)} (truncated?)")
    if not any(node.startswith("xcoil.") for node in held):
        raise ModesError(f"{source}: no coil nodes (truncated?)")
    if not kept:
        raise ModesError(f"{source}: no node to carry over")
    return State(text="\n".join(kept) + "\n", time=time, held_back=tuple(sorted(set(held))))


def _finite(token, where):
    try:
        value = float(token)
    except ValueError:
        raise ModesError(f"{where}: '{token}' is not a number") from None
    if not math.isfinite(value):
        raise ModesError(f"{where}: '{token}' is not finite")
    return value


def read_state(folder):
    path = os.path.join(folder, STATE)
    return carried_state(decks.read_text(path), path)


def check_hand_over(state, record):
    """A state must be the last point of the record written beside it."""
    end = record.time[-1]
    if abs(state.time - end) > 1e-5 * end:
        raise ModesError(f"{record.source}: ends at {end:.6g} s but its state was written "
                         f"at {state.time:.6g} s")


# ---------------------------------------------------------------- edges and envelopes
def crossing(time, values, level, rising, source="record"):
    """First time at which values cross level in the given direction, linear between points."""
    above = values >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    if index.size == 0:
        direction = "rises" if rising else "falls"
        raise ModesError(f"{source}: never {direction} through {level:.4g} V")
    i = index[0]
    return float(time[i] + (level - values[i]) * (time[i + 1] - time[i])
                 / (values[i + 1] - values[i]))


def pd_edge(record, vdd, rising):
    """PD edge at 50% of VDD on the PD pin."""
    return crossing(record.time, record.column("v(pd)"), 0.5 * vdd, rising,
                    f"{record.source} (v(pd))")


def run_fit(record, edge):
    """Settled RUN tones over whole cycles just before the PD edge."""
    inside = record.time <= edge
    signals = {label: values[inside] for label, values in iq.quadrature_signals(record).items()}
    return iq.fit_end_window(record.time[inside], signals, f"{record.source} (RUN before PD)")


def decay_time(time, values, frequency, amplitude, edge, source="signal"):
    """Time after edge from which the cycle envelope stays below STOP_FRACTION of amplitude."""
    centres, envelope = iq.amplitude_envelope(time, values, frequency, edge, time[-1])
    if centres.size == 0:
        raise ModesError(f"{source}: no whole cycle after the PD edge")
    threshold = STOP_FRACTION * amplitude
    above = np.flatnonzero(envelope >= threshold)
    if above.size == 0:
        stop = centres[0]
    else:
        last = above[-1]
        if last == centres.size - 1:
            raise RingingError(f"{source}: envelope still above {STOP_FRACTION * 100:g}% of "
                               f"RUN ({envelope[-1] * 1e3:.3g} mV) at the end of the record")
        e0, e1 = envelope[last], envelope[last + 1]
        stop = centres[last] + (e0 - threshold) / (e0 - e1) * (centres[last + 1] - centres[last])
    if time[-1] - stop < QUIET_S:
        raise RingingError(f"{source}: record ends {(time[-1] - stop) * 1e9:.3g} ns after the "
                           f"envelope falls below {STOP_FRACTION * 100:g}% of RUN "
                           f"(need {QUIET_S * 1e9:g} ns)")
    return float(stop - edge)


def stop_time(record, vdd):
    """Time from the PD edge until both tank envelopes stay below 1% of RUN, and the RUN fit."""
    edge = pd_edge(record, vdd, rising=True)
    fit = run_fit(record, edge)
    signals = iq.quadrature_signals(record)
    stop = max(decay_time(record.time, signals[label], fit.frequency, fit.tones[label].amplitude,
                          edge, f"{record.source} ({label})")
               for label in signals)
    return stop, fit


def check_quiet(record, limits, what):
    """Refuse a record in which a tank swings at or above its limit."""
    for label, values in iq.quadrature_signals(record).items():
        peak = float(np.max(np.abs(values)))
        if peak >= limits[label]:
            raise ModesError(f"{record.source}: {label} tank swings {peak * 1e3:.3g} mV "
                             f"{what} (limit {limits[label] * 1e3:.3g} mV)")


def first_reach(time, values, frequency, amplitude, fraction, source="signal"):
    """Centre of the first whole cycle whose envelope reaches fraction of amplitude."""
    centres, envelope = iq.amplitude_envelope(time, values, frequency, time[0], time[-1])
    index = np.flatnonzero(envelope >= fraction * amplitude)
    if index.size == 0:
        raise ModesError(f"{source}: envelope never reaches {fraction * 100:g}% of RUN")
    return float(centres[index[0]])


def mean_current(record, window):
    """Time-weighted mean of i(vdd) over the last window of the record, in A drawn."""
    time = record.time
    current = record.column(CURRENT)
    start = time[-1] - window
    if start < time[0]:
        raise ModesError(f"{record.source}: record of {(time[-1] - time[0]) * 1e6:.3g} us is "
                         f"shorter than the {window * 1e6:g} us current window")
    grid = np.concatenate(([start], time[time > start]))
    values = np.interp(grid, time, current)
    return -float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / window)


def check_operating_point(folder):
    """A deck whose operating point fell back to a transient one is refused."""
    log = decks.read_text(os.path.join(folder, "run.log"))
    if re.search(r"(?i)transient op started", log):
        raise ModesError(f"{folder}/run.log: the operating point failed and ngspice took a "
                         f"transient one, which can leave a branch latched")


# ---------------------------------------------------------------- decks
class Bench:
    """Renders the mode decks and runs them one after another in their own folders."""

    def __init__(self, root, directory, header, netlist, vdd, settings):
        self.root = root
        self.directory = directory
        self.header = header
        self.netlist = netlist
        self.netlist_text = decks.read_text(netlist)
        self.vdd = vdd
        self.circuit = {name: value for name, value in settings.items() if name not in SEEDS}
        self.seeds = {name: value for name, value in settings.items() if name in SEEDS}

    def folder(self, name):
        return os.path.join(self.directory, name)

    def run(self, template, folder, params, state=None):
        generated = {}
        if state is not None:
            os.makedirs(self.folder(folder), exist_ok=True)
            generated[CARRIED] = os.path.join(self.folder(folder), CARRIED)
            with open(generated[CARRIED], "w", encoding="ascii") as handle:
                handle.write(state.text)
        values = {name: _spice(value) for name, value in dict(self.circuit, **params).items()}
        text = decks.render(os.path.join(self.root, TEMPLATES, template), self.header,
                            self.netlist, generated, values, self.netlist_text)
        decks.simulate(text, self.folder(folder))
        check_operating_point(self.folder(folder))
        return self.folder(folder)

    def record(self, folder, name, required):
        return iq.read_record(os.path.join(self.folder(folder), name), required)


def _spice(value):
    return value if isinstance(value, str) else f"{value:.9g}"


# ---------------------------------------------------------------- RUN into PD
def run_into_pd(bench, top, columns):
    """RUN from enable into PD high, the record long enough for the tanks to fall quiet."""
    # A short record first, and a longer one only when the tanks still ring at its end
    for length in (STOP_RECORD_S, STOP_RETRY_S):
        folder = bench.run("run_stop.sp", "run",
                           dict(bench.seeds, tpd=RUN_PD_S, pdtop=top, tstop=RUN_PD_S + length))
        run = bench.record("run", "run.txt", columns)
        try:
            stop, fit = stop_time(run, bench.vdd)
            break
        except RingingError:
            if length == STOP_RETRY_S:
                raise
    state = read_state(folder)
    check_hand_over(state, run)
    return run, state, stop, fit


# ---------------------------------------------------------------- pd_stop
def bench_pd_stop(bench):
    run, state, stop, fit = run_into_pd(bench, 1, iq.TANK_COLUMNS + PD_COLUMNS)

    bench.run("sleep.sp", "sleep", {"tsleep": SLEEP_S}, state)
    sleep = bench.record("sleep", "sleep.txt", iq.TANK_COLUMNS + (CURRENT,))
    check_quiet(sleep, {label: STOP_FRACTION * tone.amplitude
                        for label, tone in fit.tones.items()}, "in SLEEP")
    return {"stop_ns": stop * 1e9, "sleep_ua": mean_current(sleep, CURRENT_WINDOW_S) * 1e6}


# ---------------------------------------------------------------- pd_restart
def bench_pd_restart(bench):
    run, state, _, fit = run_into_pd(bench, PD_WIDTH_S - 100e-12, iq.TANK_COLUMNS + PD_COLUMNS)
    amplitude = {label: tone.amplitude for label, tone in fit.tones.items()}

    # The whole wake, then the same deck paused once the lines are up
    fall = RUN_PD_S + PD_WIDTH_S - run.time[-1]
    latest = fall + WAKE_LIMIT_S
    bench.run("wake.sp", "wake", {"tfall": fall, "tmax": latest}, state)
    wake = bench.record("wake", "wake.txt", WAKE_COLUMNS)
    pd_low = pd_edge(wake, bench.vdd, rising=False)
    up = bias_up_time(wake, pd_low, latest)

    folder = bench.run("wake.sp", "bias_up", {"tfall": fall, "tmax": latest, "tup": up}, state)
    paused = bench.record("bias_up", "wake.txt", WAKE_COLUMNS)
    if abs(paused.time[-1] - up) > PAUSE_SLACK_S:
        raise ModesError(f"{paused.source}: ends at {paused.time[-1] * 1e9:.4g} ns, not at "
                         f"{up * 1e9:.4g} ns when the bias is up")
    check_quiet(paused, {"I": QUIET_V, "Q": QUIET_V}, "before the restart")
    state = read_state(folder)
    check_hand_over(state, paused)

    # Restart from the seeds
    bench.run("restart.sp", "restart",
              dict(bench.seeds, ten=ENABLE_EDGE_S, ai=amplitude["I"], aq=amplitude["Q"],
                   fraction=RESTART_FRACTION, tail=RESTART_TAIL_S, tlimit=RESTART_LIMIT_S),
              state)
    restart = bench.record("restart", "tanks.txt", iq.TANK_COLUMNS)
    return restart_figures(restart, amplitude, paused.time[-1] - pd_low)


def bias_up_time(record, pd_low, latest):
    """First time after PD low from which VTAIL and VBSW stay in band about their settled values."""
    if record.time[-1] < latest * (1 - 1e-6):
        raise ModesError(f"{record.source}: ends at {record.time[-1] * 1e6:.4g} us, "
                         f"before {latest * 1e6:.4g} us")
    late = record.time >= record.time[-1] - SETTLED_WINDOW_S
    up = pd_low
    for line in BIAS_LINES:
        values = record.column(line)
        settled = float(np.mean(values[late]))
        band = BIAS_BAND * abs(settled)

        # A line still drifting over the last window has no settled value to aim at
        drift = abs(values[-1] - values[late][0])
        outside = np.flatnonzero((record.time >= pd_low) & (np.abs(values - settled) > band))
        if drift > 0.1 * band or (outside.size and outside[-1] == values.size - 1):
            raise ModesError(f"{record.source}: {line} has not settled {WAKE_LIMIT_S * 1e6:g} us "
                             f"after PD low (moves {drift * 1e3:.3g} mV in the last "
                             f"{SETTLED_WINDOW_S * 1e6:g} us)")
        if outside.size:
            up = max(up, float(record.time[outside[-1] + 1]))
    return up


def restart_figures(record, amplitude, bias_up):
    """Lag at the end of a restart record and time from PD low to 90% of RUN amplitude."""
    signals = iq.quadrature_signals(record)
    end = iq.fit_end_window(record.time, signals, record.source)
    period = 1.0 / end.frequency
    reach = min(first_reach(record.time, signals[label], end.frequency, amplitude[label],
                            RESTART_FRACTION, f"{record.source} ({label})")
                for label in signals)
    tail = record.time[-1] - reach
    if abs(tail - RESTART_TAIL_S) > 2 * period:
        raise ModesError(f"{record.source}: ends {tail * 1e9:.3g} ns after the envelope first "
                         f"reaches {RESTART_FRACTION * 100:g}% of RUN, not "
                         f"{RESTART_TAIL_S * 1e9:g} ns")
    settle = max(iq.settle_time(record.time, signals[label], end.frequency, amplitude[label],
                                record.time[0], f"{record.source} ({label})")
                 for label in signals)
    return {"lag_deg": iq.lag_deg(end), "restart_ns": (bias_up + settle) * 1e9}


# ---------------------------------------------------------------- wake_start
def bench_wake_start(bench):
    # SLEEP into READY
    folder = bench.run("sleep_ready.sp", "ready",
                       {"tpd": WAKE_PD_S, "tstop": WAKE_PD_S + ENABLE_DELAY_S - ENABLE_EDGE_S})
    ready = bench.record("ready", "wake.txt", iq.TANK_COLUMNS + PD_COLUMNS)
    pd_edge(ready, bench.vdd, rising=False)
    check_quiet(ready, {"I": QUIET_V, "Q": QUIET_V}, "in READY")
    state = read_state(folder)
    check_hand_over(state, ready)

    # Start-up from EN
    folder = bench.run("enable.sp", "enable", dict(bench.seeds, ten=ENABLE_EDGE_S), state)
    return iq.bench_startup(folder)


BENCHES = {
    "pd_stop":    bench_pd_stop,
    "pd_restart": bench_pd_restart,
    "wake_start": bench_wake_start,
}


# ---------------------------------------------------------------- command line
def row_settings(environment):
    """Bank code, tuning voltage and seeds that the row sets, seeds of 1 mV by default."""
    settings = {"dvi": SEED_V, "dvq": SEED_V}
    for name in ROW_PARAMETERS:
        value = environment.get(f"SIGNOFF_{name.upper()}")
        if value is None or not value.strip():
            continue
        settings[name] = _finite(value, f"SIGNOFF_{name.upper()}")
    for name in SEEDS:
        if abs(settings[name]) > SEED_V * (1 + 1e-9):
            raise ModesError(f"SIGNOFF_{name.upper()}={settings[name]:g} is larger than the "
                             f"{SEED_V * 1e3:g} mV seed")
    return settings


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m modquad.modes",
        description="Run one mode-change bench at the corner and print its figures.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", dest="directory", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    try:
        environment = os.environ
        directory, header, netlist = decks.command_setup(arguments.directory)
        if not environment.get("SIGNOFF_VDD"):
            raise ModesError("SIGNOFF_VDD must be set")
        vdd = _finite(environment["SIGNOFF_VDD"], "SIGNOFF_VDD")
        bench = Bench(os.getcwd(), directory, header, netlist, vdd, row_settings(environment))
        figures = BENCHES[arguments.bench](bench)
    except (ModesError, decks.DeckError, iq.IQError) as exc:
        print(f"modquad.modes {arguments.bench}: error: {exc}", file=sys.stderr)
        return 1

    decks.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
