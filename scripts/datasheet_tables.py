#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_tables.py
# Electrical characteristics table for the datasheet
# ----------------------------------------------------------------------------
import argparse
import csv
import re
import statistics
import sys
from collections import defaultdict

from results_table import limit_text, load_rows
from results_table import source as bench_source

TYPICAL    = "tt"
NAME_CHARS = 48


# ---------------------------------------------------------------- parameter names
# Rows missing here fall back to the first clause of their about text
PARAMETERS = {
    "function_freq_tt":          "Oscillation frequency, code 4, Vtune VDD/2",
    "function_quadrature":       "I/Q lag, code 4, Vtune VDD/2",
    "startup_time":              "Start-up time to 90% amplitude",
    "startup_sequence":          "I/Q lag after start-up",
    "phase_error_mean":          "Phase error, mean over mismatch",
    "phase_error_sigma":         "Phase error, sigma over mismatch",
    "phase_error_sigma_stretch": "Phase error, sigma over mismatch",
    "phase_sequence_mismatch":   "I/Q lag over mismatch",
    "amplitude_imbalance_sigma": "I/Q amplitude imbalance, sigma",
    "tuning_full_cap":           "Lowest frequency, code 7, Vtune 0",
    "tuning_min_cap":            "Highest frequency, code 0, Vtune VDD",
    "tuning_overlap":            "Overlap of adjacent codes",
    "lo_drive_i":                "LO drive, I pair, differential peak",
    "lo_drive_q":                "LO drive, Q pair, differential peak",
    "supply_current":            "Supply current, oscillating",
    "phase_noise":               "Phase noise at 1 MHz offset",
    "phase_noise_stretch":       "Phase noise at 1 MHz offset",
    "phase_noise_code0":         "Phase noise at 1 MHz offset, code 0",
    "model_phase_sensitivity":   "Model phase sensitivity, measured over predicted",
    "model_freq_agreement":      "Model frequency error, code 4",
    "startup_seed":              "Tank swing of the start-up seed",
    "startup_sequence_adverse":  "I/Q lag after an adverse start",
    "tuning_sequence_low":       "I/Q lag over the band, least",
    "tuning_sequence_high":      "I/Q lag over the band, greatest",
    "lo_sequence":               "I/Q lag at the LO outputs",
    "stress_oxide":              "Oxide stress excesses",
    "stress_core_peak":          "Core device voltage, largest",
    "stress_oxide_stop":         "Oxide stress excesses as PD rises in RUN",
    "stress_core_peak_stop":     "Core device voltage as PD rises in RUN",
    "bias_tail_margin":          "Tail saturation margin",
    "vbsw_buffer_margin":        "VBSW buffer phase margin",
    "pn_tail":                   "Phase noise at 1 MHz from bias lines",
    "pn_tail_code0":             "Phase noise at 1 MHz from bias lines, code 0",
    "sleep_current":             "Supply current in SLEEP",
    "ready_current":             "Supply current in READY",
    "wake_time":                 "Wake time, PD low to every line in band",
    "vtail_loop_margin":         "Reference loop phase margin",
    "pd_stop_time":              "Stop time after PD rises in RUN",
    "pd_stop_time_negative_seed": "Stop time after PD rises, other seed sign",
    "pd_stop_current":           "Supply current after PD rises in RUN",
    "pd_restart_sequence":       "I/Q lag after a PD pulse with EN high",
    "pd_restart_sequence_negative_seed": "I/Q lag after a PD pulse, other seed sign",
    "wake_startup_time":         "Start-up time, EN 10 us after PD low",
    "wake_startup_time_negative_seed": "Start-up time after wake, other seed sign",
    "wake_startup_sequence":     "I/Q lag after a start 10 us after PD low",
    "wake_startup_sequence_negative_seed": "I/Q lag after wake start, other seed sign",
}


# ---------------------------------------------------------------- configuration
def parameter(name, row):
    if name in PARAMETERS:
        return PARAMETERS[name]
    clause = re.split(r"[:,;]", row.get("about", name))[0].strip()
    if len(clause) > NAME_CHARS:
        clause = clause[:NAME_CHARS].rsplit(" ", 1)[0]
    return clause[:1].upper() + clause[1:]


def source(row):
    return bench_source(row["figure"].split(".")[0])


def number(value):
    return f"{value:.4g}" if value is not None else ""


# ---------------------------------------------------------------- values
class ValuesError(Exception):
    """Unusable values.csv."""


def read_values(path, rows):
    values = defaultdict(lambda: defaultdict(list))
    try:
        handle = open(path, newline="")
    except FileNotFoundError:
        raise ValuesError(f"{path}: file not found") from None
    with handle:
        for line, record in enumerate(csv.DictReader(handle), start=2):
            if record.get("row") not in rows:
                continue
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ValuesError(f"{path}: line {line} value {record.get('value')!r} "
                                  f"is not a number") from None
            corner = (record.get("where") or "").split(",")[0].split()[0:1]
            if not corner:
                raise ValuesError(f"{path}: line {line} names no corner")
            values[record["row"]][corner[0]].append(value)
    return values


# ---------------------------------------------------------------- table
def table(rows, values, run_name, values_path):
    header = ["Parameter", "Min", "Typ", "Max", "Limit", "Unit", "Source", "Run"]
    lines = [f".. Generated by scripts/datasheet_tables.py from {values_path},",
             f"   run {run_name}. Edits here are overwritten. Typ is the median of",
             f"   the values at {TYPICAL}, Min and Max span every corner, condition and sample.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "",
             "   * - " + "\n     - ".join(header)]
    for name, row in rows.items():
        found = values.get(name, {})
        everything = [value for corner in found.values() for value in corner]
        typical = found.get(TYPICAL)
        low = min(everything) if everything else None
        high = max(everything) if everything else None
        middle = statistics.median(typical) if typical else None
        stretch = " (stretch)" if row.get("stretch") else ""
        cells = [parameter(name, row) + stretch,
                 number(low),
                 number(middle) if everything else "not measured",
                 number(high),
                 limit_text(row),
                 row.get("unit", ""),
                 source(row),
                 run_name]
        lines.append("   * - " + "\n     - ".join(cells))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's characteristics table.")
    parser.add_argument("values", nargs="?", default="build/signoff/modquad/spec/values.csv",
                        help="spec/values.csv of a sign-off run")
    parser.add_argument("--config", default="signoff/modquad.toml")
    parser.add_argument("--run-name", required=True, help='run named in the table, e.g. "CI at abc1234"')
    parser.add_argument("--out", help="file written in place of stdout")
    args = parser.parse_args(argv)

    rows = load_rows(args.config)
    try:
        values = read_values(args.values, rows)
    except ValuesError as exc:
        print(f"datasheet_tables: error: {exc}", file=sys.stderr)
        return 1
    text = table(rows, values, args.run_name, args.values)

    if args.out:
        with open(args.out, "w", encoding="utf-8") as handle:
            handle.write(text)
        print(f"datasheet_tables: wrote {args.out}")
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
