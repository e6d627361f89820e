# ----------------------------------------------------------------------------
# decks.py
# Bench deck rendering and ngspice runs
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

# ---------------------------------------------------------------- settings
INLINED     = ("fixture.spice", "sources.spice")
RUN_MINUTES = 20

ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|"
                    r"timestep too small|no such vector|interrupted due to error")


class DeckError(Exception):
    """A deck that cannot be rendered, or a failed simulation."""


def read_text(path):
    try:
        with open(path, "r", encoding="ascii", errors="replace") as handle:
            return handle.read()
    except FileNotFoundError:
        raise DeckError(f"{path}: file not found") from None
    except OSError as exc:
        raise DeckError(f"{path}: cannot read ({exc.strerror})") from None


# ---------------------------------------------------------------- rendering
def render(template, header, netlist, generated, params, netlist_text=""):
    """A bench deck with the sign-off header, netlist and parameters, includes made absolute.

    generated maps the names of the files written into the run folder to their
    paths. An include whose subcircuits the netlist already defines is left
    out, so that a drawn cell's extracted netlist replaces its source. The
    parameters go just before the control section, because a later .param
    overrides the deck's defaults.
    """
    folder = os.path.dirname(os.path.abspath(template))
    lines = read_text(template).splitlines()
    defined = {name.lower() for name in
               re.findall(r"(?im)^\.subckt\s+(\S+)", re.sub(r"\n\+", " ", netlist_text))}

    def expand(text_lines, base):
        out = []
        for row in text_lines:
            match = re.match(r"(?i)^\s*\.include\s+(\S+)", row)
            if not match:
                out.append(row)
                continue
            name = match.group(1)
            if name in generated:
                out.append(f".include {generated[name]}")
                continue
            path = os.path.normpath(os.path.join(base, name))
            if name.endswith(INLINED):
                out += expand(read_text(path).splitlines(), os.path.dirname(path))
                continue
            cells = set()
            if defined and os.path.isfile(path):
                cells = {cell.lower() for cell in
                         re.findall(r"(?im)^\.subckt\s+(\S+)", read_text(path))}
            if cells and cells <= defined:
                out.append(f"* {name} left out, the netlist defines its cells")
            else:
                out.append(f".include {path}")
        return out

    body = expand(lines[1:], folder)
    settings = [f".param {name}={value}" for name, value in params.items()]
    place = next((index for index, row in enumerate(body)
                  if row.strip().lower().startswith((".control", ".end"))), len(body))
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body[:place],
                      *settings, *body[place:]]) + "\n"


# ---------------------------------------------------------------- running
def simulate(deck_text, folder):
    """One ngspice run of the deck as run.sp in folder, its output kept as run.log."""
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w", encoding="ascii") as handle:
        handle.write(deck_text)
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                              text=True, timeout=RUN_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise DeckError(f"{deck}: ngspice ran longer than {RUN_MINUTES} minutes") from None
    log = done.stdout + done.stderr
    with open(os.path.join(folder, "run.log"), "w", encoding="ascii", errors="replace") as handle:
        handle.write(log)
    failure = ERRORS.search(log)
    if done.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit status {done.returncode}"
        raise DeckError(f"{deck}: ngspice failed ({reason}), see run.log")


def simulate_all(jobs, workers):
    """Run (deck text, folder) pairs, a fixed number at a time, each in its own folder.

    The first failure cancels the runs not yet started and is raised.
    """
    def one(job):
        text, folder = job
        simulate(text, folder)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        try:
            list(pool.map(one, jobs))
        except DeckError:
            pool.shutdown(cancel_futures=True)
            raise


# ---------------------------------------------------------------- command benches
def command_setup(directory, environment=None):
    """The run folder, made absolute and created, and the sign-off header and netlist."""
    environment = os.environ if environment is None else environment
    if not directory:
        raise DeckError("no run folder: give --dir or set SIGNOFF_DIR")
    header = environment.get("SIGNOFF_HEADER")
    netlist = environment.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise DeckError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    directory = os.path.abspath(directory)
    os.makedirs(directory, exist_ok=True)
    return directory, header, netlist


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6f}")
