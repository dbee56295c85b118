"""Noise contributors of an ngspice .noise run with a summary at every point, grouped by schematic device."""

import dataclasses
import fnmatch
import math
import re
from pathlib import Path

from measure import devices, probe
from measure.probe import NetlistError

KIT_RESISTOR = "sky130_fd_pr__res_"
DUMMY = "dummy devices"
TOTAL_TOLERANCE = 1e-3
VECTOR = re.compile(r"^onoise[._](?:[a-z]\.)?(?P<path>\S+)$", re.IGNORECASE)
PRINTED = re.compile(r"^\s*(?P<name>\S+)\s*=\s*(?P<value>[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class NoiseError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Contributions:
    """Output noise density (V/rtHz) of every device at one frequency, and the gain that refers it to the input."""

    frequency: float
    gain: float
    output: dict

    def input_referred(self):
        return {path: density / self.gain for path, density in self.output.items()}


def read_printed(path):
    """{name: value} of a file written by ngspice's 'print all > FILE' on a plot of one point."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = PRINTED.match(line)
        if not match:
            raise NoiseError(f"{path}:{number}: not 'name = value': {line.strip()!r}")
        if match["name"] in values:
            raise NoiseError(f"{path}:{number}: {match['name']} appears twice")
        values[match["name"]] = float(match["value"])
    if not values:
        raise NoiseError(f"{path}: empty file")
    return values


def contributions(values):
    """Contributions from the vectors of one noise point, {name: value} as read_printed gives them.

    ngspice names a device's total onoise_r.<path> or onoise.m.<path>, and each of its sources
    the same name with a suffix such as .id or _thermal. A vector whose name is another's plus
    . or _ and a word is therefore a source and is left out. The totals must add up in power
    to onoise_spectrum, which catches a source counted twice or a device left out.
    """
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in values:
            raise NoiseError(f"no vector {name}; is this a noise plot?")
    output, referred = values["onoise_spectrum"], values["inoise_spectrum"]
    if not (output > 0 and referred > 0):
        raise NoiseError("the total noise is not positive")

    names = {name.lower() for name in values}
    totals = {}
    for name, value in values.items():
        match = VECTOR.match(name)
        if not match or name.lower() == "onoise_spectrum" or _is_source(name.lower(), names):
            continue
        path = match["path"].lower()
        if path in totals:
            raise NoiseError(f"device {path} appears twice")
        totals[path] = value
    if not totals:
        raise NoiseError("no device vectors (onoise_...); the noise command needs pts_per_summary")
    if any(value < 0 or not math.isfinite(value) for value in totals.values()):
        raise NoiseError("a device noise density is negative or not finite")

    summed = math.sqrt(sum(value * value for value in totals.values()))
    if abs(summed / output - 1) > TOTAL_TOLERANCE:
        raise NoiseError(f"the devices add up to {summed:.4g} V/rtHz, the total is {output:.4g} V/rtHz")
    return Contributions(frequency=values["frequency"], gain=output / referred, output=totals)


def cell_roles(schematic, netlist, cell, roles):
    """{device path in netlist's cell: role} for the MOSFETs and kit resistors of cell.

    roles maps fnmatch patterns of schematic device paths (xm1, xcmfb.*, xrs?) to role names,
    and the first pattern that matches counts. MOSFETs are found by measure.devices.match_devices.
    A resistor is found by the nets at the two ends of its chain, because an extraction may split
    one resistor of the schematic at nets that the schematic does not have. A device whose
    terminals all sit on one net is a dummy and gets DUMMY.
    """
    def role(path):
        for pattern, name in roles.items():
            if fnmatch.fnmatchcase(path, pattern.lower()):
                return name
        raise NoiseError(f"{cell}: schematic device {path} has no role")

    found = {}
    matched = devices.match_devices(schematic, netlist, cell)
    for path, match in matched.items():
        found[match.name] = role(path)
    taken = {match.name for match in matched.values()}
    for device in devices.flat_devices(netlist, cell, ports=_ports(schematic, cell)):
        if device.path in taken:
            continue
        if len({device.drain, device.gate, device.source}) != 1:
            raise NoiseError(f"{cell}: {device.path} in the netlist matches no schematic device")
        found[device.path] = DUMMY

    # resistors by the ends of their chains
    schematic_resistors = _resistors(schematic, cell)
    known = {net for _, nets in schematic_resistors for net in nets} | set(_ports(schematic, cell))
    known |= {net for device in devices.flat_devices(schematic, cell)
              for net in (device.drain, device.gate, device.source, device.bulk)}
    by_ends = {}
    for name, nets in schematic_resistors:
        by_ends.setdefault(frozenset(nets), set()).add(role(name))
    theirs = dict(_resistors(netlist, cell, ports=_ports(schematic, cell)))
    on_net = {}
    for name, nets in theirs.items():
        for net in nets:
            on_net.setdefault(net, []).append(name)
    reached = set()
    for name in theirs:
        ends = _chain_ends(name, theirs, on_net, known)
        if len(ends) == 1:
            found[name] = DUMMY
            continue
        candidates = by_ends.get(ends)
        if not candidates:
            raise NoiseError(f"{cell}: resistor {name} ({' to '.join(sorted(ends))}) matches no schematic resistor")
        if len(candidates) > 1:
            raise NoiseError(f"{cell}: resistor {name} matches schematic resistors of roles {', '.join(sorted(candidates))}")
        found[name] = next(iter(candidates))
        reached.add(ends)
    missing = sorted(" to ".join(sorted(ends)) for ends in set(by_ends) - reached)
    if missing:
        raise NoiseError(f"{cell}: no resistor of the netlist runs from {', '.join(missing)}")
    return found


@dataclasses.dataclass(frozen=True)
class Block:
    """An instance path such as xdut.xcell1, its label, and the roles of its devices (None: one group)."""

    path: str
    label: str
    roles: dict = None


def label_for(path, blocks):
    """Group label of a device path: the block's label, and its device's role where the block has roles."""
    for block in sorted(blocks, key=lambda block: len(block.path), reverse=True):
        if not path.startswith(block.path + "."):
            continue
        if block.roles is None:
            return block.label
        rest = path[len(block.path) + 1:]
        owners = [device for device in block.roles if rest == device or rest.startswith(device + ".")]
        if not owners:
            raise NoiseError(f"{path}: no role for its device in {block.path}")
        return f"{block.label}, {block.roles[max(owners, key=len)]}"
    raise NoiseError(f"{path} is in none of the blocks {', '.join(block.path for block in blocks)}")


def grouped(densities, label_of):
    """[(label, density)] with the densities of one label added in power, largest first."""
    power = {}
    for path, density in densities.items():
        label = label_of(path)
        power[label] = power.get(label, 0.0) + density * density
    return sorted(((label, math.sqrt(value)) for label, value in power.items()), key=lambda item: (-item[1], item[0]))


def _is_source(name, names):
    for n, character in enumerate(name):
        if character in "._" and n > 0 and name[:n] in names and name[:n] != "onoise":
            return re.fullmatch(r"\w+", name[n + 1:]) is not None
    return False


def _ports(text, cell):
    cards = probe.parse_cards(text)
    blocks = probe.subckt_blocks(cards)
    if cell.lower() not in blocks:
        raise NetlistError(f"no subcircuit {cell}; found {', '.join(blocks) or 'none'}")
    return [word.lower() for word in cards[blocks[cell.lower()][0]].head()[2:]]


def _resistors(text, cell, ports=None):
    """[(name, (end, end))] of the kit resistors placed directly in cell, ports renamed in order."""
    cards = probe.parse_cards(text)
    blocks = probe.subckt_blocks(cards)
    start, end = blocks[cell.lower()]
    own = [word.lower() for word in cards[start].head()[2:]]
    renamed = dict(zip(own, ports)) if ports is not None else {}
    if ports is not None and len(ports) != len(own):
        raise NetlistError(f"{cell} has {len(own)} ports here and {len(ports)} in the schematic")
    found = []
    for card in cards[start + 1:end]:
        if card.kind != "x":
            continue
        head = card.head()
        if not head[-1].lower().startswith(KIT_RESISTOR):
            continue
        if len(head) != 5:
            raise NetlistError(f"line {card.first}: resistor {head[0]} needs two ends, a body and a model")
        nets = tuple(renamed.get(node.lower(), node.lower()) for node in head[1:3])
        found.append((head[0].lower(), nets))
    return found


def _chain_ends(name, resistors, on_net, known):
    ends, seen, waiting = set(), {name}, [name]
    while waiting:
        for net in resistors[waiting.pop()]:
            if net in known:
                ends.add(net)
                continue
            for other in on_net[net]:
                if other not in seen:
                    seen.add(other)
                    waiting.append(other)
    return frozenset(ends)
