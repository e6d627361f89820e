#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_modes.py
# Sleep, wake and enable tables from one sign-off run
# ----------------------------------------------------------------------------
import argparse
import math
import os
import re
import sys

from datasheet_model import table

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
FIGURE  = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

# Wake nodes in the order of the bench, with the figure of each EN state
WAKE_NODES = (
    ("VTAIL",              ("vtail_en_low_us", "vtail_en_high_us")),
    ("VBSW buffer, EN low", ("switch_en_low_us",)),
    ("VBSW, EN high",      ("switch_en_high_us",)),
    ("Varactor gates",     ("gate_en_low_us", "gate_en_high_us")),
    ("VPLATE",             ("vplate_en_low_us", "vplate_en_high_us")),
)


# Mode-change benches: one run a corner with +1 mV seeds, and -1 mV at tt
NEGATIVE_SEED = "tt_dvi_-0.001_dvq_-0.001"
MODE_FIGURES  = (
    ("pd_stop",    "stop_ns",    "Stop after PD rises (ns)",           2),
    ("pd_stop",    "sleep_ua",   "Current after stop (uA)",            3),
    ("pd_restart", "lag_deg",    "Restart lag (deg)",                  2),
    ("pd_restart", "restart_ns", "PD low to 90% of RUN amplitude (ns)", 0),
    ("wake_start", "settle_ns",  "Start-up, EN 10 us after PD low (ns)", 2),
    ("wake_start", "lag_deg",    "Lag after that start-up (deg)",      2),
)


# Power-up case folders, as signoff sim names them
POWER_UP_CASE = re.compile(r"^(?P<corner>[a-z_]+?)_held_(?P<held>[01])(\.0)?"
                           r"_ramp_(?P<ramp>[0-9.]+[munp]?)$")
SOURCES       = {"0": "ideal, 1 MOhm across", "1": "held below VDD"}
SCALE         = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


class TableError(Exception):
    """A run folder, log or figure is missing or unreadable."""


def read_log(run, bench, corner):
    """Last value printed under each name in the log of one bench run."""
    # A bench that no row uses is not part of a sign-off run, and is taken
    # from `signoff sim` of it beside the run.
    candidates = [os.path.join(folder, name)
                  for folder in (os.path.join(run, "spec", bench, corner),
                                 os.path.join(f"{run}.sim.{bench}", "spec", bench, corner))
                  for name in ("run.log", "command.log")]
    path = next((candidate for candidate in candidates if os.path.isfile(candidate)), None)
    if path is None:
        raise TableError(f"no log of bench {bench} at {corner} under {run}")
    figures = {}
    with open(path, encoding="ascii", errors="replace") as handle:
        for line in handle:
            match = FIGURE.match(line)
            if match:
                value = float(match.group(2))
                if math.isfinite(value):
                    figures[match.group(1)] = value
    return figures


def figure(figures, bench, corner, name):
    if name not in figures:
        raise TableError(f"{bench} at {corner}: figure {name} missing")
    return figures[name]


def wake_row(figures, corner):
    """Node times, each the later of its EN states, and the last node."""
    times = []
    for label, names in WAKE_NODES:
        times.append((max(figure(figures, "wake", corner, name) for name in names), label))
    last = max(times)
    return ([f"{figure(figures, 'wake', corner, 'fast_en_low_us'):.2f}"]
            + [f"{value:.2f}" for value, _ in times] + [f"{last[0]:.2f}", last[1]])


def ramp_seconds(ramp):
    return float(ramp.rstrip("munp")) * SCALE[ramp.lstrip("0123456789.")]


def ramp_label(ramp):
    seconds = ramp_seconds(ramp)
    if seconds >= 1e-3:
        return f"{seconds * 1e3:g} ms"
    return f"{seconds * 1e6:g} us"


def power_up_folder(run, corner, held, ramp):
    """Case folder as signoff sim names it (held=0 prints as held_0.0)."""
    for base in (os.path.join(run, "spec", "power_up"),
                 os.path.join(f"{run}.sim.power_up", "spec", "power_up")):
        for name in (f"{corner}_held_{held}.0_ramp_{ramp}", f"{corner}_held_{held}_ramp_{ramp}"):
            if os.path.isdir(os.path.join(base, name)):
                return name
    raise TableError(f"power_up: no case held={held} ramp={ramp} at {corner} under {run}")


def power_up_cases(run):
    """Every (source, ramp) case found at any corner, by source and then ramp."""
    cases = set()
    for base in (os.path.join(run, "spec", "power_up"),
                 os.path.join(f"{run}.sim.power_up", "spec", "power_up")):
        if not os.path.isdir(base):
            continue
        for name in os.listdir(base):
            match = POWER_UP_CASE.match(name)
            if match is None:
                raise TableError(f"power_up: unexpected run folder {name} in {base}")
            cases.add((match.group("held"), match.group("ramp")))
    if not cases:
        raise TableError(f"no power_up cases under {run} or beside it")
    return sorted(cases, key=lambda case: (case[0], ramp_seconds(case[1])))


def write_tables(run, run_name):
    out = [f".. Generated by scripts/datasheet_modes.py from {run_name}. Do not edit.", ""]

    rows = []
    for corner in CORNERS:
        sleep = read_log(run, "sleep", corner)
        rows.append([corner] + [f"{figure(sleep, 'sleep', corner, name):.3g}" for name in
                                ("sleep_en_low_ua", "sleep_en_high_ua", "ready_ma")])
    out += table(f"Supply current in each state, sleep bench, extracted blocks ({run_name}).",
                 ["Corner", "SLEEP, EN low (uA)", "SLEEP, EN high (uA)", "READY (mA)"], rows)

    rows = [[corner] + wake_row(read_log(run, "wake", corner), corner) for corner in CORNERS]
    out += table(f"Time from PD low to each node inside its band, wake bench, extracted blocks "
                 f"({run_name}).",
                 ["Corner", "Fast paths on (us)"] + [f"{label} (us)" for label, _ in WAKE_NODES]
                 + ["Wake time (us)", "Last node"], rows)

    rows = []
    for folder, label in [(corner, corner) for corner in CORNERS] + [(NEGATIVE_SEED,
                                                                      "tt, -1 mV seeds")]:
        logs = {}
        cells = []
        for bench, name, _, digits in MODE_FIGURES:
            if bench not in logs:
                logs[bench] = read_log(run, bench, folder)
            cells.append(f"{figure(logs[bench], bench, folder, name):.{digits}f}")
        rows.append([label] + cells)
    out += table(f"Mode changes, pd_stop, pd_restart and wake_start benches, extracted blocks "
                 f"({run_name}).",
                 ["Corner"] + [title for _, _, title, _ in MODE_FIGURES], rows)

    rows = []
    for corner in CORNERS:
        bias = read_log(run, "bias", corner)
        rows.append([corner,
                     f"{figure(bias, 'bias', corner, 'enable_ns'):.2f}",
                     f"{figure(bias, 'bias', corner, 'vtail_enable_mv'):.2f}"])
    out += table(f"Enable from READY, bias bench, schematic ({run_name}).",
                 ["Corner", "Enable to 90% tail current (ns)", "VTAIL step at enable (mV)"], rows)

    rows = []
    for held, ramp in power_up_cases(run):
        cells, peak = [], 0.0
        for corner in CORNERS:
            folder = power_up_folder(run, corner, held, ramp)
            figures = read_log(run, "power_up", folder)
            cells.append(f"{figure(figures, 'power_up', folder, 'vtail_settle_us'):.1f} / "
                         f"{figure(figures, 'power_up', folder, 'drive_settle_us'):.1f}")
            peak = max(peak, figure(figures, "power_up", folder, "iref_peak_v"))
        rows.append([SOURCES[held], ramp_label(ramp)] + cells + [f"{peak:.2f}"])
    out += table(f"Settling after supply-on with PD and EN low, power_up bench, schematic "
                 f"({run_name}; the power_up bench, which no row uses, from signoff sim of the "
                 f"same commit). Each cell gives VTAIL / the VBSW buffer output in us, from the "
                 f"end of the supply ramp to the last exit from 1% of the settled level.",
                 ["IREF source", "Supply ramp"] + CORNERS + ["IREF pin peak (V)"], rows)
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's mode tables.")
    parser.add_argument("--run", default="build/signoff/modquad",
                        help="folder of one signoff run")
    parser.add_argument("--run-name", required=True, help='for example "CI at abc1234"')
    parser.add_argument("--out", help="file written in place of stdout")
    arguments = parser.parse_args(argv)
    try:
        text = write_tables(arguments.run, arguments.run_name)
    except TableError as exc:
        print(f"datasheet_modes: error: {exc}", file=sys.stderr)
        return 1
    if arguments.out:
        with open(arguments.out, "w", encoding="utf-8") as handle:
            handle.write(text)
    else:
        print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
