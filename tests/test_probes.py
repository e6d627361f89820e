# ----------------------------------------------------------------------------
# test_probes.py
# Bench probes resolved on the sign-off netlist
# ----------------------------------------------------------------------------

import functools
import glob
import itertools
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from modquad import bias_noise, decks, model, modes, tuning  # noqa: E402

# ---------------------------------------------------------------- settings
CONFIG      = os.path.join("signoff", "modquad.toml")
KIT_MODELS  = os.path.join("ihp-sg13g2", "libs.tech", "ngspice", "models")
HEADER      = "signoff_header.spice"
GROUNDS     = {"0", "gnd"}
BRANCHES    = "velh"
SOURCES     = "vi"

# Templates that each command bench renders, and the line netlists it renders them with
COMMANDS = {
    "modquad.model":  (os.path.join("benches", "model", "*.sp"), ("push", "hold")),
    "modquad.modes":  (os.path.join("benches", "modes", "*.sp"), (None,)),
    "modquad.tuning": (os.path.join("benches", "tuning.sp"),     (None,)),
}

# Nodes an element line names, by its first letter. X lines are read apart.
NODE_COUNT = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2, "h": 2, "f": 2,
              "w": 2, "q": 3, "j": 3, "z": 3, "e": 4, "g": 4, "m": 4, "n": 4, "s": 4,
              "t": 4, "k": 0}

# Probes that do not resolve today, by case and then by probe as the failure
# message prints it (v(xdut.vtail), @n.xbias.xm1.nsg13_lv_nmos), with the reason
KNOWN_MISSES = {}

# ---------------------------------------------------------------- probe patterns
VOLTAGE  = re.compile(r"(?i)(?<![\w.@$])v(?:m|p|r|i|db)?\(([^()]*)\)")
CURRENT  = re.compile(r"(?i)(?<![\w.@$])i(?:m|p|r|i|db)?\(([^()]*)\)")
DEVICE   = re.compile(r"(?i)@([\w.]+)\[\w+\]")
BRANCH   = re.compile(r"(?i)([\w.]+)#branch\b")
NOISE    = re.compile(r"(?i)^\.?noise\s+v\([^()]*\)\s+(\S+)")
SAVE     = re.compile(r"(?i)^\.?save\s+(.*)$")
LOOP     = re.compile(r"(?i)^(?:foreach\s+(\w+)\s+(.+)|set\s+(\w+)\s*=\s*(\S+))$")
VARIABLE = re.compile(r"\{\$(\w+)\}|\$(\w+)")


class MissingFile(Exception):
    """A netlist or deck that the check needs is not there."""


# ---------------------------------------------------------------- netlist reader
@dataclass
class Cell:
    name: str
    ports: tuple = ()
    nets: set = field(default_factory=set)
    devices: dict = field(default_factory=dict)
    instances: dict = field(default_factory=dict)
    connections: dict = field(default_factory=dict)
    drawn: bool = False


@dataclass
class Netlist:
    """A deck flattened only as far as names go, with the cells it can reach."""
    cells: dict = field(default_factory=dict)
    kit: dict = field(default_factory=dict)
    top: Cell = field(default_factory=lambda: Cell(""))
    grounds: set = field(default_factory=lambda: set(GROUNDS))
    references: list = field(default_factory=list)
    commands: list = field(default_factory=list)
    skipped: set = field(default_factory=set)

    def cell(self, name):
        return self.cells.get(name) or self.kit.get(name)


def build_hint(path):
    relative = os.path.relpath(path, ROOT)
    if relative.startswith(os.path.join("build", "xschem")):
        return " (run make netlists)"
    if relative.startswith("build"):
        return " (run make layout)"
    return ""


def read_file(path):
    if not os.path.isfile(path):
        raise MissingFile(f"{os.path.relpath(path, ROOT)}: file not found{build_hint(path)}")
    with open(path, "r", encoding="ascii", errors="replace") as handle:
        return handle.read()


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    return lines


def element_nodes(fields):
    """Node names and, for an instance, the subcircuit of one element line."""
    positional = list(itertools.takewhile(lambda token: "=" not in token, fields[1:]))
    kind = fields[0][0]
    if kind == "x":
        return positional[:-1], positional[-1] if positional else None
    nodes = []
    for token in positional[:NODE_COUNT.get(kind, 0)]:
        if token.startswith(("{", "'")) or "(" in token:
            break
        nodes.append(token)
    return nodes, None


def read_text(netlist, text, folder, drawn=False, title=False, into=None):
    """Add the subcircuits and top-level elements of a netlist, following includes."""
    cell = None
    control = False
    lines = logical_lines(text)
    if title and lines:
        lines = lines[1:]
    for original in lines:
        line = original.lower()
        fields = line.split()
        word = fields[0]

        # control section
        if word == ".control":
            control = True
            continue
        if word == ".endc":
            control = False
            continue
        if control:
            netlist.commands.append(line)
            continue

        # dot lines
        if word == ".subckt":
            name = fields[1]
            ports = tuple(itertools.takewhile(lambda token: "=" not in token, fields[2:]))
            cell = Cell(name, ports, set(ports), drawn=drawn)
            if into is not None:
                into[name] = cell
            elif name not in netlist.cells:
                netlist.cells[name] = cell
            continue
        if word == ".ends":
            cell = None
            continue
        if word in (".include", ".inc"):
            path = os.path.normpath(os.path.join(folder, original.split()[1].strip("\"'")))
            if path not in netlist.skipped:
                read_text(netlist, read_file(path), os.path.dirname(path), drawn, into=into)
            continue
        if word == ".global":
            netlist.grounds.update(fields[1:])
            continue
        if word.startswith("."):
            if cell is None:
                netlist.commands.append(line)
            continue

        # element lines
        nodes, subcircuit = element_nodes(fields)
        target = cell if cell is not None else netlist.top
        target.connections[word] = nodes
        if subcircuit:
            target.instances[word] = subcircuit
        else:
            target.devices[word] = word[0]
        # A dotted node on a top-level element (a current injected into an
        # inner net) names a net inside a cell and must resolve like a probe.
        for node in nodes:
            if cell is None and "." in node:
                netlist.references.append(node)
            else:
                target.nets.add(node)
        # A behavioural source at the top probes nodes in its expression, so
        # its line is searched for probes as a command line is.
        if cell is None and word[0] in "beg":
            netlist.commands.append(line)


@functools.lru_cache(maxsize=None)
def kit_cells(pdk_root):
    folder = os.path.join(pdk_root, KIT_MODELS)
    paths = sorted(glob.glob(os.path.join(folder, "*.lib")))
    if not paths:
        raise MissingFile(f"{folder}: no kit model libraries (is PDK_ROOT set?)")
    cells = {}
    for path in paths:
        found = {}
        read_text(Netlist(), read_file(path), folder, into=found)
        for name, cell in found.items():
            known = cells.setdefault(name, Cell(name, cell.ports, set(cell.ports)))
            known.nets |= cell.nets
            known.devices.update(cell.devices)
            known.instances.update(cell.instances)
    return cells


# ---------------------------------------------------------------- name resolution
def walk(netlist, path):
    """The cell reached through a dotted instance path, and a reason when there is none."""
    cell = netlist.top
    drawn = None
    for name in path:
        subcircuit = cell.instances.get(name)
        if subcircuit is None:
            return None, drawn, f"no instance {name} in {cell.name or 'the deck'}"
        cell = netlist.cell(subcircuit)
        if cell is None:
            return None, drawn, f"no subcircuit {subcircuit}"
        if cell.drawn and drawn is None:
            drawn = cell.name
    return cell, drawn, None


def node_miss(netlist, node):
    node = node.strip().lower()
    if node in netlist.grounds:
        return None
    *path, net = node.split(".")
    cell, drawn, reason = walk(netlist, path)
    if reason:
        return reason
    if path and net in cell.ports:
        return f"{net} is a port of {cell.name}, so it takes the name of the net outside"
    if net not in cell.nets:
        where = " (drawn, extracted)" if cell.drawn else ""
        return f"no net {net} in {cell.name or 'the deck'}{where}"
    return None


def device_miss(netlist, name, kinds=None):
    name = name.strip().lower()
    parts = name.split(".")
    if len(parts) == 1:
        cell, drawn, device = netlist.top, None, name
    else:
        letter, *path, device = parts
        if len(letter) != 1 or device[0] != letter:
            return f"{name} is not a flattened device name (letter.path.device)"
        cell, drawn, reason = walk(netlist, path)
        if reason:
            return reason
    if device not in cell.devices:
        return f"no device {device} in {cell.name or 'the deck'}"
    if drawn:
        return f"device inside drawn cell {drawn}, whose devices extraction renumbers"
    if kinds and cell.devices[device] not in kinds:
        return f"{device} carries no branch current"
    return None


def loop_values(commands):
    """Values that foreach and set give each control variable."""
    values = {}
    for line in commands:
        match = LOOP.match(line)
        if match and match.group(1):
            values.setdefault(match.group(1), []).extend(match.group(2).split())
        elif match:
            values.setdefault(match.group(3), []).append(match.group(4))
    return values


def expand(text, values):
    """Every spelling of a probe over the loop variables it holds."""
    names = list(dict.fromkeys(first or second for first, second in VARIABLE.findall(text)))
    if not names or any(name not in values for name in names):
        return [text]
    spellings = []
    for choice in itertools.product(*(values[name] for name in names)):
        chosen = dict(zip(names, choice))
        spellings.append(VARIABLE.sub(lambda match: chosen[match.group(1) or match.group(2)],
                                      text))
    return spellings


def probes(netlist):
    """Every node, branch and device that the deck names, as (kind, name) pairs."""
    found = [("node", node) for node in netlist.references]
    for line in netlist.commands:
        if line.startswith("echo"):
            continue
        for text in VOLTAGE.findall(line):
            found += [("node", node) for node in text.split(",")]
        found += [("branch", name) for name in CURRENT.findall(line)]
        found += [("device", name) for name in DEVICE.findall(line)]
        found += [("branch", name) for name in BRANCH.findall(line)]
        match = NOISE.match(line)
        if match:
            found.append(("source", match.group(1)))
        match = SAVE.match(line)
        if match:
            bare = re.sub(r"(?i)\b[vi]\([^()]*\)|@\S+|\S+#branch", " ", match.group(1)).split()
            found += [("node", name) for name in bare if name not in ("all", "allv", "alli")]
    values = loop_values(netlist.commands)
    return sorted({(kind, spelling.strip()) for kind, name in found
                   for spelling in expand(name.strip(), values)})


def misses(netlist):
    """Probes that do not resolve, each with its reason."""
    result = {}
    for kind, name in probes(netlist):
        if VARIABLE.search(name):
            result[name] = "holds a variable that no foreach or set gives"
        elif kind == "node":
            result[f"v({name})"] = node_miss(netlist, name)
        elif kind == "device":
            result[f"@{name}"] = device_miss(netlist, name)
        else:
            kinds = BRANCHES if kind == "branch" else SOURCES
            result[f"{kind} {name}"] = device_miss(netlist, name, kinds)
    return {probe: reason for probe, reason in result.items() if reason}


# ---------------------------------------------------------------- sign-off netlist
def load_config():
    with open(os.path.join(ROOT, CONFIG), "rb") as handle:
        return tomllib.load(handle)


def cell_files(config, names=None, root=ROOT):
    """(path, drawn) of each listed cell, as signoff picks them."""
    files = []
    for cell in config.get("cell", []):
        if names is not None and cell["name"] not in names:
            continue
        drawn = "layout" in cell
        path = os.path.join(root, cell["extracted"] if drawn else cell["schematic"])
        if not os.path.isfile(path):
            command = "make layout" if drawn else "make netlists"
            raise MissingFile(f"{os.path.relpath(path, root)} of cell {cell['name']} not "
                              f"found (run {command})")
        files.append((path, drawn))
    return files


def signoff_netlist(config, names, folder):
    """The cells of a bench in one file, as SIGNOFF_NETLIST, and a netlist holding them."""
    netlist = Netlist(kit=kit_cells(os.environ.get("PDK_ROOT", "/opt/pdk")))
    texts = []
    for path, drawn in cell_files(config, names):
        text = read_file(path)
        read_text(netlist, text, os.path.dirname(path), drawn)
        texts.append(text)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "cells.spice")
    with open(path, "w", encoding="ascii") as handle:
        handle.write("\n".join(texts))
    netlist.skipped = {path, os.path.join(folder, HEADER)}
    return path, netlist


# ---------------------------------------------------------------- decks that signoff runs
@dataclass(frozen=True)
class Case:
    name: str
    kind: str               # deck, or the module of a command bench
    template: str
    mode: str = None
    cells: tuple = None


def command_module(bench):
    return bench["command"].split("-m", 1)[-1].split()[0]


def cases(config):
    found = {}
    for bench in config.get("bench", []):
        cells = bench.get("cell")
        cells = tuple([cells] if isinstance(cells, str) else cells) if cells else None
        if "deck" in bench:
            found.setdefault(bench["deck"], Case(bench["deck"], "deck", bench["deck"]))
            continue
        module = command_module(bench)
        if module not in COMMANDS:
            continue
        pattern, line_modes = COMMANDS[module]
        for template in sorted(glob.glob(os.path.join(ROOT, pattern))):
            template = os.path.relpath(template, ROOT)
            for mode in line_modes:
                name = f"{template}[{mode}]" if mode else template
                found.setdefault(name, Case(name, module, template, mode, cells))
    return list(found.values())


def unknown_commands(config):
    return [bench["name"] for bench in config.get("bench", [])
            if "command" in bench and command_module(bench) not in COMMANDS]


def render(case, config, folder):
    """The deck of a case as its bench hands it to ngspice, read into a netlist."""
    path, netlist = signoff_netlist(config, case.cells, folder)
    template = os.path.join(ROOT, case.template)
    header = os.path.join(folder, HEADER)
    text = read_file(template)
    if case.kind == "modquad.model":
        bench = model.Bench(ROOT, folder, header, path, {})
        text = bench.deck(os.path.basename(template), {}, mode=case.mode)
    elif case.kind == "modquad.modes":
        carried = os.path.join(folder, modes.CARRIED)
        open(carried, "w", encoding="ascii").close()
        text = decks.render(template, header, path, {modes.CARRIED: carried}, {},
                            read_file(path))
    elif case.kind == "modquad.tuning":
        text = tuning.code_deck(ROOT, header, path, read_file(path), 0)
    read_text(netlist, text, os.path.dirname(template), title=True)
    return netlist


CONFIGURED = load_config()
CASES      = cases(CONFIGURED)

# A listed miss is left out of its deck's check and is a test of its own,
# which must keep failing until the probe is mended and the entry removed.
PARAMETERS = [pytest.param(case, None, id=case.name) for case in CASES] + [
    pytest.param(case, probe, id=f"{case.name}:{probe}",
                 marks=pytest.mark.xfail(strict=True, raises=AssertionError,
                                         reason=f"{case.name}: {probe} {reason}"))
    for case in CASES for probe, reason in KNOWN_MISSES.get(case.name, {}).items()]


# ---------------------------------------------------------------- bench probes
def test_every_bench_has_decks_to_check():
    assert not unknown_commands(CONFIGURED), "command benches whose decks are not known here"
    assert {case.kind for case in CASES} == {"deck", *COMMANDS}


@pytest.mark.parametrize("case, listed", PARAMETERS)
def test_every_probe_resolves(case, listed, tmp_path):
    netlist = render(case, CONFIGURED, str(tmp_path))
    assert probes(netlist), f"{case.name}: no probe found, so the reader has lost the deck"
    found = misses(netlist)
    if listed:
        assert listed not in found
        return
    found = {probe: reason for probe, reason in found.items()
             if probe not in KNOWN_MISSES.get(case.name, {})}
    assert not found, f"{case.name}: " + "; ".join(f"{probe}: {reason}"
                                                   for probe, reason in sorted(found.items()))


# ---------------------------------------------------------------- model line netlists
MODEL = next(bench for bench in CONFIGURED.get("bench", [])
             if bench.get("command", "").endswith("modquad.model"))
LINE_DECKS = {"push": "noise.sp", "hold": "own.sp"}


@pytest.mark.parametrize("mode", ["push", "hold"])
def test_line_sources_sit_between_driver_and_core(mode, tmp_path):
    path, _ = signoff_netlist(CONFIGURED, tuple(MODEL["cell"]), str(tmp_path))
    top_text = read_file(os.path.join(ROOT, bias_noise.TOP_LEVEL))
    found = {}
    read_text(Netlist(), bias_noise.line_netlist(top_text, read_file(path), bias_noise.LINES,
                                                 mode), ROOT, into=found)
    top = found["qvco"]

    def users(net):
        return {top.instances.get(name) or name for name, nodes in top.connections.items()
                if net in nodes}

    for line in bias_noise.LINES:
        source = f"vline_{line.name}"
        assert source in top.connections, f"{mode}: no {source.upper()} in the top level"
        first, second = top.connections[source]
        if mode == "push":
            assert users(first) == {source, line.cell}, f"{source}: {first} not at {line.cell}"
            assert bias_noise.CORE_CELL in users(second), f"{source}: {second} not at the core"
        else:
            assert second == "0" and bias_noise.CORE_CELL in users(first)
            assert line.cell not in users(first), f"hold: {line.cell} still drives {first}"


@pytest.mark.parametrize("mode", ["push", "hold"])
def test_line_sources_and_gate_probes_resolve(mode, tmp_path):
    case = next(case for case in CASES if case.name == os.path.join(
        "benches", "model", f"{LINE_DECKS[mode]}[{mode}]"))
    netlist = render(case, CONFIGURED, str(tmp_path))
    cells_text = read_file(os.path.join(str(tmp_path), "cells.spice"))
    levels = [read_file(os.path.join(ROOT, level))
              for level in (bias_noise.TOP_LEVEL, bias_noise.CORE_LEVEL)]
    nodes = bias_noise.gate_nodes(*levels, cells_text) \
        + bias_noise.switch_nodes(*levels, cells_text)

    found = {name: node_miss(netlist, name) for name in nodes}
    found.update({f"v.xdut.vline_{line.name}": device_miss(
        netlist, f"v.xdut.vline_{line.name}", BRANCHES) for line in bias_noise.LINES})
    assert not {name: reason for name, reason in found.items() if reason}
    if mode == "push":
        probed = {name for kind, name in probes(netlist) if kind == "node"}
        assert set(nodes) <= probed, "the gate probes are not in the noise deck"


# ---------------------------------------------------------------- reader on small netlists
TINY_CELLS = """.subckt amp in out vdd vss
XM1 out in mid vss nmos_kit w=1u l=1u
XM2 mid bias vss vss nmos_kit w=1u l=1u
R1 vdd out 1k
.ends amp
.subckt nmos_kit d g s b
Nnmos d g s b psp_model
.ends nmos_kit
"""


def tiny(deck_text, drawn=False):
    netlist = Netlist()
    read_text(netlist, TINY_CELLS, ROOT, drawn)
    read_text(netlist, "tiny deck\nVDD vdd 0 1.2\nX1 a b vdd 0 amp\n" + deck_text, ROOT,
              title=True)
    return misses(netlist)


def test_reader_resolves_an_inner_node():
    assert tiny(".control\nop\nprint v(x1.mid) v(b) i(vdd)\n.endc\n") == {}


def test_reader_reports_a_missing_node_and_a_port():
    found = tiny(".save v(x1.tail) v(x1.out)\n")
    assert "no net tail in amp" in found["v(x1.tail)"]
    assert "port of amp" in found["v(x1.out)"]


def test_reader_reports_a_device_of_a_drawn_cell():
    probe = ".control\nop\nlet gm = @n.x1.xm2.nnmos[gm]\n.endc\n"
    assert tiny(probe) == {}
    assert "renumbers" in tiny(probe, drawn=True)["@n.x1.xm2.nnmos"]
    assert "no instance xm7" in tiny(probe.replace("xm2", "xm7"))["@n.x1.xm7.nnmos"]


def test_reader_expands_foreach_variables():
    deck = ".control\nforeach cell x1 x2\nprint v({$cell}.mid)\nend\n.endc\n"
    assert list(tiny(deck)) == ["v(x2.mid)"]


def test_missing_cell_file_fails_with_the_make_target(tmp_path):
    config = {"cell": [{"name": "amp", "layout": "build/layout/amp.gds",
                        "extracted": "build/merged/amp.spice"},
                       {"name": "bias", "schematic": "build/xschem/bias.spice"}]}
    with pytest.raises(MissingFile, match="make layout"):
        cell_files(config, root=str(tmp_path))
    with pytest.raises(MissingFile, match="make netlists"):
        cell_files(config, ("bias",), root=str(tmp_path))


def test_reader_checks_an_inner_net_that_an_element_names():
    assert tiny("IINJ 0 x1.mid dc 0\n") == {}
    assert "no net nope" in tiny("IINJ 0 x1.nope dc 0\n")["v(x1.nope)"]


def test_missing_include_fails(tmp_path):
    with pytest.raises(MissingFile, match="gone.spice"):
        tiny(f".include {tmp_path / 'gone.spice'}\n")
