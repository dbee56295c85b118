"""Device quantities saved by ngspice as @m.<path>.m<model>[<quantity>] vectors."""

import dataclasses
import re
from pathlib import Path

import numpy as np

from measure import probe
from measure.probe import NetlistError

VECTOR_TEXT = r"@m\.(?P<path>[\w.]+)\.m(?P<model>sky130_fd_pr__\w+)\[(?P<quantity>\w+)\]"
VECTOR = re.compile(f"^{VECTOR_TEXT}$")


def by_device(waves):
    """{instance path: {quantity: array}} for every device vector in waves."""
    devices = {}
    for name, values in waves.items():
        match = VECTOR.match(name)
        if match:
            devices.setdefault(match["path"], {})[match["quantity"]] = np.asarray(values, dtype=float)
    if not devices:
        raise ValueError("no device vectors (@m...[...]) in the file")
    return devices


def headroom(devices, paths):
    """VDS - VDSAT of each named device, as magnitudes so that PMOS and NMOS read alike."""
    margins = {}
    for path in paths:
        if path not in devices:
            raise KeyError(f"device {path} was not saved")
        quantities = devices[path]
        for quantity in ("vds", "vdsat"):
            if quantity not in quantities:
                raise KeyError(f"{path} has no {quantity}")
        margins[path] = np.abs(quantities["vds"]) - np.abs(quantities["vdsat"])
    return margins


# Devices by their terminal nets

DEVICE_VECTOR = re.compile(VECTOR_TEXT, re.IGNORECASE)
INCLUDE = re.compile(r"(?im)^[ \t]*\.inc(?:lude)?[ \t]+([\"']?)([^\s\"']+)\1[ \t]*$")
KIT_DEVICE = "sky130_fd_pr__"
# On a card with drain and source exchanged, ngspice reports vds negated, these quantities
# alike, and vgs and vbs against the other terminal (checked on sky130 BSIM4 devices).
NEGATED_WHEN_TURNED = frozenset({"vds"})
SAME_WHEN_TURNED = frozenset({"vdsat", "vth", "id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd"})


@dataclasses.dataclass(frozen=True)
class Device:
    path: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str

    def terminals(self):
        return self.model, self.gate, self.bulk, frozenset((self.drain, self.source))


@dataclasses.dataclass(frozen=True)
class Match:
    name: str
    turned: bool


def read_netlist(path, depth=0):
    """Text of a netlist file with its .include files put in place, each found beside the file that includes it."""
    path = Path(path)
    if depth > 20:
        raise NetlistError(f"{path}: includes nest more than 20 deep")
    text = path.read_text()

    def included(match):
        name = Path(match[2])
        return read_netlist(name if name.is_absolute() else path.parent / name, depth + 1).rstrip("\n")

    return INCLUDE.sub(included, text)


def flat_devices(text, cell, ports=None):
    """MOSFETs of cell, sub-subcircuits flattened: paths as ngspice names them, nets as the extraction does.

    An inner net n of instance xcmfb becomes xcmfb_n, and a port of xcmfb becomes the net
    on its instance line. ports renames the cell's own ports in order, so that another
    netlist of the cell can be read with the schematic's port names.
    """
    cards = probe.parse_cards(text)
    blocks = probe.subckt_blocks(cards)
    cell = cell.lower()
    if cell not in blocks:
        raise NetlistError(f"no subcircuit {cell}; found {', '.join(blocks) or 'none'}")
    own = _ports(cards, blocks, cell)
    if ports is not None and len(ports) != len(own):
        raise NetlistError(f"{cell} has {len(own)} ports here and {len(ports)} in the schematic")
    nets = dict(zip(own, [port.lower() for port in ports] if ports is not None else own))
    devices = []
    _flatten(cards, blocks, cell, nets, "", "", devices, [cell])
    return devices


def match_devices(schematic, other, cell):
    """{schematic device path: Match}, matched by model, gate, bulk and drain/source pair.

    Both texts must define cell, and the schematic its sub-subcircuits. Every schematic
    device must match exactly one device of other, and no two may share one. A match is
    turned when its card gives the schematic's source first.
    """
    cards = probe.parse_cards(schematic)
    ours = flat_devices(schematic, cell)
    theirs = flat_devices(other, cell, ports=_ports(cards, probe.subckt_blocks(cards), cell.lower()))
    found = {}
    for device in theirs:
        found.setdefault(device.terminals(), []).append(device)

    matches, problems = {}, []
    for device in ours:
        candidates = found.get(device.terminals(), [])
        model, gate, bulk, pair = device.terminals()
        described = f"{device.path} ({model}, gate {gate}, bulk {bulk}, drain/source {' '.join(sorted(pair))})"
        if not candidates:
            problems.append(f"{described} has no match")
        elif len(candidates) > 1:
            problems.append(f"{described} matches {', '.join(candidate.path for candidate in candidates)}")
        else:
            matches[device.path] = Match(candidates[0].path, candidates[0].drain != device.drain)
    shared = {}
    for path, match in matches.items():
        shared.setdefault(match.name, []).append(path)
    problems += [f"{' and '.join(paths)} all match {name}" for name, paths in shared.items() if len(paths) > 1]
    if problems:
        raise NetlistError(f"{cell}: " + "; ".join(problems))
    return matches


def device_map(schematic, other, cell):
    """{schematic device path: device path in other}; see match_devices."""
    return {path: match.name for path, match in match_devices(schematic, other, cell).items()}


def renamed_vectors(text, instances):
    """text with each device vector under an instance of instances renamed by that instance's map.

    instances is {instance path: {device path: device path}}, in lower case. For example
    {"xdut.xcell1": {"xm1": "x17"}} turns @m.xdut.xcell1.xm1.msky130_fd_pr__nfet_01v8[vds]
    into @m.xdut.xcell1.x17.msky130_fd_pr__nfet_01v8[vds]. A vector under such an instance
    whose device is not in its map is refused.
    """
    prefixes = sorted(instances, key=len, reverse=True)

    def renamed(match):
        path = match["path"].lower()
        for prefix in prefixes:
            if path.startswith(prefix + "."):
                device = path[len(prefix) + 1:]
                if device not in instances[prefix]:
                    raise NetlistError(f"{match[0]}: {prefix} has no device {device}")
                return f"@m.{prefix}.{instances[prefix][device]}.m{match['model']}[{match['quantity']}]"
        return match[0]

    return DEVICE_VECTOR.sub(renamed, text)


def negated_vectors(text, matches):
    """Lower-case names of the device vectors in text that ngspice reports negated, because the card is turned.

    matches is {instance path: {device path: Match}}. A quantity that is neither negated
    nor alike on a turned card, such as vgs, is refused.
    """
    negated = set()
    for vector in DEVICE_VECTOR.finditer(text):
        path, quantity = vector["path"].lower(), vector["quantity"].lower()
        for instance, found in matches.items():
            match = found.get(path[len(instance) + 1:]) if path.startswith(instance + ".") else None
            if match is None or not match.turned:
                continue
            if quantity in NEGATED_WHEN_TURNED:
                negated.add(vector[0].lower())
            elif quantity not in SAME_WHEN_TURNED:
                raise NetlistError(f"{vector[0]}: {path} is {match.name} with drain and source exchanged, "
                                   f"where {quantity} would be read against the other terminal")
    return negated


def renamed_wrdata(text, instances, negated=()):
    """Text of a wrdata file with its device columns renamed as renamed_vectors does, and those in negated turned in sign.

    negated holds lower-case names after renaming. The sign is turned on the digits as
    written, so the other figures of a column are untouched.
    """
    first, *rows = text.splitlines()
    names = [renamed_vectors(word, instances) for word in first.split()]
    flipped = [n for n, name in enumerate(names) if name.lower() in negated]
    if flipped:
        table = []
        for row in rows:
            words = row.split()
            if len(words) != len(names):
                raise NetlistError(f"a row of {len(words)} columns under a header of {len(names)}")
            for n in flipped:
                words[n] = words[n][1:] if words[n].startswith("-") else "-" + words[n]
            table.append(" ".join(words))
        rows = table
    return "\n".join([" ".join(names), *rows]) + "\n"


def _ports(cards, blocks, name):
    return [word.lower() for word in cards[blocks[name][0]].head()[2:]]


def _flatten(cards, blocks, name, nets, path, prefix, devices, stack):
    start, end = blocks[name]

    def net(node):
        node = node.lower()
        return nets.get(node, prefix + node)

    for card in cards[start + 1:end]:
        if not card.words or card.kind in "*.":
            continue
        found = probe.mosfet(card)
        if found:
            instance, nodes, model = found
            if not re.fullmatch(r"\w+", instance):
                raise NetlistError(f"line {card.first}: cannot read the device name {instance!r}")
            devices.append(Device(path + instance.lower(), model.lower(), *(net(node) for node in nodes)))
            continue
        if card.kind != "x":
            continue
        head = card.head()
        if len(head) < 2 or not re.fullmatch(r"\w+", head[0]):
            raise NetlistError(f"line {card.first}: cannot read {card.lines[0].strip()!r}")
        model = head[-1].lower()
        if model not in blocks:
            if not model.startswith(KIT_DEVICE):
                raise NetlistError(f"line {card.first}: {head[0]} calls {head[-1]}, which is neither defined nor a kit device")
            continue
        if model in stack:
            raise NetlistError(f"line {card.first}: {model} calls itself")
        ports = _ports(cards, blocks, model)
        if len(head) - 2 != len(ports):
            raise NetlistError(f"line {card.first}: {head[0]} gives {len(head) - 2} nodes to {model}, which has {len(ports)} ports")
        instance = head[0].lower()
        inner = {port: net(node) for port, node in zip(ports, head[1:-1])}
        _flatten(cards, blocks, model, inner, f"{path}{instance}.", f"{prefix}{instance}_", devices, stack + [model])
