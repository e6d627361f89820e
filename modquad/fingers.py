# ----------------------------------------------------------------------------
# fingers.py
# Extracted core with its fingers merged per schematic device
# ----------------------------------------------------------------------------
# Magic extracts one MOS device per finger, which makes every transient of
# the extracted core several times dearer, and the kit then draws mismatch
# once per finger where the schematic draws it once per instance. Fingers
# that share every terminal are merged back into as many devices as the
# schematic has in parallel there, each with its share of the fingers and
# of the junction areas. Shorted dummies, with every terminal on one net,
# are left out. Wiring capacitors and every other device are kept as they are,
# but for floating metal, which is folded into its neighbours (below).

import argparse
import io
import re
import sys
from collections import defaultdict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
AREA_KEYS  = ("ad", "as", "pd", "ps")
FOLD_MIN_F = 1e-18
SCALE      = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class FingerError(Exception):
    """Netlist that cannot be read or merged."""


def number(token):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)", token.strip().lower())
    if not match:
        raise FingerError(f"value {token!r} not understood")
    return float(match.group(1)) * SCALE[match.group(2)]


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def _parameters(tokens):
    values = {}
    for token in tokens:
        if "=" in token:
            key, value = token.split("=", 1)
            values[key.lower()] = value
    return values


def read_subcircuits(path):
    """Subcircuits of a SPICE file as name -> (ports, body lines)."""
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = _logical_lines(handle.read())
    except OSError as exc:
        raise FingerError(f"{path}: cannot read ({exc.strerror})") from None
    circuits = {}
    current = None
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            current = tokens[1].lower()
            circuits[current] = ([t for t in tokens[2:] if "=" not in t], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            circuits[current][1].append(line)
    return circuits


def _mos_key(drain, gate, source, bulk, length):
    return (tuple(sorted((drain, source))), gate, bulk, round(length * 1e9))


def schematic_devices(path, top):
    """Parallel count and total width of every MOS group of the flattened schematic."""
    circuits = read_subcircuits(path)
    if top not in circuits:
        raise FingerError(f"{path}: no subcircuit {top}")
    groups = defaultdict(lambda: [0, 0.0])

    def walk(name, nets, prefix):
        ports, body = circuits[name]
        if len(ports) != len(nets):
            raise FingerError(f"{path}: {name} called with {len(nets)} nets for {len(ports)} ports")
        mapping = dict(zip(ports, nets))

        def net(local):
            return mapping.get(local, prefix + local.lower())

        for line in body:
            tokens = line.split()
            if not tokens[0][0] in "Xx":
                continue
            names = [t for t in tokens[1:] if "=" not in t]
            model = names[-1].lower()
            if model in MOS_MODELS:
                drain, gate, source, bulk = (net(n) for n in names[:4])
                values = _parameters(tokens)
                count = int(float(values.get("m", "1")))
                key = _mos_key(drain, gate, source, bulk, number(values["l"]))
                groups[key][0] += count
                groups[key][1] += count * number(values["w"])
            elif model in circuits:
                walk(model, [net(n) for n in names[:-1]], prefix + tokens[0].lower() + "_")

    top_ports, _ = circuits[top]
    walk(top, top_ports, "")
    return groups


def _tie_off(tokens):
    """signoff's 1e15 Ohm resistor from a floating net to ground."""
    return tokens[0][0].upper() == "R" and len(tokens) >= 4 and tokens[3] == "1e15"


def floating_nets(ports, lines):
    """Nets that only wiring capacitors and signoff's 1e15 Ohm tie-offs touch.

    Unconnected metal (a resistor head's own pad, a stub) extracts as such
    a net, and its 1e15 Ohm tie-off makes the matrix ill-conditioned: it
    slowed a whole-circuit transient five times.
    """
    touched = defaultdict(set)
    for line in lines:
        tokens = line.split()
        kind = "T" if _tie_off(tokens) else tokens[0][0].upper()
        nets = [t for t in tokens[1:] if "=" not in t]
        if kind in "CT":
            nets = nets[:2]
        elif kind != "R":
            nets = nets[:-1]
        for net in nets:
            touched[net].add(kind)
    keep = {port for port in ports} | {"0"}
    return {net for net, kinds in touched.items() if net not in keep and kinds <= {"C", "T"}}


def fold_floating(lines, floating):
    """The lines with each floating net eliminated, its capacitors folded into
    capacitors between its neighbours.

    A node that only capacitors touch holds its charge, so removing it leaves
    C_i * C_j / C_total between each pair of its neighbours i and j, which is
    exact for the capacitive network. Floating nets that touch each other
    are folded one after another.
    """
    capacitors = defaultdict(float)
    others = []
    for line in lines:
        tokens = line.split()
        if _tie_off(tokens) and tokens[1] in floating:
            continue
        if tokens[0][0].upper() == "C" and (tokens[1] in floating or tokens[2] in floating):
            a, b = sorted((tokens[1], tokens[2]))
            if a != b:
                capacitors[(a, b)] += number(tokens[3])
            continue
        others.append(line)

    for net in sorted(floating):
        around = {}
        for (a, b), value in list(capacitors.items()):
            if net in (a, b):
                around[b if a == net else a] = around.get(b if a == net else a, 0.0) + value
                del capacitors[(a, b)]
        total = sum(around.values())
        names = sorted(around)
        for i, first in enumerate(names):
            for second in names[i + 1:]:
                capacitors[(first, second)] += around[first] * around[second] / total

    # A net folded with many neighbours leaves thousands of attofarad pairs,
    # which only slow the run; under FOLD_MIN_F they sum to 0.16 fF in the midrail.
    folded = [f"Cf{index} {a} {b} {value:.6g}"
              for index, ((a, b), value) in enumerate(sorted(capacitors.items()))
              if value >= FOLD_MIN_F]
    return others + folded


def merge(extracted_path, schematic_path, out):
    circuits = read_subcircuits(extracted_path)
    if len(circuits) != 1:
        raise FingerError(f"{extracted_path}: expected one subcircuit, found {len(circuits)}")
    (top, (ports, body)), = circuits.items()
    wanted = schematic_devices(schematic_path, top)

    fingers = defaultdict(list)
    kept = []
    dummies = 0
    for line in body:
        tokens = line.split()
        names = [t for t in tokens[1:] if "=" not in t]
        if tokens[0][0] in "Xx" and names and names[-1].lower() in MOS_MODELS:
            drain, gate, source, bulk = names[:4]
            if len({drain, gate, source, bulk}) == 1:
                dummies += 1
                continue
            values = _parameters(tokens)
            key = _mos_key(drain, gate, source, bulk, number(values["l"]))
            fingers[key].append((names[-1], values, drain))
        else:
            kept.append(line)

    floating = floating_nets(ports, body)
    kept = fold_floating(kept, floating)

    merged = []
    for key, group in sorted(fingers.items()):
        if key not in wanted:
            raise FingerError(f"{extracted_path}: fingers on {key} have no schematic device")
        count, width = wanted[key]
        drawn = sum(number(v["w"]) for _, v, _ in group)
        if abs(drawn - width) > 0.01 * width:
            raise FingerError(f"{extracted_path}: width {drawn:.3e} on {key} against {width:.3e} on the schematic")
        if len(group) % count:
            raise FingerError(f"{extracted_path}: {len(group)} fingers on {key} do not split into {count}")
        share = len(group) // count
        model = group[0][0]
        (drain, source), gate, bulk, _ = key

        # junction area and perimeter gathered per net, then shared evenly
        area = defaultdict(float)
        for _, values, finger_drain in group:
            finger_source = source if finger_drain == drain else drain
            area[("a", finger_drain)] += number(values.get("ad", "0"))
            area[("p", finger_drain)] += number(values.get("pd", "0"))
            area[("a", finger_source)] += number(values.get("as", "0"))
            area[("p", finger_source)] += number(values.get("ps", "0"))
        if drain == source:
            shares = {k: area[("a" if k in ("ad", "as") else "p", drain)] / 2.0 / count for k in AREA_KEYS}
        else:
            shares = {"ad": area[("a", drain)] / count, "pd": area[("p", drain)] / count,
                      "as": area[("a", source)] / count, "ps": area[("p", source)] / count}
        w = drawn / count
        for index in range(count):
            merged.append(
                f"XM{len(merged)} {drain} {gate} {source} {bulk} {model} w={w:.6g} l={group[0][1]['l']} "
                f"ng={share} " + " ".join(f"{k}={shares[k]:.6g}" for k in AREA_KEYS) + " pre_layout=0")

    out.write(f"* {top}, extracted by Magic, fingers merged per schematic device by modquad.fingers\n")
    out.write(f"* {sum(len(g) for g in fingers.values())} fingers into {len(merged)} devices, "
              f"{dummies} shorted dummies left out\n")
    out.write(f"* {len(floating)} floating metal nets folded into their neighbours' capacitors\n")
    out.write(f".subckt {top} {' '.join(ports)}\n")
    for line in merged + kept:
        out.write(line + "\n")
    out.write(f".ends {top}\n")
    return len(merged), dummies


def main(argv=None):
    parser = argparse.ArgumentParser(prog="modquad.fingers")
    parser.add_argument("extracted")
    parser.add_argument("schematic")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)
    # The output is written only once the merge has succeeded, so that a
    # failed merge leaves no file that make would take as up to date.
    text = io.StringIO()
    try:
        devices, dummies = merge(arguments.extracted, arguments.schematic, text)
    except FingerError as error:
        print(f"modquad.fingers: {error}", file=sys.stderr)
        return 1
    with open(arguments.output, "w", encoding="ascii") as out:
        out.write(text.getvalue())
    print(f"modquad.fingers: {devices} devices, {dummies} dummies left out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
