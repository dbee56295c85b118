#!/usr/bin/env python3
"""Fold the per-finger MOSFETs of an extracted netlist back into one multi-finger device each."""

import argparse
import dataclasses
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import probe  # noqa: E402
from measure.probe import NetlistError  # noqa: E402

SUMMED = ("w", "nf", "ad", "as", "pd", "ps")
JUNCTIONS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?$", re.IGNORECASE)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}


@dataclasses.dataclass
class Finger:
    index: int
    line: int
    name: str
    nodes: list
    model: str
    order: list
    text: dict
    values: dict


@dataclasses.dataclass(frozen=True)
class Folded:
    text: str
    fingers: int
    devices: int


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def fold(text):
    """The netlist with the fingers of each MOSFET folded into its first finger's card."""
    cards = probe.parse_cards(text)
    blocks = probe.subckt_blocks(cards)
    if not blocks:
        raise NetlistError("no .subckt in the netlist")
    scope = {n: name for name, (start, end) in blocks.items() for n in range(start, end + 1)}

    groups = {}
    for n, card in enumerate(cards):
        if not card.words:
            continue
        if not re.match(r"[a-z.]", card.kind):
            raise NetlistError(f"line {card.first}: cannot read {card.lines[0].strip()!r}")
        found = probe.mosfet(card)
        if found is None:
            continue
        finger = _finger(n, card, found)
        drain, gate, source, bulk = (node.lower() for node in finger.nodes)
        others = tuple(sorted((name, finger.text[name].lower()) for name in finger.order if name not in SUMMED + ("l",)))
        key = (scope.get(n), card.kind, finger.model.lower(), gate, bulk, frozenset((drain, source)), finger.values["l"], others)
        groups.setdefault(key, []).append(finger)

    replaced, dropped = {}, set()
    for fingers in groups.values():
        if len(fingers) > 1:
            replaced[fingers[0].index] = _folded(fingers)
            dropped.update(finger.index for finger in fingers[1:])
    lines = []
    for n, card in enumerate(cards):
        if n in replaced:
            lines.append(replaced[n])
        elif n not in dropped:
            lines += card.lines
    return Folded(text="".join(line + "\n" for line in lines), fingers=sum(len(group) for group in groups.values()),
                  devices=len(groups))


def _finger(index, card, found):
    name, nodes, model = found
    order, text = [], {}
    for key, value in probe.parameters(card):
        if key in text:
            raise NetlistError(f"line {card.first}: {name} gives {key} twice")
        order.append(key)
        text[key] = value
    for key in ("w", "l"):
        if key not in text:
            raise NetlistError(f"line {card.first}: {name} has no {key}")
    values = {}
    for key in ("l",) + SUMMED:
        if key in text:
            try:
                values[key] = spice_number(text[key])
            except ValueError as error:
                raise NetlistError(f"line {card.first}: {key} of {name}: {error}") from None
    values.setdefault("nf", 1.0)
    if values["w"] <= 0 or values["l"] <= 0:
        raise NetlistError(f"line {card.first}: {name} has w={text['w']} l={text['l']}")
    if values["nf"] < 1 or not values["nf"].is_integer():
        raise NetlistError(f"line {card.first}: {name} has nf={text['nf']}, not a whole number of fingers")
    return Finger(index, card.first, name, nodes, model, order, text, values)


def _folded(fingers):
    """One card for fingers, named and oriented as the first."""
    first = fingers[0]
    for key in JUNCTIONS:
        given = [key in finger.values for finger in fingers]
        if any(given) and not all(given):
            missing = next(finger for finger in fingers if key not in finger.values)
            raise NetlistError(f"line {missing.line}: {missing.name} has no {key}, which other fingers of {first.name} have")

    # a finger drawn turned puts its drain junction on the folded device's source
    drain = first.nodes[0].lower()
    sums = dict.fromkeys(SUMMED, 0.0)
    for finger in fingers:
        turned = finger.nodes[0].lower() != drain
        for key in SUMMED:
            if key in finger.values:
                sums[SWAPPED[key] if turned and key in SWAPPED else key] += finger.values[key]

    words = [first.name, *first.nodes, first.model]
    order = first.order + ([] if "nf" in first.order else ["nf"])
    for key in order:
        if key == "nf":
            words.append(f"nf={int(sums['nf'])}")
        elif key in SUMMED:
            words.append(f"{key}={sums[key]:.10g}")
        else:
            words.append(f"{key}={first.text[key]}")
    return " ".join(words)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", metavar="IN", type=Path, help="netlist with one device per finger")
    parser.add_argument("target", metavar="OUT", type=Path, help="folded netlist")
    options = parser.parse_args(arguments)
    try:
        folded = fold(options.source.read_text())
    except (OSError, UnicodeDecodeError, NetlistError) as error:
        print(f"fold: {options.source}: {error}", file=sys.stderr)
        return 1

    # written whole or not at all
    target = options.target
    partial = target.with_name(f".{target.name}.partial")
    try:
        partial.write_text(folded.text)
        os.replace(partial, target)
    except OSError as error:
        partial.unlink(missing_ok=True)
        print(f"fold: {target}: {error}", file=sys.stderr)
        return 1
    print(f"fold: {folded.fingers} fingers into {folded.devices} devices in {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
