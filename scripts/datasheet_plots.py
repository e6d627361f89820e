#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_plots.py
# Datasheet plots from one sign-off run
# ----------------------------------------------------------------------------
import argparse
import glob
import json
import math
import os
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np               # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from modquad import iq  # noqa: E402

# ---------------------------------------------------------------- settings
WIDTH_IN        = 6.4
HEIGHT_IN       = 4.0
DPI             = 100
TYPICAL         = "tt"
MODEL_CODE      = 4
STARTUP_RUN     = "dvi_0.001_dvq_0.001"
STARTUP_VIEW    = 2.5               # settling times shown after enable
PN_LIMIT_DBC    = -102.0
PN_LIMIT_HZ     = 1e6
OFFSET_RANGE_HZ = (1e4, 1e7)
TUNING_CODES    = range(8)
ERROR_LINE      = re.compile(r"^\s*error_deg\s*=\s*(\S+)\s*$")


class InputError(Exception):
    """A plot's input is missing or unusable."""


# ---------------------------------------------------------------- configuration
def load_config(path):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    if "include" in data:
        with open(data["include"], "rb") as handle:
            included = tomllib.load(handle)
        for key in ("corner", "spec", "bench"):
            data[key] = list(included.get(key, [])) + list(data.get(key, []))
    return data


def corner_vdd(config, name):
    for corner in config.get("corner", []):
        if corner["name"] == name:
            return float(corner["vdd"])
    raise InputError(f"corner {name} is not in the configuration")


# ---------------------------------------------------------------- run folders
def bench_folder(run, bench):
    # A sign-off run keeps every bench under one spec folder, while signoff
    # sim writes each bench to its own sibling folder NAME.sim.BENCH.
    patterns = [os.path.join(run, "spec", bench),
                os.path.join(f"{run.rstrip('/')}.sim.{bench}", "spec", bench)]
    found = sorted({path for pattern in patterns for path in glob.glob(pattern)
                    if os.path.isdir(path)})
    if not found:
        raise InputError(f"no run folder of bench {bench} under {run} "
                         f"(looked for {' and '.join(patterns)})")
    if len(found) > 1:
        raise InputError(f"bench {bench} has several run folders ({', '.join(found)}), "
                         f"give one with --run")
    return found[0]


def corner_folders(bench_dir, corner):
    """Run folders of one corner: the corner itself, or its combinations and samples."""
    exact = os.path.join(bench_dir, corner)
    if os.path.isdir(exact):
        return [exact]
    found = sorted(path for path in glob.glob(os.path.join(bench_dir, f"{corner}[_,-]*"))
                   if os.path.isdir(path))
    if not found:
        raise InputError(f"no run folder of corner {corner} in {bench_dir}")
    return found


def only_folder(bench_dir, corner):
    folders = corner_folders(bench_dir, corner)
    if len(folders) != 1:
        raise InputError(f"expected one run folder of corner {corner} in {bench_dir}, "
                         f"found {len(folders)}")
    return folders[0]


def model_folder(run, corner):
    folders = corner_folders(bench_folder(run, "model"), corner)
    if len(folders) == 1:
        return folders[0]
    coded = [path for path in folders
             if re.search(rf"code[=_-]?{MODEL_CODE}(?!\d)", os.path.basename(path))]
    if len(coded) != 1:
        raise InputError(f"cannot tell the code {MODEL_CODE} run of the model at {corner} "
                         f"among {', '.join(folders)}")
    return coded[0]


# ---------------------------------------------------------------- model output
def read_model(folder):
    path = os.path.join(folder, "model.json")
    try:
        with open(path, encoding="utf-8") as handle:
            return path, json.load(handle)
    except FileNotFoundError:
        raise InputError(f"{path}: file not found") from None
    except json.JSONDecodeError as exc:
        raise InputError(f"{path}: not valid JSON ({exc.msg}, line {exc.lineno})") from None


def model_item(path, data, *keys):
    item = data
    for key in keys:
        if not isinstance(item, dict) or key not in item:
            raise InputError(f"{path}: no key {'.'.join(keys)}")
        item = item[key]
    return item


def number_list(path, label, item, length=None):
    try:
        values = np.array(item, dtype=float)
    except (TypeError, ValueError):
        raise InputError(f"{path}: {label} is not a list of numbers") from None
    if values.ndim != 1 or values.size == 0 or not np.isfinite(values).all():
        raise InputError(f"{path}: {label} is not a list of finite numbers")
    if length is not None and values.size != length:
        raise InputError(f"{path}: {label} has {values.size} values, expected {length}")
    return values


def model_array(path, data, *keys, length=None):
    return number_list(path, ".".join(keys), model_item(path, data, *keys), length)


def model_number(path, data, *keys):
    value = model_item(path, data, *keys)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(f"{path}: {'.'.join(keys)} is not a finite number")
    return float(value)


# ---------------------------------------------------------------- figure helpers
def new_figure():
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    axes.grid(True, color="0.85", linewidth=0.6)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# ---------------------------------------------------------------- tuning curves
def plot_tuning(run, config, run_name, out):
    folder = only_folder(bench_folder(run, "tuning"), TYPICAL)
    vdd = corner_vdd(config, TYPICAL)
    measured = {}
    for code in TUNING_CODES:
        for level in (0, 1):
            path = os.path.join(folder, f"tune_c{code}_v{level}.txt")
            try:
                frequency, _ = iq.measure_tanks(path)
            except iq.IQError as exc:
                raise InputError(str(exc)) from None
            measured[code, level] = frequency / 1e9

    path, model = read_model(model_folder(run, TYPICAL))
    vtune = model_array(path, model, "tuning", "vtune_v")
    codes = [int(code) for code in model_array(path, model, "tuning", "codes")]
    if codes != list(TUNING_CODES):
        raise InputError(f"{path}: tuning.codes is {codes}, expected 0 to 7")
    curves = model_item(path, model, "tuning", "f_ghz")
    if not isinstance(curves, list) or len(curves) != len(codes):
        raise InputError(f"{path}: tuning.f_ghz needs one list for each of the 8 codes")
    lines = [number_list(path, "tuning.f_ghz", curve, vtune.size) for curve in curves]

    figure, axes = new_figure()
    colours = plt.get_cmap("viridis")(np.linspace(0.0, 0.9, len(codes)))
    for code, colour in zip(codes, colours):
        axes.plot(vtune, lines[code], color=colour, linewidth=1.2, label=f"code {code}")
        axes.plot([0.0, vdd], [measured[code, 0], measured[code, 1]], "o",
                  color=colour, markersize=5, markerfacecolor="none")
    axes.set_xlabel("Vtune (V)")
    axes.set_ylabel("Frequency (GHz)")
    axes.set_title(f"Tuning at {TYPICAL}: model (lines), extracted blocks (circles)\n"
                   f"run {run_name}", fontsize=10)
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.0, 0.5))
    save(figure, out)
    return f"{TYPICAL}, {len(measured)} points"


# ---------------------------------------------------------------- phase noise
def plot_phase_noise(run, config, run_name, out):
    estimates = []
    for corner in [corner["name"] for corner in config.get("corner", [])]:
        path, model = read_model(model_folder(run, corner))
        estimates.append((model_number(path, model, "figures", "pn_1mhz_dbc"), corner, path, model))
    if not estimates:
        raise InputError("the configuration lists no corners")
    pn_1mhz, corner, path, model = max(estimates, key=lambda estimate: estimate[0])

    offset = model_array(path, model, "phase_noise", "offset_hz")
    total = model_array(path, model, "phase_noise", "total", length=offset.size)
    terms = model_item(path, model, "phase_noise", "terms")
    if not isinstance(terms, dict) or not terms:
        raise InputError(f"{path}: phase_noise.terms holds no terms")
    if (offset <= 0).any():
        raise InputError(f"{path}: phase_noise.offset_hz holds offsets of zero or less")

    figure, axes = new_figure()
    for name in terms:
        values = model_array(path, model, "phase_noise", "terms", name, length=offset.size)
        axes.semilogx(offset, values, linewidth=1.0, label=name)
    axes.semilogx(offset, total, color="black", linewidth=2.0, label="total")
    axes.plot([PN_LIMIT_HZ], [PN_LIMIT_DBC], "v", color="red", markersize=8,
              label=f"limit {PN_LIMIT_DBC:g} dBc/Hz at 1 MHz")
    axes.set_xlim(*OFFSET_RANGE_HZ)
    axes.set_xlabel("Offset frequency (Hz)")
    axes.set_ylabel("Phase noise (dBc/Hz)")
    axes.set_title(f"Phase noise at {corner} (worst corner, code {MODEL_CODE}): model, "
                   f"{pn_1mhz:.1f} dBc/Hz at 1 MHz\nrun {run_name}", fontsize=10)
    axes.legend(fontsize=7, loc="lower left")
    save(figure, out)
    return f"worst corner {corner}, {pn_1mhz:.1f} dBc/Hz at 1 MHz"


# ---------------------------------------------------------------- phase error histogram
def read_error(folder):
    path = os.path.join(folder, "post.log")
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise InputError(f"{path}: file not found") from None
    values = []
    for number, line in enumerate(lines, start=1):
        if not line.lstrip().startswith("error_deg"):
            continue
        match = ERROR_LINE.match(line)
        try:
            value = float(match.group(1)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise InputError(f"{path}: line {number} is not 'error_deg = number': {line.strip()!r}")
        values.append(value)
    if len(values) != 1:
        raise InputError(f"{path}: expected one error_deg line, found {len(values)}")
    return values[0]


def sample_folders(bench_dir, corner):
    folders = glob.glob(os.path.join(bench_dir, f"{corner}_sample_*"))
    numbered = [path for path in folders
                if re.fullmatch(rf"{corner}_sample_\d+", os.path.basename(path))]
    if not numbered:
        raise InputError(f"no mismatch sample {corner}_sample_N in {bench_dir}")
    return sorted(numbered, key=lambda path: int(path.rsplit("_", 1)[1]))


def plot_phase_error(run, config, run_name, out):
    folders = sample_folders(bench_folder(run, "phase"), TYPICAL)
    errors = np.array([read_error(folder) for folder in folders])
    if errors.size < 2:
        raise InputError(f"phase run at {TYPICAL} has {errors.size} sample, need at least 2")
    mean = float(np.mean(errors))
    sigma = float(np.std(errors, ddof=1))

    path, model = read_model(model_folder(run, TYPICAL))
    model_sigma = model_number(path, model, "figures", "phase_sigma_deg")
    if model_sigma <= 0:
        raise InputError(f"{path}: figures.phase_sigma_deg must be above zero")

    figure, axes = new_figure()
    axes.hist(errors, bins="auto", density=True, color="0.75", edgecolor="0.3",
              label=f"extracted blocks, {errors.size} samples")
    span = 4 * max(model_sigma, sigma)
    grid = np.linspace(mean - span, mean + span, 400)
    normal = np.exp(-0.5 * ((grid - mean) / model_sigma) ** 2) / (model_sigma * math.sqrt(2 * math.pi))
    axes.plot(grid, normal, color="tab:blue", linewidth=1.5,
              label=f"model, sigma {model_sigma:.3f} deg")
    axes.text(0.02, 0.95, f"mean {mean:.3f} deg\nsigma {sigma:.3f} deg",
              transform=axes.transAxes, va="top", fontsize=9)
    axes.set_xlabel("Phase error (deg)")
    axes.set_ylabel("Density (1/deg)")
    axes.set_title(f"Quadrature phase error at {TYPICAL}, mismatch: extracted blocks and model\n"
                   f"run {run_name}", fontsize=10)
    axes.legend(fontsize=8, loc="upper right")
    save(figure, out)
    return f"{errors.size} samples, mean {mean:.3f} deg, sigma {sigma:.3f} deg"


# ---------------------------------------------------------------- start-up
def startup_folder(run, corner):
    # Of the seeded starts, the one with both imbalances positive is shown
    folders = corner_folders(bench_folder(run, "startup"), corner)
    wanted = [path for path in folders
              if os.path.basename(path) in (corner, f"{corner}_{STARTUP_RUN}")]
    if not wanted:
        raise InputError(f"no start-up run {corner}_{STARTUP_RUN} among "
                         f"{', '.join(os.path.basename(path) for path in folders)}")
    return wanted[0]


def plot_startup(run, config, run_name, out):
    folder = startup_folder(run, TYPICAL)
    try:
        record = iq.read_record(os.path.join(folder, "tanks.txt"), iq.TANK_COLUMNS)
        edge = iq.read_enable_time(os.path.join(folder, "enable.txt"))
        settle_ns = iq.bench_startup(folder)["settle_ns"]
    except iq.IQError as exc:
        raise InputError(str(exc)) from None
    signals = iq.quadrature_signals(record)

    # The whole record holds a few hundred cycles, so the view ends a few
    # settling times after enable to keep the envelope readable.
    edge_ns = edge * 1e9
    stop_ns = min(record.time[-1] * 1e9, edge_ns + STARTUP_VIEW * settle_ns)
    figure, axes = new_figure()
    time_ns = record.time * 1e9
    axes.plot(time_ns, signals["I"], linewidth=0.6, label="I, v(ip) - v(in)")
    axes.plot(time_ns, signals["Q"], linewidth=0.6, label="Q, v(qp) - v(qn)")
    axes.axvline(edge_ns, color="black", linestyle="--", linewidth=0.8, label="enable")
    axes.axvline(edge_ns + settle_ns, color="black", linestyle=":", linewidth=0.8,
                 label=f"90% amplitude, {settle_ns:.2f} ns after enable")
    axes.set_xlim(max(record.time[0] * 1e9, edge_ns - 0.5), stop_ns)
    axes.set_xlabel("Time (ns)")
    axes.set_ylabel("Differential voltage (V)")
    axes.set_title(f"Start-up at {TYPICAL} ({os.path.basename(folder)}): extracted blocks\n"
                   f"run {run_name}", fontsize=10)
    axes.legend(fontsize=7, loc="lower right", framealpha=1.0)
    save(figure, out)
    return f"{os.path.basename(folder)}, settled {settle_ns:.2f} ns after enable"


# ---------------------------------------------------------------- command line
PLOTS = {
    "tuning":      ("tuning_curves.png",         plot_tuning),
    "phase_noise": ("phase_noise.png",           plot_phase_noise),
    "phase_error": ("phase_error_histogram.png", plot_phase_error),
    "startup":     ("startup.png",               plot_startup),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet plots from a sign-off run.")
    parser.add_argument("--run", default="build/signoff/modquad",
                        help="sign-off output folder or glob; NAME.sim.BENCH folders are "
                             "found beside it (default build/signoff/modquad)")
    parser.add_argument("--run-name", help="run named in the titles (default the folder)")
    parser.add_argument("--config", default="signoff/modquad.toml")
    parser.add_argument("--out", default="doc", help="folder of the PNG files (default doc)")
    parser.add_argument("--skip", action="append", default=[], choices=sorted(PLOTS),
                        metavar="NAME", help=f"plot left out, one of {', '.join(PLOTS)}")
    args = parser.parse_args(argv)

    config = load_config(args.config)
    run_name = args.run_name or args.run
    os.makedirs(args.out, exist_ok=True)

    failed = 0
    for name, (file_name, plot) in PLOTS.items():
        if name in args.skip:
            print(f"datasheet_plots: {name}: skipped")
            continue
        out = os.path.join(args.out, file_name)
        try:
            note = plot(args.run, config, run_name, out)
        except InputError as exc:
            print(f"datasheet_plots: {name}: error: {exc}", file=sys.stderr)
            failed += 1
            continue
        print(f"datasheet_plots: {name}: wrote {out} ({note})")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
