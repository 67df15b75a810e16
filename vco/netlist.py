"""MOS devices of a SPICE deck, flattened."""

import os
import re
from pathlib import Path
from typing import NamedTuple

GROUND = ("0", "gnd")
MOS_MODELS = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet"}
KIT_PREFIX = "sky130_fd_pr__"


class Device(NamedTuple):
    name: str
    kind: str
    gate: str
    drain: str
    source: str
    bulk: str
    include_gb: bool


def _logical_lines(path, titled, search, seen):
    path = Path(path)
    if path.resolve() in seen:
        raise ValueError(f"{path} includes itself")
    seen = seen | {path.resolve()}
    lines = path.read_text(errors="replace").splitlines()
    if titled:
        lines = lines[1:]

    # join continuations, drop comments
    joined = []
    for number, line in enumerate(lines, 2 if titled else 1):
        line = re.split(r";|\s\$", line, maxsplit=1)[0].rstrip()
        stripped = line.lstrip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise ValueError(f"{path}:{number}: continuation with no card before it")
            joined[-1][1] += " " + stripped[1:]
            continue
        joined.append([number, stripped])

    kit_root = os.environ.get("PDK_ROOT")
    skipping = None
    for number, line in joined:
        word = line.split()[0].lower()
        if skipping:
            if word == skipping:
                skipping = None
            continue
        if word == ".control":
            skipping = ".endc"
        elif word == ".end":
            return
        elif word in (".include", ".inc"):
            name = line.split(None, 1)[1].strip().strip("\"'")
            target = next((folder / name for folder in (path.parent, *search) if (folder / name).is_file()), None)
            if target is None:
                raise ValueError(f"{path}:{number}: included file {name} not found")
            # Skip the kit's model files: kit devices are leaves here.
            if kit_root and Path(target).resolve().is_relative_to(Path(kit_root).resolve()):
                continue
            yield from _logical_lines(target, False, search, seen)
        elif word == ".lib":
            if len(line.split()) == 2:
                skipping = ".endl"
        else:
            yield path, number, line


def _words(line):
    line = re.sub(r"\{[^}]*\}|'[^']*'", lambda match: re.sub(r"\s+", "", match[0]), line.lower())
    return re.sub(r"\s*=\s*", "=", line).split()


def _positional(words):
    nodes = []
    for word in words[1:]:
        if word == "params:":
            break
        if "=" not in word:
            nodes.append(word)
    return nodes


BANK_CELLS = ("vco_bank", "vco_bank_unit")


def switch_or_varactor(device, cell):
    """Devices whose gate-to-bulk voltage also counts: varactors, whose drain and source are one
    node, and the bank's devices. An extracted bank is one flat cell, so its switches are found
    by the cell that holds them, not by a unit subcircuit."""
    return device.drain == device.source or cell in BANK_CELLS


def mos_devices(netlist_paths, top_instances=None, include_gb=switch_or_varactor):
    """Every 1.8 V MOS of a deck, flattened with ngspice's hierarchical node names.

    The first path is the deck, whose first line is its title; further paths are
    libraries. top_instances limits the top level to the named instances.
    """
    search = (Path.cwd(),)
    definitions, top, globals_ = {}, [], set(GROUND)

    # collect subcircuits and top-level cards
    for index, path in enumerate(netlist_paths):
        current = None
        for source, number, line in _logical_lines(path, index == 0, search, frozenset()):
            words = _words(line)
            where = f"{source}:{number}"
            if words[0] == ".subckt":
                if current is not None:
                    raise ValueError(f"{where}: nested .subckt is not supported")
                if len(words) < 2:
                    raise ValueError(f"{where}: .subckt without a name")
                current = (words[1], _positional(words[1:]), [])
            elif words[0] == ".ends":
                if current is None:
                    raise ValueError(f"{where}: .ends without .subckt")
                # ngspice keeps a subcircuit's first definition
                definitions.setdefault(current[0], current[1:])
                current = None
            elif words[0] == ".global":
                globals_.update(words[1:])
            elif words[0][0] in "xm":
                (current[2] if current else top).append((where, words))
        if current is not None:
            raise ValueError(f"{path}: .subckt {current[0]} has no .ends")

    # restrict the top level
    if top_instances is not None:
        wanted = {name.lower() for name in top_instances}
        missing = wanted - {words[0] for _, words in top}
        if missing:
            raise ValueError(f"top-level instance(s) {', '.join(sorted(missing))} not found")
        top = [(where, words) for where, words in top if words[0] in wanted]

    devices = []

    def expand(cards, prefix, ports, cell, stack):
        def outer(node):
            if node in globals_:
                return node
            return ports.get(node, prefix + node)

        for where, words in cards:
            nodes = _positional(words)
            name = prefix + words[0]
            if words[0][0] == "m":
                if len(nodes) < 5 or nodes[4] not in MOS_MODELS:
                    raise ValueError(f"{where}: MOS {words[0]} with a model other than {' or '.join(MOS_MODELS)}")
                model, nodes = nodes[4], nodes[:4]
            else:
                model, nodes = nodes[-1], nodes[:-1]

            # record a leaf device
            if model in MOS_MODELS:
                if len(nodes) != 4:
                    raise ValueError(f"{where}: {words[0]} has {len(nodes)} nodes, a MOS needs 4")
                drain, gate, source, bulk = map(outer, nodes)
                device = Device(name, MOS_MODELS[model], gate, drain, source, bulk, False)
                devices.append(device._replace(include_gb=bool(include_gb(device, cell))))
                continue
            if model.startswith(KIT_PREFIX):
                continue

            # descend into a subcircuit
            if model not in definitions:
                raise ValueError(f"{where}: subcircuit {model} of {words[0]} is not defined")
            if model in stack:
                raise ValueError(f"{where}: subcircuit {model} instantiates itself")
            inner_ports, inner_cards = definitions[model]
            if len(nodes) != len(inner_ports):
                raise ValueError(f"{where}: {words[0]} has {len(nodes)} nodes, {model} has {len(inner_ports)} ports")
            mapping = dict(zip(inner_ports, map(outer, nodes)))
            expand(inner_cards, name + ".", mapping, model, stack | {model})

    expand(top, "", {}, "", frozenset())
    return devices
