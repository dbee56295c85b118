"""Copies of SPICE subcircuits with a loop probe placed in a net, or with other subcircuits called."""

import dataclasses
import fnmatch
import re

SKY130_MOSFETS = ("sky130_fd_pr__nfet_*", "sky130_fd_pr__pfet_*")


class NetlistError(ValueError):
    pass


@dataclasses.dataclass
class Card:
    """One logical line: its physical lines and, for each word, (line, start, end)."""

    lines: list
    first: int
    words: list = dataclasses.field(default_factory=list)

    def word(self, n):
        line, start, end = self.words[n]
        return self.lines[line][start:end]

    def replace(self, n, text):
        line, start, end = self.words[n]
        self.lines[line] = self.lines[line][:start] + text + self.lines[line][end:]
        shift = len(text) - (end - start)
        self.words = [(l, s + shift * (l == line and s > start), e + shift * (l == line and s >= start))
                      for l, s, e in self.words]

    @property
    def kind(self):
        return self.word(0)[0].lower() if self.words else "*"

    def head(self):
        """Words before the first parameter (key=value or params:)."""
        texts = [self.word(n) for n in range(len(self.words))]
        for n, text in enumerate(texts):
            following = texts[n + 1] if n + 1 < len(texts) else ""
            if "=" in text or text.lower() == "params:" or following.startswith("="):
                return texts[:n]
        return texts


@dataclasses.dataclass(frozen=True)
class Probed:
    text: str
    moved: dict


def parse_cards(text):
    cards = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            cards.append(Card([line], number))
            continue
        if stripped.startswith("+"):
            owner = next((card for card in reversed(cards) if card.words), None)
            if owner is None:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            owner.lines.append(line)
            body = line.index("+") + 1
        else:
            card = Card([line], number)
            cards.append(card)
            owner, body = card, 0
        row = len(owner.lines) - 1
        for match in re.finditer(r"\S+", line[body:]):
            if match.group()[0] in "$;":
                break
            owner.words.append((row, body + match.start(), body + match.end()))
    return cards


def subckt_blocks(cards):
    """{lower-case name: (index of .subckt card, index of .ends card)}; flat definitions only."""
    blocks, open_at = {}, None
    for n, card in enumerate(cards):
        if not card.words:
            continue
        first = card.word(0).lower()
        if first == ".subckt":
            if open_at is not None:
                raise NetlistError(f"line {card.first}: .subckt inside .subckt {cards[open_at].word(1)}")
            if len(card.words) < 2:
                raise NetlistError(f"line {card.first}: .subckt without a name")
            open_at = n
        elif first == ".ends":
            if open_at is None:
                raise NetlistError(f"line {card.first}: .ends without .subckt")
            name = cards[open_at].word(1).lower()
            if name in blocks:
                raise NetlistError(f"line {card.first}: subcircuit {name} is defined twice")
            blocks[name] = (open_at, n)
            open_at = None
    if open_at is not None:
        raise NetlistError(f"line {cards[open_at].first}: .subckt {cards[open_at].word(1)} has no .ends")
    return blocks


def subckt_names(text):
    return list(subckt_blocks(parse_cards(text)))


def undefined_subckts(text, netlist, leave_out=()):
    """Text of the subcircuits of text that netlist does not define, less those named in leave_out."""
    defined = set(subckt_names(netlist)) | set(leave_out)
    return "".join(subckt_text(text, name) for name in subckt_names(text) if name not in defined)


def instances(text, subckt, model):
    """Names of the X instances in subckt that call model, in netlist order."""
    cards, (start, end) = _block(text, subckt)
    return [card.word(0) for card in cards[start + 1:end] if card.kind == "x" and _element(card)[1].lower() == model.lower()]


def subckt_text(text, subckt):
    cards, (start, end) = _block(text, subckt)
    return _join(cards[start:end + 1])


def renamed_copy(text, subckt, new_name, calls=None):
    """Text of subckt renamed to new_name, with X instances switched to other subcircuits by {instance: model}."""
    cards = _renamed(text, subckt, new_name)
    left = {name.lower(): model for name, model in (calls or {}).items()}
    for card in cards[1:-1]:
        if card.kind != "x":
            continue
        name = card.word(0).lower()
        if name in left:
            head, _ = _element(card)
            card.replace(len(head) - 1, left.pop(name))
    if left:
        raise NetlistError(f"subcircuit {subckt} has no instance {', '.join(left)}")
    return _join(cards)


def probe_subckt(text, subckt, new_name, nets, models=SKY130_MOSFETS, pieces=True, inputs=None):
    """A renamed copy of subckt with a Tian probe in each of nets, and the gates moved per net.

    Gate terminals (drain gate source bulk) of MOSFETs on a net move to
    NET_loop, except diode-connected ones whose drain is on the same net.
    inputs maps a subcircuit to port names that count as gates, so that an
    instance of it has those ports moved too: {"postamp_cmfb": ["sense"]}
    moves the sense input of a schematic's CMFB instance, where a flat
    extraction shows the sense device's gate itself. text must define each
    of those subcircuits that the copy calls. models holds exact names or
    shell patterns. With pieces, gates on an extracted net's pieces (NET__*)
    move too, because a gate left on a piece would close the loop around the
    probe. The probe of net xp is
        Vloop_xp xp xp_loop dc 0 ac {vinj_xp}
        Iloop_xp 0 xp_loop dc 0 ac {iinj_xp}
    and the deck sets vinj_xp and iinj_xp per run (see measure.loop).
    """
    if isinstance(nets, str):
        nets = [nets]
    if not nets:
        raise NetlistError("no net to break")
    cards = _renamed(text, subckt, new_name)
    body = cards[1:-1]

    used = {card.word(n).lower() for card in cards for n in range(len(card.words))}
    plan = {}
    for net in nets:
        tag = re.sub(r"\W", "_", net)
        new_net = f"{net}_loop"
        for taken in (new_net, f"vloop_{tag}", f"iloop_{tag}"):
            if taken.lower() in used:
                raise NetlistError(f"subcircuit {subckt} already uses the name {taken}")
        plan[net] = (tag, new_net)

    inputs = {name.lower(): names for name, names in (inputs or {}).items()}
    ports = _input_positions(text, inputs)
    moved = {net: 0 for net in nets}
    for card in body:
        if not card.words or card.kind in "*.":
            continue
        head, model = _element(card)
        if card.kind == "x" and model.lower() in inputs:
            if model.lower() not in ports:
                raise NetlistError(f"line {card.first}: {head[0]} calls {model}, which the netlist does not define")
            positions, count = ports[model.lower()]
            if len(head) != count + 2:
                raise NetlistError(f"line {card.first}: {head[0]} gives {len(head) - 2} nodes to {model}, which has {count} ports")
            for position in positions:
                for net in nets:
                    if _on_net(head[position].lower(), net, pieces):
                        card.replace(position, plan[net][1])
                        moved[net] += 1
                        break
            continue
        if not _is_mosfet(card, head, model, models):
            continue
        if len(head) != 6:
            raise NetlistError(f"line {card.first}: MOSFET {head[0]} needs drain gate source bulk, has {len(head) - 2} nodes")
        drain, gate = head[1].lower(), head[2].lower()
        for net in nets:
            if _on_net(gate, net, pieces) and not _on_net(drain, net, pieces):
                card.replace(2, plan[net][1])
                moved[net] += 1
                break

    empty = [net for net, count in moved.items() if count == 0]
    if empty:
        found = {net for net in empty if net.lower() in used}
        raise NetlistError("; ".join(f"net {net} of {subckt} has no movable gate" if net in found else
                                     f"subcircuit {subckt} has no net {net}" for net in empty))

    probes = []
    for net, (tag, new_net) in plan.items():
        probes += [f"Vloop_{tag} {net} {new_net} dc 0 ac {{vinj_{tag}}}",
                   f"Iloop_{tag} 0 {new_net} dc 0 ac {{iinj_{tag}}}"]
    return Probed(text=_join(cards[:-1]) + "\n".join(["* loop probe", *probes, *cards[-1].lines]) + "\n", moved=moved)


def mosfet(card, models=SKY130_MOSFETS):
    """(name, [drain, gate, source, bulk], model) of a MOSFET card, or None for any other card.

    A card that names a MOSFET model anywhere but after exactly four nodes is refused.
    """
    if not card.words or card.kind not in "xm":
        return None
    head = card.head()
    found = [n for n, word in enumerate(head) if n > 0 and _is_mosfet(card, head, word, models)]
    if not found:
        return None
    if found != [5] or len(head) != 6:
        raise NetlistError(f"line {card.first}: MOSFET {head[0]} needs drain gate source bulk and a model, has {' '.join(head[1:])}")
    return head[0], head[1:5], head[5]


def parameters(card):
    """(name, value) of each key=value word after the head, names in lower case."""
    words = [card.word(n) for n in range(len(card.head()), len(card.words))]
    pairs = []
    for word in re.sub(r"\s*=\s*", "=", " ".join(words)).split():
        if word.lower() == "params:":
            continue
        name, equals, value = word.partition("=")
        if not (name and equals and value):
            raise NetlistError(f"line {card.first}: cannot read the parameter {word!r} of {card.word(0)}")
        pairs.append((name.lower(), value))
    return pairs


def _input_positions(text, inputs):
    """{subcircuit: (word positions of the input ports in an X card, number of ports)} for those that text defines."""
    cards = parse_cards(text)
    blocks = subckt_blocks(cards)
    found = {}
    for name, ports in inputs.items():
        if name.lower() not in blocks:
            continue
        definition = cards[blocks[name.lower()][0]].head()[2:]
        order = [port.lower() for port in definition]
        missing = [port for port in ports if port.lower() not in order]
        if missing or not ports:
            raise NetlistError(f"subcircuit {name} has no port {', '.join(missing) or '(none given)'}")
        found[name.lower()] = (sorted(order.index(port.lower()) + 1 for port in ports), len(order))
    return found


def _block(text, subckt):
    cards = parse_cards(text)
    blocks = subckt_blocks(cards)
    if subckt.lower() not in blocks:
        raise NetlistError(f"no subcircuit {subckt}; found {', '.join(blocks) or 'none'}")
    start, end = blocks[subckt.lower()]
    for card in cards[start + 1:end]:
        if card.words and not re.match(r"[a-z.]", card.kind):
            raise NetlistError(f"line {card.first}: cannot read {card.lines[0].strip()!r}")
    return cards, (start, end)


def _renamed(text, subckt, new_name):
    """Copies of the cards of subckt, from .subckt to .ends, with the name changed on both."""
    cards, (start, end) = _block(text, subckt)
    cards = [_copy(card) for card in cards[start:end + 1]]
    cards[0].replace(1, new_name)
    if len(cards[-1].words) > 1 and cards[-1].word(1).lower() == subckt.lower():
        cards[-1].replace(1, new_name)
    return cards


def _element(card):
    head = card.head()
    if card.kind == "x" and len(head) < 2:
        raise NetlistError(f"line {card.first}: instance {head[0] if head else card.word(0)} calls no subcircuit")
    if card.kind == "m":
        return head, head[5] if len(head) > 5 else ""
    return head, head[-1] if len(head) > 1 else ""


def _is_mosfet(card, head, model, models):
    if card.kind not in "xm" or not model:
        return False
    return any(fnmatch.fnmatchcase(model.lower(), pattern.lower()) for pattern in models)


def _on_net(node, net, pieces):
    net = net.lower()
    return node == net or (pieces and node.startswith(net + "__"))


def _copy(card):
    return Card(list(card.lines), card.first, list(card.words))


def _join(cards):
    return "".join(line + "\n" for card in cards for line in card.lines)
