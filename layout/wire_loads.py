"""Wire loads between the leaves, from the whole ip's extraction less the leaves' own.

Usage: wire_loads.py TOP.spice LEVEL.spice EXTRACTED_DIR OUT.spice SOURCE
TOP.spice is Magic's flat extraction of cgm_bias, LEVEL.spice the SPICE level that places the leaves
(design/cgm_bias.spice) and EXTRACTED_DIR holds each leaf's own extraction (CELL.spice). For every
pair of the level's nets, the capacitance in the whole ip less that which the leaves hold between the
same nets is the wiring that the top cell adds; pairs of at least 0.5 fF become Cwire lines of the
subcircuit cgm_bias_wiring, written to OUT.spice with SOURCE (the commit of the layout) in its header.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

THRESHOLD_F = 0.5e-15
WIRING = "cgm_bias_wiring"
SKIPPED = {frozenset(("vdd", "vss"))}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


class LoadError(Exception):
    pass


def value_of(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise LoadError(f"unreadable capacitance {text!r}")
    number = float(match.group(1))
    unit = match.group(2).lower()[:1]
    if unit and unit not in SUFFIXES:
        raise LoadError(f"unknown unit in {text!r}")
    return number * SUFFIXES.get(unit, 1.0)


def joined_lines(path):
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def body(path, name):
    """Ports and the split lines of one subcircuit, between its .subckt and .ends lines."""
    ports, lines, inside = None, [], False
    for line in joined_lines(path):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1:2] == [name]:
            ports, inside = words[2:], True
        elif inside and words[0].lower() == ".ends":
            break
        elif inside:
            lines.append(words)
    if ports is None:
        raise LoadError(f"{path}: no subcircuit {name}")
    return ports, lines


def subcircuit(path, name):
    """Ports and wiring capacitors (C lines) of one subcircuit."""
    ports, lines = body(path, name)
    caps = defaultdict(float)
    for words in lines:
        if words[0][0] in "cC" and len(words) >= 4:
            pair = frozenset((words[1], words[2]))
            if len(pair) == 2:
                caps[pair] += value_of(words[3])
    return ports, caps


def instances(path, name):
    """Instance name, cell and nets of every leaf in the level's subcircuit."""
    _, lines = body(path, name)
    placed = [(words[0], words[-1], words[1:-1]) for words in lines if words[0][0] in "xX" and words[-1] != WIRING]
    if not placed:
        raise LoadError(f"{path}: no instances in {name}")
    return placed


def level_nets(level_path):
    """The level's ports, then its other nets in the order they first appear."""
    ports, _ = subcircuit(level_path, "cgm_bias")
    nets = list(ports)
    for _, _, connected in instances(level_path, "cgm_bias"):
        for net in connected:
            if net not in nets:
                nets.append(net)
    return nets


def wire_loads(top_path, level_path, extracted):
    _, top = subcircuit(top_path, "cgm_bias")
    placed = instances(level_path, "cgm_bias")
    nets = {net for _, _, connected in placed for net in connected}
    own = defaultdict(float)
    for instance, cell, connected in placed:
        ports, caps = subcircuit(Path(extracted) / f"{cell}.spice", cell)
        if len(ports) != len(connected):
            raise LoadError(f"{instance}: {len(connected)} nets for {len(ports)} ports of {cell}")
        outer = dict(zip(ports, connected))
        for pair, value in caps.items():
            first, second = sorted(pair)
            if first in outer and second in outer:
                mapped = frozenset((outer[first], outer[second]))
                if len(mapped) == 2:
                    own[mapped] += value
    loads = {}
    for pair, value in top.items():
        if pair <= nets and pair not in SKIPPED:
            added = value - own.get(pair, 0.0)
            if added >= THRESHOLD_F:
                loads[pair] = added
    return loads


def cwire_lines(loads):
    lines = []
    for pair, value in sorted(loads.items(), key=lambda item: sorted(item[0])):
        first, second = sorted(pair)
        lines.append(f"Cwire_{first}_{second} {first} {second} {value * 1e15:.1f}f")
    return lines


def wiring_file(loads, nets, source):
    lines = [
        "* wiring between the leaves of cgm_bias, written by layout/wire_loads.py (make wire_loads) from",
        f"* the extraction of the top cell less each leaf's own, layout at commit {source}; not edited by hand",
        "",
        f".subckt {WIRING} {' '.join(nets)}",
    ]
    lines += cwire_lines(loads)
    lines.append(f".ends {WIRING}")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 5:
        raise SystemExit("usage: wire_loads.py TOP.spice LEVEL.spice EXTRACTED_DIR OUT.spice SOURCE")
    top, level, extracted, out, source = arguments
    try:
        text = wiring_file(wire_loads(top, level, extracted), level_nets(level), source)
    except (LoadError, OSError) as error:
        raise SystemExit(f"wire_loads.py: {error}")
    Path(out).write_text(text)


if __name__ == "__main__":
    main(sys.argv[1:])
