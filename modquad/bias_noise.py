# ----------------------------------------------------------------------------
# bias_noise.py
# Phase noise from bias-line noise, taken as slow FM
# ----------------------------------------------------------------------------

import math
import os
import re
from dataclasses import dataclass

import numpy as np

from modquad import decks, iq

# ---------------------------------------------------------------- settings
OFFSET_HZ       = 1e6
DECKS           = os.path.join("benches", "model")
TOP_LEVEL       = os.path.join("spice", "qvco.spice")
CORE_LEVEL      = os.path.join("spice", "qvco_core.spice")
GENERATED       = "qvco_lines.spice"
PROBES          = "gate_probes.spice"
DUT             = "xdut"
CORE_CELL       = "qvco_core"
VARACTOR_CELL   = "varactor"
GATE_NETS       = ("gate_p", "gate_n")
SWITCH_CELL     = "core"
SWITCH_NETS     = ("gp", "gn")
MIN_POINTS      = 3

# Bench parameters that a row's "at" may set, by their SIGNOFF_ names
ROW_PARAMETERS  = ("code", "vtune_frac")


@dataclass(frozen=True)
class Line:
    """A bias line from a block port to the core, stepped for pushing."""
    name: str          # lower case; names the files, the source and the figures
    cell: str          # the cell that drives the line
    port: str          # its port on that cell
    step_v: float      # the pushing run moves the core side up by this
    gated: bool = False  # reaches the core through the varactor gate resistors


# Each line needs its own noise analysis in noise.sp. The first is the tail
# gate line, to which the core's own noise is referred.
LINES = (
    Line("vtail", "bias",    "VTAIL", 5e-3),
    Line("vbsw",  "bias",    "VBSW",  10e-3),
    Line("vvg",   "midrail", "VVG",   10e-3, gated=True),
)
TAIL_LINE = LINES[0].name

# Varactor gate noise, from the differential gate voltage of each tank
GATE_SPECTRA = ("noise_gates_i.txt", "noise_gates_q.txt")
SWITCH_SPECTRA = ("noise_switch_i.txt", "noise_switch_q.txt")
SWITCH_LINE = "vbsw"
GATE_TRANSFER = "gate_transfer.txt"


class BiasNoiseError(Exception):
    """Missing, garbled or unusable simulation output."""


# ---------------------------------------------------------------- slow FM
def fm_phase_noise_dbc(pushing_hz_per_v, noise_v, offset_hz=OFFSET_HZ):
    """Single-sideband phase noise of a frequency modulated by a noise voltage.

    The line noise (V/rtHz) times the pushing (Hz/V) is the one-sided
    frequency noise density, and L(fm) = S_f / (2 fm^2).
    """
    frequency_noise = abs(pushing_hz_per_v) * noise_v
    if frequency_noise <= 0:
        raise BiasNoiseError(f"no frequency noise (pushing {pushing_hz_per_v:g} Hz/V, "
                             f"noise {noise_v:g} V/rtHz)")
    return 10 * math.log10(frequency_noise ** 2 / (2 * offset_hz ** 2))


def sum_dbc(terms):
    """Power sum of uncorrelated terms in dBc/Hz."""
    return 10 * math.log10(sum(10 ** (term / 10) for term in terms))


def pushing_hz_per_v(frequency_step, frequency_nominal, step_v):
    """Slope from a run with the line moved by +step against the nominal run."""
    if step_v <= 0:
        raise BiasNoiseError(f"step must be positive, got {step_v:g} V")
    return (frequency_step - frequency_nominal) / step_v


# ---------------------------------------------------------------- reading results
def _read(path):
    try:
        with open(path, "r", encoding="ascii", errors="replace") as handle:
            return handle.read()
    except FileNotFoundError:
        raise BiasNoiseError(f"{path}: file not found") from None
    except OSError as exc:
        raise BiasNoiseError(f"{path}: cannot read ({exc.strerror})") from None


def read_spectrum(path, column):
    """Frequency and one spectrum column of an ngspice wrdata noise file."""
    rows = [line.split() for line in _read(path).splitlines()
            if line.strip() and not line.lstrip().startswith("#")]
    if not rows:
        raise BiasNoiseError(f"{path}: empty file")
    header = [name.lower() for name in rows[0]]
    if header[0] != "frequency" or column not in header:
        raise BiasNoiseError(f"{path}: header {' '.join(rows[0])!r} lacks frequency "
                             f"or {column}")
    index = header.index(column)
    values = []
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(header):
            raise BiasNoiseError(f"{path}: row {number} has {len(fields)} fields, "
                                 f"expected {len(header)}")
        try:
            values.append((float(fields[0]), float(fields[index])))
        except ValueError:
            raise BiasNoiseError(f"{path}: row {number} is not numeric") from None
    data = np.array(values)
    if len(data) < MIN_POINTS:
        raise BiasNoiseError(f"{path}: too few points ({len(data)})")
    if not np.isfinite(data).all() or (data <= 0).any():
        raise BiasNoiseError(f"{path}: NaN, Inf, zero or negative value")
    if (np.diff(data[:, 0]) <= 0).any():
        raise BiasNoiseError(f"{path}: frequency not increasing")
    return data[:, 0], data[:, 1]


def spectrum_at(path, column, offset_hz=OFFSET_HZ):
    """Density at offset_hz, interpolated on log-log axes."""
    frequency, density = read_spectrum(path, column)
    if not frequency[0] <= offset_hz <= frequency[-1]:
        raise BiasNoiseError(f"{path}: {offset_hz:g} Hz outside the sweep "
                             f"({frequency[0]:g} to {frequency[-1]:g} Hz)")
    return float(np.exp(np.interp(math.log(offset_hz), np.log(frequency), np.log(density))))


def read_operating_point(path):
    """name = value lines that noise.sp wrote."""
    values = {}
    for number, line in enumerate(_read(path).splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise BiasNoiseError(f"{path}: line {number} is not 'name = value'")
        try:
            value = float(match.group(2))
        except ValueError:
            raise BiasNoiseError(f"{path}: line {number} value is not a number") from None
        if not math.isfinite(value):
            raise BiasNoiseError(f"{path}: line {number} value is not finite")
        values[match.group(1).lower()] = value
    return values


def run_folder(directory, line):
    return os.path.join(directory, f"push_{line.name}")


def nominal_folder(directory):
    return os.path.join(directory, "nominal")


def record_frequency(folder):
    try:
        frequency, _ = iq.measure_tanks(os.path.join(folder, "tanks.txt"))
    except iq.IQError as exc:
        raise BiasNoiseError(str(exc)) from None
    return frequency


# ---------------------------------------------------------------- figures
def gate_pair_terms(directory, spectra, gate_push, label, figures):
    """Sum of the four gate terms of two P-N pairs, I first, each gate at gate_push."""
    gate_terms = []
    for name, spectrum in zip(("i", "q"), spectra):
        difference = spectrum_at(os.path.join(directory, spectrum), "onoise_spectrum")
        gate = difference / math.sqrt(2)
        figures[f"noise_{label}_{name}_nv"] = gate * 1e9
        gate_terms += [fm_phase_noise_dbc(gate_push, gate)] * 2
    return sum_dbc(gate_terms)


def measure(directory, lines=LINES):
    """Every figure from the files that the runs left in directory."""
    point = read_operating_point(os.path.join(directory, "operating_point.txt"))
    if "core_current" not in point:
        raise BiasNoiseError(f"{directory}: operating_point.txt lacks core_current")
    core_current = abs(point["core_current"])
    if core_current <= 0:
        raise BiasNoiseError(f"{directory}: core current is zero")

    figures = {}
    terms = []
    pushing = {}
    nominal = record_frequency(nominal_folder(directory))
    for line in lines:
        stepped = record_frequency(run_folder(directory, line))
        pushing[line.name] = pushing_hz_per_v(stepped, nominal, line.step_v)
        noise = spectrum_at(os.path.join(directory, f"noise_{line.name}.txt"), "onoise_spectrum")
        figures[f"push_{line.name}_mhz_per_mv"] = pushing[line.name] / 1e9
        figures[f"noise_{line.name}_nv"] = noise * 1e9

        # The gates follow a gated line only below their own RC pole, so its
        # noise is taken at the gates, through the transfer from the .ac run.
        sensitivity = pushing[line.name]
        if line.gated:
            transfer = spectrum_at(os.path.join(directory, GATE_TRANSFER), "gate_transfer")
            figures["gate_transfer"] = transfer
            sensitivity *= transfer
        term = fm_phase_noise_dbc(sensitivity, noise)
        figures[f"pn_{line.name}_dbc"] = term
        terms.append(term)

    own = spectrum_at(os.path.join(directory, "noise_own.txt"), "inoise_spectrum")
    own_term = fm_phase_noise_dbc(pushing[TAIL_LINE], own)
    figures["noise_tail_own_nv"] = own * 1e9
    figures["pn_tail_own_dbc"] = own_term
    terms.append(own_term)

    # A gate alone can't be stepped at a port of the drawn core. Its pushing is
    # a quarter of its line's pushing, because the line moves the four gates
    # alike and they draw no DC current. The P-N difference of a pair cancels
    # the common line and leaves its two resistors, each 1/sqrt(2) of it.
    gated = [line.name for line in lines if line.gated]
    if gated:
        gate_push = pushing[gated[0]] / (2 * len(GATE_SPECTRA))
        figures["push_gate_mhz_per_mv"] = gate_push / 1e9
        figures["pn_gates_dbc"] = gate_pair_terms(directory, GATE_SPECTRA, gate_push,
                                                  "gate", figures)
        terms.append(figures["pn_gates_dbc"])

    # MS gate bias resistors, from VBSW
    switch_push = pushing[SWITCH_LINE] / (2 * len(SWITCH_SPECTRA))
    figures["pn_switch_gates_dbc"] = gate_pair_terms(directory, SWITCH_SPECTRA, switch_push,
                                                     "switch", figures)
    terms.append(figures["pn_switch_gates_dbc"])

    # Core current noise with the bias block, per unit of core current
    core = spectrum_at(os.path.join(directory, "noise_core.txt"), "onoise_spectrum")
    figures["core_noise_ppb"] = core / core_current * 1e9
    figures["pn_tail_1mhz_dbc"] = sum_dbc(terms)
    return figures


# ---------------------------------------------------------------- netlist with line sources
def subckt_ports(netlist_text, cell):
    """Port names of a subcircuit, with continuation lines joined."""
    text = re.sub(r"\n\+", " ", netlist_text)
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*)$", text)
    if not match:
        raise BiasNoiseError(f"no subcircuit {cell} in the netlist")
    return [token for token in match.group(1).split() if "=" not in token]


def line_netlist(top_text, netlist_text, lines, mode):
    """The top level with a source in every line, between its driver and the core.

    mode "push": V<line> drive core dc {push_<line>}, so the core side moves by
    minus the step. mode "hold": the core side is held at {hold_<line>} and the
    driver port is left open.

    Only the tail line's hold source has an AC value, because ngspice takes the
    .noise gain with every AC source applied. A gated line's push source has
    one for the gate transfer, which no input-referred figure uses.
    """
    text = re.sub(r"\n\+", " ", top_text)
    body = text.splitlines()
    ends = next((index for index, row in enumerate(body)
                 if row.strip().lower().startswith(".ends")), None)
    if ends is None:
        raise BiasNoiseError("the top level has no .ends")

    added = []
    for line in lines:
        ports = [port.lower() for port in subckt_ports(netlist_text, line.cell)]
        if line.port.lower() not in ports:
            raise BiasNoiseError(f"cell {line.cell} has no port {line.port}")
        position = ports.index(line.port.lower())
        found = [index for index, row in enumerate(body)
                 if row.split() and row.split()[0][0] in "xX"
                 and row.split()[-1].lower() == line.cell.lower()]
        if len(found) != 1:
            raise BiasNoiseError(f"the top level has {len(found)} instances of {line.cell}, "
                                 f"expected one")
        fields = body[found[0]].split()
        net = fields[1 + position]
        fields[1 + position] = f"{net}_drive"
        body[found[0]] = " ".join(fields)
        source = f"VLINE_{line.name.upper()}"
        if mode == "push":
            excite = " ac 1" if line.gated else ""
            added.append(f"{source} {net}_drive {net} dc {{push_{line.name}}}{excite}")
        else:
            excite = " ac 1" if line.name == TAIL_LINE else ""
            added.append(f"{source} {net} 0 dc {{hold_{line.name}}}{excite}")
    return "\n".join(body[:ends] + added + body[ends:]) + "\n"


# ---------------------------------------------------------------- varactor gate probes
def subckt_body(netlist_text, cell):
    """Lines between .subckt cell and its .ends, continuation lines joined, or None."""
    text = re.sub(r"\n\+", " ", netlist_text)
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?$(.*?)^\.ends\b", text)
    return match.group(1).splitlines() if match else None


def instances_of(body, cell):
    """Names of the instances of cell in a subcircuit body, lower case."""
    return [row.split()[0].lower() for row in body
            if row.split() and row.split()[0][0] in "xX"
            and row.split()[-1].lower() == cell.lower()]


def net_names(body):
    names = set()
    for row in body:
        fields = row.split()
        if fields and not fields[0].startswith(("*", ".")):
            names.update(field.lower() for field in fields[1:] if "=" not in field)
    return names


def inner_nodes(top_text, core_text, netlist_text, cell, nets):
    """Inner nets of the two instances of cell in the core, as seen from the bench.

    The order is the I instance first, each with nets in the order given. In
    the schematic a net is inside its instance. In an extracted core the
    netlist is flat and keeps the net as <instance>_<net>.
    """
    top = subckt_body(top_text, "qvco")
    core = subckt_body(core_text, CORE_CELL)
    if top is None or core is None:
        raise BiasNoiseError("the top level or the core level cannot be read")
    core_instances = instances_of(top, CORE_CELL)
    children = instances_of(core, cell)
    if len(core_instances) != 1 or len(children) != 2:
        raise BiasNoiseError(f"expected one {CORE_CELL} and two {cell} instances, "
                             f"found {len(core_instances)} and {len(children)}")
    path = f"{DUT}.{core_instances[0]}"

    extracted = subckt_body(netlist_text, CORE_CELL)
    if extracted is not None:
        names = net_names(extracted)
        nodes = [(f"{child}_{net}", f"{path}.{child}_{net}") for child in children for net in nets]
    else:
        leaf = subckt_body(netlist_text, cell)
        if leaf is None:
            raise BiasNoiseError(f"no subcircuit {cell} in the netlist")
        names = net_names(leaf)
        nodes = [(net, f"{path}.{child}.{net}") for child in children for net in nets]
    missing = [name for name, _ in nodes if name not in names]
    if missing:
        raise BiasNoiseError(f"nets {', '.join(missing)} not in the netlist")
    return [node for _, node in nodes]


def gate_nodes(top_text, core_text, netlist_text):
    """The varactor gates, P before N, I tank first."""
    return inner_nodes(top_text, core_text, netlist_text, VARACTOR_CELL, GATE_NETS)


def switch_nodes(top_text, core_text, netlist_text):
    """The MS gates, P before N, I core first."""
    return inner_nodes(top_text, core_text, netlist_text, SWITCH_CELL, SWITCH_NETS)


def probe_netlist(nodes, switches):
    """Noiseless probes: mean of the varactor gates, and the P-N difference of each pair."""
    if len(nodes) != 4 or len(switches) != 4:
        raise BiasNoiseError(f"expected four varactor and four MS gate nodes, got "
                             f"{len(nodes)} and {len(switches)}")
    mean = " + ".join(f"v({node})" for node in nodes)
    return "\n".join([
        f"BGATE_MEAN gate_mean 0 v=({mean})/4",
        f"BGATE_I gate_diff_i 0 v=v({nodes[0]})-v({nodes[1]})",
        f"BGATE_Q gate_diff_q 0 v=v({nodes[2]})-v({nodes[3]})",
        f"BSWITCH_I switch_diff_i 0 v=v({switches[0]})-v({switches[1]})",
        f"BSWITCH_Q switch_diff_q 0 v=v({switches[2]})-v({switches[3]})",
    ]) + "\n"


# ---------------------------------------------------------------- noise runs
def write_line_netlists(root, directory, netlist_text, lines=LINES):
    """The top level with line sources, push and hold, and the gate probes."""
    top_text = _read(os.path.join(root, TOP_LEVEL))
    core_text = _read(os.path.join(root, CORE_LEVEL))
    generated = {}
    for mode in ("push", "hold"):
        generated[mode] = os.path.join(directory, f"qvco_{mode}.spice")
        with open(generated[mode], "w", encoding="ascii") as handle:
            handle.write(line_netlist(top_text, netlist_text, lines, mode))
    nodes = gate_nodes(top_text, core_text, netlist_text)
    switches = switch_nodes(top_text, core_text, netlist_text)
    generated["probes"] = os.path.join(directory, PROBES)
    with open(generated["probes"], "w", encoding="ascii") as handle:
        handle.write(probe_netlist(nodes, switches))
    return generated, nodes


def run_noise(directory, deck, lines=LINES):
    """Noise of every line with the bias block, then of the core alone.

    deck(name, mode, params) renders a deck with the top level of that mode.
    """
    rest = {f"push_{line.name}": 0 for line in lines}
    decks.simulate(deck("noise.sp", "push", rest), directory)
    point = read_operating_point(os.path.join(directory, "operating_point.txt"))
    missing = [line.name for line in lines if line.name not in point]
    if missing:
        raise BiasNoiseError(f"operating_point.txt lacks {', '.join(missing)}")
    held = {f"hold_{line.name}": f"{point[line.name]:.9g}" for line in lines}
    decks.simulate(deck("own.sp", "hold", held), directory)


def row_settings(environment):
    """Parameters that the row sets, from SIGNOFF_CODE and the like."""
    settings = {}
    for name in ROW_PARAMETERS:
        value = environment.get(f"SIGNOFF_{name.upper()}", environment.get(f"SIGNOFF_{name}"))
        if value is None or not value.strip():
            continue
        try:
            number = float(value)
        except ValueError:
            raise BiasNoiseError(f"SIGNOFF_{name.upper()}={value!r} is not a number") from None
        if not math.isfinite(number):
            raise BiasNoiseError(f"SIGNOFF_{name.upper()}={value!r} is not finite")
        settings[name] = f"{number:g}"
    return settings
